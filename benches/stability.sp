stability bench

* ==== section: supply, bias currents and references ====
Vdd vdd 0 {vdd}
Xref vdd 0 el_ib4 vcmi vcmo vcmp ref_fb reference

* preamplifier on vcmp, the load of el_ib3
Xpre vdd 0 vcmp vcmp pre_outp pre_outn el_ib3 preamp

* ==== section: clocks held in the integration phase ====
Vphi1 phi1_src 0 dc 0
Vphi2 phi2_src 0 dc {vdd}
Vphi1b phi1b_src 0 dc {vdd}
Vphi2b phi2b_src 0 dc 0
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k
Rphi1b phi1b_src phi1b 1k
Rphi2b phi2b_src phi2b 1k

* ==== section: integrator 1 ====
Xota1 vdd 0 in1p in1n out1p out1n vcmo el_ib1 phi1 phi2 phi1b phi2b cmfb1 ctrl1 ota

* differential loop break at the outputs
Vinj1p fb1p out1p dc 0 ac 1 0
Vinj1n fb1n out1n dc 0 ac 1 180
Iinj1p 0 fb1p dc 0 ac 0 0
Iinj1n 0 fb1n dc 0 ac 0 180

* sampling and integrating capacitors
XCs1p in1p 0 cap_cmim w=8.11u l=8.11u
XCs1n in1n 0 cap_cmim w=8.11u l=8.11u
XCi1p in1n fb1p cap_cmim w=23.04u l=23.04u
XCi1n in1p fb1n cap_cmim w=23.04u l=23.04u

* next stage, adder and wire
Cl1p fb1p 0 170f
Cl1n fb1n 0 170f

* DC path around the integrating capacitors, shifted from vcmo to vcmi
* The 100 Mohm resistors only set the operating point. Their corner lies far below the loop bandwidth.
Edc1p dc1p 0 vol='v(fb1p) - v(vcmo) + v(vcmi)'
Edc1n dc1n 0 vol='v(fb1n) - v(vcmo) + v(vcmi)'
Rdc1p dc1p in1n 1e8
Rdc1n dc1n in1p 1e8

* CMFB operating point
* The CMFB node holds only capacitors, so a DC solution would rest on leakage. The
* refresh of Cs at 1 MHz averages to 33 Mohm towards vocm - vcmo + vcmb, modelled here.
Ecm1 cm1 0 vol='(v(fb1p) + v(fb1n))/2 - v(vcmo) + v(xota1.vcmb)'
Rcm1 cm1 cmfb1 33meg

* common-mode loop break between the CMFB node and the control gate
Vcm1_probe cmfb1 ctrl1 dc 0 ac 0

* current injection on the control side of the break
Icm1 0 ctrl1 dc 0 ac 0

* ==== section: integrator 2 ====
Xota2 vdd 0 in2p in2n out2p out2n vcmo el_ib2 phi1 phi2 phi1b phi2b cmfb2 ctrl2 ota

* differential loop break at the outputs
Vinj2p fb2p out2p dc 0 ac 1 0
Vinj2n fb2n out2n dc 0 ac 1 180
Iinj2p 0 fb2p dc 0 ac 0 0
Iinj2n 0 fb2n dc 0 ac 0 180

* sampling and integrating capacitors
XCs2p in2p 0 cap_cmim w=8.11u l=8.11u
XCs2n in2n 0 cap_cmim w=8.11u l=8.11u
XCi2p in2n fb2p cap_cmim w=11.495u l=11.495u
XCi2n in2p fb2n cap_cmim w=11.495u l=11.495u

* adder, wire and preamplifier
Cl2p fb2p 0 80f
Cl2n fb2n 0 80f

* DC path around the integrating capacitors
Edc2p dc2p 0 vol='v(fb2p) - v(vcmo) + v(vcmi)'
Edc2n dc2n 0 vol='v(fb2n) - v(vcmo) + v(vcmi)'
Rdc2p dc2p in2n 1e8
Rdc2n dc2n in2p 1e8

* CMFB operating point
Ecm2 cm2 0 vol='(v(fb2p) + v(fb2n))/2 - v(vcmo) + v(xota2.vcmb)'
Rcm2 cm2 cmfb2 33meg

* common-mode loop break
Vcm2_probe cmfb2 ctrl2 dc 0 ac 0

* current injection on the control side of the break
Icm2 0 ctrl2 dc 0 ac 0

