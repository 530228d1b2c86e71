element trim bench

.param b0=0 b1=0 b2=0 b3=0
.options method=gear

Vdd vdd 0 {vdd}
* tie the element ground to the supply ground at one point
Rsense vss_sense 0 1

* drive the trim bits through 1 kohm
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k

Xdut vdd 0 vss_sense trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 pg pg element

* load the outputs with the sampling capacitors and 0.5 V sinks
Cptat vptat 0 200f
Cref vref 0 200f
Vib1 ib1s 0 0.5
Vib2 ib2s 0 0.5
Vib3 ib3s 0 0.5
Vib4 ib4s 0 0.5
Rib1 ib1 ib1s 10k
Rib2 ib2 ib2s 10k
Rib3 ib3 ib3s 10k
Rib4 ib4 ib4s 10k

* start the solver near the working point, away from the zero-current state
.nodeset v(pg)={vdd-0.55} v(xdut.lift)=0.15 v(xdut.nb)=0.27 v(xdut.sa)=0.43 v(xdut.sb)=0.43 v(xdut.na)={vdd-0.5} v(xdut.tail)=0.23

.save v(vptat) v(vref) v(vss_sense) v(xdut.s1) v(xdut.sb)

.control
set num_threads=1
set bestd = 1
set best = 0
set stepmax = 0
set muprev = 0
set mumid = 0

* sweep the 16 codes at the run temperature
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
  op
  let mu = (v(vptat) - v(vss_sense)) / (v(vref) - v(vss_sense))
  let d = abs(mu - 0.45)
  let step = abs(mu - $muprev)
  echo "code $code: mu $&mu"
  if d < $bestd
    set bestd = "$&d"
    set best = $code
  end
  if $code > 0
    if step > $stepmax
      set stepmax = "$&step"
    end
  end
  if $code = 8
    set mumid = "$&mu"
  end
  set muprev = "$&mu"
end

* report the sweep
echo "mu_residual = $bestd"
echo "step_max = $stepmax"
echo "mu_mid = $mumid"
echo "code = $best"

* hold the chosen code and read both ends of the range
let b0 = $best % 2
let b1 = floor($best / 2) % 2
let b2 = floor($best / 4) % 2
let b3 = floor($best / 8) % 2
alterparam b0 = $&b0
alterparam b1 = $&b1
alterparam b2 = $&b2
alterparam b3 = $&b3
reset

* sweep the temperature down from 125 C with the chosen code
* An op started cold can fail over to a transient op at a false point, so the
* ends of the range are read from the sweep, which follows the converged point.
set wr_singlescale
set wr_vecnames
dc temp 125 -40 -5
let mu = (v(vptat) - v(vss_sense)) / (v(vref) - v(vss_sense))
let vref = v(vref) - v(vss_sense)
let vsd1 = v(xdut.s1) - v(vss_sense)
let vsd2 = v(xdut.sb) - v(vss_sense)
wrdata temperature.dat mu vref vsd1 vsd2
let last = length(mu) - 1
let mu_cold = mu[last]
let mu_hot = mu[0]
let vptat_hot_v = v(vptat)[0] - v(vss_sense)[0]
echo "mu_cold = $&mu_cold"
echo "mu_hot = $&mu_hot"
echo "vptat_hot_v = $&vptat_hot_v"

* step the supply at 27 C
option temp=27
dc vdd 1.08 1.32 0.24
let mu = (v(vptat) - v(vss_sense)) / (v(vref) - v(vss_sense))
wrdata supply.dat mu
.endc
.end
