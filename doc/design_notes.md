# Design notes

Each design failure met while building cistherm, with its cause and fix. Every figure comes from a schematic simulation, of the bench named beside it or, where none is named, of a scratch deck run while designing, at tt unless another corner is given, except in the section on the drawn element, whose figures say whether they come from its extraction.

## Whole circuit and logic

**Control vectors arrived bit-reversed in the logic.** d_cosim maps the first node of a vector to the most significant bit of a descending port, so clk reached bs. The co-simulation wrapper now declares its ports in ascending order, so a node's position in the deck's vector is its bit number.

**No reset at time zero in Icarus.** A reset that is low from a variable's declaration gives no falling edge, so the registers stayed unknown. The handshake test drives rst_n low from an initial block, as the pin is at power-up.

**The whole-circuit run took six times too many timepoints.** ngspice lowers trtol to 1 for a circuit with XSPICE devices, which gave about 1,000 timepoints a clock cycle. The whole-circuit decks first set `xtrtol=7`, the usual trtol, which cut that several times over with the same reltol of 1e-4. They now use 3, as the note on the stops below explains.

**Idle integrators saturated and stopped the transient.** Before a conversion the logic holds sel at 0, so the first integrator added Vptat every cycle and both integrators ran into their rails within five cycles of power-up. A few cycles later ngspice stopped with "timestep too small" at a phase edge, with or without the logic in the circuit, and the first reset then dumped the saturated capacitors' charge into vcmo (0.27 V instead of 0.55 V). The logic now holds rst_int high while idle and releases the integrators at the falling edge of the first counted cycle, after its φ1, and resets them again after the last cycle. rst_int is a single falling-edge register, so the release is glitch-free. The same run with the integrators held in reset went through 30 µs without a failure.

**The comparator sat metastable on an exactly balanced input.** With the integrators in reset, y1 and y2 are exactly zero on nominal devices, so the StrongARM met a perfectly balanced input at every strobe and ngspice stopped with "timestep too small" where the strobe ended. One input device of the preamplifier is now 3 % wider, about 1 mV of built-in offset, so a balanced input always resolves to 1. The loop absorbs the offset, which only moves the final residue.

**The clock generator's detectors stopped the transient.** The release and hold detectors are weak long-channel inverters read from slow RC ramps. In the whole circuit, each time one of them started to switch, ngspice cut its step below its minimum, one eleventh decade under the maximum step, and stopped. Standard-cell-sized detectors failed the same way. About 20 fF of cap_cmim on each detector output slows the edge enough, and 25 µs of the whole circuit then ran clean. The gap grew from 80 to 88 ns at tt (clocks bench).

**The 200-cycle sensor run stops at three of nine points (open).** At xtrtol = 7 the run at tt stopped with "timestep too small" at 57.6 µs, as the free2 detector started the next φ1, and a 5 ns maximum step ran clean but at about 570 points a cycle. With xtrtol = 3 the full 214 µs run went through at tt at −40, 27 and 125 °C, at slow and 125 °C and at fast and 27 and 125 °C. It still stops at slow and −40 °C (26.5 µs), slow and 27 °C (116.6 µs) and fast and −40 °C (193.5 µs), at the same instants in every run, so the stops are deterministic. At slow and −40 °C ngspice needed about 7.6 Newton iterations a timepoint before the stop, against 3.7 at tt. The mechanism is in the next note.

**ngspice kept its step below the print step.** Without a maximum step, ngspice limits the step to the print step, so `tran 5n` took about 200 points a clock cycle where the edges alone need about 100. The whole-circuit decks print at 100 ns.

**The element's resistors cost more simulation time than the modulator.** R1, R0, R2 and the fixed part of R3 were written as 358 series units. They were first merged into pieces lengthened by the 0.27 µm of body that matches the heads they no longer had, which kept the unit ratio but could never pass LVS, because LVS compares drawn body lengths within 1 % (R1 was 510.1 µm for 106 units against 482.3 µm drawn). Each piece is now written as it will be drawn, 1 µm wide and a whole number of 4.55 µm units long, with its own heads. The ladder's 16 tap steps stay single units.

**A 200-cycle whole-circuit run takes about an hour of CPU, and the clock generator sets its step (open).** The circuit holds about 450 PSP transistors, and ngspice spends about 5 ms a Newton iteration loading them. In scratch decks cut at 20 µs (tt, 1.2 V, 27 °C, one thread), the clock generator alone, with 60 fF on each late phase and 30 fF on each early phase, took 697 accepted timepoints a microsecond, and the whole circuit took 709 in the same window, clustered at the same instants (the clock edge, the fall of the late phase and the start of the next phase). The clock generator's own events therefore set the step of the whole run. Each event costs 30 to 60 points at steps of 5 to 10 ps, and a slower edge does not help, because the step follows the charge tolerance of the small devices that switch. 300 fF more on every phase line made the run slower, not faster. Three changes were measured on the 20 µs deck and none was adopted:
- A clock generator with fewer stages in series, whose early and late phases rise together and whose strobe stays high from the fall of φ2 to the next fall of the clock, cut the run from 413 s to 332 s, but at slow and −40 °C it stopped with "timestep too small" during the supply ramp, where the present one runs to 26.5 µs.
- On that variant with chgtol = 3e-14 (see below), an nMOS-only tap tree, 30 transistors fewer, cut the run by 3 %.
- On the same deck, taking sel from bs through a resistor without the logic, or holding the comparator's strobe low, changed the cost by 2 % or less, so neither XSPICE nor the comparator's decisions cost much time.

With ideal phases and the integrators held in reset, the circuit still needed about 6.5 s of CPU a simulated microsecond in an earlier scratch deck, 23 minutes a run, so the budget of 20 minutes needs fewer events in the modulator's switching as well as in the clock generator. Four attempts at the budget are recorded so far: the deck's tolerances (xtrtol, trap, reltol, chgtol and a maximum step), the variant clock generator above, the nMOS-only tap tree, and the two-ramp clock generator in the section on the clock generator. The best full runs, 60 to 64 CPU-minutes at tt with the two-ramp cell, failed the function, so the landed design's 76 to 85 CPU-minutes stand. The redesigned element adds 27 transistors, and the later conversion start adds 58 µs to every run, so a run at fast and −40 °C now took about 88 CPU-minutes to reach 206.5 µs of its 272 µs (commit 0e64abd). The fifth attempt is the leaner circuit of the notes below (hand-written element, buffered reference, one-ladder clock generator and static selection node, 341 MOS) with the bench clock stopped until five cycles before the conversion: a full 200-cycle run at 125 °C took 38, 37 and 39 CPU-minutes at tt, slow and fast, and the supply bench 31 at tt (`signoff sim benches/whole_circuit.toml`, 2026-12-21, commit 985f156, up to eighteen runs sharing the machine), about a third less than before and still over the budget of 25. On the extracted element the same run takes 38 to 40 CPU-minutes of ngspice's analysis time at 125 °C, the points that run through (commit 41194ad, up to fifteen runs sharing eight cores).

**Looser tolerances stop the whole-circuit transient.** chgtol sets the step at the events. On the clock generator alone it halved the points at 1e-13 and quartered them at 1e-12. In the whole circuit, chgtol = 1e-13 stopped with "timestep too small" 6 to 15 µs into the run, and 3e-14, with the variant clock generator above, stopped a full run at 108 µs at tt, 7 µs at slow and 42 µs at fast. The stop persisted without the logic, with ideal resistors in place of rppd, with a 2 pF decoupling capacitor on the supply or an ideal supply, and with trap. gmin = 1e-10 changed nothing in the deck with the logic. The stop did not occur within 10 µs with ideal phases, nor within 20 µs with backward Euler, which took 606 s for them. The decks keep ngspice's default chgtol and xtrtol = 3.

