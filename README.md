# cistherm

cistherm is a temperature-to-digital sensor IP for IHP SG13G2 that uses no bipolar transistor. A pair of long-channel pMOS in weak inversion makes a PTAT voltage Vptat and a nearly constant reference Vref, both against the element's own ground. A second-order incremental switched-capacitor sigma-delta modulator balances charge between V0 = Vptat and V1 = Vptat − Vref, so the mean of its bitstream is μ = Vptat/Vref. SystemVerilog control selects the input from the bitstream and decimates it with a sinc2 filter. A production trim picks the R3 code at 25 °C and fits gain and offset from readings at 25 and 125 °C, and the datasheet (`doc/datasheet.md`) gives the reading equation.

The design follows the pMOS sensing element and the charge-balancing modulator of "A Cryo-CMOS Smart Temperature Sensor for the Ultrawide Temperature Range From 5 K to 296 K" (IEEE Solid-State Circuits Letters, vol. 9, 2026), Sections II.A to II.C, moved to the automotive range of −40 to 125 °C and a 1.08 to 1.32 V supply.

## Block diagram

```
            trim[3:0]
                |
  +-------------v------------+ vptat   +-----------------------------+
  | element                  |-------->| integrator1: input select,  |
  |  M1, M2 weak-inversion   | vref    | reversal between phi1, phi2 |--y1--+
  |  mirror 1:8, R1, R0      |-------->+-----------------------------+      |
  |  error amplifier, start-up  ib1..4                                      v
  |  R3 ladder + tap tree    |-------> OTAs, preamp, reference   +--------------+
  +--------------------------+                                   | integrator2  |--y2--+
                                                                 +--------------+      |
  reference: vcmi, vcmo, vcmp                                                          v
  clk -> clockgen: phi1, phi2, early phases, gap           adder y1 + y2 -> preamp -> StrongARM -> bs
  bs -> cistherm_ctrl (SystemVerilog) -> sel, rst_int -> gap latches -> switches
                                      -> data[19:0], done, busy
```

| block | file | function |
|---|---|---|
| element | `cells/element.spice`, drawn by `layout/element.tcl` | sensing pair, mirror 1:8, error amplifier, start-up, R3 ladder with 16-tap nMOS tree, Vref branch, four PTAT bias outputs |
| reference | `cells/reference.spice` | vcmi, vcmo and vcmp from one PTAT current, each buffered |
| ota | `cells/ota.spice` | nMOS-input folded cascode with switched-capacitor CMFB |
| tgate, gaplatch | `cells/tgate.spice`, `cells/gaplatch.spice` | transmission gate; latch open only in the gap, while φ1 and φ2 are both low |
| preamp, comparator | `cells/preamp.spice`, `cells/comparator.spice` | diode-loaded nMOS preamplifier; pMOS-input StrongARM with SR latch, strobed as φ2 falls |
| clockgen | `cells/clockgen.spice` | non-overlapping phases, early phases and the gap signal from the 1 MHz clock, through one RC ladder |
| integrator1, integrator2, modulator, cistherm | `circuit/*.spice` | the levels above the cells |
| cistherm_ctrl | `rtl/cistherm_ctrl.sv` | conversion control and sinc2 decimator |
| model, trim | `python/cistherm/model.py`, `python/cistherm/trim.py`, `benches/model_*.spice` | error and noise model fed by block simulations, and the production trim |
| flow | `flow/` | the control logic through the stock OpenROAD flow on sg13g2_stdcell |

## Ports, operation and trim

The datasheet (`doc/datasheet.md`) gives the ports and their timing, the handshake, the production trim and the IP's characteristics with their curves. The benches raise start 55.2 µs after the supply ramp begins, when the element has settled, and run the clock for five idle cycles before it.

## Results

