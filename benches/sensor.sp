cistherm sensor bench: 200 cycles from power-up
.include benches/sensor.spice
.end