**Every stop is one diverged Newton step that ngspice cannot back out of.** A scratch copy of the sensor deck at chgtol = 1e-12 stops at 1.86 µs at tt, so it served for the search. With ngspice's debug output on, every node was NaN from the failing step on, and the last timepoint took 1,313 iterations, about 100 at each of the thirteen step cuts. ngspice's source (dctran.c and the OSDI loader osdiload.c) shows why a cut does not help: OSDI devices, which are all of the kit's transistors and rppd resistors, are evaluated at the solver's previous iterate with no predicted values, and a rejected step leaves that iterate in place, so each retry starts from the diverged solution. With built-in models, the retry would start from a prediction off the last accepted point. A stop therefore needs only one Newton step that runs away, and the chance of that should grow with the step that enters a sharp event, which fits every looser tolerance stopping sooner. Bisection on the stripped copy (logic, OTAs, adder, comparator and second integrator removed, integrators held in reset) kept the stop until either the first integrator's virtual-ground switches or its input switches were removed, and then it ran 20 µs clean. The sampling capacitors' plates float in every gap with a few femtofarads to ground, so the first iterate of a large step can throw them far. 10 fF on each plate removed the stop in the stripped copy, but in the whole circuit even 20 fF only moved it (to 6.5 µs at chgtol = 1e-12, and to 19.6 µs at slow and −40 °C with the landed tolerances, where the unchanged deck stops at 26.5 µs), so other weakly anchored nodes remain. At slow and −40 °C a 5 ns maximum step moved the stop to 32.5 µs at about ten Newton iterations a point, and xtrtol = 7 with a 5 or 10 ns maximum step stopped within 6 µs. No capacitance was added to the cells for this, because the plates' real parasitics are a few femtofarads.

A tighter tolerance did what the capacitance did not. At slow and −40 °C, the same 30 µs cut with xtrtol = 2 ran through in 114,350 Newton iterations, and with xtrtol = 1 in 137,031, where xtrtol = 3 stops at 26.5 µs after 186,142. The smaller steps need about five iterations a point instead of eleven, so the tighter setting is even cheaper at that corner, while at tt it costs 10 % more (74,894 against 67,761 iterations for 20 µs). It is no cure, though. At fast and −40 °C the same deck with xtrtol = 2 stopped at 5.5 µs, where xtrtol = 3 runs to 193.5 µs, so a tighter tolerance moves the stops rather than removing them, and the decks stay at xtrtol = 3.

With the redesigned element, OTA and preamplifier and the later conversion start (commit 0e64abd), the sensor run at slow and −40 °C stopped at 14.1 µs, while the integrators were still held in reset (`signoff sim benches/whole_circuit.toml sensor --corner slow --at temp=-40`, 2026-12-20). A shunt of 10 GΩ from every node to ground (`rshunt`) stopped at the same instant in a 20 µs cut of that deck, and 1 TΩ stopped at 4.1 µs, so a DC path on the floating nodes does not remove the stops either.

The defect was then shown directly, as the review of the corners work records with its measurements ("Whole-circuit transient cost", section "Why the runs stop"). On the slow, −40 °C cut that the installed ngspice-45 stops at 14.116 µs, a build of ngspice-45 from its release source, configured as the installed one, stopped at the same instant with 13 Newton failures. The same build with one change, the last accepted solution restored before each retry, ran the whole 30 µs cut and recovered each of its 4 Newton failures at the first cut. In the unchanged build the failed solve left NaN in 1,629 of the 2,170 entries of the iterate that every retry starts from. The stops are therefore a defect of the simulator, which CI uses as installed, and a circuit change can only make a failed Newton solve rarer. A point that stops in CI stands in the pending list under each of its rows with a reason that starts with 'tool:'.

**The conversion starts before the common-mode references have settled (open).** In the full sensor run at tt and 27 °C (`signoff sim benches/whole_circuit.toml sensor --corner tt --at temp=27`, the command of `make sim`, 2026-12-20), the first integrator's input common mode sat at 0.34 V when the integrators were released at 13 µs and reached 0.56 V only at 40 µs and 0.60 V at 80 µs. The reference block charges its three 3 pF decoupling capacitors from one 0.5 µA bias current, so vcmi follows that slow charge rather than its working value during the first quarter of the conversion. The run's mu_error was still within the function_typical limit, but the input pair's headroom in the first cycles is well below that at the working point. A scratch deck of the element and the reference alone, with the sensor bench's 5 µs supply ramp, puts numbers on it. At 13 µs vcmi is still 231 mV below its final value at tt and 236 mV at slow and −40 °C, it settles with a time constant of about 9 µs, and it is within 1 mV only after about 60 µs. With 1 pF in place of each 3 pF capacitor the error at 13 µs is 31 mV at tt and 16 mV at slow, and with 0.5 pF it is 0.7 mV at tt and +12 mV at slow, where the lighter node overshoots. At fast and 125 °C the element itself is late, with Vptat still 103 mV low at 13 µs and 3.3 mV low at 20 µs, so a later start is needed as well as a faster reference. In the whole circuit the capacitors' size mattered much less, in 40 µs scratch runs at tt: with 1 pF vcmi was 0.390 V at 13 µs against 0.345 V with 3 pF (the element and reference alone reach 0.573 V with 1 pF), and it swung by 50 mV peak to peak from 30 to 40 µs against 44 mV with 3 pF, where part of the 44 mV is the remaining drift. The modulator therefore loads the reference while the integrators are held in reset, and the ripple points to charge kicks from the switched capacitors, which were not traced further. The reference needs a lower output impedance, not only less capacitance. It is left at 3 pF for now. The element itself, after the same ramp, comes within 0.005 of its final μ only after 25 to 45 µs (start-up bench and the element's review), so the whole-circuit benches now hold the logic in reset until 66 µs and start the conversion at 70.2 µs, and print how far each input and common mode still is from its settled value in the first counted cycle. Each run simulates 272 µs instead of 214 µs. The first such run, at slow and 27 °C (commit e44c859), found Vptat and Vref within 0.62 mV of their settled values in the first counted cycle, but vcmi, vcmo and vcmp about 207 mV away, so the common modes do not settle while the logic holds the integrators in reset, however long that lasts. While idle, the reset ties the integrating capacitors' plates to vcmi and vcmo in every φ1, which draws on the reference's 0.5 µA. The later start alone therefore does not close F5, which is still open: the reference needs more drive, or the idle integrators must stop loading it. The reference is now buffered and the conversion starts at 55.2 µs after a stopped bench clock, as the notes below give, but vcmi is still 19 to 48 mV off at the start where the runs went through, so F5 stays open.