The sensing element is drawn (Layout of the sensing element, below), and every bench that holds it simulates Magic's extraction of the layout with parallel fingers merged and its wiring capacitance, while the reference, the OTAs, the preamplifier, the comparator and the clock generator are simulated from their schematics. The figures below are from the clean-clone CI run of 00a728c, and the runs of bb601be, ec244c1 and 37de6d2 repeated them. Those runs judged every row at the corners tt (1.2 V, 27 °C), slow (ss, 1.08 V, −40 °C) and fast (ff, 1.32 V, 125 °C), with ten mismatch seeds at each corner where the row asks for them. "Worst" is the worst case over all of those runs. In the last column, "extracted" marks a bench that holds the extracted element alone, and "mixed" one that holds the extracted element with schematic cells. The stability, offset and clocks benches bias the reference, the OTAs and the preamplifier from the element's own outputs.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| analog_trim: \|μ − 0.450\| at the best R3 code, 25 °C | ≤ 0.005 | 0.0036 | fast, seed 9 | extracted |
| trim_step: largest μ step between adjacent codes, 25 °C | ≤ 0.008 | 0.0077 | fast, seed 8 | extracted |
| vptat_max: Vptat at 125 °C with the chosen code | ≤ 0.55 V | 0.365 V | slow, seed 6 | extracted |
| mu_low: μ at −40 °C with the chosen code | ≥ 0.2 | 0.353 | slow, seed 2 | extracted |
| mu_high: μ at 125 °C with the chosen code | ≤ 0.8 | 0.615 | slow, seed 7 | extracted |
| mu_mid: μ at the middle code, 25 °C | 0.405 to 0.495 | 0.411 to 0.492 | slow, fast | extracted |
| element_residual: the element's own reading, −40 to 125 °C, after the 25/125 °C fit with the fixed constant | ≤ 0.8 °C | 0.68 °C | slow, seed 7 | extracted |
| element_supply: that reading from 1.08 to 1.32 V at 27 °C | ≤ 0.5 °C | 0.09 °C | fast, seed 8 | extracted |
| element_saturation: the sensing pair's smallest VSD over kT/q | ≥ 6 | 7.0 | fast, seed 10 | extracted |
| element_noise: Vptat − μ·Vref, 1 Hz to 500 Hz, estimated from .noise | ≤ 0.05 °C rms | 0.036 °C | slow | extracted |
| startup: settling after a 1 ms supply ramp, checked against the DC working point | ≤ 100 µs | 0 µs | every corner | extracted |
| startup_fast, startup_slow: the same on a 5 µs and a 10 ms ramp | ≤ 100 µs | 40.5 µs, 0 µs | fast, every corner | extracted |
| startup_off: start-up branch current after the ramp | ≤ 2.5 nA | 0.086 nA | fast | extracted |
| pm_element: the element's regulation loop | ≥ 60° | 76.8° | tt | mixed |
| pm_integrator1: OTA on the first integrator's load | ≥ 60° | 78.5° | tt | mixed |
| pm_integrator2: OTA on the second integrator's load | ≥ 60° | 80.3° | tt | mixed |
| pm_common_mode: each OTA's CMFB loop | ≥ 45° | 75.2° | slow | mixed |
| pm_reference: the reference's vcmo buffer loop | ≥ 60° | 62.8° | fast | mixed |
| ota_gain: OTA DC gain | ≥ 54 dB | 66.0 dB | fast | mixed |
| ota_gain_hot: the same at ss, 1.08 V and 125 °C, a crossed corner | ≥ 54 dB | 57.3 dB | slow at 125 °C | mixed |
| ota_tail_headroom: first OTA's tail VDS − VDSAT | ≥ 0 mV | 43 mV | slow | mixed |
| ota_offset: σ of the first OTA's input offset over ten seeds | ≤ 0.5 mV | 0.34 mV | fast | mixed |
| clock_gap_min, clock_gap_max: shortest and longest non-overlap gap, with the real switch load | 40 to 120 ns | 58.9 to 90.1 ns | fast, slow | mixed |
| clock_early: early phase lead | ≥ 5 ns | 11.1 ns | fast | mixed |
| comparator_ok, latch_ok: comparator and gap latch checks | 1 | 1 | every corner | mixed |
| comparator_decision: fall of φ2 to decision | ≤ 35 ns | 15.6 ns | slow | mixed |
| preamp_tail_headroom, preamp_pair_headroom: preamplifier tail and pair VDS − VDSAT at the real vcmp | ≥ 0 mV | 81 mV, 338 mV | slow | mixed |
| preamp_pair_headroom_hot: the pair at ss, 1.08 V and 125 °C, a crossed corner | ≥ 0 mV | 112 mV | slow at 125 °C | mixed |

