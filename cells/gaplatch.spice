* Gap latch
.subckt gaplatch vdd vss d q qb gap gapb
* Single-finger junctions: as=ad=w*0.34u, ps=pd=2*w+0.68u

* buffer the bridged logic level, inv_1 for one pass gate
Xin dn d vdd vss sg13g2_inv_1

* pass the input while both phases are low, minimum size
XMin dn gap mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip dn gapb mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive the nMOS switch gates, inv_2 for the eight reset switches
Xq q mid vdd vss sg13g2_inv_2

* keep the state while closed, and drive the pMOS switch gates
* The keeper's inverter is the complement output. inv_1 drives the eight
* reset pMOS gates, about 50 fF, in about 2 ns, well inside the shortest gap.
Xqb qb q vdd vss sg13g2_inv_1
XMkn qb gapb mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkp qb gap mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends gaplatch