**The leaner whole circuit stops at most points (open, simulator).** On commit 985f156 the sensor bench stopped with "timestep too small" at six of its nine points and the supply bench at two of three (`signoff sim benches/whole_circuit.toml BENCH --corner CORNER`, 2026-12-21, schematic): tt at −40 °C (62.5 µs) and 27 °C (118.5 µs), slow at −40 °C (53.6 µs) and 27 °C (111.5 µs), fast at −40 °C (59.5 µs) and 27 °C (72.5 µs), and the supply bench at slow (50.5 µs, "trouble with node vdd") and fast (156.5 µs). The last time point took 1,010 to 1,212 Newton iterations in each rerun with `rusage`, ten to twelve step cuts of about 100 iterations, the pattern of the NaN restart above. Most stops fall on a rising clock edge (x.5 µs), a few µs after the clock starts or during the conversion. The circuit before these changes (160f7f1) stopped at slow and at fast at −40 °C and ran through at tt and at slow at 27 °C, the four points run on it. Which of the three changes makes the failed Newton solves more frequent was not settled: on the 30 µs cut, the element alone and the clock generator alone ran through at tt, while the buffered reference alone stopped at 14.5 µs and all three together ran through (table in the README). A plain pulse source for the bench clock, in place of the source scaled by the supply node, stopped the tt, −40 °C run sooner (53.5 µs against 62.5 µs). The same decks at xtrtol = 2, which stand in where a point stops, ran through at tt at −40 and 27 °C (mu_error 8.1·10⁻⁴ and 6.7·10⁻⁴, 45 and 44 CPU-minutes) and stopped at slow at −40 and 27 °C (51.6 and 84.5 µs), at fast at −40 and 27 °C (56.5 and 71.5 µs), and on the supply bench at slow and fast (84.5 and 67.5 µs). The first attempt at that stand-in set xtrtol a second time after the included deck's own setting, which ngspice ignored, so the stand-ins stopped at exactly the same instants with the same number of timepoints. Every deck now sets xtrtol once, in its top file.

**The whole circuit converts, but misses several of its own rows (open).** At the three points that ran through on commit 985f156 (tt, slow and fast at 125 °C) mu_error was 0.5 to 3.3·10⁻⁴ and the data equalled the bench's own sinc2, but these project rows of the sensor bench were missed. On the extracted element (commit 41194ad, 125 °C at every corner) the same rows are missed by similar amounts, Vref is 1.04 mV from its settled value at the start at slow and 125 °C, against 1 mV, and μ 1.03·10⁻³ at fast and 125 °C, as before (the README's whole-circuit runs). None of them was traced further.
- Every sel and rst edge comes 0.23 to 0.55 ns after a phase's mid-rail fall (row 5 ns). The shared gap signal nor(φ1, φ2) opens both gap latches as soon as a phase crosses mid-rail, so a control follows a phase's fall by one gate delay. No control edge fell while a phase was above mid-rail.
- The first integrator's input common mode at the end of φ1 sits 0.31 to 0.53 V above vcmi in the first five counted cycles (row 20 mV). In φ1 the OTA's inputs float on Ci, so they follow the output common mode, and the waveforms of the stopped tt, 27 °C run of commit 56377ef showed them near 1.0 V within a few cycles of the release. The OTA then works with its input pair far from the level the stability bench sets.
- vcmi and vcmo move by 20 to 51 mV and 65 to 76 mV over a conversion (rows 5 mV), and vcmi is still 19 to 48 mV off at the start. vcmi's follower can only source current, and a sel change draws 47 to 58 fC from it (review K3). vcmo carries both OTAs' CMFB refresh.
- At fast and 125 °C, μ of the element's outputs in the first counted cycle is 1.05·10⁻³ from its settled value (row 8·10⁻⁴), so the conversion there starts before the element has settled in the whole circuit, although the element alone settled by 48.7 µs.
- The whole IP draws 38.4 µW at tt and 125 °C and 48.8 µW at fast and 125 °C, against the plan's estimate of about 35 µW at 125 °C. The power row at tt and 27 °C has no value, because that run stops.

**Two builds of the same layout stopped at different points.** The CI run of 92b985b stopped at tt and 27 °C at 71.5 µs and at slow and 125 °C at 59.1 µs, where `signoff sim` of the same decks on another build of the element had run through (commit bdd8477), and at slow and −40 °C it stopped at 53.6 µs instead of 52.6 µs. Magic wrote the same 1,389 capacitors of the extraction, with the same nets and values, in a different order on each build, so ngspice ordered its matrix differently and rounded differently, and where a failed Newton solve falls depends on that rounding. `layout/netlist.py` now writes the capacitors sorted by their nets, two builds give the same file, and every whole-circuit point was run again before the pending list was written (commit 41194ad). With that order the sensor run at tt and 27 °C stops at 70.1 µs, and the points at 125 °C, whose runs went through on both builds, gave the same mu_error to six digits.

**The model's operating point at −40 °C fell back to a false point after the reordering.** With the extraction's capacitors in net order, the CI run of 4d4a7f0 failed error_2pt at slow, seed 5: the first integrator's deck at −40 °C could not solve its operating point from the nodeset of the element's inner nodes, ngspice fell back to a transient operating point, and that point had Vptat at 0.127 V instead of 0.192 V and an OTA gain of 0.05, which the model rejects. With the element's outputs at the deck's code added to the nodeset, from the element deck at the same temperature, that point converged by gmin stepping to Vptat of 0.1915 V and a gain of 7,309. The next CI run (d1f8169), with that nodeset in every run, failed the other way at fast, seed 2, where the outputs' nodeset made the operating point fall back and land 15 mV off on the mirror gate. The model bench now runs each integrator deck with the inner nodes alone, and again with the outputs added only where ngspice reports that it fell back to a transient operating point, and it fails if both do.

**The supply deck lost its figures after a whole run.** Its first cut compared the logic outputs with half of v(vsup), which the deck did not save, so ngspice rejected every line after the transient and signoff voided a run of about 50 CPU-minutes. The deck now saves v(vsup), and its control lines were checked on a 3 µs cut before the next full run.

**The whole-circuit benches in the CI configuration.** A first CI run with the sensor and supply benches in `signoff/cistherm.toml` (commit 56377ef) was stopped by hand after five of its nine sensor points had stopped within 12 µs of the conversion start, because the pending list could not be written before the stops were known. The benches went back to a work configuration outside CI. They are now in `signoff/cistherm.toml` with the agreement bench, and each of the three benches was run once at every corner with `signoff sim` before the pending list was written, because a stop falls at the same instant in every run of the same deck. The agreement bench writes the sensor bench's deck itself, with the corner's header and cells, and on commit 41194ad its whole-circuit runs stopped at the same instants as the sensor bench's at tt and 27 °C and at slow and −40 °C, and ran through at fast and 125 °C with the same decimator output. Each deck now ends its transient with `rusage everything`, so the Newton iterations of a stop's last time point come from the run's own log.

**The whole-circuit runs spent a quarter of their CPU waiting for the element (F5, W1).** After a 5 µs supply ramp the element's μ comes within 8·10⁻⁴ of its final value only after 30 µs at −40 °C and 48 to 51 µs at 125 °C, at every corner (a scratch deck of the element alone with its bias loads and 250 fF on each output, the landed cell of commit 160f7f1). The start-up pull-down and then the amplifier's tail slew the mirror gates, which carry Cc and about 12 pF of gate capacitance, so the element cannot settle much sooner without more start-up current. With the clock running, every idle microsecond cost as much CPU as a converting one, about 20 s at tt. The sensor and supply benches therefore stop the bench clock until 5 µs before the conversion, which starts at 55.2 µs, and the idle integrators are reset in the clocked cycles before it. In a scratch deck of the landed circuit, the first 40 µs with the clock stopped took about 15 CPU-seconds against about 800 s with it running. The reference then settles under its switched load in those last idle cycles, which the settling rows judge at the start of the conversion.

**The supply bench needed two power-ups and two 200-cycle runs.** It now powers up once at 1.08 V, converts 64 cycles, steps the supply to 1.32 V in 5 µs, waits 20 µs for the element's loop and the reference, and converts 64 cycles again, with μ of each conversion read with the residue. All bench inputs are scaled by the supply node, so their levels follow the step. The figure code finds the two conversions as the first two lasting releases of rst in one waveform file.

## Sensing element

