Design review
=============

The findings DR1 to DR13 come from reading the plan before any circuit existed, and the plan was fixed before design work began. A second reading of the plan and the specification added the cases R1 to R3. The table gives each failing case, its severity, the fix, and the test or run that covers it now. Where the covering part is not built yet, the finding's key stands in ``signoff/pending``. The sensor, supply and agreement benches run in CI at every corner, but most of their points stop on the simulator's defect, so their rows stand in ``signoff/pending`` with each stop, and split rows judge the points that run through. A figure that a bench prints and no row judges is not cited here as covering a finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - No block made the common-mode levels, and the element's ground had no port. With the adder reset to 0.7 V on both plates, the summing node fell to about 0.57 V at the strobe, below the preamplifier's headroom at ss, −40 °C.
     - Serious
     - The ``reference`` cell makes vcmi, vcmo and vcmp from one PTAT current. The element has the port ``vss_sense``. The adder's input plates are held at vcmo and its summing nodes at vcmp in φ1.
     - ``sensor_settle_vcmi`` to ``sensor_move_vcmp`` and ``sensor_preamp_tail`` on the sensor bench, which stand in the pending list for the points where the bench stops and for the misses of vcmi and vcmo. The short benches' ``ota_tail_headroom``, ``preamp_tail_headroom`` and ``preamp_pair_headroom`` judge the levels in CI.
   * - DR2
     - The input swap does not cancel the OTA's offset, which moves μ by 0.71·10⁻³ per millivolt.
     - Serious
     - The first OTA's input pair is sized for σ(Vos) ≤ 0.5 mV. The model carries the offset measured with mismatch and chooses the R3 code on the converter's μ.
     - ``ota_offset`` (offset bench, σ of ``vos_mv`` over ten seeds at every corner, at most 0.5 mV), and ``error_2pt``, whose model takes the offset at the converter's input from the first integrator's transients with the same mismatch draw.
   * - DR3
     - The first decision after a reset sees exactly zero input, so an unresolved comparator could put an unknown into sel and the decimator.
     - Serious
     - sel is forced to 0 in the first counted cycle, the decimator sums the applied sel, and bs is read as ``bs === 1``.
     - The row ``handshake``, whose test drives bs to x and checks sel. ``sensor_data`` on the sensor bench (0 where it runs through, pending for the points that stop), and ``logic_reset``, the Icarus reset test, counts unknown output bits after a reset with clk, start and bs unknown.
   * - DR4
     - rst_int release and a sel change could reach the switches while a phase is on, leaving a start error of 87.5 mV in y1.
     - Serious
     - sel and rst_int pass through gap latches that are open only while φ1 and φ2 are both low. The reset acts in φ1 of the first counted cycle.
     - ``sensor_controls`` and ``sensor_control_edge`` on the sensor bench, both in the pending list for the points that stop, and ``sensor_control_edge`` for its miss (0.23 to 0.55 ns against 5 ns). ``tests/test_bench.py`` checks that code on a late control edge and on a power-up glitch.
   * - DR5
     - The 25 and 125 °C trim extrapolates curvature to −40 °C, where a quadratic term leaves 4.3 times its mid-span value.
     - Serious
     - Vref drifts by 0.5 % or less at the typical corner, and the reading equation carries one fixed second-order term.
     - ``error_2pt`` (model bench, every corner and ten seeds). The bench's budget file gives the error of the element alone beside it.
   * - DR6
     - Sinc2 quantization of two independent 200-cycle readings could use half of the supply row.
     - Serious
     - The supply bench reads μ with the integrators' final residue added.
     - The supply row. ``python/cistherm/sinc2.py`` closes the ideal conversion exactly, which ``tests/test_sinc2.py`` checks.
   * - DR7
     - The trim range was overstated once the step limit applies, and a single-unit reference branch with a small amplifier pair gives about 2.8 % σ of μ.
     - Serious
     - A uniform 1.5 % step (±11.25 %), a reference branch of at least two units, an amplifier pair with σ(Vos) ≤ 0.5 mV, and μ at the middle code within ±10 %.
     - The trim rows with ten mismatch seeds at every corner, and ``mu_mid``.
   * - DR8
     - With reversal the second integrator would have k2 = 1 and cross-connect to y1 while the first integrates.
     - Minor
     - The second integrator is a plain delaying integrator in its own netlist.
     - The row ``mu_tracking_hot`` on the sensor bench's ``mu_error`` at 125 °C, and ``function_typical`` and ``mu_tracking`` in the pending list for the points that stop.
   * - DR9
     - Shorting Ci for reset puts the OTA inputs at 0.55 V, leaving the input pair's tail about 16 mV at ss, −40 °C.
     - Minor
     - The reset ties each Ci plate to its own common mode.
     - ``sensor_vin1``, the first integrator's input common mode against vcmi in the first five cycles, in the pending list, missed at 125 °C (281 to 513 mV against 20 mV).
   * - DR10
     - No 200-cycle run produced data or done, so the decimator was never checked against the transistor bitstream.
     - Minor
     - The logic has the parameter CYCLES, 200 in the whole-circuit benches.
     - ``sensor_data`` and ``supply_data``, 0 at the three sensor points that run through and in the pending list for the points that stop.
   * - DR11
     - The supply budget assumed that the Vptat and Vref output currents track, but their drains sit 0.4 V apart.
     - Minor
     - Each output current may move by 0.1 %, and the two by 0.1 % against each other.
     - The supply row.
   * - DR12
     - The extrapolation to −40 °C doubles the noise of the trim-point readings.
     - Minor
     - Four readings are averaged at each trim point.
     - ``tests/test_trim.py``, ``tests/test_model.py`` (four readings averaged, trim-point noise carried to −40 °C) and ``error_2pt``.
   * - DR13
     - The planted-fault CPU time was undercounted, and a conversion had 1025 cycles.
     - Minor
     - The CPU table was corrected, and the reset moved into φ1 of the first counted cycle.
     - The rows ``handshake`` and ``logic_bench``, whose tests check that a conversion lasts CYCLES cycles and gives the double sum with the first cycle at 0. No row judges the CI time, which the README records by run.
   * - R1
     - OTA gain, settling, offset and leakage simulated at one temperature per corner look constant to the model, so the offset fit removes an error that the real trim turns into a wrong gain. Leakage of +4 °C at 125 °C only would leave 2.5 °C at −40 °C.
     - Serious
     - The model's block simulations must run at −40, 25 and 125 °C in every corner with the same mismatch seed, and the model interpolates them at each conversion temperature.
     - ``error_2pt``, whose model fits each converter figure with a quadratic through −40, 25 and 125 °C at every corner and seed.
   * - R2
     - The start-up row passed when the element never started, because a core stuck near zero current has a constant Vptat.
     - Serious
     - The startup bench reports a settling time only when the final Vptat is within 1 % of the element's DC working value at the same corner and code and the start-up branch is off.
     - The startup bench and its row ``startup``.
   * - R3
     - The handshake was undefined, so a host holding start high could start a second conversion and read a partial sum.
     - Serious
     - One conversion runs per rising start, and one when start is already high as rst_n is released; start is ignored while busy, and done and the data register hold until the next accepted start.
     - The row ``handshake``, whose test holds start high through and after a conversion and raises it again while busy. No test holds start high across a reset.

