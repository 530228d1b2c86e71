* cistherm top level
* The bench defines the models cistherm_logic (d_cosim), cistherm_to_logic and
* cistherm_from_logic, because the conversion length and supply differ per bench.
.subckt cistherm vdd vss clk rst_n start trim0 trim1 trim2 trim3
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 done busy

* vss_sense joins vss here only
Xel vdd vss vss trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 el_pg el_pg element
Xmod vdd vss vptat vref vss ib1 ib2 ib3 ib4 clk sel_d rst_d bs modulator

* control logic
Ain [clk rst_n start bs] [lclk lrst_n lstart lbs] cistherm_to_logic
Actrl [lclk lrst_n lstart lbs]
+ [lsel lrst_int lbusy ldone ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 ld9
+ ld10 ld11 ld12 ld13 ld14 ld15 ld16 ld17 ld18 ld19] null cistherm_logic
Aout [lsel lrst_int lbusy ldone ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 ld9
+ ld10 ld11 ld12 ld13 ld14 ld15 ld16 ld17 ld18 ld19]
+ [sel_d rst_d busy done data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ data10 data11 data12 data13 data14 data15 data16 data17 data18 data19] cistherm_from_logic

* estimated wire loads
Cw_vptat vptat vss 20f
Cw_vref vref vss 20f
.ends cistherm
