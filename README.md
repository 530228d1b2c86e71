# cistherm

cistherm is a temperature-to-digital sensor IP for IHP SG13G2 that uses no bipolar transistor. A pair of long-channel pMOS in weak inversion makes a PTAT voltage Vptat and a nearly constant reference Vref, both against the element's own ground. A second-order incremental switched-capacitor sigma-delta modulator balances charge between V0 = Vptat and V1 = Vptat − Vref, so the mean of its bitstream is μ = Vptat/Vref. SystemVerilog control selects the input from the bitstream and decimates it with a sinc2 filter. The untrimmed reading is T = 298.15 K · μ/0.450 − 273.15 °C, and a production trim picks the R3 code at 25 °C and fits gain and offset from readings at 25 and 125 °C.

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
| element | `cells/element.spice` | sensing pair, mirror 1:8, error amplifier, start-up, R3 ladder with 16-tap nMOS tree, Vref branch, four PTAT bias outputs |
| reference | `cells/reference.spice` | vcmi, vcmo and vcmp from one PTAT current, each buffered |
| ota | `cells/ota.spice` | nMOS-input folded cascode with switched-capacitor CMFB |
| tgate, gaplatch | `cells/tgate.spice`, `cells/gaplatch.spice` | transmission gate; latch open only in the gap, while φ1 and φ2 are both low |
| preamp, comparator | `cells/preamp.spice`, `cells/comparator.spice` | diode-loaded nMOS preamplifier; pMOS-input StrongARM with SR latch, strobed as φ2 falls |
| clockgen | `cells/clockgen.spice` | non-overlapping phases, early phases and the gap signal from the 1 MHz clock, through one RC ladder |
| integrator1, integrator2, modulator, cistherm | `circuit/*.spice` | the levels above the cells |
| cistherm_ctrl | `rtl/cistherm_ctrl.sv` | conversion control and sinc2 decimator |

## Ports and handshake

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 1 MHz conversion clock; high is φ1 (sampling), low is φ2 (integration) |
| rst_n | input | asynchronous reset of the logic, active low |
| start | input | a rising edge starts one conversion; it is ignored while busy |
| trim[3:0] | input | R3 tap, 1.5 % of R3 a step, code 8 in the middle |
| busy | output | high from the accepted start to the end of the conversion |
| done | output | high from the end of a conversion until the next accepted start |
| data[19:0] | output | double sum of the applied selections, held until the next accepted start |

A conversion takes CYCLES clock cycles (1024 in the product). You read μ = data / (N(N+1)/2) once done is high, and you may hold start high for as long as you like, because only its rising edge counts. While idle, the integrators are held in reset, and they are released after φ1 of the first counted cycle, whose selection is forced to V0.

## Results

Every figure below comes from the schematic: the sensing element is not drawn yet. The figures are from `signoff sim signoff/cistherm.toml BENCH` of 2026-12-20 on the element as it now stands, and the clean-clone CI runs of a85e038 and 52c827e repeated them (CPU table below). They cover the corners tt (1.2 V, 27 °C), slow (ss, 1.08 V, −40 °C) and fast (ff, 1.32 V, 125 °C), and ten mismatch seeds at each corner where the row asks for them. "Worst" is the worst case over all of those runs.