The element rows use the reading equation of the production trim (datasheet). `tools/fit_curvature.py` fits its κ on the trim bench's nominal run at tt, now on the extracted element, and writes `python/cistherm/curvature.py`.

### Layout of the sensing element

![Layout of the sensing element](doc/element_layout.png)

`layout/element.tcl` draws the element in Magic as three blocks under one top cell. The mirror array across the top holds every pMOS on the mirror gate, 55 units of two 2u/8u fingers in series, in five rows of eleven placed symmetric about the array's centre, so that a linear gradient in either direction cancels in each group's ratio to M4, with a dummy unit at both ends of each row. Under it on the left, the sensing pair is drawn as M1 M2 M2 M1 in their own n-wells tied to their sources, then M6 in its own well, and the error amplifier's two input stacks in one strip ordered A A A B B B B B B A A A, with the bias devices, the start-up and the loads. On the right, R1, R0, R2 and R3's fixed part are 17 bars of one 1 µm rppd unit, interleaved so that each resistor's positions average to the array's centre, with a dummy bar at each end. The 16 tap steps, the tap tree and the trim inverters sit below them. The four 20 × 20 µm plates of Cc sit under the core, and one channel between the blocks and the array carries every joining net. Every port and every inner net that a bench probes (lift, sa, s1, sb, na, tail, nb, su) is labelled in the top cell.

`signoff run signoff/element.toml` judges the drawn element alone: the kit's KLayout DRC with zero errors, LVS by netgen against `cells/element.spice`, and the extraction, with one row of its own, μ's distance from 0.450 at the best code at 25 °C (0.0028 at worst, at slow, CI run of 00a728c). The same run gives the element's area, element.area_um2 = 52,712 µm², and its wiring capacitance, element.wiring_fF = 2,306 fF. A planted layout fault, one M5 unit of the mirror pattern placed as an M7 unit, is caught by LVS.

### Model of errors and noise

The model bench (`python/cistherm/model.py`) runs its own block simulations at each corner and mismatch seed and converts with them. The element deck (`benches/model_element.spice`) sweeps Vptat and Vref from −40 to 125 °C at all 16 codes and takes the .noise spectrum of Vptat − μ·Vref at the run's temperature. The first integrator's deck (`benches/model_converter.spice`) holds the element, the reference, the clock generator, the gap latches and the integrator with its OTA, and runs at −40, 25 and 125 °C. Its operating point gives the OTA's offset, its DC gain (at 10 Hz) and the output noise in φ2 above 10 kHz from .noise, and two 3 µs transients at sel = 0 and sel = 1 give the first integrator's step a cycle for each input, which holds the charge injection, leakage and settling of the real switches. The model takes the converter's error as the offset at its input that gives the charge balance of those two steps, and the OTA's finite gain as a leak of each integrator, and fits each figure with a quadratic through the three temperatures. Both decks place the element first, so they draw the same mismatch sample for it, and the model fails unless the element's inner nodes agree within 10 µV between them.

Each conversion is 1024 cycles of the behavioural loop. The model chooses the R3 code on its own reading at 25 °C, trims with four readings averaged at 25 and 125 °C, and adds three times the noise of a reading, with the trim points' noise carried through the fit, to the worst error from −40 to 125 °C in steps of 5 °C. The noise is an estimate from .noise: the element's spectrum through the sinc2 window from 1 Hz, and for each cycle kT/C of the 100 fF sampling capacitors plus the OTA's output noise referred to the input through the simulated k1. ngspice has no periodic noise analysis, so the sampled noise of the clocked circuit is not simulated. The second integrator's offset and settling are not modelled. Each run writes `budget.txt` in its run folder, with the error after each effect is added.

The model's rows, from the clean-clone CI run of 37de6d2, are judged on the extracted element with the other blocks as schematics ("mixed"):

