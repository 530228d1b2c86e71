Clock generator, gap latch, preamplifier and comparator
.include sg13g2_stdcell.spice

* supply each device under test separately to read its power
Vclk_sup vdd_clk 0 {vdd}
Vlat_sup vdd_lat 0 {vdd}
Vpre_sup vdd_pre 0 {vdd}
Vcmp_sup vdd_cmp 0 {vdd}
Vaux_sup vdd_aux 0 {vdd}

* drive a 1 MHz clock through 1 kohm
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 1k

Xclk vdd_clk 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb gap gapb clockgen

* load every phase line with the switch gates it drives in the modulator
* Each line carries one device of the summed gate width, its channel at a
* mid-rail level. The comparator below adds its strobe input to phi2b.
Vmid mid 0 0.55

* phi1 and phi2: seven tgates, the vptat nMOS and eight CMFB switches each
XMphi1 mid phi1 mid 0 sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=4.896p ps=29.48u pd=29.48u
XMphi1b mid phi1b mid vdd_aux sg13_lv_pmos w=25.8u l=0.13u ng=3 as=8.772p ad=8.772p ps=52.28u pd=52.28u
XMphi2 mid phi2 mid 0 sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=4.896p ps=29.48u pd=29.48u
XMphi2b mid phi2b mid vdd_aux sg13_lv_pmos w=25.8u l=0.13u ng=3 as=8.772p ad=8.772p ps=52.28u pd=52.28u

* phi1e: six tgates on the virtual-ground and summing nodes
XMphi1e mid phi1e mid 0 sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMphi1eb mid phi1eb mid vdd_aux sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u

* phi2e: four tgates on the virtual-ground nodes
XMphi2e mid phi2e mid 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMphi2eb mid phi2eb mid vdd_aux sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* toggle the latch input inside phi1, at 2.75 us and 4.75 us
Vd d 0 PULSE(0 {vdd} 2.75u 100p 100p 2u 4u)
Xlat vdd_lat 0 d lq lqb gap gapb gaplatch

* load the latch with three switch-driver gates
Xfo1 fo1 lq vdd_aux 0 sg13g2_inv_1
Xfo2 fo2 lq vdd_aux 0 sg13g2_inv_1
Xfo3 fo3 lq vdd_aux 0 sg13g2_inv_1

* element at code 8 and the reference, which set the preamplifier's bias and vcmp
Rel_sense el_sense 0 1
Rel_t3 vdd_aux el_t3 1k
Rel_t2 el_t2 0 1k
Rel_t1 el_t1 0 1k
Rel_t0 el_t0 0 1k
Xel vdd_aux 0 el_sense el_t0 el_t1 el_t2 el_t3 el_ptat el_ref el_ib1 el_ib2 el_ib3 el_ib4 el_pg el_pg element
Cel_ptat el_ptat 0 200f
Cel_ref el_ref 0 200f
Vel_ib el_ibs 0 0.5
Rel_ib1 el_ib1 el_ibs 10k
Rel_ib2 el_ib2 el_ibs 10k
Xref vdd_aux 0 el_ib4 vcmi vcmo vcmp vcmo reference

* apply +2 mV until 3 us and -2 mV after around vcmp, through 100 kohm each side
Vinp srcp vcmp PWL(0 1m 3u 1m 3.01u -1m)
Vinn srcn vcmp PWL(0 -1m 3u -1m 3.01u 1m)
Rinp srcp inp 100k
Rinn srcn inn 100k

* add the summing node capacitance of the adder
Cinp inp 0 100f
Cinn inn 0 100f

Xpre vdd_pre 0 inp inn outp outn el_ib3 preamp
Xcmp vdd_cmp 0 outp outn phi2b q qb comparator

.nodeset v(el_pg)={vdd-0.55} v(xel.lift)=0.15 v(xel.nb)=0.27 v(xel.sa)=0.43 v(xel.sb)=0.43 v(xel.na)={vdd-0.5} v(xel.tail)=0.23

.options method=gear reltol=1e-4
.save v(phi1) v(phi2) v(phi1e) v(phi2e) v(phi2b) v(lq) v(q) v(qb)
.save v(xcmp.setb) v(xcmp.resetb)
.save v(vdd_aux) v(vcmp) v(outp) v(outn) i(Vclk_sup) i(Vlat_sup) i(Vpre_sup) i(Vcmp_sup)

.control
set num_threads=1

* find the preamplifier bias point
op
let vcmp_v = v(vcmp)
echo "vcmp_v = $&vcmp_v"
let head = @n.xpre.xmt.nsg13_lv_nmos[vds] - @n.xpre.xmt.nsg13_lv_nmos[vdss]
let tail_headroom_mv = 1000*head
echo "tail_headroom_mv = $&tail_headroom_mv"
let pair_head = @n.xpre.xminp.nsg13_lv_nmos[vds] - @n.xpre.xminp.nsg13_lv_nmos[vdss]
let pair_headroom_mv = 1000*pair_head
echo "pair_headroom_mv = $&pair_headroom_mv"

* sweep one input for the gain, point 10 is 1 mV differential
dc Vinp -1m 1m 0.1m
let gain_curve = deriv(v(outp) - v(outn))
let preamp_gain = gain_curve[10]
echo "preamp_gain = $&preamp_gain"