| row | limit | worst | where |
|---|---|---|---|
| analog_trim: \|μ − 0.450\| at the best R3 code, 25 °C | ≤ 0.005 | 0.0036 | fast, seed 10 |
| trim_step: largest μ step between adjacent codes, 25 °C | ≤ 0.008 | 0.0075 | fast, seed 10 |
| vptat_max: Vptat at 125 °C with the chosen code | ≤ 0.55 V | 0.359 V | slow, seed 6 |
| mu_low: μ at −40 °C with the chosen code | ≥ 0.2 | 0.351 | slow, seed 9 |
| mu_high: μ at 125 °C with the chosen code | ≤ 0.8 | 0.620 | tt, seed 3 |
| mu_mid: μ at the middle code, 25 °C | 0.405 to 0.495 | 0.411 to 0.490 | slow, fast |
| element_residual: the element's own reading, −40 to 125 °C, after the 25/125 °C fit with the fixed constant | ≤ 0.8 °C | 0.78 °C | slow, seed 9 |
| element_supply: that reading from 1.08 to 1.32 V at 27 °C | ≤ 0.5 °C | 0.11 °C | tt, seed 4 |
| element_saturation: the sensing pair's smallest VSD over kT/q | ≥ 6 | 6.8 | fast, seed 8 |
| element_noise: Vptat − μ·Vref, 1 Hz to 500 Hz, estimated from .noise | ≤ 0.05 °C rms | 0.036 °C | slow |
| pm_integrator1: OTA on the first integrator's load | ≥ 60° | 77.2° | slow |
| pm_integrator2: OTA on the second integrator's load | ≥ 60° | 79.3° | slow |
| pm_common_mode: each OTA's CMFB loop | ≥ 45° | 73.4° | slow |
| pm_element: the element's regulation loop | ≥ 60° | 78.4° | tt |
| ota_gain: OTA DC gain | ≥ 54 dB | 60.3 dB | fast |
| ota_gain_hot: the same at ss, 1.08 V and 125 °C, a crossed corner | ≥ 54 dB | 62.2 dB | slow at 125 °C |
| ota_tail_headroom: first OTA's tail VDS − VDSAT | ≥ 0 mV | 172 mV | fast |
| ota_offset: σ of the first OTA's input offset over ten seeds | ≤ 0.5 mV | 0.40 mV | fast |
| startup: settling after a 1 ms supply ramp, checked against the DC working point | ≤ 100 µs | 0 µs | every corner |
| startup_fast, startup_slow: the same on a 5 µs and a 10 ms ramp | ≤ 100 µs | 40.9 µs, 0 µs | fast, every corner |
| startup_off: start-up branch current after the ramp | ≤ 2.5 nA | 0.11 nA | fast |
| clock_gap_min, clock_gap_max: shortest and longest non-overlap gap | 40 to 120 ns | 76.5 to 104.7 ns | fast, slow |
| clock_early: early phase lead | ≥ 5 ns | 14.7 ns | fast |
| comparator_ok, latch_ok: comparator and gap latch checks | 1 | 1 | every corner |
| comparator_decision: strobe to decision | ≤ 40 ns | 9.9 ns | slow |
| preamp_tail_headroom, preamp_pair_headroom: preamplifier tail and pair VDS − VDSAT | ≥ 0 mV | 239 mV, 152 mV | slow |
| preamp_pair_headroom_hot: the same at ss, 1.08 V and 125 °C, a crossed corner | ≥ 0 mV | 56 mV | slow at 125 °C |

The reading equation is T = G·(μ + κ·(μ − 0.450)²) + O, with G and O fitted at 25 and 125 °C for each part and κ = −0.4713 for every part. `tools/fit_curvature.py` fits κ on the trim bench's nominal run at tt and writes `python/cistherm/curvature.py`.

### Whole-circuit runs outside CI

One 200-cycle sensor run costs about two hours of CPU, so CI does not run the sensor and supply benches yet, and their rows stand in `signoff/pending`. The runs below are `signoff sim benches/whole_circuit.toml sensor` of 2026-12-20 on the schematic, one ngspice thread each, several runs sharing the machine. They ran on the sensing element as it stood before its redesign of the same day (diode-connected pair, 0.25 µA core, M6 at 10u/1u).

| corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, 1.2 V | mu_error 0.0022, 17.7 µW | mu_error 0.0028, 22.6 µW | mu_error 0.0041, 30.2 µW |
| slow, ss, 1.08 V | stopped at 26.5 µs, "timestep too small" | stopped at 116.6 µs, "timestep too small" | mu_error 0.0030, 23.9 µW |
| fast, ff, 1.32 V | stopped at 193.5 µs, "timestep too small" | mu_error 0.0033, 28.5 µW | mu_error 0.0044, 37.7 µW |

mu_error is \|μ − Vptat/Vref\| of the converter's own inputs (limit 0.015 for function_typical and mu_tracking), and the power is the supply power averaged over the conversion, without the logic (limit 40 µW at tt and 27 °C). Every run that went through gave data equal to the bench's own sinc2 of the strobed bits and no control edge inside a phase. The three stops fall at the same instants, to 0.1 µs, as in the runs made for the review of the first landed circuit, so they are deterministic. Each is one Newton step that diverged, which ngspice cannot back out of with the kit's OSDI models, as the design notes explain. In every run the first integrator's input common mode started between 0.16 and 0.35 V. At tt and 27 °C it reached 0.60 V only after 80 µs, because the reference was still settling when the conversion began (see the design notes). At tt and 27 °C the residue-corrected μ was 0.45196 against a weighted input ratio of 0.45482.

With the redesigned element, the runs below are `signoff sim benches/whole_circuit.toml sensor` of 2026-12-20 on the schematic, in clones of the commits named, several sharing the machine. The later ones start the conversion at 70.2 µs and simulate 272 µs.

