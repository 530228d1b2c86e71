* sensing element block simulation for the model
* The element must stay the first instance, so that its mismatch draw is the one of the
* first integrator's deck.
.param b0=0 b1=0 b2=0 b3=1 mix=0.45

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vss_sense trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 pg pg element
Rsense vss_sense 0 1

* trim bits through 1 kohm
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k

* outputs loaded by the wire, the bias outputs by 0.5 V sinks
Cptat vptat 0 20f
Cref vref 0 20f
Vib ibs 0 0.5
Rib1 ib1 ibs 10k
Rib2 ib2 ibs 10k
Rib3 ib3 ibs 10k
Rib4 ib4 ibs 10k

* the part of the noise that moves the reading
Emix mix 0 vol='v(vptat) - v(vss_sense) - {mix}*(v(vref) - v(vss_sense))'

.nodeset v(pg)={vdd-0.55} v(xdut.lift)=0.15 v(xdut.nb)=0.27 v(xdut.sa)=0.43 v(xdut.sb)=0.43 v(xdut.na)={vdd-0.5} v(xdut.tail)=0.23
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise at code 8 and the run temperature, Vref weighted by the element's own mu
op
let mu_run = (v(vptat) - v(vss_sense)) / (v(vref) - v(vss_sense))
alterparam mix = $&mu_run
reset
noise v(mix) vdd dec 20 1 1meg
setplot previous
wrdata element_noise.dat onoise_spectrum

* sweep the temperature down from 125 C at every code
* The sweep follows the converged point, so no operating point is started cold.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  reset
  dc temp 125 -40 -5
  let vptat = v(vptat) - v(vss_sense)
  let vref = v(vref) - v(vss_sense)
  wrdata element_{$code}.dat vptat vref
  if $code = 8
    let pg = v(pg)
    let lift = v(xdut.lift)
    let nb = v(xdut.nb)
    let sa = v(xdut.sa)
    let sb = v(xdut.sb)
    let na = v(xdut.na)
    let tail = v(xdut.tail)
    let dvgs = v(xdut.sa) - v(xdut.s1)
    wrdata element_nodes.dat pg lift nb sa sb na tail dvgs
  end
  echo "element code $code swept"
end
.endc