| row | limit | worst | where |
|---|---|---|---|
| error_2pt: reading error after the two-point trim, −40 to 125 °C, 3σ of noise added | ≤ 2.0 °C | 1.19 °C | slow, seed 2 (tt 0.72 °C, fast 0.61 °C) |
| resolution: rms noise of one reading, estimated from .noise | ≤ 0.1 °C | 0.057 °C | fast |
| error_2pt_stretch | ≤ 1.5 °C | 1.19 °C, met | slow, seed 2 |
| error_1pt_stretch: after a one-point trim at 25 °C | ≤ 3 °C | 4.32 °C, missed (6 of 30 runs over) | fast, seed 5 |

At the worst run (slow, seed 2) the element alone leaves 0.73 °C after the trim, the converter's offset brings it to 0.97 °C, the 1024-cycle conversion with the OTA's finite gain adds less than 0.001 °C, and 3σ of noise brings it to 1.19 °C (its `budget.txt`). The CI runs of 37de6d2, f8dd204, 25b89b9 and 36fba37 gave 1.1886, 1.1895, 1.1866 and 1.1842 °C there from the same decks. Magic wrote the extraction's capacitors in a different order on each build, which changes ngspice's rounding, and is a likely cause of that spread, not confirmed by a repeat. Since commit 41194ad they are written in net order, and two builds give the same netlist. On commit 909fe01 the model bench gave 1.196 °C there, 0.715 °C at worst at tt and 0.604 °C at fast, and a resolution of 0.0574 °C at worst (`signoff sim signoff/cistherm.toml model --corner CORNER --samples 10`, 2026-12-22, mixed). The converter's offset at its input lies between −0.76 and +0.96 mV over every corner, seed and temperature, and what is left of it after half the first OTA's offset is taken away lies between −1.04 and +1.16 mV, the switches' charge injection, leakage and settling. A planted slip of the sampling capacitors' length (0.811 µm for 8.11 µm) leaves the loop working but cuts k1 tenfold, and the resolution row catches it (0.44 °C at tt, model, `signoff sim signoff/cistherm.toml model --corner tt --samples 0` on a patched copy, 2026-12-21, outside CI).

### Control logic

The self-checking logic bench (`benches/logic_tb.sv`) runs the control around a behavioural modulator in SystemVerilog for 17 conversions of 200 cycles and 9 of 1024, μ from 0.2 to 0.8, and checks the cycle count, the handshake, data against its own double sum of the applied selections, and the error against the loop's quantization bound. The reset test (`benches/logic_reset_tb.sv`) starts with clk, start and bs unknown, and counts every unknown output bit at each instant where the gap latches close. The flow routes the logic with the stock OpenROAD flow on sg13g2_stdcell and times it at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries with a 5 % derate, from the CI run of 37de6d2:

| row | limit | value |
|---|---|---|
| logic_bench: failed checks | 0 | 0 |
| logic_reset: unknown output bits after reset | 0 | 0 |
| flow_routing: violations after detailed routing | 0 | 0 |
| flow_setup: worst setup slack, slow and fast | ≥ 0 ns | 3.70 ns |
| flow_hold: worst hold slack, slow and fast | ≥ 0 ns | 0.18 ns |
| logic_power: routed logic at 1 MHz, typical library, activity of one simulated conversion | ≤ 40 µW | 8.49 µW |

The setup slack is set by bs, which the flow takes 35 ns after the rising edge (the comparator_decision limit), against the 40 ns of the shortest gap. The power takes its switching activity from one 1024-cycle conversion at μ = 0.45 in Icarus (`benches/logic_activity_tb.sv`), which annotates every port and flop output of the routed netlist, and its figure is from a flow run of 2026-12-22 (`SIGNOFF_DIR=build/flow_activity bash flow/run.sh`, outside CI), where the other figures were the same as in CI. With an activity of 0.5 on every net the same routed logic gave 11.2 µW. A planted decimator fault that drops the last cycle's selection is caught by logic_bench.

### Whole circuit

