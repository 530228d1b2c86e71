* cistherm sensor bench body
.param vlogic={vdd}

* power up from zero on a 5 us ramp
Vsup vsup 0 pwl(0 0 5u {vdd})

* start once the element and the references have settled
.param tstart=55.2u
* Release the logic's reset 200 ns after the first falling clock edge, inside the window
* that the flow times, and raise start 200 ns after a falling edge too.
.param treset={tstart-4.0u}

* Stop the clock until the last five idle cycles. The element needs up to 51 us after the
* ramp to settle, and an idle clocked microsecond costs as much CPU as a converting one.
.param tclk={tstart-4.7u}
.csparam tconv={tstart+0.3u}
.csparam tend={tstart+200.3u}
.csparam tstop={tstart+201.8u}
Vstart start_unit 0 pwl(0 0 {tstart} 0 {tstart+2n} 1)

* logic built for 200 cycles
.model cistherm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cistherm_200.vvp"]

.include benches/conversion.spice

* values read in .control
.csparam vhalf={vdd/2}
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice limits the step to the print step, so that is kept coarse
tran 100n $&tstop

* Newton iterations and time points, which a stop's record needs
rusage everything

* waveforms for the figures that need phase edges
let phi1 = v(xip.xmod.phi1)
let phi1e = v(xip.xmod.phi1e)
let phi2 = v(xip.xmod.phi2)
let vptat = v(xip.vptat)
let vref = v(xip.vref)
let vsense = 0*vptat
let bs = v(xip.bs)
let sel = v(xip.xmod.sel)
let rst = v(xip.xmod.rst)
let y1 = v(xip.xmod.y1p) - v(xip.xmod.y1n)
let y2 = v(xip.xmod.y2p) - v(xip.xmod.y2n)
let vin1 = (v(xip.xmod.xint1.inp) + v(xip.xmod.xint1.inn))/2
let vcmi = v(xip.xmod.vcmi)
let vcmo = v(xip.xmod.vcmo)
let vcmp = v(xip.xmod.vcmp)
wrdata sensor.dat phi1 phi1e phi2 vptat vref vsense bs sel rst y1 y2 vin1 vcmi vcmo vcmp

* decimator output at the end of the run
let code_vec = (v(data0) gt vhalf)*1 + (v(data1) gt vhalf)*2 + (v(data2) gt vhalf)*4 + (v(data3) gt vhalf)*8 + (v(data4) gt vhalf)*16 + (v(data5) gt vhalf)*32 + (v(data6) gt vhalf)*64 + (v(data7) gt vhalf)*128 + (v(data8) gt vhalf)*256 + (v(data9) gt vhalf)*512 + (v(data10) gt vhalf)*1024 + (v(data11) gt vhalf)*2048 + (v(data12) gt vhalf)*4096 + (v(data13) gt vhalf)*8192 + (v(data14) gt vhalf)*16384 + (v(data15) gt vhalf)*32768 + (v(data16) gt vhalf)*65536 + (v(data17) gt vhalf)*131072 + (v(data18) gt vhalf)*262144 + (v(data19) gt vhalf)*524288
let last = length(time) - 1
let data = code_vec[last]
let done_end = v(done)[last] gt vhalf
echo "data = $&data" > sensor.txt
echo "done = $&done_end" >> sensor.txt

* power over the conversion
meas tran isup avg i(vsup) from=$&tconv to=$&tend
let power_uw = -isup*supply*1e6
echo "power_uw = $&power_uw"

* output common modes and headroom over the conversion
let y1cm = (v(xip.xmod.y1p) + v(xip.xmod.y1n))/2
let y2cm = (v(xip.xmod.y2p) + v(xip.xmod.y2n))/2
let vin2 = (v(xip.xmod.xint2.inp) + v(xip.xmod.xint2.inn))/2
meas tran out1_cm_v avg y1cm from=$&tconv to=$&tend
meas tran out2_cm_v avg y2cm from=$&tconv to=$&tend
meas tran in2_cm_v avg vin2 from=$&tconv to=$&tend
meas tran pre_tail_v min v(xip.xmod.xpre.tail) from=$&tconv to=$&tend
let y1abs = abs(y1)
let y2abs = abs(y2)
meas tran y1_peak_v max y1abs from=$&tconv to=$&tend
meas tran y2_peak_v max y2abs from=$&tconv to=$&tend
.endc
