first OTA offset bench

* supply
Vdd vdd 0 {vdd}

* element at code 8, its bias outputs loaded as in the modulator
Rel_sense el_sense 0 1
Rel_t3 vdd el_t3 1k
Rel_t2 el_t2 0 1k
Rel_t1 el_t1 0 1k
Rel_t0 el_t0 0 1k
Xel vdd 0 el_sense el_t0 el_t1 el_t2 el_t3 el_ptat el_ref el_ib1 el_ib2 el_ib3 el_ib4 el_pg el_pg element
Cel_ptat el_ptat 0 200f
Cel_ref el_ref 0 200f

* second OTA and the preamplifier, the loads of el_ib2 and el_ib3
Xota2 vdd 0 in2p in2n out2p out2n vcmo el_ib2 phi1 phi2 phi1b phi2b cmfb2 cmfb2 ota
Edc2p dc2p 0 vol='v(out2p) - v(vcmo) + v(vcmi)'
Edc2n dc2n 0 vol='v(out2n) - v(vcmo) + v(vcmi)'
Rdc2p dc2p in2n 1e8
Rdc2n dc2n in2p 1e8
Ecm2 cm2 0 vol='(v(out2p) + v(out2n))/2 - v(vcmo) + v(xota2.vcmb)'
Rcm2 cm2 cmfb2 33meg
Xpre vdd 0 vcmp vcmp pre_outp pre_outn el_ib3 preamp

* references
Xref vdd 0 el_ib4 vcmi vcmo vcmp vcmo reference

* clocks held in the integration phase
Vphi1 phi1_src 0 dc 0
Vphi2 phi2_src 0 dc {vdd}
Vphi1b phi1b_src 0 dc {vdd}
Vphi2b phi2b_src 0 dc 0
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k
Rphi1b phi1b_src phi1b 1k
Rphi2b phi2b_src phi2b 1k

Xota1 vdd 0 in1p in1n out1p out1n vcmo el_ib1 phi1 phi2 phi1b phi2b cmfb1 cmfb1 ota

* DC path around the integrating capacitors, shifted from vcmo to vcmi
Edc1p dc1p 0 vol='v(out1p) - v(vcmo) + v(vcmi)'
Edc1n dc1n 0 vol='v(out1n) - v(vcmo) + v(vcmi)'
Rdc1p dc1p in1n 1e8
Rdc1n dc1n in1p 1e8

* CMFB operating point
* The capacitors of the integrator carry no DC current, so they are left out. The CMFB
* node rests on the 33 Mohm average of its refresh, as in the stability bench.
Ecm1 cm1 0 vol='(v(out1p) + v(out1n))/2 - v(vcmo) + v(xota1.vcmb)'
Rcm1 cm1 cmfb1 33meg

.nodeset v(el_pg)={vdd-0.55} v(xel.lift)=0.15 v(xel.nb)=0.27 v(xel.sa)=0.43 v(xel.sb)=0.43 v(xel.na)={vdd-0.5} v(xel.tail)=0.23

.options method=gear reltol=1e-4
.save v(vcmi) v(vcmo) v(in1p) v(in1n) v(out1p) v(out1n) v(cmfb1)

.control
set num_threads=1

* solve the operating point
echo "operating point"
op

* read the offset across the inputs
let vos_mv = 1000*(v(in1p) - v(in1n))
let vocm1_v = (v(out1p) + v(out1n))/2
echo "vocm1_v = $&vocm1_v"
echo "vos_mv = $&vos_mv"
.endc
.end
