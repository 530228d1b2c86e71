* Second-order incremental modulator
.subckt modulator vdd vss vptat vref vsense ib1 ib2 ib3 ib4 clk sel_d rst_d bs

Xref vdd vss ib4 vcmi vcmo vcmp vcmo reference
Xclk vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb gap gapb clockgen

* controls pass only in the non-overlap gaps
Xsel_latch vdd vss sel_d sel selb gap gapb gaplatch
Xrst_latch vdd vss rst_d rst rstb gap gapb gaplatch

Xint1 vdd vss vptat vref vsense vcmi vcmo ib1 y1p y1n sel selb rst rstb
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb integrator1
Xint2 vdd vss y1p y1n vcmi vcmo ib2 y2p y2n rst rstb
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb integrator2

* adder: 50 fF each, equal weights for 2*k2*y1 + y2 with k2 = 0.5
Xa1p_cm a1p vcmo phi1 phi1b vdd vss tgate
Xa1n_cm a1n vcmo phi1 phi1b vdd vss tgate
Xa2p_cm a2p vcmo phi1 phi1b vdd vss tgate
Xa2n_cm a2n vcmo phi1 phi1b vdd vss tgate
Xa1p_in a1p y1p phi2 phi2b vdd vss tgate
Xa1n_in a1n y1n phi2 phi2b vdd vss tgate
Xa2p_in a2p y2p phi2 phi2b vdd vss tgate
Xa2n_in a2n y2n phi2 phi2b vdd vss tgate
XCa1p sp a1p cap_cmim w=5.72u l=5.72u
XCa1n sn a1n cap_cmim w=5.72u l=5.72u
XCa2p sp a2p cap_cmim w=5.72u l=5.72u
XCa2n sn a2n cap_cmim w=5.72u l=5.72u
Xsp_cm sp vcmp phi1e phi1eb vdd vss tgate
Xsn_cm sn vcmp phi1e phi1eb vdd vss tgate

Xpre vdd vss sp sn pop pon ib3 preamp
* strobe on the fall of phi2, reset while phi2 is on
Xcmp vdd vss pop pon phi2b bs bsb comparator

* estimated wire loads
Cw_y1p y1p vss 10f
Cw_y1n y1n vss 10f
Cw_y2p y2p vss 10f
Cw_y2n y2n vss 10f
Cw_sp sp vss 3f
Cw_sn sn vss 3f
.ends modulator
