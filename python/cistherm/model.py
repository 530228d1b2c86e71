"""Error and noise model of cistherm, fed by block simulations of the same corner and sample.

Usage: python3 -m cistherm.model run|figures [RUN_FOLDER]

run writes and simulates the block decks in the run folder (default $SIGNOFF_DIR), with the
corner's models from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, and then does what
figures does. figures reads these files of a run folder:

  element_CODE.dat   temp-sweep (degC), vptat and vref (V) of the element at R3 code CODE,
                     from 125 down to -40 degC, for the codes 0 to 15
  element_nodes.dat  the element's inner nodes and dVGS at code 8 over the same sweep
  element_noise.dat  frequency (Hz) and onoise_spectrum (V/sqrt(Hz)) of vptat - mu*vref
  converter_T.txt    the first integrator at T = -40, 25 and 125 degC, lines 'name = value'

It prints the figures and writes budget.txt, the error after each effect is added, and
errors.dat, the reading error after the two-point trim at each temperature with 3 sigma of
noise.

Every conversion is a 1024-cycle run of the behavioural loop, with the converter's error taken
as an offset at its input and the OTA's finite gain as a leak of each integrator.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

from . import modulator, sinc2, trim
from .bench import report, run
from .waves import WaveError, read_table

CYCLES = 1024
CLOCK_HZ = 1e6
CODES = 16
SWEEP_C = np.arange(-40.0, 126.0, 5.0)
CONVERTER_C = (-40.0, 25.0, 125.0)
TRIM_READINGS = 4
SIGMAS = 3
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15
BOLTZMANN_OVER_CHARGE = 8.617333e-5
CURRENT_RATIO = 8
SAMPLING_F = 100e-15
NOISE_LOW_HZ = 1.0
ELEMENT_MATCH_V = 1e-5

# The sampling capacitors' average current moves vptat by up to about 1 mV at fast and
# 125 degC, while a transient that started from a false point sampled it 15 to 37 mV off.
OUTPUT_MATCH_V = 5e-3

# the element's inner nodes in its own deck and in the first integrator's
ELEMENT_NODES = {"pg": "el_pg", "lift": "xel.lift", "nb": "xel.nb", "sa": "xel.sa",
                 "sb": "xel.sb", "na": "xel.na", "tail": "xel.tail"}

# Sweep points are matched within this, because wrdata prints 11 digits.
TEMPERATURE_MATCH_C = 1e-6
CONVERTER_CODE = 8

CONVERTER_VALUES = ("vos_mv", "vptat_op_v", "vref_op_v", "gain", "out_noise_v") + tuple(
    f"node_{node}" for node in ELEMENT_NODES) + tuple(
    f"{name}_{selection}" for selection in (0, 1)
    for name in ("y1_1", "y1_2", "vptat_v", "vx_v"))


@dataclass
class Element:
    temperature: np.ndarray
    vptat: np.ndarray
    vref: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray


@dataclass
class Converter:
    temperature: float
    vos_v: float
    gain: float
    out_noise_v: float
    offset_v: float
    k1: float
    nodes: dict
    outputs: dict = field(default_factory=dict)
    working_point: tuple = ()


# block files

def read_element(folder):
    """Return the element's outputs at every code and temperature, and its noise spectrum."""
    vptat, vref = [], []
    for code in range(CODES):
        path = os.path.join(folder, f"element_{code}.dat")
        header, table = read_table(path)
        for name in ("temp-sweep", "vptat", "vref"):
            if name not in header:
                raise WaveError(f"{path}: no column {name}; it has {' '.join(header)}")
        if not np.all(np.isfinite(table)):
            raise WaveError(f"{path}: a value is not finite")
        temperature = table[:, header.index("temp-sweep")]
        order = np.argsort(temperature)
        if temperature.size != SWEEP_C.size or np.any(
                np.abs(temperature[order] - SWEEP_C) > TEMPERATURE_MATCH_C):
            raise WaveError(f"{path}: expected the temperatures {SWEEP_C[0]:g} to {SWEEP_C[-1]:g} "
                            f"degC in steps of 5, found {temperature.size} rows")
        vptat.append(table[order, header.index("vptat")])
        vref.append(table[order, header.index("vref")])
    vptat, vref = np.array(vptat), np.array(vref)
    if np.any(vref <= 0) or np.any(vptat <= 0) or np.any(vptat >= vref):
        raise WaveError(f"{folder}: the element's outputs leave 0 < vptat < vref")

    path = os.path.join(folder, "element_noise.dat")
    header, table = read_table(path)
    if header[:1] != ["frequency"] or "onoise_spectrum" not in header:
        raise WaveError(f"{path}: expected the columns frequency and onoise_spectrum")
    frequency = table[:, 0]
    density = table[:, header.index("onoise_spectrum")] ** 2
    if not np.all(np.isfinite(density)) or np.any(np.diff(frequency) <= 0):
        raise WaveError(f"{path}: the frequencies must rise and the densities be finite")
    if frequency[0] > NOISE_LOW_HZ or frequency[-1] < CLOCK_HZ / 2:
        raise WaveError(f"{path}: the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not over {NOISE_LOW_HZ:g} to {CLOCK_HZ / 2:g} Hz")
    print(f"read the element at {CODES} codes from {SWEEP_C[0]:g} to {SWEEP_C[-1]:g} degC and "
          f"its noise from {frequency[0]:g} to {frequency[-1]:g} Hz", flush=True)
    return Element(SWEEP_C.copy(), vptat, vref, frequency, density)