Review of the first landed circuit
----------------------------------

A reviewer who had no part in the first transistor circuit read it and measured its faults on the schematic. The findings F1 to F12 are listed with their state. Those still open belong to closing the corners and drawing the element, and a row named "not built yet" is to come with that work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The diode-connected sensing pair falls to 1.8 kT/q of VSD at ff and 125 °C, so ΔVGS bends differently at each corner.
     - Serious
     - The pair's drains return to vss_sense, and two output units feed the lift resistor.
     - ``element_saturation`` (trim bench, smallest VSD over kT/q from −40 to 125 °C, at least 6, every corner and seed).
   * - F2
     - After a 25/125 °C trim with the typical corner's second-order term, the element alone reads −8.0 °C off at −40 °C at the fast corner.
     - Serious
     - F1 fixed, M6 widened to 640u/1u so that the bow of Vref offsets that of Vptat, and R2 set so that the corner spread of μ stays within the trim range (design notes). The worst residual over the corners and seeds is 0.78 °C, at slow.
     - ``element_residual`` (trim bench, at most 0.8 °C, every corner and seed), ``mu_mid``, and ``cistherm:spec:error_2pt``.
   * - F3
     - One 200-cycle whole-circuit run costs about an hour of CPU and stops with "timestep too small" at several corners, so the sensor and supply benches cannot run in CI.
     - Serious
     - Open, carried by G1 and G2 below. Each stop is one Newton step that diverges, which ngspice cannot back out of with the kit's OSDI models. The measurements and every attempt are in the design notes.
     - ``mu_tracking_hot`` in CI, and ``function_typical`` and ``mu_tracking`` in the pending list for the six points that stop. No row judges the CPU of a run, which the README records by run.
   * - F4
     - Figures that no row judges were cited as covering findings.
     - Serious
     - The table above no longer cites them. The clocks, trim, stability and offset benches' figures are rows now. The preamplifier's gain has no row, because the plan gives it no figure. The sensor bench's figures are rows in CI.
     - ``mu_mid``, ``comparator_ok``, ``latch_ok``, ``comparator_decision``, ``preamp_tail_headroom``, ``preamp_pair_headroom``, ``ota_gain``, ``ota_tail_headroom`` and ``ota_offset``, and the sensor bench's rows from ``sensor_data`` to ``sensor_preamp_tail``, which stand in the pending list for the points that stop and for their misses.
   * - F5
     - The conversion starts before the reference and the element have settled.
     - Serious
     - The reference is buffered, the bench clock is stopped until five cycles before the conversion, and the conversion starts at 55.2 µs, after the element's μ has settled to 8·10⁻⁴ at every corner and temperature (30 to 51 µs in a scratch deck). The sensor and supply benches print each input's and common mode's distance from its settled value in the first counted cycle.
     - Open. ``sensor_settle_mu``, ``sensor_settle_vptat`` to ``sensor_settle_vcmp`` and ``supply_settle_mu`` in CI (pending list), where vcmi is still 21 to 51 mV off at the start at the points that run through.
   * - F6
     - The decimator weights cycle i by N − i while the bench averaged the input ratio flat, so a drift of the inputs read as a converter error.
     - Minor
     - The bench weights the ratio as the sinc2 output does.
     - ``tests/test_bench.py`` on a drifting input, which a flat mean or reversed weights fail.
   * - F7
     - The loop probes are ideal sources inside product cells, so ``pm_element`` cannot run on an extracted element.
     - Minor
     - The element's loop is broken between its ports amp and pg, and the OTA's common-mode loop between its ports cmfb and ctrl, each joined at the level above. No probe source remains in a cell.
     - ``pm_element`` and ``pm_common_mode``, on the extracted element once it is drawn.
   * - F8
     - Start-up is shown on one slow ramp only.
     - Minor
     - The start-up bench adds the 5 µs ramp of the whole-circuit benches and a 10 ms ramp, each from the zero state and checked against the DC working point.
     - ``startup``, ``startup_fast`` and ``startup_slow`` at every corner.
   * - F9
     - The element's own supply shift is 0.42 °C at tt and up to 1.4·10⁻³ in μ at the fast corner.
     - Minor
     - The error amplifier's input pair is 30 µm long, so its offset barely follows the supply.
     - ``element_supply`` (trim bench, at most 0.5 °C, every corner and seed), and the supply row.
   * - F10
     - The element's own 1/f noise takes most of the resolution row.
     - Serious
     - I1 doubled to 0.5 µA and every mirror unit 16 µm long.
     - ``element_noise`` (noise bench, at most 0.05 °C, every corner), and ``resolution`` (model bench, every corner).
   * - F11
     - ``make sim`` ran three conversions instead of one.
     - Minor
     - ``make sim`` runs the sensor bench at the typical corner and 27 °C only.
     - No row. The ``sim`` target of the Makefile names the one point, and its command ran one conversion on 2026-12-20.
   * - F12
     - At the fast corner a power-up glitch on rst was taken for the integrators' release, and the figure code stopped after a whole run.
     - Minor
     - The release is the first fall of rst that stays low for a clock period, and control edges are counted within the conversion only.
     - ``tests/test_bench.py`` on a power-up glitch and on an idle control glitch next to a phase edge.

