"""Agreement of the error model with the whole circuit at one corner.

Usage: python3 -m cistherm.agree run|figures [RUN_FOLDER]

run simulates, in the run folder (default $SIGNOFF_DIR), the sensor bench's 200-cycle
whole-circuit conversion at the corner's temperature and the model's block decks at the same
corner, and then does what figures does. figures reads sensor.dat and sensor.txt of the
whole-circuit run and the model's block files (see cistherm.model), converts 200 cycles in the
model at the same R3 code and temperature, and prints mu of both and their distance.
"""

import os
import sys

import numpy as np

from . import model, modulator, sinc2
from .bench import SENSOR_CYCLES, conversion, report, run
from .waves import WaveError

CODE = 8
SENSOR_DECK = "benches/sensor.sp"
SENSOR_BODY = "benches/sensor.spice"


def element_at(element, code, temperature):
    """Return the element's vptat and vref at one code, between the sweep's temperatures."""
    low, high = element.temperature[0], element.temperature[-1]
    if not low <= temperature <= high:
        raise WaveError(f"{temperature:g} degC lies outside the element sweep, {low:g} to "
                        f"{high:g} degC")
    return (float(np.interp(temperature, element.temperature, element.vptat[code])),
            float(np.interp(temperature, element.temperature, element.vref[code])))


def model_mu(vptat, vref, temperature, converters, cycles=SENSOR_CYCLES):
    """Return mu of one conversion of the behavioural loop with the converter's own errors."""
    offset = model.quadratic(converters, "offset_v", temperature)
    gain = model.quadratic(converters, "gain", temperature)
    sel, _, _ = modulator.convert(vptat + offset, vref, cycles,
                                  leak1=model.leak_per_cycle(gain, sinc2.K1),
                                  leak2=model.leak_per_cycle(gain, sinc2.K2))
    return sinc2.mu_from_data(sinc2.double_sum(sel), cycles)


def figures(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    circuit = conversion(os.path.join(folder, "sensor.dat"), os.path.join(folder, "sensor.txt"),
                         SENSOR_CYCLES, vdd)

    element = model.read_element(folder)
    converters = [model.read_converter(folder, point) for point in model.CONVERTER_C]
    model.check_same_element(folder, converters)
    model.check_settled_outputs(converters)
    vptat, vref = element_at(element, CODE, temperature)
    mu = model_mu(vptat, vref, temperature, converters)

    report("mu_circuit", circuit.mu)
    report("mu_model", mu)
    report("ratio_circuit", circuit.ratio)
    report("ratio_model", vptat / vref)
    report("mu_delta", abs(mu - circuit.mu))


def whole_circuit_deck(folder):
    """Write the sensor bench's deck with the corner's header and cells in the run folder.

    The logic's path is made absolute, because signoff fills in $ROOT only in its own decks.
    """
    with open(SENSOR_BODY) as handle:
        body = handle.read().replace("$ROOT", os.getcwd())
    body_path = os.path.join(folder, "sensor_body.spice")
    with open(body_path, "w") as handle:
        handle.write(body)

    with open(SENSOR_DECK) as handle:
        lines = handle.read().splitlines()
    included = f".include {SENSOR_BODY}"
    if included not in lines:
        raise WaveError(f"{SENSOR_DECK}: no line '{included}'")
    lines[lines.index(included)] = f".include {body_path}"
    path = os.path.join(folder, "sensor.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], *model.corner_includes(), *lines[1:], ""]))
    return path


def run_all(folder):
    model.simulate(folder, whole_circuit_deck(folder))
    model.simulate_blocks(folder)
    figures(folder)


def main(argv):
    return run(argv, __doc__, {"run": run_all, "figures": figures})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