def read_values(path):
    """Return the lines 'name = value' of a block result file, each name once and finite."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise WaveError(f"{path}: cannot read the line {line!r}")
        name, value = found.groups()
        if name in values:
            raise WaveError(f"{path}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise WaveError(f"{path}: {name} {value} is not a number") from error
        if not math.isfinite(values[name]):
            raise WaveError(f"{path}: {name} is not finite")
    missing = [name for name in CONVERTER_VALUES if name not in values]
    if missing:
        raise WaveError(f"{path}: no value of {', '.join(missing)}")
    return values


def integrator_step(values, selection, leak):
    """Return the first integrator's output step in the second cycle, in V.

    The step is corrected for the state's leak, so that the model's own leak is not counted
    twice.
    """
    return values[f"y1_2_{selection}"] - (1 - leak) * values[f"y1_1_{selection}"]


def read_converter(folder, temperature):
    """Return the first integrator's figures at one temperature.

    The converter's error is taken as the offset at its input that gives the charge balance
    of the transients, mu = s0/(s0 - s1) for the steps s0 and s1 of y1 at sel = 0 and 1, from
    the element's own outputs there. The same steps give the integrator's gain k1.
    """
    path = os.path.join(folder, f"converter_{temperature:g}.txt")
    values = read_values(path)
    if values["gain"] <= 1:
        raise WaveError(f"{path}: the OTA's gain {values['gain']:g} is not above 1")
    leak = leak_per_cycle(values["gain"], sinc2.K1)
    step0 = integrator_step(values, 0, leak)
    step1 = integrator_step(values, 1, leak)
    if not step0 > 0 > step1:
        raise WaveError(f"{path}: the first integrator stepped {step0:.4g} V at sel = 0 and "
                        f"{step1:.4g} V at sel = 1, which must be of opposite signs")
    vptat = values["vptat_v_0"]
    vref = values["vptat_v_0"] - values["vx_v_0"]
    k1 = (step0 - step1) / vref
    offset = step0 / k1 - vptat
    print(f"read {path}: offset {offset * 1e3:.4g} mV, OTA offset {values['vos_mv']:.4g} mV, "
          f"gain {values['gain']:.4g}, k1 {k1:.4g}", flush=True)
    outputs = {selection: (values[f"vptat_v_{selection}"],
                           values[f"vptat_v_{selection}"] - values[f"vx_v_{selection}"])
               for selection in (0, 1)}
    return Converter(temperature, values["vos_mv"] * 1e-3, values["gain"], values["out_noise_v"],
                     offset, k1, {node: values[f"node_{node}"] for node in ELEMENT_NODES}, outputs,
                     (values["vptat_op_v"], values["vref_op_v"]))


def check_same_element(folder, converters):
    """Fail unless both decks drew the same element, which their order of instances ensures.

    The element's inner nodes do not see its output loads, so they agree to microvolts when
    the draws agree, and by millivolts of mismatch when they do not.
    """
    for converter in converters:
        header, row = element_nodes(folder, converter.temperature)
        for node, here in converter.nodes.items():
            there = row[header.index(node)]
            if abs(there - here) > ELEMENT_MATCH_V:
                raise WaveError(f"at {converter.temperature:g} degC the element deck gives "
                                f"{node} {there:.6g} V and the integrator deck {here:.6g} V, "
                                "so the two decks drew different elements")


def check_settled_outputs(converters):
    """Fail unless the transients sampled the element's outputs at the deck's own working point."""
    for converter in converters:
        for selection, found in converter.outputs.items():
            for name, there, here in zip(("vptat", "vref"), converter.working_point, found):
                if abs(there - here) > OUTPUT_MATCH_V:
                    raise WaveError(f"at {converter.temperature:g} degC and sel = {selection} the "
                                    f"transient sampled {name} {here:.6g} V against {there:.6g} V "
                                    "at the operating point, so it did not start from there")


# converter

def leak_per_cycle(gain, k):
    """Return the share of an integrator's state lost a cycle at the OTA's DC gain."""
    return (1 + k) / gain


def quadratic(converters, name, temperature):
    """Return a converter figure at any temperature, through its three block simulations."""
    points = [converter.temperature for converter in converters]
    values = [getattr(converter, name) for converter in converters]
    return float(np.polyval(np.polyfit(points, values, 2), temperature))


@dataclass
class Effects:
    offset: bool = True
    finite_gain: bool = True
    quantized: bool = True


def mu_reading(vptat, vref, temperature, converters, effects=Effects()):
    """Return mu read by the converter from the element's outputs at one temperature."""
    offset = quadratic(converters, "offset_v", temperature) if effects.offset else 0.0
    if not effects.quantized:
        return (vptat + offset) / vref
    gain = quadratic(converters, "gain", temperature) if effects.finite_gain else math.inf
    sel, _, _ = modulator.convert(vptat + offset, vref, CYCLES,
                                  leak1=leak_per_cycle(gain, sinc2.K1),
                                  leak2=leak_per_cycle(gain, sinc2.K2))
    return sinc2.mu_from_data(sinc2.double_sum(sel), CYCLES)