Review of the candidate clock generator
---------------------------------------

A clock generator with two shared RC ramps and no detectors was built in a scratch tree to cut the whole-circuit cost (design notes). A reviewer who had no part in it read the specification, the plan and its netlist, and checked it in scratch decks on the schematic at tt only. Full runs at tt then failed ``function_typical``, so the cell was not adopted, and these findings stand for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The gap and the early lead now depend on the phase load. With the modulator's counted switch gates instead of the clocks bench's 1 pF, the gap at tt falls from 68 to 61.5 ns and the lead from 20.1 to 12.5 ns, and scaling to the fast corner gives about 42.5 ns and 7.5 ns against 40 and 5 ns.
     - Serious
     - Load the clocks bench with the modulator's own switch network, or start each phase from the other's released late phase again.
     - None while the cell is not adopted. ``clock_gap_min`` and ``clock_early`` would cover it once the clocks bench carries the real load.
   * - C2
     - phi2 and phi2e rise in 17 to 31 ns, so the gap measured at half the supply overstates the time in which no switch conducts (57 ns at 0.3 V from each rail against 68 ns at tt).
     - Minor
     - Give every phase line a sharp edge through an inverter pair, or measure the gap at the switch thresholds.
     - None while the cell is not adopted.
   * - C3
     - With real loads the cell draws 2.6 µW at tt, 1.6 µW of it crowbar current in the weak holding devices and the inverters that read slow edges, against the plan's 2.0 µW for the clock generator, gap latches and switch drivers together (the landed cell draws 2.8 µW).
     - Minor
     - Lengthen the short holding devices, or set the budget line from a measurement with real loads.
     - None while the cell is not adopted. ``power`` judges the whole IP only, and stands in the pending list while its run stops.