**The operating point landed in a high-current state.** The mirror gates sat at 0.25 V with both amplifier drains at the tail. The amplifier's tail is biased from the mirror gates, and with its load sized exactly for half the tail current the load could not lift the output once the mirrors ran in triode. The tail was cut to two bias units, which gives the load a margin of 1.5, and the benches that start from an operating point carry a nodeset.

**Vref of 0.70 V with zero drift is out of reach.** A diode-connected lv pMOS with PTAT bias has its zero-drift point at 0.50 to 0.65 V for any W/L, and its curvature leaves about 1.3 % of bow. M6 = 10u/1u with R2 = 30 units gives the flattest Vref, 0.511 V at 25 °C, and the ladder was scaled to keep μ = 0.45. Vref drifts by 1.43 % from −40 to 125 °C at tt, against the plan's 0.5 %, which the model's fixed second-order term must take up.

**The start-up pull-down leaked.** Returned to vss, it leaked 23 nA at the fast corner, 9 % of I1. It now returns to the lift node, which reverse-biases it once the core runs (0.06 nA at the fast corner).

**The element's loop had 56° of phase margin.** A non-dominant pole at the top of R1 sat near 200 kHz. A 2.4 pF cap_cmim on the mirror gates gives 73 to 75° at every corner.

**ΔVGS bent with temperature.** M1 and M2 at W/L = 40 gave a ΔVGS that bends by 0.7 % over temperature. W/L = 160 at the same area cuts that to about 0.3 %.

**The start-up bench's operating point found the zero state.** With the PWL supply at 0 V during the operating point, the DC working value came out as 1e-8 V. The ramp source now has a DC value of vdd for that run.

**The error amplifier's offset followed the supply.** From 1.08 to 1.32 V the amplifier's offset moved by 0.18 mV, which moved I1 by 0.3 % and the element's own μ by 0.63·10⁻³ (0.42 °C) at tt. Cascodes on the output branches, with an ideal gate bias, did not change that offset, and with a real bias they left 0.2 to 0.34 °C. The offset came from the input pair itself, whose drains sit about 40 mV apart and move with the supply. Three devices in series (30 µm long) cut the offset change to 0.08 mV, and the element's shift is now 0.15 °C or less at every corner and seed (trim bench, `signoff sim signoff/cistherm.toml trim`, 2026-12-20). A load of exactly the core density, which would put both drains at the same voltage, found a high-current state at fast and −40 °C in DC, so the load stays at 1.5 times that density.

**The sensing pair left saturation at the fast corner (F1).** The pair's drains now return to vss_sense and two output units feed the lift resistor, so the pair keeps 6.8 kT/q or more at every corner, temperature and seed (row element_saturation, least at fast and 125 °C, where the lift resistor sets the margin). With the drains grounded, ΔVGS grows faster than T, because the pair's slope factor n rises from 1.228 at −40 °C to 1.282 at 125 °C at tt. A wider pair (W/L = 640) bent more, and a narrower one ran the error amplifier's input pair short of headroom at slow and 125 °C.

**The element's 1/f noise took most of the resolution row (F10).** Changing one group at a time in .noise scratch runs at tt showed the core mirror's reference branch M3 as about 60 % of the noise power, the output units 15 %, the pair 9 % and the amplifier 5 %. In strong inversion a branch's relative current noise falls with L² and with its current, not with W, so I1 was doubled to 0.5 µA (R1 halved) and every mirror unit became two 8 µm devices in series, with the output branches at 6 units of the larger unit. The noise bench now gives 0.019 to 0.036 °C rms against 0.05 (`signoff sim signoff/cistherm.toml noise`, 2026-12-20). The whole circuit then draws 27.4 µW at tt and 27 °C (sensor run of commit fa593fa) against 22.6 µW with the first element.

**The reading's curvature differed by corner, and the trim range limits the fix (F2).** After a 25/125 °C fit with one fixed second-order constant, the element's own reading still bows by 0.5 to 0.6 °C at tt, because the shape of Vptat is not purely quadratic. A wide M6 in weak inversion bends Vref so that it offsets most of that bow, but the same Vref is mostly VSG6, whose threshold spread moves μ at the middle code by up to −8.5 % at slow and +10.4 % at fast, more than the ladder can trim with its step held under 0.008. A larger R2 cuts that spread and brings the bow back. Three settings were run through the trim bench at every corner and seed (`signoff sim signoff/cistherm.toml trim`, 2026-12-20, schematic):

| M6 | R2 units | R0 units | residual, worst of ten seeds | worst corner |
|---|---|---|---|---|
| 160u/1u | 65 | 128 | 1.22 °C | slow |
| 320u/1u | 72 | 100 | 0.97 °C | slow |
| 640u/1u | 79 | 110 | 0.78 °C | slow |

The element uses the last, with κ = −0.4713 fitted by `tools/fit_curvature.py` on the trim bench's nominal run at tt (`signoff sim signoff/cistherm.toml trim --corner tt --samples 0`). μ at the middle code then lies between 0.411 (slow) and 0.490 (fast), inside the 10 % that the ladder can trim with about 0.005 to spare at each end. R2 went from 78 to 79 units to centre that window, because with 78 the fast corner with worst-case resistors gave 0.4959. Wider M6 (960u and 1280u) lowered the bow at tt further but bent the fast corner away from tt's constant (0.6 to 1.2 °C at fast). A constant applied to the reading in °C, T₁ + k·(T₁ − 25)(T₁ − 125), which does not scale with each part's gain, gave nearly the same worst case on the same thirty sweeps (0.91 against 0.96 °C for the second setting), so the reading keeps its term in μ. The drawable resistor pieces later moved these counts and κ, as the note on the hand-written element below gives.

**The first OTA's offset missed its row.** Over seeds 1 to 10 the 20u/8u input pair gave σ(Vos) of 0.54 to 0.55 mV at every corner against 0.5 mV, and the pair alone accounted for about 0.44 mV. An 80u/4u pair (320 µm² each) in deeper weak inversion gives 0.38 to 0.40 mV (offset bench, `signoff sim signoff/cistherm.toml offset`) and 0.33 mV over 200 seeds at tt, with 11 % more gate load on the integrator's virtual ground and unity-gain frequencies 4 to 9 % higher. Twice the area at the old shape (40u/8u) cut ugf_int1 by 18 %, and wider top-source resistors did not help. The reference's replica XMR (20u/8u) no longer matches the pair's current density, so the pair's tail headroom rose by 33 to 74 mV. Restoring the replica would lower vcmi by about 50 mV, which was not done.

