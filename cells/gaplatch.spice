* Gap latch
.subckt gaplatch vdd vss d q phi1 phi2
* Single-finger junctions: as=ad=w*0.34u, ps=pd=2*w+0.68u

* buffer the bridged logic level
Xin dn d vdd vss sg13g2_inv_1

* open only while both phases are low
Xopen open phi1 phi2 vdd vss sg13g2_nor2_1
Xopenb openb open vdd vss sg13g2_inv_1

* pass the input while open, minimum size
XMin dn open mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip dn openb mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive a few switch-driver gates
Xq q mid vdd vss sg13g2_inv_2

* keep the state while closed
Xfb fb q vdd vss sg13g2_inv_1
XMkn fb openb mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkp fb open mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends gaplatch