* run six clock periods
echo "running transient"
tran 0.5n 6.2u

* take the threshold from the supply node
let vh = v(vdd_aux)[0]/2
let vsup = 2*vh

* track the earlier of the two latch inputs falling
let dec_node = (v(xcmp.setb) + v(xcmp.resetb) - abs(v(xcmp.setb) - v(xcmp.resetb)))/2

* measure every period from 2 us on
* Each time is preset to a sentinel, so a failed measure drives its figure
* out of range instead of reusing the previous period.
let gap_min = 1
let gap_max = 0
let early_min = 1
let strobe_min = 1
let decide_max = 0
let period = 2
while period < 6
  echo "measuring period starting at $&period us"
  let ta = (period + 0.3)*1e-6
  let tb = (period + 0.8)*1e-6
  let tf2 = 0
  let tr1 = 1
  let tf2e = 1
  let tf1 = 0
  let tr2 = 1
  let tf1e = 1
  let tsr = 0
  let tsf = 0
  let tdec = 1
  meas tran tf2 when v(phi2)=$&vh fall=1 td=$&ta
  meas tran tr1 when v(phi1)=$&vh rise=1 td=$&ta
  meas tran tf2e when v(phi2e)=$&vh fall=1 td=$&ta
  meas tran tsr when v(phi2b)=$&vh rise=1 td=$&ta
  meas tran tsf when v(phi2b)=$&vh fall=1 td=$&ta
  meas tran tdec when dec_node=$&vh fall=1 td=$&ta
  meas tran tf1 when v(phi1)=$&vh fall=1 td=$&tb
  meas tran tr2 when v(phi2)=$&vh rise=1 td=$&tb
  meas tran tf1e when v(phi1e)=$&vh fall=1 td=$&tb
  let gap21 = tr1 - tf2
  let gap12 = tr2 - tf1
  let early1 = tf1 - tf1e
  let early2 = tf2 - tf2e
  let strobe_width = tsf - tsr
  let decide = tdec - tsr
  let gap_min = min(gap_min, min(gap21, gap12))
  let gap_max = max(gap_max, max(gap21, gap12))
  let early_min = min(early_min, min(early1, early2))
  let strobe_min = min(strobe_min, strobe_width)
  let decide_max = max(decide_max, decide)
  let period = period + 1
end

* time the output flip after the sign change at 3 us
let tsr = 0
let tqf = 1
meas tran tsr when v(phi2b)=$&vh rise=1 td=3.3u
meas tran tqf when v(q)=$&vh fall=1 td=3.3u
let decide_max = max(decide_max, tqf - tsr)

* report the timing figures
let gap_min_ns = 1e9*gap_min
let gap_max_ns = 1e9*gap_max
let early_ns = 1e9*early_min
let strobe_ns = 1e9*strobe_min
let decide_ns = 1e9*decide_max
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_ns = $&early_ns"
echo "strobe_ns = $&strobe_ns"
echo "decide_ns = $&decide_ns"

* check that q is high for +2 mV and low for -2 mV
echo "checking comparator and latch outputs"
meas tran q_pos1 find v(q) at=1.95u
meas tran q_pos2 find v(q) at=2.95u
meas tran q_neg1 find v(q) at=4.45u
meas tran q_neg2 find v(q) at=5.95u
let comp_ok = (q_pos1 gt vh) & (q_pos2 gt vh) & (q_neg1 lt vh) & (q_neg2 lt vh)
echo "comp_ok = $&comp_ok"

* check that the latch holds through phi1 and follows d in the next gap
let tlr = 0
let tlf = 0
meas tran lq_before_rise find v(lq) at=2.95u
meas tran lq_before_fall find v(lq) at=4.95u
meas tran lq_end find v(lq) at=5.95u
meas tran tlr when v(lq)=$&vh rise=1 td=2.6u
meas tran tlf when v(lq)=$&vh fall=1 td=4.6u
meas tran p1_at_rise find v(phi1) at=$&tlr
meas tran p2_at_rise find v(phi2) at=$&tlr
meas tran p1_at_fall find v(phi1) at=$&tlf
meas tran p2_at_fall find v(phi2) at=$&tlf
let latch_ok = (lq_before_rise lt vh) & (lq_before_fall gt vh) & (lq_end lt vh)
let latch_ok = latch_ok & (p1_at_rise lt vh) & (p2_at_rise lt vh) & (p1_at_fall lt vh) & (p2_at_fall lt vh)
let latch_ok = latch_ok & (tlr gt 2.75u) & (tlr lt 3.6u) & (tlf gt 4.75u) & (tlf lt 5.6u)
echo "latch_ok = $&latch_ok"

* average the supply power from 2 us to 6 us
meas tran i_clk avg i(Vclk_sup) from=2u to=6u
meas tran i_lat avg i(Vlat_sup) from=2u to=6u
meas tran i_pre avg i(Vpre_sup) from=2u to=6u
meas tran i_cmp avg i(Vcmp_sup) from=2u to=6u
let power_clockgen_uw = -1e6*vsup*i_clk
let power_uw = -1e6*vsup*(i_clk + i_lat + i_pre + i_cmp)
echo "power_clockgen_uw = $&power_clockgen_uw"
echo "power_uw = $&power_uw"
.endc
.end