The sensor bench runs the whole circuit from power-up through one 200-cycle conversion at code 8, with every analog block as transistors, the extracted element and the logic in Icarus through d_cosim. It runs at every corner at −40, 27 and 125 °C, and the supply bench powers up once at 27 °C, converts 64 cycles at 1.08 V, steps the supply to 1.32 V and converts again. The agreement bench runs the sensor bench's conversion at the corner's own temperature beside the model, which it feeds from its own block simulations at that corner. All three are in the CI configuration.

Six of the nine sensor points, every supply point and two of the three agreement points stop with "timestep too small" after a failed Newton solve, the simulator's defect that the design notes describe. Each stands in `signoff/pending` with its time and the Newton iterations of its last time point. The rows `mu_tracking_hot` and `model_agreement_fast` judge the locked rows at the points that run through, which are the three at 125 °C. The figures below are from `signoff sim signoff/cistherm.toml BENCH --corner CORNER` of 2026-12-22 on commit 41194ad, extracted element, up to fifteen runs sharing the eight cores.

| corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, 1.2 V | stopped at 2.2 µs, in the supply ramp | stopped at 70.1 µs | mu_error 9.2·10⁻⁵, 39.6 µW, 38.8 CPU-min |
| slow, ss, 1.08 V | stopped at 54.6 µs | stopped at 56.0 µs | mu_error 2.7·10⁻⁴, 31.4 µW, 37.6 CPU-min |
| fast, ff, 1.32 V | stopped at 62.5 µs | stopped at 51.5 µs | mu_error 1.8·10⁻⁴, 50.4 µW, 40.4 CPU-min |

| bench | tt | slow | fast |
|---|---|---|---|
| supply, 27 °C | stopped at 117.5 µs | stopped at 89.5 µs | stopped at 81.5 µs |
| agreement, at the corner's temperature | stopped at 70.1 µs | stopped at 54.6 µs | mu_delta 1.0·10⁻⁴ (μ 0.6592 in the circuit, 0.6591 in the model) |

mu_error is \|μ − Vptat/Vref\| of the converter's own inputs, weighted like the sinc2 output and read where φ1e takes the charge (limit 0.015 for function_typical and mu_tracking). The power is the supply power averaged over the conversion, without the logic (the row power, 40 µW, is taken at tt and 27 °C, where the run stops). mu_delta is the distance of the whole circuit's 200-cycle μ from the model's at the same code, corner and temperature (limit 0.005). At fast and 125 °C the model's input ratio is 0.65816 against the circuit's 0.65939, and the model's converter offset makes up most of that difference. At the three sensor points that ran through, the decimator's data equalled the bench's own sinc2 of the strobed bits, no control edge fell inside a phase, and the preamplifier's tail kept 0.156 to 0.199 V. Several of the bench's own rows are missed there, which the design notes describe:
- every sel and rst edge comes 0.23 to 0.55 ns after a phase's mid-rail fall, against the 5 ns of `sensor_control_edge`;
- the first integrator's input common mode sits 281 to 513 mV above vcmi at the end of φ1 in the first five cycles, against the 20 mV of `sensor_vin1`;
- vcmi and vcmo move by 22 to 54 mV and 66 to 75 mV over a conversion, against the 5 mV of the movement rows, and vcmi is still 21 to 51 mV from its settled value at the start;
- at the start, Vref is 1.04 mV from its settled value at slow (row 1 mV), and μ of the element's outputs 1.03·10⁻³ at fast (row 8·10⁻⁴).

### What a whole-circuit run costs

Each change was measured on the same 30 µs cut of the sensor deck (clock from 0.5 µs, conversion from 10.2 µs), at tt and at slow (ss, 1.08 V, −40 °C), one ngspice thread, schematic, on 2026-12-20 and 21 with other runs sharing the machine, so CPU seconds vary by 10 to 30 % between equal runs. The MOS count is flattened, standard cells included. "Points a cycle" counts accepted timepoints from 10 to 30 µs.

