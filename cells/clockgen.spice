* Two-phase clock generator
.subckt clockgen vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe
* Single-finger junctions: as=ad=w*0.34u, ps=pd=2*w+0.68u

* buffer the input clock
Xin1 clkn clk vdd vss sg13g2_inv_1
Xin2 clkp clkn vdd vss sg13g2_inv_1

* start a phase only once the other one is released
Xstart1 start1n clkp free2 vdd vss sg13g2_nand2_2
Xstart2 start2n clkn free1 vdd vss sg13g2_nand2_2

* drive early phase 1, inv_4 for 1 pF in about 2 ns
Xe1 phi1e start1n vdd vss sg13g2_inv_4
Xe1i start1 start1n vdd vss sg13g2_inv_2
Xe1b phi1eb start1 vdd vss sg13g2_inv_4

* drive early phase 2
Xe2 phi2e start2n vdd vss sg13g2_inv_4
Xe2i start2 start2n vdd vss sg13g2_inv_2
Xe2b phi2eb start2 vdd vss sg13g2_inv_4

* hold the late phases 10 to 15 ns past the early ones
* The detectors are long-channel inverters, so the slow RC ramp draws little
* crowbar current.
XRh1 start1 hold1r vss rppd w=0.5u l=200u b=0
XCh1 hold1r vss cap_cmim w=6.8u l=6.8u
XMh1p hold1n hold1r vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh1n hold1n hold1r vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRh2 start2 hold2r vss rppd w=0.5u l=200u b=0
XCh2 hold2r vss cap_cmim w=6.8u l=6.8u
XMh2p hold2n hold2r vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh2n hold2n hold2r vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive late phase 1
Xl1 late1 start1n hold1n vdd vss sg13g2_nand2_1
Xl1i late1n late1 vdd vss sg13g2_inv_2
Xp1 phi1 late1n vdd vss sg13g2_inv_4
Xp1b phi1b late1 vdd vss sg13g2_inv_4

* drive late phase 2
Xl2 late2 start2n hold2n vdd vss sg13g2_nand2_1
Xl2i late2n late2 vdd vss sg13g2_inv_2
Xp2 phi2 late2n vdd vss sg13g2_inv_4
Xp2b phi2b late2 vdd vss sg13g2_inv_4

* release each phase one gap after its late output falls
* RC of 306 kohm and 188 fF gives about 80 ns at tt. The ramp starts at the
* late phase output itself, so a slow phase edge lengthens the gap rather
* than eating into it.
XRr1a phi1 rel1a vss rppd w=0.5u l=200u b=0
XRr1b rel1a rel1b vss rppd w=0.5u l=200u b=0
XRr1c rel1b rel1r vss rppd w=0.5u l=200u b=0
XCr1 rel1r vss cap_cmim w=11.2u l=11.2u
XMr1p free1 rel1r vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr1n free1 rel1r vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRr2a phi2 rel2a vss rppd w=0.5u l=200u b=0
XRr2b rel2a rel2b vss rppd w=0.5u l=200u b=0
XRr2c rel2b rel2r vss rppd w=0.5u l=200u b=0
XCr2 rel2r vss cap_cmim w=11.2u l=11.2u
XMr2p free2 rel2r vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr2n free2 rel2r vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* raise strobe from the fall of phi2 until phase 2 is released
Xs strobe0n phi2 free2 vdd vss sg13g2_nor2_1
Xs1 strobe0 strobe0n vdd vss sg13g2_inv_1
Xs2 strobe strobe0 vdd vss sg13g2_inv_2

* slow the detector outputs to about 20 fF
* Bare, the weak detectors switch so abruptly that ngspice cut its step below
* its minimum at every release and stopped the whole-circuit transient.
XCf1 free1 vss cap_cmim w=3.5u l=3.5u
XCf2 free2 vss cap_cmim w=3.5u l=3.5u
XCg1 hold1n vss cap_cmim w=3.5u l=3.5u
XCg2 hold2n vss cap_cmim w=3.5u l=3.5u

* estimated wire loads
Cw_free1 free1 vss 3f
Cw_free2 free2 vss 3f
Cw_strobe strobe vss 5f
.ends clockgen