Review of the redesigned sensing element
----------------------------------------

The element was redesigned for F1, F2, F9 and F10: the sensing pair's drains return to vss_sense, I1 is 0.5 µA with 16 µm mirror units, the error amplifier's pair is 30 µm long, and M6 runs in weak inversion. A reviewer who had no part in it read the specification, the plan and the netlist of commit 21d55cb (M6 at 160u/1u, R2 of 65 units, R0 of 128 units), and checked it in its own DC and transient decks at the three corners, both ends of the temperature range and ten seeds. The element changed after that netlist was read (M6 at 640u/1u, R2 of 79 units, R0 of 110 units), so E1 and E5 were measured again on the present cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The element residual passes only for κ within a narrow band. On the reviewed netlist, κ between −0.491 and −0.464 kept every corner and seed within 0.8 °C, while the fit at tt alone gave −0.503 and 0.99 °C at slow, because the bow of Vref grows from slow to fast. On the present cell the fit at tt gives κ = −0.4713 and the worst seed 0.78 °C at slow.
     - Serious
     - M6 was widened so that the bow is smaller and alike at the corners (design notes). The margin stays small, and the constant is fitted at tt as the plan asks.
     - ``element_residual`` at every corner and seed.
   * - E2
     - After the whole-circuit benches' 5 µs ramp, the element's μ is within 0.005 of its DC value only after 25 to 45 µs, while the conversion starts at 12.2 µs. At fast and 125 °C μ is then 0.374 against 0.674. The start-up detector lets go at about 14 % of I1.
     - Serious
     - The whole-circuit benches start the conversion at 70.2 µs (F5).
     - ``startup_fast`` judges 1 % settling within 100 µs of the ramp (40.9 µs at worst), and the sensor bench's settling figures, whose rows come with it in CI.
   * - E3
     - The second operating point seen at fast, −40 °C, seed 4, is ngspice's fallback to a transient op after failed gmin and source stepping, not a state of the cell. The same fallback gave the trim bench a false μ at −40 °C for one seed.
     - Minor
     - The trim bench reads its cold and hot figures from a sweep down from 125 °C.
     - ``mu_low`` and ``element_residual``, both from that sweep.
   * - E4
     - The amplifier's systematic offset moves with corner and temperature (0.43 to 2.30 mV, 0.85 to 2.50 % of ΔVGS), because its 1.5u load sets the balance 38 to 62 mV away from the mirror gates. The gates' tunnelling current, 0.87 to 11.6 nA, must also be supplied by the amplifier.
     - Minor
     - A load at the core density failed the trim bench at fast and the start-up bench at slow, for reasons not traced (design notes), so the load stays.
     - ``element_residual``, ``element_supply`` and ``startup``.
   * - E5
     - The top device of the amplifier's input stack keeps 15 mV of saturation margin at ss and 125 °C, and the tail keeps 26 to 51 mV at ff and 125 °C.
     - Minor
     - Open. A lift that rises less with temperature would share the margin better.
     - No row judges the amplifier's margins. ``element_supply`` and ``element_residual`` move when they are lost.

Review of the corners work
--------------------------