# noise

def window_power(frequency, cycles=CYCLES):
    """Return |W(f)|^2 of the sinc2 weights, cycle i of N weighing N - i, at unit DC gain."""
    z = np.exp(-2j * np.pi * np.asarray(frequency) / CLOCK_HZ)
    with np.errstate(divide="ignore", invalid="ignore"):
        total = (cycles - z * (1 - z ** cycles) / (1 - z)) / (1 - z)
    total = np.where(np.abs(1 - z) < 1e-12, sinc2.terms(cycles), total)
    return np.abs(total / sinc2.terms(cycles)) ** 2


def element_noise_v(element):
    """Return the rms of vptat - mu*vref in one reading, from .noise through the sinc2 window."""
    grid = np.unique(np.concatenate([np.geomspace(NOISE_LOW_HZ, 1e3, 601),
                                     np.arange(1e3, CLOCK_HZ / 2, 50.0)]))
    density = np.exp(np.interp(np.log(grid), np.log(element.noise_frequency),
                               np.log(element.noise_density)))
    power = density * window_power(grid)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


def converter_noise_v(converters, temperature, cycles=CYCLES):
    """Return the rms input noise of one reading from the sampling and the first OTA.

    Each cycle adds kT/C of the sampling capacitors and the OTA's output noise in phi2,
    integrated by .noise above 10 kHz and referred to the input through the simulated k1; a
    reading weighs these independent samples like the sinc2 output.
    """
    thermal = BOLTZMANN * (temperature + ZERO_CELSIUS_K) / SAMPLING_F
    amplifier = (quadratic(converters, "out_noise_v", temperature)
                 / quadratic(converters, "k1", temperature)) ** 2
    weights = np.arange(cycles, 0, -1, dtype=float)
    return float(np.sqrt((thermal + amplifier) * np.sum(weights ** 2)) / np.sum(weights))


