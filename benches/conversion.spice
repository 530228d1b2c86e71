* cistherm whole-circuit stimulus
* The including deck sets vsupply, and for other cycle counts compiles other logic.
.include sg13g2_stdcell.spice
.include circuit/integrator1.spice
.include circuit/integrator2.spice
.include circuit/modulator.spice
.include circuit/cistherm.spice

* logic built for CYCLES = 200
.model cistherm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cistherm_200.vvp"]
.model cistherm_to_logic adc_bridge(in_low={vsupply/2} in_high={vsupply/2} rise_delay=100p fall_delay=100p)
.model cistherm_from_logic dac_bridge(out_low=0 out_high={vsupply} t_rise=1n t_fall=1n)

.param code=8
.param tramp=5u

* hold the logic in reset until the element and the references have settled
* After the 5 us ramp the element's mu is within 0.005 only after 25 to 45 us,
* and vcmi within 1 mV only after about 60 us.
.param treset=66u
.param tstart=70.2u
.csparam tconv={tstart+0.3u}
.csparam tend={tstart+200.3u}
.csparam tstop={tstart+201.8u}

* supply ramp from zero
Vsup vsup 0 pwl(0 0 {tramp} {vsupply})
Rsup vsup vdd 1

* 1 MHz clock, 1 kohm source, 2 ns edges
Vclk clk_src 0 pulse(0 {vsupply} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 1k

* start held high once raised
Vrst rst_src 0 pwl(0 0 {treset} 0 {treset+2n} {vsupply})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vsupply})
Rstart start_src start 1k

* trim code
Vt0 t0_src 0 {vsupply*(floor(code/1)-2*floor(code/2))}
Vt1 t1_src 0 {vsupply*(floor(code/2)-2*floor(code/4))}
Vt2 t2_src 0 {vsupply*(floor(code/4)-2*floor(code/8))}
Vt3 t3_src 0 {vsupply*(floor(code/8)-2*floor(code/16))}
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

* ngspice lowers trtol to 1 for XSPICE devices, which multiplies the timepoints.
* At 7 the run stopped at a phi1 edge, and at 3 it ran past that point.
.options method=gear reltol=1e-4 xtrtol=3
.save i(vsup) v(done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(data16) v(data17) v(data18) v(data19)
.save v(xip.xmod.phi1) v(xip.xmod.phi2) v(xip.vptat) v(xip.vref) v(xip.bs)
.save v(xip.xmod.sel) v(xip.xmod.rst)
.save v(xip.xmod.y1p) v(xip.xmod.y1n) v(xip.xmod.y2p) v(xip.xmod.y2n)
.save v(xip.xmod.xint1.inp) v(xip.xmod.xint1.inn)
.save v(xip.xmod.vcmi) v(xip.xmod.vcmo) v(xip.xmod.vcmp) v(xip.xmod.xpre.tail)
.save v(xip.xmod.xint2.inp) v(xip.xmod.xint2.inn)
