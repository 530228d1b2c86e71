# cistherm temperature sensor IP

cistherm converts die temperature to a 20-bit word on IHP SG13G2 without a bipolar transistor. Two long-channel pMOS in weak inversion, biased at a current ratio of 8, make a PTAT voltage Vptat and a nearly constant reference Vref against the element's own ground. A second-order incremental switched-capacitor sigma-delta modulator balances the charge of V0 = Vptat against V1 = Vptat − Vref, so the mean of its bitstream is μ = Vptat/Vref. The control logic selects V0 or V1 from the bitstream and decimates 1024 cycles of a 1 MHz clock with a sinc2 filter. After a two-point production trim the reading follows the die temperature from −40 to 125 °C.

## Characteristics

The figures come from the clean-clone CI run of commit 37de6d2 on 2026-12-21 unless the source says otherwise. Each one holds over the corners tt (1.2 V, 27 °C), ss (1.08 V, −40 °C, worst-case passives) and ff (1.32 V, 125 °C, best-case passives), and over ten mismatch seeds at each corner where the source says so. "Model" figures come from the error and noise model, fed by block simulations of the extracted element with the other blocks as schematics. "Extracted" figures simulate the element's extracted layout alone, and "mixed" ones the extracted element with schematic blocks.

| parameter | conditions | value | limit | source |
|---|---|---|---|---|
| temperature range | | −40 to 125 °C | | specification |
| supply | | 1.08 to 1.32 V | | specification |
| conversion time | 1 MHz clock | 1024 cycles (1.024 ms) | | logic |
| reading error after the two-point trim | −40 to 125 °C, 3σ of noise added, ten seeds | 1.19 °C worst (ss, seed 2) | ±2.0 °C | model |
| reading error after a one-point trim at 25 °C | as above, nominal gain | 4.32 °C worst (ff, seed 5) | ±3 °C (stretch), missed | model |
| resolution | one 1024-cycle reading, rms, estimated from .noise | 0.056 to 0.057 °C | 0.1 °C | model |
| μ at 25 °C at the chosen trim code | ten seeds | within 0.0036 of 0.450 | 0.005 | extracted |
| trim step | adjacent codes at 25 °C | 0.0077 in μ at most | 0.008 | extracted |
| μ over temperature | chosen code, −40 and 125 °C | 0.353 to 0.615 | 0.2 to 0.8 | extracted |
| element's own reading from 1.08 to 1.32 V | 27 °C, ten seeds | 0.09 °C shift at most | 0.5 °C | extracted |
| start-up | from zero, 5 µs supply ramp, Vptat within 1 % | 40.5 µs at most (ff) | 100 µs | extracted |
| whole-circuit μ against its own Vptat/Vref | 200 cycles, code 8, 125 °C at every corner | within 2.7·10⁻⁴ | 0.015 | mixed, see below |
| model against the whole circuit | 200-cycle μ, code 8, ff, 125 °C | 1.0·10⁻⁴ | 0.005 | mixed and model, see below |
| power of the analog blocks | tt, 1.2 V, 27 °C, without the logic | 29.2 µW (39.6 µW at 125 °C) | 40 µW with the logic | mixed, see below |
| power of the routed logic | 1 MHz, typical library, activity of one simulated conversion at μ = 0.45 | 8.49 µW | 40 µW with the analog blocks | OpenROAD flow |
| power of the whole IP | tt, 1.2 V, 27 °C, the two rows above added | 37.7 µW | 40 µW | mixed and OpenROAD flow |
| area of the sensing element | drawn | 52,712 µm² | | layout |

The whole-circuit figures come from the sensor and agreement benches (`signoff sim signoff/cistherm.toml BENCH --corner CORNER` of 2026-12-22), which run one 200-cycle conversion with every analog block as transistors, the extracted element and the logic. ngspice stops with "timestep too small" at the other points of those benches and on every run of the supply bench, a defect of the simulator (the README's whole-circuit runs), so the whole circuit's shift from 1.08 to 1.32 V is not measured. The element's own shift above covers the element's share of it. The figures at 125 °C are from commit 41194ad. The power at tt and 27 °C is from commit bdd8477, whose extraction listed the same capacitors in another order, and on which that run went through, with μ within 7.4·10⁻⁴ of its inputs and equal to the model's. On 41194ad and in CI that run stops, so the power is not measured there.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 1 MHz conversion clock; high is φ1 (sampling), low is φ2 (integration) |
| rst_n | input | reset of the logic, active low, asserted at any time and released 100 to 400 ns after a falling clk edge or while clk is stopped |
| start | input | a rising edge starts one conversion, and so does a start already high when rst_n is released; it is ignored while busy, and it changes 100 to 400 ns after a falling clk edge or while clk is stopped |
| trim[3:0] | input | R3 tap, 1.5 % of R3 a step, code 8 in the middle |
| busy | output | high from the accepted start to the end of the conversion |
| done | output | high from the end of a conversion until the next accepted start |
| data[19:0] | output | double sum of the applied selections, held until the next accepted start |

## Operation

A conversion takes 1024 clock cycles. You read μ = data / (N(N+1)/2) with N = 1024 once done is high, and you may hold start high for as long as you like, because only its rising edge counts. A start that is already high when rst_n is released also starts one conversion. While idle, the integrators are held in reset from the falling clock edge that follows the end of a conversion, and they are released after φ1 of the first counted cycle, whose selection is forced to V0. The element needs up to 51 µs after a 5 µs supply ramp before its μ is within 8·10⁻⁴ of its final value, so start the first conversion after that. The clock may be stopped while the IP is idle.

The untrimmed reading is T = 298.15 K · μ/0.450 − 273.15 °C.

## Production trim

You trim each part at two temperatures. At 25 °C, convert once at every trim code and keep the code whose μ lies nearest 0.450. Then take four conversions at 25 °C and four at 125 °C with that code, average each set, and fit the gain G and offset O of

T = G·X + O, with X = μ + κ·(μ − 0.450)² and κ = −0.4239,

where κ is the same for every part. A one-point trim at 25 °C fits O alone, with G = 298.15 K / 0.450. `python/cistherm/trim.py` holds these steps (`choose_code`, `fit_two_point`, `fit_one_point` and `reading_c`). In the model, the chosen code was 8 or 9 at tt, 13 or 14 at ss and 2 or 3 at ff.

## Typical curves

The curves are drawn by `tools/datasheet.py` (`make datasheet`) from the model runs of the CI run of 37de6d2, whose block-simulation files were read again by `python3 -m cistherm.model figures` to write each run's `errors.dat`. Thick lines are the nominal runs and thin lines the ten seeds of each corner.

![Reading error after the two-point trim](datasheet_error.png)

The reading error after the two-point trim, without noise. The model's error row adds three times the noise of a reading to the worst of these, with the trim points' noise carried through the fit.

![Converter's reading of μ](datasheet_ratio.png)

μ read by the converter with the chosen code.

![Noise of the sensing element](datasheet_noise.png)

Noise density of Vptat − μ·Vref at the element's outputs at code 8, from .noise at each corner's temperature. The element's 1/f noise sets most of the resolution.

![Layout of the sensing element](element_layout.png)

The drawn sensing element, 52,712 µm², with its common-centroid mirror array across the top, the sensing pair and error amplifier on the left, and the resistor bars and the R3 ladder on the right.
