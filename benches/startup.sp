element start-up bench

.options method=gear

* ramp the supply through 1 ohm
Vramp vramp 0 dc {vdd} pwl(0 0 1m {vdd})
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

.save v(vptat) @n.xdut.xmst.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_pmos[ids]

.control
set num_threads=1

* power up from all nodes at 0 V
tran 100n 1.3m 0 1u uic
meas tran vptat_final avg v(vptat) from=1.25m to=1.3m
let ist = @n.xdut.xmst.nsg13_lv_nmos[ids]
let ione = @n.xdut.xm1.nsg13_lv_pmos[ids]
let startup_off_na = 1e9 * abs(ist[length(ist) - 1])
let i1_end = abs(ione[length(ione) - 1])
let outside = abs(v(vptat) - vptat_final) gt 0.01 * vptat_final
let settle_us = 1e6 * (vecmax(time * outside) - 1m)
* settled before the ramp ended counts as zero
if settle_us < 0
  let settle_us = 0
end
echo "vptat_final = $&vptat_final"
echo "startup_off_na = $&startup_off_na"
set settle = "$&settle_us"
set final = "$&vptat_final"
set offna = "$&startup_off_na"
set ione = "$&i1_end"

* find the working point at the same corner and code
op
let vptat_dc = v(vptat)
echo "vptat_dc = $&vptat_dc"
let fails = (abs($final - vptat_dc) gt 0.01 * vptat_dc) + ($offna * 1e-9 gt 0.01 * $ione)
if fails > 0
  echo "settle_us = 1e6"
else
  echo "settle_us = $settle"
end
.endc
.end
