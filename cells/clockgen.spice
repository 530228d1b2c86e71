* Two-phase clock generator
.subckt clockgen vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb gap gapb
* Single-finger junctions: as=ad=w*0.34u, ps=pd=2*w+0.68u

* buffer the clock into the ladder, inv_1 for a 312 kohm load
Xin clkn clk vdd vss sg13g2_inv_1

* delay the clock through one RC ladder
* Both clock edges run through the same ladder, and the hold and the release
* are read from its taps, so a half period has three bursts of timepoints: the
* clock edge, the hold and the release. 312 kohm and 250 fF give a gap of
* about 74 ns at tt, 59 ns at fast and 90 ns at slow.
XRa clkn ramp1 vss rppd w=0.5u l=200u b=0
XRb ramp1 ramp2 vss rppd w=0.5u l=200u b=0
XRc ramp2 ramp3 vss rppd w=0.5u l=200u b=0
XCr ramp3 vss cap_cmim w=13u l=13u

* hold back the first tap, 24 fF
* Without it the tap jumps a third of the step at once and the hold came only
* 8 ns after the clock edge at tt.
XCh0 ramp1 vss cap_cmim w=4u l=4u

* detect the hold on the first tap
* Long channels keep the crowbar current on the slow ramp small. The pMOS is
* wider to put the threshold near vdd/2, so both clock edges see the same delay.
XMhp hold ramp1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhn hold ramp1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* detect the release at the end of the ladder, sized as the hold detector
XMrp rel ramp3 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrn rel ramp3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slow the detector outputs to about 20 fF
* Bare, the weak detectors switch so abruptly that ngspice cut its step below
* its minimum at every release and stopped the whole-circuit transient.
XCh hold vss cap_cmim w=3.5u l=3.5u
XCl rel vss cap_cmim w=3.5u l=3.5u

* end the early phases at the clock edge, start them at the release
* Size 1 drives the 30 to 60 fF of switch gates on each line in about 1 ns.
Xe1 phi1eb clk rel vdd vss sg13g2_nand2_1
Xe1b phi1e phi1eb vdd vss sg13g2_inv_1
Xe2 phi2e clk rel vdd vss sg13g2_nor2_1
Xe2b phi2eb phi2e vdd vss sg13g2_inv_1

* end the late phases at the hold, start them at the release
* Size 1 drives the 40 to 90 fF of switch gates on each line in about 1 ns.
Xl1 phi1b hold rel vdd vss sg13g2_nand2_1
Xl1b phi1 phi1b vdd vss sg13g2_inv_1
Xl2 phi2 hold rel vdd vss sg13g2_nor2_1
Xl2b phi2b phi2 vdd vss sg13g2_inv_1

* mark the gap for both gap latches, size 1 for four pass gates
Xgap gap phi1 phi2 vdd vss sg13g2_nor2_1
Xgapb gapb gap vdd vss sg13g2_inv_1

* estimated wire loads
Cw_hold hold vss 3f
Cw_rel rel vss 3f
Cw_gap gap vss 5f
Cw_gapb gapb vss 5f
.ends clockgen
