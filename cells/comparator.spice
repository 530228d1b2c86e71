* StrongARM comparator
.subckt comparator vdd vss inp inn clk q qb
* Single-finger junctions: as=ad=w*0.34u, ps=pd=2*w+0.68u
* The preamplifier output sits at 0.58 to 1.0 V over corners, too low at its low end for an
* nMOS pair at ss and -40 C, so the latch has a pMOS input pair and resets low.

* invert the strobe for the tail and the reset switches
Xclkb clkb clk vdd vss sg13g2_inv_1

* switch the tail on while clk is high
XMt tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense the input, wide for low offset
XMinp xa inp tail vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMinn xb inn tail vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerate with cross-coupled pairs
XMpa outa outb xa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb outb outa xb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMna outa outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnb outb outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset every internal node low while clk is low
XMra outa clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrb outb clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrxa xa clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrxb xb clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* buffer both outputs with equal loads
Xia setb outb vdd vss sg13g2_inv_1
Xib resetb outa vdd vss sg13g2_inv_1

* hold the decision between strobes
Xq q setb qb vdd vss sg13g2_nand2_1
Xqb qb resetb q vdd vss sg13g2_nand2_1
.ends comparator
