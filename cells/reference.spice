* common-mode references
.subckt reference vdd vss ib vcmi vcmo vcmp fb
* fb is the vcmo amplifier's feedback input. The level above ties it to vcmo, and
* the stability bench opens the loop there.

* level string
* The bottom diode's VGS falls with temperature as the OTA input pair's does, and
* the PTAT drop on the string follows the OTA tail's own degeneration drop. vcmo is
* taken at the top and vcmi under R2. The total length sets vcmo, which must stay
* below about 0.56 V at ss, 1.08 V and 125 C, where the OTA's gain falls fast above
* it, while vcmi keeps the first OTA's tail in saturation at ss and -40 C.
XR2 ib to vss rppd w=0.5u l=31u b=0
XR3 to tap vss rppd w=0.5u l=1090u b=0

* replica diode and mirror master, 0.55 uA
XMR tap tap vss vss sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* vcmo amplifier, 0.14 uA tail
* The integrators' reset holds the OTA outputs on vcmo, so vcmo must source the
* OTAs' common-mode current error, a few hundred nA.
XMT tail tap vss vss sg13_lv_nmos w=5u l=8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMA1 da ib tail vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMA2 go fb tail vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP1 da da vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 go da vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dominant pole, about 0.9 pF
* Sets the crossing near 200 kHz, well below the follower's pole on vcmo's 3 pF.
XCc go vss cap_cmim w=25u l=25u

* vcmo follower, 0.55 uA bias
* Narrow, so its gate sits high enough for the amplifier's output but below vdd
* less the pMOS saturation voltage at the slow corner.
XFO vdd go vcmo vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XSO vcmo tap vss vss sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* replica bias, 0.07 uA
XSX px tap vss vss sg13_lv_nmos w=2.5u l=8u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPX px px vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPI gi px vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcmi replica and follower, 0.07 and 0.55 uA
* The replica's source is vcmi's level on the string, under R2. At equal current density
* the follower copies that level, and no loop is needed, because vcmi carries
* almost no DC load. The replica is not fed from the amplifier's own mirror,
* because that closed a second, positive loop through the string.
XRI gi gi to vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XFI vdd gi vcmi vss sg13_lv_nmos w=80u l=1u ng=8 as=15.3p ad=15.3p ps=98.7u pd=98.7u
XSI vcmi tap vss vss sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* vcmp follower, 0.14 uA
* One eighth of vcmi's current density puts vcmp about 65 mV above vcmi at 27 C.
XFP vdd gi vcmp vss sg13_lv_nmos w=160u l=1u ng=16 as=28.9p ad=28.9p ps=194.2u pd=194.2u
XSP vcmp tap vss vss sg13_lv_nmos w=5u l=8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* decoupling
* vcmi takes up to 40 fC from the sampling capacitors at a sel change, so it has 6 pF.
XCi vcmi vss cap_cmim w=63u l=63u
XCo vcmo vss cap_cmim w=44.5u l=44.5u
XCp vcmp vss cap_cmim w=31.5u l=31.5u

* estimated wire loads
Cw_vcmi vcmi vss 20f
Cw_vcmo vcmo vss 20f
Cw_vcmp vcmp vss 20f
.ends reference
