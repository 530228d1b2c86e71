* cistherm whole-circuit stimulus
* The including deck sets vlogic, tclk and treset, drives the nodes vsup (the supply) and
* start_unit (start, 0 to 1), and defines the logic model cistherm_logic, whose
* conversion length differs per bench.
.include circuit/integrator1.spice
.include circuit/integrator2.spice
.include circuit/modulator.spice
.include circuit/cistherm.spice

.model cistherm_to_logic adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=100p fall_delay=100p)
.model cistherm_from_logic dac_bridge(out_low=0 out_high={vlogic} t_rise=1n t_fall=1n)

.param code=8
.param t0v={floor(code/1)-2*floor(code/2)}
.param t1v={floor(code/2)-2*floor(code/4)}
.param t2v={floor(code/4)-2*floor(code/8)}
.param t3v={floor(code/8)-2*floor(code/16)}

* supply through 1 ohm
Rsup vsup vdd 1

* Every input is scaled by the supply, so that its levels follow a supply step.
* 1 MHz clock from tclk on, 1 kohm source, 2 ns edges
Vclk clk_unit 0 pulse(0 1 {tclk} 2n 2n 498n 1u)
Bclk clk_src 0 v=v(clk_unit)*v(vsup)
Rclk clk_src clk 1k

* logic reset and start
Vrst rst_unit 0 pwl(0 0 {treset} 0 {treset+2n} 1)
Brst rst_src 0 v=v(rst_unit)*v(vsup)
Rrst rst_src rst_n 1k
Bstart start_src 0 v=v(start_unit)*v(vsup)
Rstart start_src start 1k

* trim code
Bt0 t0_src 0 v={t0v}*v(vsup)
Bt1 t1_src 0 v={t1v}*v(vsup)
Bt2 t2_src 0 v={t2v}*v(vsup)
Bt3 t3_src 0 v={t3v}*v(vsup)
Rt0 t0_src trim0 1k
Rt1 t1_src trim1 1k
Rt2 t2_src trim2 1k
Rt3 t3_src trim3 1k

Xip vdd 0 clk rst_n start trim0 trim1 trim2 trim3
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 done busy cistherm

* output loads
Cl_data0 data0 0 10f
Cl_data1 data1 0 10f
Cl_data2 data2 0 10f
Cl_data3 data3 0 10f
Cl_data4 data4 0 10f
Cl_data5 data5 0 10f
Cl_data6 data6 0 10f
Cl_data7 data7 0 10f
Cl_data8 data8 0 10f
Cl_data9 data9 0 10f
Cl_data10 data10 0 10f
Cl_data11 data11 0 10f
Cl_data12 data12 0 10f
Cl_data13 data13 0 10f
Cl_data14 data14 0 10f
Cl_data15 data15 0 10f
Cl_data16 data16 0 10f
Cl_data17 data17 0 10f
Cl_data18 data18 0 10f
Cl_data19 data19 0 10f
Cl_done done 0 10f
Cl_busy busy 0 10f

.options method=gear reltol=1e-4
.save i(vsup) v(done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(data16) v(data17) v(data18) v(data19)
.save v(xip.xmod.phi1) v(xip.xmod.phi1e) v(xip.xmod.phi2) v(xip.vptat) v(xip.vref) v(xip.bs)
.save v(xip.xmod.sel) v(xip.xmod.rst)
.save v(xip.xmod.y1p) v(xip.xmod.y1n) v(xip.xmod.y2p) v(xip.xmod.y2n)
.save v(xip.xmod.xint1.inp) v(xip.xmod.xint1.inn)
.save v(xip.xmod.vcmi) v(xip.xmod.vcmo) v(xip.xmod.vcmp) v(xip.xmod.xpre.tail)
.save v(xip.xmod.xint2.inp) v(xip.xmod.xint2.inn)
