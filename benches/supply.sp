cistherm supply bench: 64 cycles at 1.08 V, a step to 1.32 V, 64 cycles again
.include benches/supply.spice

* xtrtol as in the sensor bench, set in the top deck only
.options xtrtol=3
.end
