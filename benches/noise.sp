element noise bench

.param mix=0.45
.options method=gear

Vdd vdd 0 dc {vdd} ac 1
Rsense vss_sense 0 1

* hold code 8 through 1 kohm
Rt3 vdd trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xdut vdd 0 vss_sense trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 pg pg element

* load the outputs with the sampling capacitors and 0.5 V sinks
Cptat vptat 0 200f
Cref vref 0 200f
Vib ibs 0 0.5
Rib1 ib1 ibs 10k
Rib2 ib2 ibs 10k
Rib3 ib3 ibs 10k
Rib4 ib4 ibs 10k

* form Vptat - mu*Vref, the part of the noise that moves the reading
Emix mix 0 vol='v(vptat) - v(vss_sense) - {mix}*(v(vref) - v(vss_sense))'

.nodeset v(pg)={vdd-0.55} v(xdut.lift)=0.15 v(xdut.nb)=0.27 v(xdut.sa)=0.43 v(xdut.sb)=0.43 v(xdut.na)={vdd-0.5} v(xdut.tail)=0.23

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the temperature for the trim gain
dc temp -40 125 5
let mu = (v(vptat) - v(vss_sense)) / (v(vref) - v(vss_sense))
let vref = v(vref) - v(vss_sense)
wrdata temperature.dat mu vref

* weight Vref by the element's own mu at the run temperature
op
let mu_run = (v(vptat) - v(vss_sense)) / (v(vref) - v(vss_sense))
echo "mu_run = $&mu_run"
alterparam mix = $&mu_run
reset

* take the spectrum past 500 Hz so that the band edge lies inside it
noise v(mix) vdd dec 20 1 1k
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
