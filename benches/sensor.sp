cistherm sensor bench: 200 cycles from power-up
.include benches/sensor.spice

* ngspice lowers trtol to 1 for XSPICE devices, which multiplies the timepoints.
* At 7 the run stopped at a phi1 edge, and at 3 it ran past that point. ngspice
* ignored a second xtrtol in the same deck, so only the top deck sets it.
.options xtrtol=3
.end