# error after trim

@dataclass
class Result:
    code: int
    error_2pt_c: float
    error_1pt_c: float
    resolution_c: float
    budget: list
    mu: np.ndarray
    error_c: np.ndarray
    noise_c: np.ndarray


def conversions(element, converters, code, effects=Effects()):
    return np.array([mu_reading(element.vptat[code, index], element.vref[code, index], temperature,
                                converters, effects)
                     for index, temperature in enumerate(element.temperature)])


def trimmed_errors(element, mu, sigma_mu, kappa=trim.KAPPA):
    """Return the worst two-point and one-point errors, each with 3 sigma of noise added.

    The trim points average four readings, and their noise is carried to every temperature
    through the fit.
    """
    temperature = element.temperature
    cold = int(np.argmin(np.abs(temperature - trim.TRIM_COLD_C)))
    hot = int(np.argmin(np.abs(temperature - trim.TRIM_HOT_C)))
    gain, offset = trim.fit_two_point([(trim.TRIM_HOT_C, mu[hot]), (trim.TRIM_COLD_C, mu[cold])],
                                      kappa)
    error = trim.reading_c(mu, gain, offset, kappa) - temperature
    reading_sigma = np.abs(gain * trim.linearized_slope(mu, kappa)) * sigma_mu
    span = trim.TRIM_HOT_C - trim.TRIM_COLD_C
    carried = (reading_sigma[cold] ** 2 * ((trim.TRIM_HOT_C - temperature) / span) ** 2
               + reading_sigma[hot] ** 2 * ((temperature - trim.TRIM_COLD_C) / span) ** 2)
    total = np.sqrt(reading_sigma ** 2 + carried / TRIM_READINGS)
    two_point = float(np.max(np.abs(error) + SIGMAS * total))

    one_offset = trim.fit_one_point((trim.TRIM_COLD_C, mu[cold]), kappa=kappa)
    one_error = trim.reading_c(mu, trim.NOMINAL_GAIN, one_offset, kappa) - temperature
    one_sigma = np.abs(trim.NOMINAL_GAIN * trim.linearized_slope(mu, kappa)) * sigma_mu
    one_total = np.sqrt(one_sigma ** 2 + one_sigma[cold] ** 2 / TRIM_READINGS)
    one_point = float(np.max(np.abs(one_error) + SIGMAS * one_total))
    return two_point, one_point, gain, error, SIGMAS * total


def evaluate(element, converters, run_temperature):
    """Choose the code on the converter's own reading at 25 degC, then trim and judge it."""
    cold = int(np.argmin(np.abs(element.temperature - trim.TRIM_COLD_C)))
    at_trim = [mu_reading(element.vptat[code, cold], element.vref[code, cold], trim.TRIM_COLD_C,
                          converters) for code in range(CODES)]
    code = trim.choose_code(at_trim)
    print(f"code {code} reads mu {at_trim[code]:.6f} at 25 degC", flush=True)

    # noise of one reading in mu at each temperature
    element_v = element_noise_v(element)
    vref = element.vref[code]
    converter_v = np.array([converter_noise_v(converters, temperature)
                            for temperature in element.temperature])
    sigma_mu = np.sqrt(element_v ** 2 + converter_v ** 2) / vref
    quiet = np.zeros_like(sigma_mu)

    # add the effects one at a time
    ideal = conversions(element, converters, code, Effects(False, False, False))
    offset = conversions(element, converters, code, Effects(True, False, False))
    converted = conversions(element, converters, code)
    steps = [("element alone, ideal converter", ideal, quiet),
             ("with the converter's offset", offset, quiet),
             ("with 1024-cycle conversions and finite OTA gain", converted, quiet),
             ("with 3 sigma of noise", converted, sigma_mu)]
    budget = []
    for label, mu, sigma in steps:
        two_point, one_point, gain, error, noise = trimmed_errors(element, mu, sigma)
        budget.append((label, two_point, one_point))
        print(f"{label}: {two_point:.3f} degC after the two-point trim, {one_point:.3f} degC "
              "after the one-point trim", flush=True)

    at_run = int(np.argmin(np.abs(element.temperature - run_temperature)))
    slope = abs(gain * trim.linearized_slope(converted[at_run]))
    resolution = slope * float(np.sqrt(element_v ** 2 + converter_noise_v(converters, run_temperature) ** 2)
                               / vref[at_run])
    print(f"noise of one reading at {run_temperature:g} degC: element {element_v * 1e6:.3g} uV, "
          f"sampling and OTA {converter_noise_v(converters, run_temperature) * 1e6:.3g} uV rms",
          flush=True)
    return Result(code, budget[-1][1], budget[-1][2], resolution, budget, converted, error, noise)


