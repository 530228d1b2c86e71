* first integrator block simulation for the model
* The including deck sets the temperature ctemp (degC) and the element's starting point, read
* from the element deck at that temperature, because an operating point started cold can
* settle at a false point. The element must stay the first instance, so that its mismatch
* draw is the one of the element deck.
.param sel=0 rstop=0 rdc=1e8
.include circuit/integrator1.spice

Vdd vdd 0 {vdd}

* element at code 8, the bias of the first OTA and the reference
Xel vdd 0 el_sense el_t0 el_t1 el_t2 el_t3 vptat vref el_ib1 el_ib2 el_ib3 el_ib4 el_pg el_pg element
Rel_sense el_sense 0 1
Rel_t3 vdd el_t3 1k
Rel_t2 el_t2 0 1k
Rel_t1 el_t1 0 1k
Rel_t0 el_t0 0 1k
Cel_ptat vptat 0 20f
Cel_ref vref 0 20f
Vel_ib el_ibs 0 0.5
Rel_ib2 el_ib2 el_ibs 10k
Rel_ib3 el_ib3 el_ibs 10k
Xref vdd 0 el_ib4 vcmi vcmo vcmp vcmo reference

* 1 MHz clock through 1 kohm, low (phi2) for the operating point
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 1k
Xclk vdd 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb gap gapb clockgen

* the second integrator's and the adder's switch gates, one device a line
Vmid mid 0 0.55
XMphi1 mid phi1 mid 0 sg13_lv_nmos w=10.2u l=0.13u ng=2 as=3.468p ad=3.468p ps=21.08u pd=21.08u
XMphi1b mid phi1b mid vdd sg13_lv_pmos w=20.4u l=0.13u ng=3 as=6.936p ad=6.936p ps=41.48u pd=41.48u
XMphi2 mid phi2 mid 0 sg13_lv_nmos w=10.2u l=0.13u ng=2 as=3.468p ad=3.468p ps=21.08u pd=21.08u
XMphi2b mid phi2b mid vdd sg13_lv_pmos w=20.4u l=0.13u ng=3 as=6.936p ad=6.936p ps=41.48u pd=41.48u
XMphi1e mid phi1e mid 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMphi1eb mid phi1eb mid vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMphi2e mid phi2e mid 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMphi2eb mid phi2eb mid vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* fixed selection, and the reset released as phi1 of the first cycle ends
Vsel sel_src 0 {sel*vdd}
Rsel sel_src sel_d 1k
Vrst rst_src 0 pwl(0 {rstop*vdd} 1u {rstop*vdd} 1.002u 0)
Rrst rst_src rst_d 1k
Xsel_latch vdd 0 sel_d sel selb gap gapb gaplatch
Xrst_latch vdd 0 rst_d rst rstb gap gapb gaplatch

Xint1 vdd 0 vptat vref el_sense vcmi vcmo el_ib1 y1p y1n sel selb rst rstb
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb integrator1

* the second integrator's and the adder's sampling capacitors and the wire
Cl1p y1p 0 170f
Cl1n y1n 0 170f

* DC path around the integrating capacitors for the operating point
* rdc is raised to 1e15 ohm for the transient, which leaves the integrator open.
Edcp dcp 0 vol='v(y1p) - v(vcmo) + v(vcmi)'
Edcn dcn 0 vol='v(y1n) - v(vcmo) + v(vcmi)'
Vacp dcp dcp_ac dc 0 ac 0.5
Vacn dcn dcn_ac dc 0 ac -0.5
Rdcp dcp_ac xint1.inn {rdc}
Rdcn dcn_ac xint1.inp {rdc}

* CMFB operating point
* The CMFB node holds only capacitors, so a DC solution would rest on leakage. Its refresh at
* 1 MHz averages to 33 Mohm towards vocm - vcmo + vcmb, as in the stability bench. The path
* stays in the transient, which starts a cycle before the reset is released, because the
* switched CMFB alone needs many cycles to settle. It senses the common mode alone.
Ecm cm 0 vol='(v(y1p) + v(y1n))/2 - v(vcmo) + v(xint1.xota.vcmb)'
Rcm cm xint1.cmfb 33meg

* start the latches with sel low and rst as rstop
.nodeset v(xrst_latch.mid)={vdd*(1-rstop)} v(xsel_latch.mid)={vdd}

.options method=gear


.control
set num_threads=1
option temp=$&ctemp

* operating point in phi2 with the DC path closed
echo "operating point at $&ctemp degC"
op
let vos_mv = 1000*(v(xint1.inp) - v(xint1.inn))
let vptat_op_v = v(vptat) - v(el_sense)
let vref_op_v = v(vref) - v(el_sense)
echo "vos_mv = $&vos_mv" > converter.txt
echo "vptat_op_v = $&vptat_op_v" >> converter.txt
echo "vref_op_v = $&vref_op_v" >> converter.txt

* the element's inner nodes, to show that both decks drew the same element
let node_pg = v(el_pg)
let node_lift = v(xel.lift)
let node_nb = v(xel.nb)
let node_sa = v(xel.sa)
let node_sb = v(xel.sb)
let node_na = v(xel.na)
let node_tail = v(xel.tail)
echo "node_pg = $&node_pg" >> converter.txt
echo "node_lift = $&node_lift" >> converter.txt
echo "node_nb = $&node_nb" >> converter.txt
echo "node_sa = $&node_sa" >> converter.txt
echo "node_sb = $&node_sb" >> converter.txt
echo "node_na = $&node_na" >> converter.txt
echo "node_tail = $&node_tail" >> converter.txt

* open-loop gain at 10 Hz, where the DC path closes the loop
ac lin 1 10 10
let gain = abs((v(y1p) - v(y1n))/(v(xint1.inp) - v(xint1.inn)))
echo "gain = $&gain" >> converter.txt

* noise at the outputs in phi2, above the corner of the DC path
noise v(y1p, y1n) Vacp dec 10 10k 1g
setplot noise2
let out_noise_v = onoise_total
echo "out_noise_v = $&out_noise_v" >> converter.txt

* one transient for each selection, the integrator open
* The step is held to 2 ns, at which the slow corner at -40 C ran through, where the
* default stopped with ngspice's NaN restart after a failed Newton solve.
foreach selection 0 1
  alterparam sel = $selection
  alterparam rstop = 1
  alterparam rdc = 1e15
  reset
  option temp=$&ctemp
  echo "transient at sel = $selection"
  tran 10n 3.0u 0 2n
  let y1 = v(y1p) - v(y1n)
  let v0 = v(vptat) - v(el_sense)
  let vx = v(vptat) - v(vref)
  meas tran y1_1 find y1 at=1.99u
  meas tran y1_2 find y1 at=2.99u
  meas tran vptat_v find v0 at=2.99u
  meas tran vx_v find vx at=2.99u
  echo "y1_1_$selection = $&y1_1" >> converter.txt
  echo "y1_2_$selection = $&y1_2" >> converter.txt
  echo "vptat_v_$selection = $&vptat_v" >> converter.txt
  echo "vx_v_$selection = $&vx_v" >> converter.txt
end
.endc