**The hand-written element with merged groups.** Each group of parallel units is one area-scaled instance (M4, M5, M7, M3, the lift source, the start-up detector and the amplifier's tail), Cc is four 20 × 20 µm plates, and the tap tree is nMOS only, which takes the element from 167 to 79 MOS. The CMOS tree's pMOS halves were nearly off anyway, because their gates at 0 V sit only 0.16 to 0.36 V below the taps. The source resistance seen by the sampling capacitors is at most 117.6 kΩ (ss, 1.08 V, 125 °C, code 15) against 160 kΩ, from an AC test current into vptat in a scratch deck. The resistor pieces without their extra length changed the resistances and R1's temperature coefficient (fewer heads, whose coefficient is −950 ppm/K), so the counts became R1 112, R0 116, R2 83 and R3's fixed part 62 units, and κ was refitted from −0.4713 to −0.4512. With the old κ the nominal residual at slow was 0.86 °C, over its row. Over 100 trim-bench samples at tt, σ of μ at the middle code is 0.00179 against 0.00202 before the merge, within the ±7 % sampling spread of σ over 100 samples (`signoff sim signoff/cistherm.toml trim --corner tt --samples 100`, before and after, schematic). Merging deals every later sample anew, so a new worst seed is a new sample.

**A false operating point at −40 °C.** At fast, −40 °C and mismatch seed 4, a DC sweep of temperature that started at −40 °C found Vref at 0.444 V instead of 0.470 V, and at tt seed 9 the trim bench's op at −40 °C gave μ = 0.317 instead of 0.351. The element's review traced both to ngspice falling back to a transient op when gmin and source stepping fail, not to a state of the cell: with the mirror gates forced and swept at every corner, temperature and seed, each case had exactly one stable crossing. The trim bench now sweeps down from 125 °C and reads its cold and hot figures from that sweep.

**A load at the core density failed the trim and start-up benches.** Two core units as the amplifier's load put both pair drains at the mirror gates' voltage, which cut the systematic offset in the review's trial. In the trim bench, however, two of ten seeds at fast gave μ of 0.85 at the middle code, and the start-up bench at slow reported a final Vptat away from its DC working point (scratch tree, 2026-12-20). Whether these are states of the cell or operating points that ngspice failed to find was not traced. The load stays at 1.5u/8u.

**The start-up branch's current cannot be read at the ports.** A bench source between the element's ports amp and pg carries what the amplifier supplies to the mirror gates at rest, which was meant to stand in for the start-up pull-down's current. It read 2.8 nA at tt and 11.5 nA at fast, against 0.001 and 0.11 nA through the pull-down itself, because the gates of the mirror's 1,750 µm² of devices leak more than the pull-down. The start-up bench now reads the pull-down's current from a copy of that device in the bench, driven from the labelled nets pg, su and lift, and I1 from a copy of R1's pieces driven from sa and s1, so it runs on an extraction too. At fast and 125 °C the copies read 1.3 % above the devices' own currents (0.112 against 0.110 nA), and they must be edited with the cell.

## Drawn element

The element is drawn by `layout/element.tcl` as three subcells and a top cell: the resistor array with the R3 ladder, its tap tree and the trim inverters; the sensing pair, M6, the error amplifier and the start-up; and the mirror array. `make layout` writes the GDS and Magic's extraction with parallel fingers merged, which every bench that holds the element simulates.

**Magic dropped contact and via cuts.** Magic cuts contacts on a 0.34 µm grid and vias on a 0.41 µm grid from each cell's origin, and leaves out a cut that does not fit its drawn area on that grid, so a first test strip had contact columns with no cut. Contact columns, poly contacts and vias are now placed on those grids, or drawn exactly one cut in size, which Magic cuts where drawn.

**The mirror array's inner rows were too far from a tap (LU.a).** KLayout's deck wants every pMOS within 20 µm of an n-tap, and the first array had taps only in its guard ring. An n-tap strip now runs under each row's vdd rail.

**P-taps too close to Magic's nBuLay (NBL.f).** Magic writes nBuLay over every tapped n-well, and the deck wants p-taps 0.5 µm from it. The gap between the core's n-wells and its p-tap ring was widened from about 0.42 to 0.8 µm.

**The resistors were no devices in the GDS (LVS).** Magic writes rppd without the EXTBlock layer, and reads a resistor back from GDS only under EXTBlock, so LVS found no rppd. `layout/extblock.py` adds EXTBlock over each body, 0.18 µm wider across the bar (Rppd.d) and flush with its ends, so that the head contacts stay outside it.

**Magic extracted no rppd after a GDS write.** In the same session, a GDS write before the extraction left every resistor out of the extracted netlist, and so did `ext2spice lvs`, which switches to an extraction style in which rppd is no device. The script now extracts first, in the style `ngspice()`, and writes the GDS afterwards.

**The ladder's inverters floated off vdd (LVS).** A metal4 link landed on the channel's metal2 vdd track with only a via3, so the n-well of the trim inverters and their sources sat on a net of their own. LVS reported that net, and a via2 now joins the link to the track.

**The extracted element converged to a false point.** Magic gives each resistor body a node of its own that is joined to nothing but capacitors, which left the DC solution singular. ngspice then fell back to a transient op, and the trim bench at tt found μ = 0.335 at the middle code instead of 0.455, with sa and sb 35 mV apart (`signoff run signoff/element.toml`, the first run on the extraction, 2026-12-21, commit 784c053's layout). `layout/netlist.py` splits each body's capacitors, 336 fF in all, between the resistor's two ends, and the extraction then gives 0.2477 V for Vptat against 0.2477 V on the schematic at tt and 25 °C (scratch deck with the trim bench's loads).

**μ at the middle code rose above its window at fast.** The mirror's output units (M5, M7, the bias outputs and the lift source) were drawn as 2 µm fingers like M3 and M4, where the schematic had 4 µm fingers, and the narrower fingers raised their current against I1 by 5 % (0.499 against 0.475 µA for one bias output at tt and 25 °C, scratch deck of the schematic with the trim bench's loads). Vptat rose in proportion, while Vref, mostly VSG6, rose less, so μ rose. On the extraction μ at the middle code rose to 0.496 to 0.499 at fast over the ten seeds, against the 0.495 of mu_mid (`signoff sim signoff/cistherm.toml trim --corner fast`, 2026-12-21, commit 784c053). R3's fixed part went from 62 to 61 units, and mu_mid on the extraction now spans 0.411 at slow to 0.492 at fast (clean-clone CI run of bb601be). κ was refitted with `tools/fit_curvature.py` on the extraction's nominal trim run at tt (`signoff sim signoff/cistherm.toml trim --corner tt --at temp=25 --samples 0`, 2026-12-21), from −0.4512 to −0.4239, where the element's own residual is 0.286 °C.

**The first whole-circuit runs on the extracted element stopped (open, simulator).** The three points that had run through on the schematic element and were run again on the extraction all stopped with "timestep too small" (`signoff sim benches/whole_circuit.toml`, 2026-12-21, commit 3180fbf): the sensor bench at tt and 125 °C at 56.5 µs, the stand-in at xtrtol 2 at tt and 27 °C at 72.5 µs, and the supply bench at tt at 101.5 µs, each on a rising clock edge. Reruns of the same decks with `rusage`, to the stop and to the last time point that ngspice printed before it, counted 18,637, 67,406 and 135,310 Newton iterations over the last 10, 16 and 5 accepted time points, all within 0.2 ps of the stop, so each ended in a long run of failed Newton solves at steps near 1e-19 s, far more than the 1,000 to 1,200 iterations at the last point of the schematic-element stops. The extraction has no node without a DC path. As for every stop, no time was spent on its cause beyond that count. On commit 41194ad, with every whole-circuit bench in the CI configuration and the extraction's capacitors in net order (`signoff sim signoff/cistherm.toml BENCH --corner CORNER`, 2026-12-22), the sensor bench ran through at 125 °C at every corner and stopped at the other six points, tt and −40 °C during the supply ramp at 2.2 µs. The supply bench stopped at every corner, at 117.5, 89.5 and 81.5 µs. Each of these stops took 1,028 to 1,313 Newton iterations at its last time point, the pattern of the NaN restart, and the long runs of failed solves seen on commit 3180fbf did not recur. The README's whole-circuit tables give every point.

## Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow (2026-12-20, schematic, nominal devices). The temperature and supply crossings ran as `signoff sim signoff/cistherm.toml BENCH --corner slow --at temp=125` and `--corner fast --at temp=-40 --at vdd=1.08`, and the passives against the transistors as `make crossed` (benches/crossed.toml, corners slow_rbest: ss, 1.08 V, −40 °C with best-case resistors and capacitors, and fast_rworst: ff, 1.32 V, 125 °C with worst-case ones). The trim bench runs at 25 °C in each case and sweeps the temperature itself.