* ==== section: sensing element loop ====
* element at code 8 with its sampling loads
* Its bias outputs feed the OTAs, the preamplifier and the reference as in the modulator.
Rel_sense el_sense 0 1
Rel_t3 vdd el_t3 1k
Rel_t2 el_t2 0 1k
Rel_t1 el_t1 0 1k
Rel_t0 el_t0 0 1k
Xel vdd 0 el_sense el_t0 el_t1 el_t2 el_t3 el_ptat el_ref el_ib1 el_ib2 el_ib3 el_ib4 el_amp el_pg element

* loop break between the amplifier output and the mirror gates
Vel_probe el_amp el_pg dc 0 ac 0
Cel_ptat el_ptat 0 200f
Cel_ref el_ref 0 200f

* current injection on the amplifier side of the loop break
Iel_inj 0 el_amp dc 0 ac 0

* ==== section: reference buffer loop ====
* loop break between vcmo and the vcmo amplifier's feedback input
Vref_probe vcmo ref_fb dc 0 ac 0

* current injection on the follower side of the loop break
Iref_inj 0 vcmo dc 0 ac 0

.nodeset v(el_pg)={vdd-0.55} v(xel.lift)=0.15 v(xel.nb)=0.27 v(xel.sa)=0.43 v(xel.sb)=0.43 v(xel.na)={vdd-0.5} v(xel.tail)=0.23

.options method=gear reltol=1e-4
.save v(vcmi) v(vcmo) v(vcmp) v(el_ib1) v(el_ib2) v(el_ib4)
.save v(in1p) v(in1n) v(out1p) v(out1n) v(fb1p) v(fb1n)
.save v(in2p) v(in2n) v(out2p) v(out2n) v(fb2p) v(fb2n)
.save v(ctrl1) v(cmfb1) v(xota1.vcmb) v(ctrl2) v(cmfb2) v(xota2.vcmb)
.save i(vinj1p) i(vinj1n) i(vinj2p) i(vinj2n) i(vcm1_probe) i(vcm2_probe)
.save v(el_amp) i(vel_probe)
.save i(vref_probe)

.control
set num_threads=1

* ---- section: operating point ----
echo "operating point"
op
let err1 = v(ctrl1) - ((v(out1p) + v(out1n))/2 - v(vcmo) + v(xota1.vcmb))
let err2 = v(ctrl2) - ((v(out2p) + v(out2n))/2 - v(vcmo) + v(xota2.vcmb))
echo "CMFB steady-state residuals $&err1 $&err2 V"

* ---- section: references and DC figures ----
let vcmi_v = v(vcmi)
let vcmo_v = v(vcmo)
let vcmp_v = v(vcmp)
let vocm1_v = (v(out1p) + v(out1n))/2
let vocm2_v = (v(out2p) + v(out2n))/2
let tail_headroom_mv = 1000*(@n.xota1.xmta.nsg13_lv_nmos[vds] - @n.xota1.xmta.nsg13_lv_nmos[vdss])
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
echo "vcmp_v = $&vcmp_v"
echo "vocm1_v = $&vocm1_v"
echo "vocm2_v = $&vocm2_v"
echo "tail_headroom_mv = $&tail_headroom_mv"

* ---- section: differential loops, voltage injection ----
echo "differential loops, voltage injection"
ac dec 20 10 1g
let a1 = (v(out1p) - v(out1n))/(v(in1p) - v(in1n))
let tv1 = -(v(out1p) - v(out1n))/(v(fb1p) - v(fb1n))
let tv2 = -(v(out2p) - v(out2n))/(v(fb2p) - v(fb2n))
let gain_db = db(a1[0])
set plot_diff = $curplot
echo "gain_db = $&gain_db"

* ---- section: differential loops, current injection ----
echo "differential loops, current injection"
alter vinj1p acmag=0
alter vinj1n acmag=0
alter vinj2p acmag=0
alter vinj2n acmag=0
alter iinj1p acmag=1
alter iinj1n acmag=1
alter iinj2p acmag=1
alter iinj2n acmag=1
ac dec 20 10 1g
let id1 = i(vinj1p) - i(vinj1n)
let id2 = i(vinj2p) - i(vinj2n)
let ti1 = id1/(2 - id1)
let ti2 = id2/(2 - id2)
let tv1 = {$plot_diff}.tv1
let tv2 = {$plot_diff}.tv2
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let ugf1 = 0
let ugf2 = 0
let ph1 = -180
let ph2 = -180
meas ac ugf1 when t1db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac ph1 find t1ph at=ugf1
meas ac ph2 find t2ph at=ugf2
let pm_int1_deg = 180 + ph1
let pm_int2_deg = 180 + ph2
let ugf_int1_mhz = ugf1/1e6
let ugf_int2_mhz = ugf2/1e6
echo "pm_int1_deg = $&pm_int1_deg"
echo "pm_int2_deg = $&pm_int2_deg"
echo "ugf_int1_mhz = $&ugf_int1_mhz"
echo "ugf_int2_mhz = $&ugf_int2_mhz"

