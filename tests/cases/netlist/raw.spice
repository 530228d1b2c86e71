* two-resistor case written for the netlist test
.subckt element vss top mid
X0 element_ladder_0/a_10_0# element_ladder_0/top vss rppd l=4.55u w=1u
X1 mid element_ladder_0/a_10_0# vss rppd l=4.55u w=1u
X2 vss vss vss vss sg13_lv_nmos w=1u l=1u
X3 mid top vss vss sg13_lv_nmos w=1u l=1u
C0 element_ladder_0/a_10_50# vss 2f
C1 element_ladder_0/a_10_50# mid 0.5f
C2 mid vss 1f
.ends
