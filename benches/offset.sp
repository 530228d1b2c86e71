first OTA offset bench

* supply, bias current and references
Vdd vdd 0 {vdd}
Iref vdd ibref dc 0.5u
Ibias1 vdd ib1 dc 0.5u
Xref vdd 0 ibref vcmi vcmo vcmp vcmo reference

* clocks held in the integration phase
Vphi1 phi1_src 0 dc 0
Vphi2 phi2_src 0 dc {vdd}
Vphi1b phi1b_src 0 dc {vdd}
Vphi2b phi2b_src 0 dc 0
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k
Rphi1b phi1b_src phi1b 1k
Rphi2b phi2b_src phi2b 1k

Xota1 vdd 0 in1p in1n out1p out1n vcmo ib1 phi1 phi2 phi1b phi2b cmfb1 cmfb1 ota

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