def slope_factor(folder, temperature):
    """Return n of the sensing pair, from dVGS = n kT/q ln(p) across R1 at code 8."""
    header, row = element_nodes(folder, temperature)
    if "dvgs" not in header:
        raise WaveError(f"{folder}: element_nodes.dat has no column dvgs")
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + ZERO_CELSIUS_K)
    return row[header.index("dvgs")] / (thermal * math.log(CURRENT_RATIO))


def write_budget(path, result, converters, slope_factors):
    with open(path, "w") as handle:
        handle.write(f"R3 code {result.code}\n")
        for temperature, factor in slope_factors.items():
            handle.write(f"{temperature:g} degC: slope factor n of the sensing pair {factor:.4f}\n")
        for converter in converters:
            handle.write(f"{converter.temperature:g} degC: converter offset "
                         f"{converter.offset_v * 1e3:.4f} mV, OTA offset {converter.vos_v * 1e3:.4f} "
                         f"mV (half of it enters the converter's), OTA gain {converter.gain:.4g}, "
                         f"k1 {converter.k1:.4f}, OTA output noise "
                         f"{converter.out_noise_v * 1e6:.4g} uV rms\n")
        for label, two_point, one_point in result.budget:
            handle.write(f"{label}: {two_point:.4f} degC two-point, {one_point:.4f} degC one-point\n")


def figures(folder):
    element = read_element(folder)
    converters = [read_converter(folder, temperature) for temperature in CONVERTER_C]
    check_same_element(folder, converters)
    check_settled_outputs(converters)
    run_temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    result = evaluate(element, converters, run_temperature)
    slope_factors = {temperature: slope_factor(folder, temperature) for temperature in CONVERTER_C}
    write_budget(os.path.join(folder, "budget.txt"), result, converters, slope_factors)
    np.savetxt(os.path.join(folder, "errors.dat"),
               np.column_stack([element.temperature, result.mu, result.error_c, result.noise_c]),
               header="temperature mu error_c noise_3sigma_c", comments="")
    report("code", result.code)
    report("error_2pt_c", result.error_2pt_c)
    report("error_1pt_c", result.error_1pt_c)
    report("resolution_c", result.resolution_c)


# block simulations

def corner_includes():
    """Return the lines that include the corner's header and the cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise WaveError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return [f'.include "{header}"', f'.include "{netlist}"']


def deck(folder, name, title, body, extra=()):
    """Write a top deck that includes the corner's header, the cells and a bench body."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join([title, *corner_includes(), *extra, f".include {body}", ".end", ""]))
    return path


def simulate(folder, path):
    """Run ngspice on one deck in the run folder and fail on any error it reports."""
    log = os.path.splitext(path)[0] + ".log"
    print(f"simulating {os.path.basename(path)}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|aborted|fatal).*$", text)
    if done.returncode != 0 or trouble:
        raise WaveError(f"{log}: ngspice failed ({done.returncode}): "
                        f"{'; '.join(trouble[:3]) or 'no message'}")