The landed project was read again once the element held its rows at every corner and seed, and the whole-circuit transient was measured on scratch copies: a CPU profile, a count of every transistor instance, the element with its parallel units merged, a start from the DC operating point, and a stop under diagnostic builds of ngspice-45. A second reading covered the amended plan (W1 to W8), and a third read ahead to the drawn element and the model (M1 to M5). Each finding is listed with the row or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The sensor deck at slow and −40 °C stops at 14.1 µs with "timestep too small", and a build of ngspice-45 that restores the last accepted solution before a retry runs through. In the installed ngspice a failed Newton solve leaves NaN in the iterate that the kit's OSDI devices restart from.
     - Serious
     - A point where the installed ngspice stops stands in the pending list under each of its rows with a reason that starts with 'tool:', and the circuit keeps fewer and cleaner events. No margin is traded for it.
     - The pending list, where ``mu_tracking``, ``supply`` and ``model_agreement`` give each stopping point with its time and the last time point's Newton iterations, and the split rows that judge the points that run through. No diagnostic build of ngspice was run on the present circuit's stops.
   * - G2
     - A whole-circuit run costs 70 to 110 CPU-minutes, so the sensor and supply benches cannot run in CI.
     - Serious
     - Area-scaled groups in the element, an nMOS tap tree, a leaner clock generator and switch drive, a stopped bench clock while the element settles, and a supply bench of one power-up with two 64-cycle conversions read with the residue.
     - Open. The 30 µs cut at tt went from 594 to 347 CPU-seconds and from 700 to 492 points a cycle, with 341 MOS, and a full run on the extracted element still costs 46 to 48 CPU-minutes against 25. The benches run in CI, where most of their points stop early. The README's tables, by run, and ``whole_circuit_cpu`` in the pending list.
   * - G3
     - The common modes came from a resistor string of 0.2 to 0.8 MΩ, which the idle reset pulled about 207 mV off its level.
     - Serious
     - Each common mode is buffered (design notes).
     - Open. ``sensor_settle_vcmi`` to ``sensor_settle_vcmp`` and ``sensor_move_vcmi`` to ``sensor_move_vcmp`` in CI, where vcmi and vcmo still move by 22 to 75 mV against 5 mV at the points that run through (pending list). ``pm_reference`` in CI judges the buffer's loop.
   * - G4
     - The tap tree and trim inverters are 68 of 483 MOS and are static during a conversion.
     - Minor
     - The tree is nMOS only, 38 MOS, and the source resistance seen by the sampling capacitors is at most 117.6 kΩ against 160 kΩ (ss, 1.08 V, 125 °C, code 15, scratch deck).
     - The trim rows at every corner and seed, and ``mu_tracking`` through the sampled inputs. No row judges the source resistance, which was measured once in a scratch deck.
   * - G5
     - The clock generator draws 2.79 µW against 2.0 µW for the clock generator, gap latches and switch drivers together.
     - Minor
     - The clock generator now draws about 1.7 µW at tt with the real switch load, gap latches and switch drive included (clocks bench, scratch run).
     - ``power``, which judges the whole IP and stands in the pending list while its run stops. No row judges the share itself.
   * - W1
     - The element settles last, up to 41 µs after a 5 µs ramp at fast and 125 °C, and a start error biases a sinc2 reading by about 2δτ/N.
     - Serious
     - The conversion starts at 55.2 µs, after the element's μ is within 8·10⁻⁴ of its final value at every corner and temperature (30 to 51 µs in a scratch deck of the element alone), and the supply bench powers up once and steps the supply between its conversions.
     - ``sensor_settle_mu`` and ``supply_settle_mu``, at most 8·10⁻⁴, with ``sensor_settle_vptat`` and ``sensor_settle_vref``, in CI. ``sensor_settle_mu`` is missed at fast and 125 °C (1.03·10⁻³) and holds at tt and slow at 125 °C, so W1 is open there, at the points that stop and on the supply bench, which stops at every corner (pending list).
   * - W2
     - One stopping point leaves every point of its row unjudged.
     - Serious
     - ``mu_tracking`` and ``model_agreement`` are split into project rows on the same runs, over the points that run through.
     - ``mu_tracking_hot`` (125 °C at every corner) and ``model_agreement_fast``. No supply point runs through, so ``supply`` has no split row.
   * - W3
     - The stand-ins and the cause of a stop were not shown.
     - Serious
     - Each 'tool:' item gives the stop time, ngspice's message and the last point's Newton iterations, and names its stand-in or says plainly that the row is not measured there.
     - The pending list's whole-circuit items. Each row that stops is not measured there in CI, and its item says so. The stand-in decks at xtrtol 2 were dropped, because the one run on the extracted element, at tt and 27 °C, stopped, while the sensor bench itself now runs through there.
   * - W4
     - The CPU targets did not add up, and rows written without the locked rows' points make runs of their own.
     - Serious
     - Every sensor row is written at the locked points (at = {temp = [-40, 27, 125]}) and every supply row at 27 °C, both benches set minutes, and the README counts the stopped runs.
     - No row judges CPU. ``whole_circuit_cpu`` in the pending list, and the README's CPU table, by run.
   * - W5
     - signoff's own extraction writes every drawn finger as a device, about 298 for the element.
     - Serious
     - The drawn element is to be simulated from Magic's extraction with parallel devices merged, given as its ``extracted`` netlist. Each group's middle nodes are one net in the schematic already.
     - ``element_trim`` in ``signoff/element.toml`` and every row of the trim, noise, startup, stability, offset and clocks benches in ``signoff/cistherm.toml``, judged on the ``extracted`` netlist that ``make layout`` writes, which the pex check of both configurations matches against the schematic.
   * - W6
     - Merging deals every later mismatch sample anew.
     - Minor
     - σ of μ at the middle code over 100 trim-bench samples at tt is 0.00179 after the merge against 0.00202 before, within the sampling spread of σ over 100 samples.
     - The run recorded in the design notes. No row judges σ of ``mu_mid``.
   * - W7
     - A residue test with a loose tolerance cannot fail.
     - Minor
     - The supply figure code is tested on the ideal modulator with several unequal inputs within 1e-9, and a dropped residue or one of the wrong sign misses by more than 1e-6.
     - ``tests/test_bench.py``.
   * - W8
     - ``crossed_passives`` was missing from what may stay pending, and the planted fault's build line ran a generator that the hand-written element removes.
     - Minor
     - ``crossed_passives`` stays in the pending list while unmet, and the tap-tree fault patches ``cells/element.spice`` with no build step.
     - The fault entry in ``signoff/cistherm.toml``, caught by ``trim_step``.
   * - M1
     - The element's resistor pieces counted missing contact heads as body, 5.8 % against LVS's 1 %, and Cc was beyond Magic's 30 µm generator limit.
     - Serious
     - Each piece is written as it will be drawn, a whole number of 4.55 µm units long, and Cc is four 20 × 20 µm plates.
     - The drawn bars carry the schematic's lengths, and the extraction carries them into every bench that holds the element, where ``analog_trim``, ``trim_step``, ``mu_mid`` and ``element_residual`` judge the resistances. LVS in ``signoff/element.toml`` matches the devices but does not compare resistor bodies. Cc is drawn as four 20 × 20 µm plates.
   * - M2
     - The simulated extraction would be larger than the budget assumes.
     - Serious
     - Each group's middle nodes are one net, and the resistor pieces are few and long (33 rppd in the element).
     - The extraction holds 79 MOS and 37 rppd with parallel fingers merged and shorted dummy transistors dropped. A whole-circuit run on it costs 46 to 48 CPU-minutes, so ``whole_circuit_cpu`` stays in the pending list.
   * - M3
     - The start-up bench read device currents by instance name, which an extraction does not have.
     - Serious
     - The bench reads the pull-down's current from a copy of that device driven from the nets pg, su and lift, and I1 from a copy of R1 driven from sa and s1. The cell lists every inner net that a bench names.
     - ``startup``, ``startup_fast``, ``startup_slow`` and ``startup_off`` at every corner.
   * - M4
     - The model would be told to reproduce a gap between μ and the input ratio whose cause is unknown.
     - Serious
     - The model bench runs a short transient of the first integrator at each fixed sel and takes the converter's offset from its steps.
     - ``error_2pt`` and ``resolution`` read those transients. ``model_agreement_fast`` judges the model against the whole circuit at fast (mu_delta 1.0·10⁻⁴), and ``model_agreement`` stands in the pending list, because the whole-circuit run stops at tt and slow.
   * - M5
     - Two planted faults would not be caught as offered.
     - Minor
     - For the layout and model work: the layout fault in the element's own configuration with fails = "lvs", and the model fault aimed at resolution.
     - The layout fault in ``signoff/element.toml``, caught by lvs, and the model fault ``tests/faults/sampling_cap_slip.patch``, caught by ``resolution``.

