* First integrator with input reversal
.subckt integrator1 vdd vss vptat vref vsense vcmi vcmo ib outp outn sel selb rst rstb
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb

* select X for both capacitors, static within a cycle
* sel changes only in the gaps, while neither capacitor is connected to x.
* These switches sit in series with a phase switch, so they are twice its width.
Xx_ref vref x sel selb vdd vss tgate wn=3u wp=6u
XMx_sense x selb vsense vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* positive sampling capacitor: vptat in phi1, X in phi2
* vptat sits near 0.2 V, so an nMOS alone passes it, sized as the tgate's nMOS.
XMp_ptat vptat phi1 lp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xp_x x lp phi2 phi2b vdd vss tgate

* negative sampling capacitor: X in phi1, vptat in phi2
XMn_ptat vptat phi2 ln vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xn_x x ln phi1 phi1b vdd vss tgate

* Cs1 = 100 fF, top plates on the virtual-ground side
XCs1p rp lp cap_cmim w=8.11u l=8.11u
XCs1n rn ln cap_cmim w=8.11u l=8.11u

* virtual-ground side on the early phases
Xp_cm rp vcmi phi1e phi1eb vdd vss tgate
Xn_cm rn vcmi phi1e phi1eb vdd vss tgate
Xp_vg rp inn phi2e phi2eb vdd vss tgate
Xn_vg rn inp phi2e phi2eb vdd vss tgate

* Ci1 = 800 fF for k1 = 2*Cs1/Ci1 = 0.25
XCi1p inn outp cap_cmim w=23.04u l=23.04u
XCi1n inp outn cap_cmim w=23.04u l=23.04u

* reset ties each Ci plate to its own common mode
Xr_inn inn vcmi rst rstb vdd vss tgate
Xr_inp inp vcmi rst rstb vdd vss tgate
Xr_outp outp vcmo rst rstb vdd vss tgate
Xr_outn outn vcmo rst rstb vdd vss tgate

Xota vdd vss inp inn outp outn vcmo ib phi1 phi2 phi1b phi2b cmfb cmfb ota

* estimated wire loads
Cw_lp lp vss 5f
Cw_ln ln vss 5f
Cw_x x vss 5f
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
.ends integrator1