def element_nodes(folder, temperature):
    """Return the header and the row of the element's inner nodes at one temperature."""
    path = os.path.join(folder, "element_nodes.dat")
    header, table = read_table(path)
    if header[0] != "temp-sweep" or not set(ELEMENT_NODES) <= set(header):
        raise WaveError(f"{path}: expected temp-sweep and {' '.join(ELEMENT_NODES)}")
    rows = np.flatnonzero(np.abs(table[:, 0] - temperature) <= TEMPERATURE_MATCH_C)
    if rows.size != 1 or not np.all(np.isfinite(table[rows[0]])):
        raise WaveError(f"{path}: expected one finite row at {temperature:g} degC")
    return header, table[rows[0]]


def element_outputs(folder, code, temperature):
    """Return the element deck's vptat and vref at one code and temperature."""
    path = os.path.join(folder, f"element_{code}.dat")
    header, table = read_table(path)
    if not {"temp-sweep", "vptat", "vref"} <= set(header):
        raise WaveError(f"{path}: expected the columns temp-sweep, vptat and vref")
    rows = np.flatnonzero(np.abs(table[:, header.index("temp-sweep")] - temperature)
                          <= TEMPERATURE_MATCH_C)
    if rows.size != 1 or not np.all(np.isfinite(table[rows[0]])):
        raise WaveError(f"{path}: expected one finite row at {temperature:g} degC")
    return table[rows[0], header.index("vptat")], table[rows[0], header.index("vref")]


def element_start(folder, temperature, with_outputs=False):
    """Return .nodeset and .ic lines with the element's inner nodes at one temperature.

    The transients' operating points hold these nodes, because with only a nodeset some
    samples at -40 degC started from a false point and were still recovering. with_outputs
    adds the element's outputs at the integrator deck's code to the nodeset.
    """
    header, row = element_nodes(folder, temperature)
    voltages = " ".join(f"v({ELEMENT_NODES[node]})={row[header.index(node)]:.9g}"
                        for node in ELEMENT_NODES)
    nodeset = voltages
    if with_outputs:
        vptat, vref = element_outputs(folder, CONVERTER_CODE, temperature)
        nodeset = f"v(vptat)={vptat:.9g} v(vref)={vref:.9g} {voltages}"
    return [f".nodeset {nodeset}", f".ic {voltages}"]


def fell_back(log):
    """Tell whether ngspice gave up the operating point and took a transient one instead."""
    with open(log) as handle:
        return "Transient op started" in handle.read()


def simulate_blocks(folder):
    """Write and simulate the element deck and the first integrator's decks in the run folder.

    Where the integrator deck's operating point fails to converge, ngspice falls back to a
    transient operating point, which can land on a false point, so the deck is run again
    with the element's outputs in the nodeset. At slow and -40 degC that converges where the
    inner nodes alone did not, and in other samples it fails where they converge.
    """
    simulate(folder, deck(folder, "element.sp", "cistherm model: sensing element",
                          "benches/model_element.spice"))
    for temperature in CONVERTER_C:
        name = f"converter_{temperature:g}"
        for with_outputs in (False, True):
            simulate(folder, deck(folder, f"{name}.sp",
                                  f"cistherm model: first integrator at {temperature:g} degC",
                                  "benches/model_converter.spice",
                                  [f".csparam ctemp={temperature:g}",
                                   *element_start(folder, temperature, with_outputs)]))
            if not fell_back(os.path.join(folder, f"{name}.log")):
                break
            print(f"{name}: the operating point fell back to a transient one", flush=True)
        else:
            raise WaveError(f"{folder}: the operating point at {temperature:g} degC did not "
                            "converge from either nodeset")
        os.replace(os.path.join(folder, "converter.txt"), os.path.join(folder, f"{name}.txt"))


def run_all(folder):
    simulate_blocks(folder)
    figures(folder)


def main(argv):
    return run(argv, __doc__, {"run": run_all, "figures": figures})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