| bench | ss, 125 °C | ff, −40 °C, 1.08 V | slow_rbest | fast_rworst |
|---|---|---|---|---|
| trim | see the trim bench's own sweep | residual 0.27 °C, μ at the middle code 0.491 | residual 1.14 °C, not met; μ at the middle code 0.411 | residual 0.16 °C; μ at the middle code 0.492 |
| noise | 0.027 °C | 0.029 °C | 0.035 °C | 0.019 °C |
| stability | OTA gain 51.7 dB, under 54 dB, mended (see the OTA notes); margins met | every row met | every row met | every row met |
| startup | every row met | every row met | every row met | every row met |
| clocks | preamplifier input pair 84 mV out of saturation, gain 1.78; mended (see the preamplifier note) | every row met | every row met | every row met |

The element's current follows the resistors' corner, so with best-case resistors at ss the sensing pair and M6 run at about 10 % more current, which bends the reading differently from tt at −40 °C.

**The crossed corners on the leaner circuit.** `make crossed` was run again on commit 8aceec3 (2026-12-21, schematic, nominal devices), with the short benches now biased from the element's own currents, and the benches that the target skips after a miss were run by hand. Every figure held at fast_rworst. At slow_rbest the element residual is 1.06 °C (against 1.14 °C before the hand-written element), and the OTA's gain at ss, 1.08 V and 125 °C with best-case resistors and capacitors, a double crossing that the row ota_gain_hot reaches in this configuration, is 50.2 dB against 54 dB. The reference's vcmo window at ss and 125 °C is only about 7 mV wide, and best-case resistors move it. Both stand in the pending list as crossed_passives.

## Control logic and flow

**The comparator's time and the gap left sel no time.** comparator_decision allowed 40 ns from the strobe, and the shortest gap, in which sel must pass the logic and reach its latch, is also 40 ns (clock_gap_min). At the slow library with the 5 % derate sel needs about 1.3 ns after bs, so the flow could not close with bs at the row's limit. The row is now 35 ns (15.6 ns measured at worst on the clocks bench, mixed, CI run of 37de6d2), and the flow takes bs 35 ns after the rising edge, which leaves 3.70 ns of setup slack (flow_setup, same run).

**start and rst_n reached the flops untimed.** Neither is synchronised, and the first flow constraints left rst_n as a false path and start at any time in the first half cycle. The datasheet now has the host change start and release rst_n 100 to 400 ns after a falling clock edge, and the flow times both, including the recovery and removal of every flop. The whole-circuit benches released rst_n exactly at a falling edge, and the logic bench, the reset test and the handshake test drove start and rst_n on falling edges too, a race in simulation with the falling-edge flops. All of them now change both 200 ns after a falling edge.

**Hold at the fast library.** With the 5 % derate the hold slack from start to start_seen was −0.06 ns at fast (a flow run of 2026-12-21 in a scratch folder, outside CI). The flow repairs hold with 0.1 ns to spare at the slow and fast corners that it times, which gives 0.18 ns (flow_hold, CI run of 37de6d2).

**Routing took 11 CPU-minutes** (a flow run of 2026-12-21 in a scratch folder, outside CI). The platform's Metal2 and Metal3 tracks do not fall on the cells' grid, so nearly every placed cell needed its own pin-access pattern. `flow/tracks.tcl` puts the tracks on the tech LEF's pitches, and the whole flow takes under 5 CPU-minutes.

**Leakage of the wrong corner.** OpenSTA takes every corner's leakage from the first Liberty file it reads, so with the slow library read first the typical power came out at 9.87 µW instead of 10.07 µW (at an activity of 0.5 on the inputs alone, scratch flow runs of 2026-12-21, outside CI). The typical library is read first.

**The logic's power assumed an activity of 0.5 on every net.** That gave 11.2 µW, and with the analog blocks' 29.2 µW at tt and 27 °C (sensor bench, commit bdd8477) the IP came to 40.4 µW against 40 µW. The flow now takes the activity from one simulated 1024-cycle conversion. OpenSTA's read_vcd matches VCD names to pins, so it annotated only the 28 ports, because the RTL's registers are nets of the routed netlist and their flops carry synthesis names (count[3]$_DFFE_PN0P_), and the power came out at 7.92 µW. `flow/figures.tcl` now writes a copy of the VCD in which every register bit also appears under its flop's output pin, and fails unless every flop is matched. All 75 flop outputs and the 28 ports are annotated, and the routed logic draws 8.49 µW (flow run of 2026-12-22, outside CI), so the IP came to 37.7 µW on that run. On commit 41194ad and in CI the run at tt and 27 °C stops, so the goal is not judged there.

**Unknown bits miscounted.** `$isunknown` of Icarus 13 returned 1 for some concatenations of known bits, so the benches count unknown bits with `$countbits`.

## Model of errors and noise

**An operating point at −40 °C found a false point.** The first integrator's deck started its operating point from the element's 27 °C nodeset, and at −40 °C ngspice settled, after dynamic gmin stepping failed, where Vptat was 0.148 V against the element deck's 0.190 V (`signoff sim signoff/cistherm.toml model --corner tt --samples 0`, 2026-12-21, extracted element with schematic blocks). The deck now starts from the element's inner nodes read from the element deck's sweep at the same temperature, and the model fails unless those nodes agree within 10 µV between the two decks. Because both decks place the element first, they also draw the same mismatch sample for it, which the same check shows.

**The transients started from a false point in some samples.** With the nodeset alone, 3 of 33 runs (`signoff sim signoff/cistherm.toml model`, 2026-12-21) started one transient at −40 °C with Vptat 15 to 37 mV low, still recovering two cycles later, and read a converter offset of −35 to +2.5 mV, so error_2pt reached 46 °C. The element's inner nodes are now held at the same values for the transients' operating points (`.ic`), and the model fails unless both transients sample the element's outputs within 5 mV of the deck's own operating point. The sampling capacitors' average current moves Vptat by up to about 0.8 mV at fast and 125 °C with sel held at 1 (a rerun of the fast nominal run's 125 °C deck, outside CI), so a tighter bound would fail good runs.

**The temperature reverted after a reset.** ngspice's `reset` restores the header's `.temp`, so the transients ran at the corner's temperature whatever the deck had set. The deck sets the temperature again after each reset.

