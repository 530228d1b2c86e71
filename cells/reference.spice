* common-mode references
.subckt reference vdd vss ib vcmi vcmo vcmp
* One string carries the whole bias current. The bottom is a replica of the OTA
* input device at the pair's current density, so vcmi less the pair's VGS, which
* is the tail headroom, stays near 0.49 V over process and temperature.

* bias entry
XR0 ib vcmp vss rppd w=0.5u l=39u b=0

* divider string
XR1 vcmp vcmi vss rppd w=0.5u l=195u b=0
XR2 vcmi vcmo vss rppd w=0.5u l=389u b=0
XR3 vcmo rep vss rppd w=0.5u l=1534u b=0

* input pair replica
XMR rep rep vss vss sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* decoupling, 3 pF each
* Sized for the charge of the 100 fF sampling capacitors switched on every cycle.
XCi vcmi vss cap_cmim w=44.5u l=44.5u
XCo vcmo vss cap_cmim w=44.5u l=44.5u
XCp vcmp vss cap_cmim w=44.5u l=44.5u

* estimated wire loads
Cw_vcmi vcmi vss 20f
Cw_vcmo vcmo vss 20f
Cw_vcmp vcmp vss 20f
.ends reference
