cistherm supply bench: 200 cycles at 1.08 V and at 1.32 V
.param vsupply=1.08
.include benches/conversion.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* low supply
* ngspice limits the step to the print step, so that is kept coarse
tran 100n $&tstop
let vhalf = 0.54
* waveforms for the figures that need phase edges
let phi1 = v(xip.xmod.phi1)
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
wrdata low.dat phi1 phi2 vptat vref vsense bs sel rst y1 y2 vin1 vcmi vcmo vcmp

* decimator output at the end of the run
let code_vec = (v(data0) gt vhalf)*1 + (v(data1) gt vhalf)*2 + (v(data2) gt vhalf)*4 + (v(data3) gt vhalf)*8 + (v(data4) gt vhalf)*16 + (v(data5) gt vhalf)*32 + (v(data6) gt vhalf)*64 + (v(data7) gt vhalf)*128 + (v(data8) gt vhalf)*256 + (v(data9) gt vhalf)*512 + (v(data10) gt vhalf)*1024 + (v(data11) gt vhalf)*2048 + (v(data12) gt vhalf)*4096 + (v(data13) gt vhalf)*8192 + (v(data14) gt vhalf)*16384 + (v(data15) gt vhalf)*32768 + (v(data16) gt vhalf)*65536 + (v(data17) gt vhalf)*131072 + (v(data18) gt vhalf)*262144 + (v(data19) gt vhalf)*524288
let last = length(time) - 1
let data = code_vec[last]
let done_end = v(done)[last] gt vhalf
echo "data = $&data" > low.txt
echo "done = $&done_end" >> low.txt

* high supply
alterparam vsupply=1.32
reset
tran 100n $&tstop
let vhalf = 0.66
* waveforms for the figures that need phase edges
let phi1 = v(xip.xmod.phi1)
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
wrdata high.dat phi1 phi2 vptat vref vsense bs sel rst y1 y2 vin1 vcmi vcmo vcmp

* decimator output at the end of the run
let code_vec = (v(data0) gt vhalf)*1 + (v(data1) gt vhalf)*2 + (v(data2) gt vhalf)*4 + (v(data3) gt vhalf)*8 + (v(data4) gt vhalf)*16 + (v(data5) gt vhalf)*32 + (v(data6) gt vhalf)*64 + (v(data7) gt vhalf)*128 + (v(data8) gt vhalf)*256 + (v(data9) gt vhalf)*512 + (v(data10) gt vhalf)*1024 + (v(data11) gt vhalf)*2048 + (v(data12) gt vhalf)*4096 + (v(data13) gt vhalf)*8192 + (v(data14) gt vhalf)*16384 + (v(data15) gt vhalf)*32768 + (v(data16) gt vhalf)*65536 + (v(data17) gt vhalf)*131072 + (v(data18) gt vhalf)*262144 + (v(data19) gt vhalf)*524288
let last = length(time) - 1
let data = code_vec[last]
let done_end = v(done)[last] gt vhalf
echo "data = $&data" > high.txt
echo "done = $&done_end" >> high.txt
.endc
.end
