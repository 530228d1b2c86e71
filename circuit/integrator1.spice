* First integrator with input reversal
.subckt integrator1 vdd vss vptat vref vsense vcmi vcmo ib outp outn sel rst
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb

* selection decode, low in the gaps so sel may change there
Xselb selb sel vdd vss sg13g2_inv_1
Xd2v s2v phi2b selb vdd vss sg13g2_nor2_1
Xd2g s2g phi2b sel vdd vss sg13g2_nor2_1
Xd1v s1v phi1b selb vdd vss sg13g2_nor2_1
Xd1g s1g phi1b sel vdd vss sg13g2_nor2_1
Xd2vb s2vb s2v vdd vss sg13g2_inv_1
Xd2gb s2gb s2g vdd vss sg13g2_inv_1
Xd1vb s1vb s1v vdd vss sg13g2_inv_1
Xd1gb s1gb s1g vdd vss sg13g2_inv_1
Xrstb rstb rst vdd vss sg13g2_inv_1

* positive sampling capacitor: vptat in phi1, X in phi2
Xp_ptat vptat lp phi1 phi1b vdd vss tgate
Xp_ref vref lp s2v s2vb vdd vss tgate
Xp_sense vsense lp s2g s2gb vdd vss tgate

* negative sampling capacitor: X in phi1, vptat in phi2
Xn_ptat vptat ln phi2 phi2b vdd vss tgate
Xn_ref vref ln s1v s1vb vdd vss tgate
Xn_sense vsense ln s1g s1gb vdd vss tgate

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
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
.ends integrator1
