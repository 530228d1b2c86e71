element start-up bench

.param tramp=1m
.options method=gear

* ramp the supply through 1 ohm
Vramp vramp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rdd vramp vdd 1
Rsense vss_sense 0 1

* hold code 8 through 1 kohm
Rt3 vdd trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xdut vdd 0 vss_sense trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 pg pg element

* sink the bias currents at 0.5 V
Vib ibs 0 0.5
Rib1 ib1 ibs 10k
Rib2 ib2 ibs 10k
Rib3 ib3 ibs 10k
Rib4 ib4 ibs 10k

* load each output with two 100 fF sampling capacitors and routing
Cptat vptat 0 250f
Cref vref 0 250f

.nodeset v(pg)={vdd-0.55} v(xdut.lift)=0.15 v(xdut.nb)=0.27 v(xdut.sa)=0.43 v(xdut.sb)=0.43 v(xdut.na)={vdd-0.5} v(xdut.tail)=0.23

* copy the start-up pull-down and R1 across the element's own nets
* The extracted netlist renumbers the element's devices, so their currents are read from
* these copies. Keep them equal to XMst and the R1 pieces in cells/element.spice.
Epd_d pd_top 0 vol='v(pg)'
Epd_g pd_gate 0 vol='v(xdut.su)'
Epd_s pd_source 0 vol='v(xdut.lift)'
Vpd pd_top pd_drain 0
Xpd pd_drain pd_gate pd_source 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Er1_a r1_top 0 vol='v(xdut.sa)'
Er1_b r1_bottom 0 vol='v(xdut.s1)'
Vr1 r1_top r1_0 0
Xr1a r1_0 r1_1 0 rppd w=1u l=104.65u b=0
Xr1b r1_1 r1_2 0 rppd w=1u l=104.65u b=0
Xr1c r1_2 r1_3 0 rppd w=1u l=100.1u b=0
Xr1d r1_3 r1_4 0 rppd w=1u l=100.1u b=0
Xr1e r1_4 r1_bottom 0 rppd w=1u l=100.1u b=0

.save v(vptat) v(xdut.su) v(xdut.lift) i(vpd) i(vr1)

.control
set num_threads=1

* find the working point at the same corner and code
op
let vptat_dc = v(vptat)
echo "vptat_dc = $&vptat_dc"
set dc = "$&vptat_dc"

* power up from all nodes at 0 V on the 1 ms ramp
tran 100n 1.3m 0 1u uic
meas tran vptat_final avg v(vptat) from=1.25m to=1.3m
let ist = i(vpd)
let ione = i(vr1)
let reverse = v(xdut.lift) - v(xdut.su)
let last = length(ist) - 1
let startup_off_na = 1e9 * abs(ist[last])
let i1_end = abs(ione[last])
let startup_reverse_mv = 1e3 * reverse[last]
let outside = abs(v(vptat) - vptat_final) gt 0.01 * vptat_final
let settle = 1e6 * (vecmax(time * outside) - 1m)
* settled before the ramp ended counts as zero
if settle < 0
  let settle = 0
end
echo "vptat_final = $&vptat_final"
echo "startup_off_na = $&startup_off_na"
echo "startup_reverse_mv = $&startup_reverse_mv"
let fails = (abs(vptat_final - $dc) gt 0.01 * $dc) + (startup_off_na * 1e-9 gt 0.01 * i1_end)
if fails > 0
  let settle = 1e6
end
echo "settle_us = $&settle"

* repeat on the whole-circuit benches' 5 us ramp
alterparam tramp = 5u
reset
tran 10n 300u 0 100n uic
meas tran vptat_fast avg v(vptat) from=290u to=300u
let outside = abs(v(vptat) - vptat_fast) gt 0.01 * vptat_fast
let settle = 1e6 * (vecmax(time * outside) - 5u)
if settle < 0
  let settle = 0
end
if abs(vptat_fast - $dc) gt 0.01 * $dc
  let settle = 1e6
end
echo "settle_fast_us = $&settle"

* repeat on a 10 ms ramp
alterparam tramp = 10m
reset
tran 1u 10.5m 0 10u uic
meas tran vptat_slow avg v(vptat) from=10.4m to=10.5m
let outside = abs(v(vptat) - vptat_slow) gt 0.01 * vptat_slow
let settle = 1e6 * (vecmax(time * outside) - 10m)
if settle < 0
  let settle = 0
end
if abs(vptat_slow - $dc) gt 0.01 * $dc
  let settle = 1e6
end
echo "settle_slow_us = $&settle"
.endc
.end
