cistherm supply bench at xtrtol 2, which stands in where the supply bench stops
.include benches/supply.spice
.options xtrtol=2
.end