Review of the buffered reference and the new clock generator
-------------------------------------------------------------

The buffered reference, the clock generator with one RC ladder and the switch drive with a static selection node were read by a reviewer who had no part in them, against the specification, the plan and the netlists, and checked in scratch DC, AC and short transient decks on the schematic. With the element driving the reference at the middle code, the levels were 0.533, 0.464 and 0.588 V (vcmi, vcmo, vcmp) at ff and −40 °C, 0.629, 0.537 and 0.695 V at tt and 27 °C, 0.764, 0.634 and 0.844 V at ss, 1.08 V and 125 °C, and 0.770, 0.625 and 0.852 V at ff and 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At ss, 1.08 V and 125 °C, with the element's 0.587 µA in place of the stability bench's ideal 0.5 µA, vcmi is 0.769 V, the OTA's input pair sits 56 mV below saturation and its pMOS cascode 72 mV below, and the first integrator's DC gain is 29.4 dB against 54 dB. The string adds a PTAT drop above the replica's VGS, so vcmi rises about 1.4 mV/K while the fold nodes fall.
     - Serious
     - The string is short, vcmo is taken at its top and vcmi under R2, so the bottom diode's falling VGS follows the pair's. The gain is now 57.8 dB there (design notes). The stability bench biases the reference and both OTAs from the element's own outputs.
     - ``ota_gain``, ``ota_gain_hot`` and ``ota_tail_headroom`` on the element's currents.
   * - K2
     - At the same point vcmp is 0.844 V, the preamplifier's pair is 66 mV in triode and its gain falls from 3.93 to 2.41, which the clocks bench hides with a fixed 0.7 V.
     - Minor
     - The same change puts vcmp at 0.627 to 0.630 V at 125 °C, and the clocks bench takes the preamplifier's bias from the element and its input common mode from the reference.
     - ``preamp_pair_headroom`` and ``preamp_pair_headroom_hot`` at the real vcmp.
   * - K3
     - At a sel change the first integrator's sampling plates take 47 to 58 fC from vcmi. A 70 fC step moved vcmi by 11.4 mV at its peak and 2.7 mV 420 ns later at tt.
     - Minor
     - Open. A 50 fC kick on the present cell at tt leaves 2.05 mV after 420 ns (scratch deck), not checked at slow or fast.
     - ``sensor_move_vcmi`` in CI, read at the end of every phase over the conversion, where it is missed (22 to 54 mV, pending list).
   * - K4
     - The reference draws 1.91 µW beyond its bias current at tt, against the plan's 0.6 µW share.
     - Minor
     - Open. The present cell draws 1.83 µW beyond its bias current at tt.
     - ``power``, which judges the whole IP and stands in the pending list while its run stops.

