cistherm sensor bench at xtrtol 2, which stands in where the sensor bench stops
.include benches/sensor.spice

* Tighter than the sensor bench: a point where ngspice stops at 3 may run through here.
.options xtrtol=2
.end