* ---- section: common-mode loops ----
* The probe's positive side is the CMFB node and its negative side the control gate.
echo "common-mode loops, voltage injection"
alter iinj1p acmag=0
alter iinj1n acmag=0
alter iinj2p acmag=0
alter iinj2n acmag=0
alter vcm1_probe acmag=1
alter vcm2_probe acmag=1
ac dec 20 10 1g
let tvc1 = -v(cmfb1)/v(ctrl1)
let tvc2 = -v(cmfb2)/v(ctrl2)
set plot_cm = $curplot

echo "common-mode loops, current injection"
alter vcm1_probe acmag=0
alter vcm2_probe acmag=0
alter icm1 acmag=1
alter icm2 acmag=1
ac dec 20 10 1g
let ic1 = -i(vcm1_probe)
let ic2 = -i(vcm2_probe)
let tic1 = ic1/(1 - ic1)
let tic2 = ic2/(1 - ic2)
let tvc1 = {$plot_cm}.tvc1
let tvc2 = {$plot_cm}.tvc2
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let tc1db = db(tc1)
let tc2db = db(tc2)
let tc1ph = 180/pi*cph(tc1)
let tc2ph = 180/pi*cph(tc2)
let ugfc1 = 0
let ugfc2 = 0
let phc1 = -180
let phc2 = -180
meas ac ugfc1 when tc1db=0 fall=1
meas ac ugfc2 when tc2db=0 fall=1
meas ac phc1 find tc1ph at=ugfc1
meas ac phc2 find tc2ph at=ugfc2
let pmc1 = 180 + phc1
let pmc2 = 180 + phc2
let pm_cm_deg = pmc1
if pmc2 < pmc1
  let pm_cm_deg = pmc2
end
let dcc1 = tc1db[0]
echo "common-mode loop gain at 10 Hz $&dcc1 dB, crossings $&ugfc1 $&ugfc2 Hz"
echo "pm_cm_deg = $&pm_cm_deg"
* ---- section: sensing element loop ----
echo "element loop, voltage injection"
alter icm1 acmag=0
alter icm2 acmag=0
alter vel_probe acmag=1
ac dec 20 1 100meg
let vx1 = v(el_amp)
let iv1 = i(vel_probe)
set plot_el = $curplot

echo "element loop, current injection"
alter vel_probe acmag=0
alter iel_inj acmag=1
ac dec 20 1 100meg
let vx2 = v(el_amp)
let iv2 = i(vel_probe)
let vx1 = {$plot_el}.vx1
let iv1 = {$plot_el}.iv1
let loop = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_el = 0
let ph_el = -180
meas ac ugf_el when loop_db=0
meas ac ph_el find loop_deg at=ugf_el
let pm_element_deg = 180 + ph_el
let ugf_element_khz = ugf_el/1e3
echo "ugf_element_khz = $&ugf_element_khz"
echo "pm_element_deg = $&pm_element_deg"

* ---- section: reference buffer loop ----
echo "reference loop, voltage injection"
alter iel_inj acmag=0
alter vref_probe acmag=1
ac dec 20 1 100meg
let rx1 = v(vcmo)
let ri1 = i(vref_probe)
set plot_ref = $curplot

echo "reference loop, current injection"
alter vref_probe acmag=0
alter iref_inj acmag=1
ac dec 20 1 100meg
let rx2 = v(vcmo)
let ri2 = i(vref_probe)
let rx1 = {$plot_ref}.rx1
let ri1 = {$plot_ref}.ri1
let rloop = -1/(1 - 1/(2*(ri1*rx2 - rx1*ri2) + rx1 + ri2))
let rloop_db = db(rloop)
let rloop_deg = 180/pi*cph(rloop)
let ugf_ref = 0
let ph_ref = -180
meas ac ugf_ref when rloop_db=0
meas ac ph_ref find rloop_deg at=ugf_ref
let pm_reference_deg = 180 + ph_ref
let ugf_reference_khz = ugf_ref/1e3
echo "ugf_reference_khz = $&ugf_reference_khz"
echo "pm_reference_deg = $&pm_reference_deg"
.endc
.end
