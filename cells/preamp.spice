* Kickback preamplifier
.subckt preamp vdd vss inp inn outp outn ib
* Single-finger junctions: as=ad=w*0.34u, ps=pd=2*w+0.68u

* mirror the bias current 1:1 into the tail, long for output resistance
XMb ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt tail ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense the input, W/L kept low so the tail sits lower and the pair stays saturated
* XMinp is 3 % wider, about 1 mV of built-in offset: with the integrators in reset
* the input is exactly balanced, and the latch must not sit metastable at every strobe.
XMinp outn inp tail vss sg13_lv_nmos w=2.06u l=1u ng=1 as=0.7p ad=0.7p ps=4.8u pd=4.8u
XMinn outp inn tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load with diodes in strong inversion
XMlp outp outp vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMln outn outn vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cancel part of the load gm
* The cross-coupled pair has a quarter of the diode W/L. It lifts the gain
* from about 2.8 to 4 without lowering the output common mode, which the
* pair headroom at ss and 1.08 V cannot spare.
XMxp outp outn vdd vdd sg13_lv_pmos w=0.25u l=10u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMxn outn outp vdd vdd sg13_lv_pmos w=0.25u l=10u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* estimated wire loads
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends preamp
