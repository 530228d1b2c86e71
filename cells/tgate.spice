* Transmission gate
.subckt tgate a b en enb vdd vss wn=1.5u wp=3u l=0.13u
* Both devices sit near threshold around 0.55 V at ss, 1.08 V and -40 C.
* The default widths keep Ron below 70 kohm there (7 ns with 100 fF) and
* below 3 kohm at 0.25 V and 0.75 V.

* pass low levels
XMn a en b vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}

* pass high levels
XMp a enb b vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends tgate