**The output common mode collapsed after the reset was released.** With the CMFB node left to its switched refresh alone, its operating point rested on leakage, and after one cycle the outputs fell to 20 mV at 125 °C (a rerun of the tt nominal run's 125 °C deck with its waveforms written, outside CI). The 33 MΩ equivalent of the refresh, as in the stability bench, stays in the transient, where it acts on the common mode alone.

**A transient stopped at slow and −40 °C.** The nominal run stopped at 2.6 µs with "timestep too small" after a failed Newton solve (`signoff sim signoff/cistherm.toml model --corner slow --samples 2`, 2026-12-21; the NaN restart of ngspice-45). With the step held to 2 ns it ran through, for about 30 % more CPU, and none of the 33 runs of the two sweeps that followed stopped.

## OTA and reference

**The reference was a resistor string that the modulator pulled off its level (G3).** The string of 0.2 to 0.8 MΩ with 3 pF on each node settled with a time constant of about 9 µs, and in a whole-circuit run it sat about 207 mV off while the idle integrators were held in reset, because the reset holds both OTAs' outputs on vcmo and the OTAs' common-mode current error, −170 to −200 nA at tt, flows into it. Each node is now buffered. vcmo has an amplifier (0.14 µA tail) around an nMOS follower at 0.55 µA, vcmi a replica diode at 0.07 µA driving a follower of equal current density at 0.55 µA, and vcmp a second follower on the same gate at one eighth of that density, about 65 mV above vcmi. The cell adds 15 MOS (16 in all) and about 1.9 µW at tt. In a 60 µs whole-circuit cut at tt with idle integrators (schematic scratch deck), the levels of that first buffered cell settled to 0.6290, 0.5383 and 0.6957 V and moved by 0.02 to 0.07 mV from one end of φ1 to the next, where the string had sat 207 mV off. Each node settles within 1 mV 3 to 4 µs after the element's own outputs, because the element biases it, so the plan's 20 µs after the ramp is not reached at any corner: the element needs 30 to 51 µs after a 5 µs ramp. The failures met on the way were these:
- Followers fed straight from the string needed gates at 0.95 to 1.0 V at slow, −40 °C and 1.08 V, beyond the compliance of the element's bias output, so an amplifier with a pMOS output drives the follower's gate.
- A plain unity-gain amplifier had about 70 kΩ of output resistance, which the OTAs' common-mode current would have moved by more than 10 mV, so the follower sits inside the loop.
- One amplifier for all three followers let vcmo's idle load move vcmi and vcmp too, so vcmi has a replica follower of its own.
- A replica fed from the amplifier's own mirror closed a positive loop through the string, with 36 to 47° of margin, so the replica has a separate bias mirror.

**The buffered reference rose with temperature and starved the OTA (review K1, K2).** The first buffered cell kept the string's plan, the replica's VGS plus a PTAT drop for vcmo and a second PTAT drop for vcmi, so vcmi rose about 1.4 mV/K while the OTA's fold nodes fall. The short benches did not see it, because they fed the reference, the OTAs and the preamplifier ideal 0.5 µA sources and the preamplifier a fixed 0.7 V, while the element gives 0.34 to 0.71 µA over the corners and temperatures. With the element's 0.587 µA at ss, 1.08 V and 125 °C, vcmi was 0.769 V, the OTA's input pair sat 56 mV below saturation and the first integrator's DC gain was 29.4 dB, and vcmp at 0.844 V put the preamplifier's pair 66 mV into triode (review scratch decks). The string is now short (R2 31 µm, R3 1150 µm), vcmo is taken at its top and vcmi under R2, so the bottom diode's falling VGS follows the input pair's and the small PTAT drop follows the tail's own degeneration. The levels are now 0.427 to 0.548 V for vcmi and 0.415 to 0.551 V for vcmo over the corners at −40, 27 and 125 °C, lower than the plan's 0.65 and 0.55 V. The length was set by vcmo, whose window in the OTA's output stack is only 0.551 to 0.558 V wide at ss, 1.08 V and 125 °C, where the gain is now 57.8 dB (with R2 at 71 µm and R3 at 1212 µm it was 50.8 dB). The stability, offset and clocks benches now take the reference's, the OTAs' and the preamplifier's bias from the element's own outputs and the preamplifier's input common mode from the real vcmp, so the rows judge the levels that the modulator has. That window of about 7 mV is the thinnest margin left in the OTA. The reference still draws 1.83 µW beyond its bias current at tt, against the plan's 0.6 µW share (review K4, open).

**The drawn element's bias outputs lifted the reference's levels.** With the element's bias outputs drawn as two 2 µm fingers of the mirror unit, where the schematic had one 4 µm finger, the reference's levels rose by about 18 mV, and the first CI run on the extraction (commit ee9b2ef) gave 53.1 dB for ota_gain_hot at ss, 1.08 V and 125 °C, against 54 dB. vcmo stood at 0.570 V there. A sweep of R3 on the stability bench at that corner gave 54.6, 56.0 and 57.3 dB at 1130, 1110 and 1090 µm, and the gain kept rising down to 1000 µm (60.6 dB at vcmo = 0.515 V), so vcmo's window is wider below than the earlier note found. R3 is now 1090 µm, which gives 57.3 dB there, keeps 43 mV of headroom on the first OTA's tail at ss and −40 °C and 62.8° for pm_reference at fast (`signoff sim signoff/cistherm.toml stability` in a scratch tree, 2026-12-21, extracted element).

**Duplicate instance names.** The netlist stopped with "device already exists", because SPICE names ignore case and XMNPa met XMNpa. The vcp bias devices were renamed.

**Top current sources in triode.** The first vcp diode (1u/10u) left the top pMOS with 0.06 V VDS. The diode became a 0.5u/20u stack, which puts the fold nodes near vdd − 0.35 V. At ss, 1.08 V and 125 °C, a crossed corner, the OTA's gain then fell to 51.7 dB against 54 dB. The long diode that sets the pMOS cascodes' gate ran in strong inversion, so its VSG rose with temperature while the cascodes' own VSG fell, and the fold nodes dropped by about 120 mV from −40 to 125 °C, which left the input pair at 128 mV of VDS and the cascodes in triode. Cascodes of 4u/2u, bias diodes of 8.5u length and every pMOS on vbp twice as wide give 62.2 dB there and 60.3 to 75.5 dB at the other corners and crossings, with the margins and unity-gain frequencies within 2 % of before (stability bench). The output stack still sits out of saturation at fast and 125 °C, where vcmo is 0.383 V and the sink and its cascode need about 0.44 V, and vcmo spans about 270 mV over the corners, which the reference would have to narrow.

**Slow common-mode loop.** With a degenerated control device at 0.25 µA, the common-mode loop crossed at 105 kHz. The control device became an undegenerated 0.5 µA weak-inversion device with its own replica diode, which gives a 1.2 to 2 MHz crossing.

**Output common mode off by 18 to 29 mV.** The narrow replica and the wide control device had thresholds 25 mV apart, from the narrow-width effect. The control device is now four fingers of the replica's width, and the error is 6 mV at tt.

**Sinks and nMOS cascodes in triode at the fast corner.** A plain long diode for the cascode bias did not follow the sinks' saturation voltage. The bias now comes from a cascode replica on a PTAT resistor drop, and the sinks were widened to 8u/20u.

**The CMFB node had no DC operating point in AC analysis.** The node holds only capacitors, so the operating point rested on gate leakage and the outputs sat at 0.17 V. The stability bench pulls the node towards its switched-capacitor steady state through 33 MΩ, which is the average effect of refreshing the CMFB capacitors at 1 MHz.

## Clock generator, switches, preamplifier and comparator

**The clock generator and the switch drive set the whole-circuit step (G2, G5).** The landed generator had about eight serial events a half period (buffers, early phase, hold ramp and detector, late phase, release ramp and detector, strobe), and the first integrator decoded sel into four gated phases. The generator now drives one three-section RC ladder (312 kΩ, 250 fF) from the buffered clock for both edges and reads the hold on its first tap and the release at its end with two long-channel detectors, so a half period has three bursts of timepoints: the clock edge, the hold and the release. The early phases are nand(clk, rel) and nor(clk, rel), the late phases nand(hold, rel) and nor(hold, rel). A shared gap signal nor(φ1, φ2) drives both gap latches, whose keeper inverter gives the complement output. The comparator is clocked from φ2b, so it decides as φ2 falls and resets while φ2 is on, and the strobe output is gone. In the first integrator one node x is set to vref or vss_sense by the latched sel, static within a cycle, and each sampling capacitor's input plate has one switch on φ1 and one on φ2, with single nMOS switches at vptat. That takes the generator from 60 to 36 MOS, each gap latch from 16 to 10 and the first integrator's switches and decode from 56 to 25. The clocks bench now loads each phase line with one device of the summed gate width of the switches on it, so the gap is measured under the real load. In a 30 µs whole-circuit cut at tt the new drive took 500 accepted timepoints a clock cycle from 10 to 30 µs against 700, and 71,385 Newton iterations against 103,994 (scratch decks, schematic). It draws about 1.7 µW at tt with the real load, against 2.61 µW for the landed cell on the same bench and the plan's 2.0 µW share. The failures met on the way were these:
- With 0.6/2 µm detector pMOS the threshold sat below mid-rail and the two gaps were 51 and 74 ns at tt. A 2/2 µm pMOS evens them.
- The bare first tap jumps a third of the clock step at once, so the hold came 8.3 ns after one clock edge. 24 fF on the tap gives 14 ns at tt and 11 ns at fast.
- Slow late edges from weak pull-downs in place of the hold detector gave a lead of 0.8 to 8.7 ns, brought the timepoints back and cut the gap at the pMOS threshold to 46 to 52 ns, so the detector stays.
- Driving φ1 ahead of φ1b flipped the sign of the feedthrough on vref at the end of φ1 without reducing it, and cost 2 MOS and 0.13 µW, so it was reverted.

The two-ramp candidate below moved the input ratio at the end of φ1 and not μ for a reason that this work found in the waveforms. The charge is frozen when φ1e falls, while the bench read the inputs 1 ns before φ1's mid-rail fall. The φ1 edge feeds through the wide pMOS half of the input switch onto vptat, which carries only about 20 fF and a high source resistance, by 5 to 6 mV. With the landed sharp edge the read came before that kick, but the candidate's 17 to 31 ns edges put the read inside it, and 6 mV on vptat is 0.013 in the ratio at Vref of 0.47 V, which matches its rise from 0.4548 to 0.4679. The sensor and supply benches now read the inputs 1 ns before φ1e falls, where the charge is taken.

**A clock generator with two shared ramps and no detectors (candidate, not adopted).** A scratch copy of the clock generator was built to cut the events per half period. One RC node on the clock pin (hold, 103 kΩ and 121 fF) and a three-section RC ladder from it (rel) are read directly by four stacked gates, which drive phi1eb, phi1b, phi2e and phi2, and an inv_2 makes each complement. Early and late phases rise together, and strobe is inv(phi2), so the comparator resets in a cluster that occurs anyway. The clocks bench (`signoff sim signoff/cistherm.toml clocks` in the scratch tree at each corner, schematic) gives gaps of 68 to 79 ns at tt, 91 to 110 ns at slow and 47 to 56 ns at fast, early leads of 12 to 35 ns, comp_ok and latch_ok of 1, and 9.6 to 20.2 µW against 10.7 to 20.3 µW for the landed cell. The clock generator alone takes 447 accepted points a microsecond instead of 697. In 20 µs whole-circuit cuts at tt it needs 45,960 Newton iterations at xtrtol = 3 (67,761 with the landed cell), 51,141 at xtrtol = 2 and 38,207 at xtrtol = 7. At slow and −40 °C it still stops at xtrtol = 3 (29.0 µs) but runs 30 µs clean at xtrtol = 2 in 79,014 iterations, and at fast and −40 °C it ran 20 µs clean at xtrtol = 3. The gap is now timed from the clock edge through the ladder, so it depends on the phase load, and strobe stays high for about 570 ns instead of 90 ns. Full 200-cycle runs of a scratch tree with this cell and xtrtol = 2 (`signoff sim benches/whole_circuit.toml sensor` at tt, 2026-12-20, schematic) took 60 to 64 CPU-minutes at −40, 27 and 125 °C, against 76 to 85 for the landed cell, and failed the function. mu_error was 0.0151, 0.0155 and 0.0168, over the 0.015 limit at all three. The converter's μ stayed at 0.4524, as with the landed cell (0.4520), but the ratio of the element's outputs at the end of φ1 rose to 0.4679 from 0.4548, so the new phases disturb Vptat and Vref. Its review (see the design review) found that the 1 pF on every line of the clocks bench hides a shorter gap and lead under the modulator's lighter real load, and that phi2 and phi2e now rise in 17 to 31 ns, so the gap at the switches' thresholds is shorter than the bench reports. Which of these disturbs Vptat and Vref was not traced. The cell is not adopted. The failures met while building it were these:
- Every extra gate in series costs one more sharp transition and about 15 to 30 points, so an added detector and nand for phase 1, and clamps that reset each ramp after use, made it dearer.
- Strobe falling at the start of phase 1 added the comparator's reset to the busiest cluster, 114 points against 89 with strobe = inv(phi2).
- Early and late gates with different stack orders switched 7 to 10 ns apart, and at fast the late phase rose 2.2 ns before the early one. Both gates of a pair now have the same stack order, with the late gate's rel device 4 to 7 % narrower.
- Short weak holding devices conducted through the 20 to 27 ns ramps at fast and added 24 µW. At 0.3/2 µm the thresholds moved near Vt and the fast gap fell to 39 ns, so the release became a three-section ladder with a steeper crossing.
- With 1 pF on every phase line the longest gap was 129.8 ns at slow, so the ladder capacitors were made smaller (110 ns).
- inv_4 complement drivers drew 4 to 6 µW of crowbar current at fast while their inputs ramped, so they are inv_2.

**The landed clock generator is over its share of the power budget.** The candidate's review also ran the landed cell with the modulator's counted switch gates as load, in a scratch deck on the schematic, and measured 2.79 µW at tt, 1.2 V and 27 °C, against the plan's 2.0 µW for the clock generator, gap latches and switch drivers together. The whole IP's power row is not at risk (22.6 µW at the same point), and no row judges the share.

**Transmission gate on-resistance.** At 0.5u/1u, Ron was 275 kΩ at 0.55 V at the slow corner, 27 ns with 100 fF. The gate was widened to 1.5u/3u, which gives 70 kΩ there.

**Gap too long.** The first RC (294 fF) gave a 112 ns gap at tt and 127 ns at slow, because the long-channel detector switches below vdd/2, at about 1.2 RC. The capacitor was cut to 188 fF, which gives 71 to 93 ns over the corners (clocks bench).

**Preamplifier gain.** Plain diode loads gave a gain of 2.5 to 3.0, and longer loads pushed the input pair out of saturation at the slow corner. A cross-coupled pMOS pair at a quarter of the diode W/L brings the gain to 3.9 to 4.5 with 54 mV of pair headroom at slow. At slow and 125 °C, a crossed corner, that pair then sat 84 mV out of saturation with a gain of 1.78, because the diode load's VSG, at about 0.24 V of overdrive, fell only 29 mV from −40 to 125 °C while the pair's VGS fell 105 mV. Diode loads of 1u/2.5u (about 80 mV of overdrive), whose VSG follows the threshold, and a cross-coupled pair at half their W/L give 56 mV of pair headroom and a gain of 3.85 there, and 4.5 to 5.3 elsewhere (clocks bench at the three corners and both temperature crossings). The clocks bench biases the preamplifier with a fixed 0.5 µA, while the element's output gives 0.59 µA at ss and 125 °C; a scratch deck at 0.6 µA still gave 47 mV and a gain of 4.0.

**nMOS StrongARM out of headroom.** The preamplifier output sat at 0.49 V at the slow corner with the first loads, too low for an nMOS input pair. The StrongARM has a pMOS input pair and resets low.

**Control-block comparisons.** `let x = (a > b)` is read by ngspice as output redirection. Decks compare with `gt` and `lt`.
