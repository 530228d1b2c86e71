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

* load with diodes in moderate inversion
* The pair's VGS falls by about 0.1 V from -40 to 125 C and its VDSAT rises,
* while a load at high overdrive keeps its VSG, so the pair leaves saturation
* at ss and 125 C. W/L is 0.4 to hold the load's overdrive near 80 mV, and L
* is short to keep the output pole above 5 MHz.
XMlp outp outp vdd vdd sg13_lv_pmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMln outn outn vdd vdd sg13_lv_pmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cancel half the load gm
* The cross-coupled pair has half the diode W/L at the same L, so the ratio
* holds over corners. It restores the gain that the low-overdrive load gives
* up (3.8 to 5.3 over corners) and stays far from latching.
XMxp outp outn vdd vdd sg13_lv_pmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMxn outn outp vdd vdd sg13_lv_pmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends preamp