The gaps, early leads and the comparator's decision time held at every corner on the clocks bench with the real switch load (58.9 ns shortest gap at fast, 90.1 ns longest at slow, 11.1 ns shortest lead, 9.8 ns slowest decision). By reading the logic and the netlists, no two switches that must not conduct together can do so, and sel and rst change only while the gap latches are closed. The reference's loop kept 62.9 to 73.1° with the element's current. Not checked: the reference's start-up from zero, the gap timed at each switch's own threshold, the charge injection and feedthrough on x and vptat, and the whole-circuit CPU time.

Logic and flow
--------------

The control logic was read again while its flow was set up, against the timing of the analog blocks around it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - comparator_decision allowed 40 ns after the strobe, the whole of the shortest gap (clock_gap_min), in which sel must also pass the logic. At the slow library with a 5 % derate sel needs 1.3 ns after bs.
     - Serious
     - comparator_decision is 35 ns, and the flow times bs 35 ns after the rising edge against sel's 40 ns.
     - ``comparator_decision`` and ``flow_setup``.
   * - L2
     - rst_n and start reach the flops without a synchroniser, and the flow left rst_n as a false path, so a release near a clock edge could let busy, first and start_seen leave reset in different cycles, and a start with busy set and first clear would never release the integrators.
     - Serious
     - The host changes start and releases rst_n 100 to 400 ns after a falling edge (datasheet), and the flow times both at both edges, recovery and removal included.
     - ``flow_setup`` and ``flow_hold``.