| change (commit) | MOS | rppd | tt: CPU s, Newton iterations, accepted / rejected points, points a cycle | slow: result |
|---|---:|---:|---|---|
| landed circuit (160f7f1) | 483 | 67 | 594 s, 103,994, 19,369 / 8,585, about 700 | stopped at 13.0 µs, 215 s |
| hand-written element, area-scaled groups, nMOS tap tree (b820ebb) | 395 | 69 | 522 s, 104,261, 19,403 / 8,574, 704 | stopped at 25.1 µs, 425 s |
| buffered reference (074d835) | 410 | 67 | stopped at 14.5 µs, 231 s | stopped at 18.1 µs, 287 s |
| clock generator and switch drive alone, on 160f7f1 | 414 | | 327 s, 71,385, 13,428 / 5,727, 500 | stopped at 10.6 µs, 128 s |
| all three (c786566) | 341 | 62 | 347 s, 71,012, 13,279 / 5,668, 492 | stopped at 5.6 µs, 41 s |

The element holds 79 MOS and 33 rppd (R1, R0, R2 and R3's fixed part in 5, 5, 4 and 3 pieces, the 16 tap steps as single units), the reference 16 MOS, the clock generator 36, each gap latch 10 and the first integrator's switches 25 plus its OTA. The cost of the sensor and supply benches also fell because the bench clock is stopped until five cycles before the conversion. The first 40 µs of a run with the clock stopped took about 15 CPU-seconds, against about 800 with it running (scratch decks of the landed circuit).

## Tools and commands

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic 8.3, Python 3 with NumPy, pytest and the klayout module, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, compiles the logic and runs one whole-circuit conversion at the typical corner and 27 °C, printing μ (`mu`), Vptat/Vref (`ratio`) and the untrimmed reading (`reading_c`), ; on commit 41194ad it stopped with "timestep too small" at 70.1 µs after about 6 CPU-minutes |
| `make supply` | one power-up at 27 °C and 64-cycle conversions at 1.08 V and, after a step, at 1.32 V, printing the shift of the untrimmed reading (`shift_c`), at the typical corner; on commit 41194ad it stopped with "timestep too small" at 117.5 µs after 14 CPU-minutes |
| `make layout` | draws the sensing element in Magic and writes `build/layout/element.gds` and its extraction with parallel fingers merged, `build/layout/element_extracted.spice`, which the benches simulate |
| `make picture` | redraws `doc/element_layout.png` from the GDS |
| `make flow` | runs the control logic through the OpenROAD flow into `build/flow` and prints its routing violations, the worst setup and hold slack at the slow and fast corners with a 5 % derate, and its power at the typical corner |
| `make crossed` | the short benches with the passives against the transistors, outside CI |
| `make check` | builds everything from source, runs pytest and then `signoff run` on every configuration in `signoff/` |
| `make test` | pytest alone |
| `python3 -m cistherm.model figures RUN` | reads the block-simulation files of a model run folder again and prints its figures (with `PYTHONPATH=python`) |
| `python3 tools/fit_curvature.py RUN/temperature.dat` | fits the reading's curvature constant to a trim-bench sweep at tt and rewrites `python/cistherm/curvature.py` |

`make check` is the test command, and `.ci/run` calls it. To work on one bench at one corner, use `signoff sim signoff/cistherm.toml BENCH --corner tt`, with `--at temp=27` to run one of the sensor bench's three temperatures.

## CPU time

| run | CPU | wall, 8 cores |
|---|---|---|
| `.ci/run` in a clean clone of a85e038, 2026-12-20 | 28 min | 4 min 50 s |
| one sensor run with the element of 2026-12-20 and the conversion from 70.2 µs (tt and slow at 27 °C through, fast at −40 °C to its stop at 206.5 µs), `signoff sim` of 2026-12-20, three to five runs sharing the machine | 88 to 113 min each | about 95 to 116 min |
| `.ci/run` in a clean clone of 3844ed7, 2026-12-20 | 29 min | 4 min 44 s |
| `.ci/run` in a clean clone of e84c766, 2026-12-21, with up to eighteen whole-circuit runs sharing the machine | 21 min | 18 min 5 s |
| one 200-cycle sensor run on 985f156 (tt, slow and fast at 125 °C through), `signoff sim benches/whole_circuit.toml sensor` of 2026-12-21, up to eighteen runs sharing the machine | 38, 37 and 39 min | about 44 min |
| one supply run on 985f156 at tt (two 64-cycle conversions), the same day | 31 min | 32 min 28 s |
| `.ci/run` in a clean clone of f55194f, 2026-12-21 | 20 min | 4 min 1 s |
| `.ci/run` in a clean clone of 00a728c, 2026-12-21, with the drawn element (layout, DRC, LVS and extraction included) | 24 min | 5 min 11 s |
| `.ci/run` in a clean clone of bb601be, 2026-12-21 | 26 min | 5 min 23 s |
| `.ci/run` in a clean clone of ec244c1 beside the project, with the lock compared, 2026-12-21 | 26 min | 5 min 36 s |
| `.ci/run` in a clean clone of 1e07706 beside the project, documents changed only, 2026-12-21, user and system CPU from `/usr/bin/time` | 21 min | 4 min 22 s |
| the model bench alone, 33 runs (`signoff sim signoff/cistherm.toml model -j 7`, 2026-12-21, on a working tree before 37de6d2 whose simulations were the same, with the OpenROAD flow sharing the machine), about 2.8 CPU-minutes a run against the plan's one | 91 min | 14 min |
| `.ci/run` in a clean clone of 37de6d2 beside the project, with the model bench (33 runs), its fault (3 runs), the logic bench and the OpenROAD flow, 2026-12-21, user and system CPU from `/usr/bin/time` | 132 min | 23 min 25 s |
| `.ci/run` in a clean clone of f8dd204 beside the project, the same checks, 2026-12-21, user and system CPU from `/usr/bin/time` | 122 min | 21 min 31 s |
| `.ci/run` in a clean clone of 25b89b9 beside the project, the same checks, 2026-12-21, user and system CPU from `/usr/bin/time` | 123 min | 21 min 6 s |
| `.ci/run` in a clean clone of 36fba37 beside the project, the same checks, 2026-12-21, user and system CPU from `/usr/bin/time` | 109 min | 19 min 32 s |
| `.ci/run` in a clean clone of 4d4a7f0 beside the project, 2026-12-22, with the sensor, supply and agreement benches at every corner, user and system CPU from `/usr/bin/time`; it failed error_2pt at slow, seed 5 (design notes) | 341 min | 65 min 16 s |
| one 200-cycle sensor run on the extracted element, commit 41194ad, at 125 °C at tt, slow and fast (the points that run through), `signoff sim signoff/cistherm.toml sensor` of 2026-12-22, up to fifteen runs sharing the machine, ngspice's own analysis time | 38.8, 37.6 and 40.4 min | about 40 min |
| the stopped whole-circuit runs of the same day, to their stops (sensor, supply and agreement benches) | 0.3 to 13.9 min | |

A 200-cycle run must take 25 minutes or less of CPU on one core at tt (20 the aim), and the whole of CI 90 minutes or less on 8 cores (60 the aim). On the extracted element a sensor run takes 38 to 40 CPU-minutes at 125 °C, where it runs through at every corner, so it misses its budget (`whole_circuit_cpu` in the pending list). No run at 27 °C goes through, so the budget's own point, tt and 27 °C, has no full figure. The design notes give where the time goes and what was tried.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet. Every row of the short benches is met at the three corners and over the mismatch seeds on the extracted element, including the element's own rows and the two crossed-corner rows at ss and 125 °C, and the drawn element passes DRC, LVS and its own row. Outside CI, `make crossed` runs the short benches with the passives against the transistors. There the element residual misses at ss with best-case resistors (0.98 °C), and so does the OTA's gain at ss, 1.08 V and 125 °C with best-case resistors (50.2 dB against 54 dB), both listed as `crossed_passives`.

The whole circuit converts correctly in CI at the three points where ngspice runs through, all at 125 °C, and the model agrees with it at fast. The other six sensor points, the supply bench and the agreement at tt and slow stop on the simulator's defect, so function_typical, mu_tracking, power, supply and model_agreement stand in the pending list with each stop, and the split rows judge the points that run. With power unmeasured at tt and 27 °C, the IP's power goal stands there too. A run costs about 39 CPU-minutes against 25, and several of the sensor bench's own rows are missed (above). The stretch row error_1pt_stretch is missed (4.32 °C against 3 °C) and gates nothing.