| corner | commit | result | CPU |
|---|---|---|---|
| tt, 27 °C, conversion from 12.2 µs | e4fcc61 (before the OTA's gain and the preamplifier were resized) | mu_error 0.0019, 26.9 µW, data equal to the bench's own sinc2, no control edge inside a phase | about 95 min of wall time, not logged as CPU |
| slow, −40 °C | 0e64abd | stopped at 14.1 µs, "timestep too small", with the integrators still in reset | about 5 min |
| fast, −40 °C | 0e64abd | stopped at 206.5 µs, "timestep too small" | about 88 min |
| slow, 27 °C | e44c859 | mu_error 0.0017, 21.9 µW at 1.08 V, data equal to the bench's own sinc2, no control edge inside a phase; vptat and vref within 0.62 mV of their settled values in the first counted cycle, but vcmi, vcmo and vcmp about 207 mV away | about 107 min |
| tt, 27 °C | fa593fa | mu_error 0.0024, 27.4 µW, data equal to the bench's own sinc2, no control edge inside a phase; settling in the first counted cycle, by hand with the figure code of 30fcedb: vptat 0.80 mV, vref 0.87 mV, common modes about 215 mV | about 113 min |

The supply bench has not been run through, and the model, agree, logic and flow rows have no bench yet. All of these stand in `signoff/pending`.


## Tools and commands

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, compiles the logic and runs one whole-circuit conversion at the typical corner and 27 °C, printing μ (`mu`), Vptat/Vref (`ratio`) and the untrimmed reading (`reading_c`), in about two hours of CPU |
| `make supply` | the same at 1.08 and 1.32 V, printing the shift of the untrimmed reading (`shift_c`), in about four hours of CPU; it has not been run through yet |
| `make check` | builds everything from source, runs pytest and then `signoff run` on every configuration in `signoff/` |
| `make test` | pytest alone |
| `python3 tools/fit_curvature.py RUN/temperature.dat` | fits the reading's curvature constant to a trim-bench sweep at tt and rewrites `python/cistherm/curvature.py` |

`make check` is the test command, and `.ci/run` calls it. To work on one bench at one corner, use `signoff sim signoff/cistherm.toml BENCH --corner tt`.

## CPU time

| run | CPU | wall, 8 cores |
|---|---|---|
| `signoff run signoff/cistherm.toml`, 2026-12-19 | 32 min | 5 min 9 s |
| `.ci/run` in a clean clone, 2026-12-19 | 35 min | 5 min 27 s |
| `.ci/run` in a clean clone, 2026-12-20 | 34 min | 5 min 19 s |
| `.ci/run` in a clean clone of 5670afb, 2026-12-20 | 32 min | 5 min 4 s |
| `.ci/run` in a clean clone of b85c606, 2026-12-20 | 30 min | 4 min 34 s |
| `.ci/run` in a clean clone of c268a8b, 2026-12-20 | 30 min | 4 min 31 s |
| `.ci/run` in a clean clone of 21d55cb, 2026-12-20, with scratch simulations sharing the machine | 26 min | 7 min 12 s |
| `.ci/run` in a clean clone of a85e038, 2026-12-20 | 28 min | 4 min 50 s |
| one 200-cycle sensor run (tt at −40, 27 and 125 °C, slow at 125 °C, fast at 27 and 125 °C), `signoff sim` of 2026-12-20, six to eight runs sharing the machine | 76 to 85 min each | about 95 to 105 min |
| one sensor run with the redesigned element and the conversion from 70.2 µs (tt and slow at 27 °C through, fast at −40 °C to its stop at 206.5 µs), `signoff sim` of 2026-12-20, three to five runs sharing the machine | 88 to 113 min each | about 95 to 116 min |
| `.ci/run` in a clean clone of 858deae, 2026-12-20, with three whole-circuit runs sharing the machine | 31 min | 6 min 21 s |
| `.ci/run` in a clean clone of 52c827e, 2026-12-20 | 31 min | 5 min 17 s |
| `.ci/run` in a clean clone of 3844ed7, 2026-12-20 | 29 min | 4 min 44 s |

A 200-cycle run must take 20 minutes or less of CPU on one core at every corner, and the whole of CI 60 minutes or less on 8 cores. The sensor run misses its budget more than four times over, so the sensor and supply benches stay out of CI. The design notes give where the time goes and what was tried.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet. The sensing element is not drawn yet, so every figure above comes from the schematic. Every row of the short benches is met at the three corners and over the mismatch seeds, including the element's own rows and the two crossed-corner rows at ss and 125 °C. Outside CI, `make crossed` runs the short benches with the passives against the transistors, where the element residual misses at ss with best-case resistors (1.14 °C, design notes). The whole-circuit run must become about four times cheaper and run through at every corner before CI can judge function_typical, mu_tracking, power and supply. The design notes describe the scratch runs so far, including a candidate clock generator that failed the function and a tighter xtrtol that moved the stops without removing them. The model of errors and noise, with the production trim, the logic's own bench, its OpenROAD flow and the datasheet come next.
