* Second integrator, delaying, no reversal
.subckt integrator2 vdd vss in_p in_n vcmi vcmo ib outp outn rst rstb
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb

* input plates: y1 in phi1, vcmo in phi2
Xp_in in_p lp phi1 phi1b vdd vss tgate
Xn_in in_n ln phi1 phi1b vdd vss tgate
Xp_cmo lp vcmo phi2 phi2b vdd vss tgate
Xn_cmo ln vcmo phi2 phi2b vdd vss tgate

* Cs2 = 100 fF
XCs2p rp lp cap_cmim w=8.11u l=8.11u
XCs2n rn ln cap_cmim w=8.11u l=8.11u

* virtual-ground side on the early phases
Xp_cm rp vcmi phi1e phi1eb vdd vss tgate
Xn_cm rn vcmi phi1e phi1eb vdd vss tgate
Xp_vg rp inn phi2e phi2eb vdd vss tgate
Xn_vg rn inp phi2e phi2eb vdd vss tgate

* Ci2 = 200 fF for k2 = 0.5
XCi2p inn outp cap_cmim w=11.495u l=11.495u
XCi2n inp outn cap_cmim w=11.495u l=11.495u

* reset ties each Ci plate to its own common mode
Xr_inn inn vcmi rst rstb vdd vss tgate
Xr_inp inp vcmi rst rstb vdd vss tgate
Xr_outp outp vcmo rst rstb vdd vss tgate
Xr_outn outn vcmo rst rstb vdd vss tgate

Xota vdd vss inp inn outp outn vcmo ib phi1 phi2 phi1b phi2b cmfb cmfb ota

* estimated wire loads
Cw_lp lp vss 3f
Cw_ln ln vss 3f
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
.ends integrator2
