"""Figures of the whole-circuit benches from the files their decks write.

Usage: python3 -m cistherm.bench sensor|supply [RUN_FOLDER]

The sensor deck writes a waveform file sensor.dat (columns time, phi1, phi1e, phi2, vptat,
vref, vsense, bs, sel, rst, y1, y2, vin1, vcmi, vcmo, vcmp) and sensor.txt with the lines 'data = N',
the decimator's output, and 'done = 1'. The supply deck writes one waveform file supply.dat for
both of its conversions, and low.txt and high.txt. The run folder defaults to $SIGNOFF_DIR.
"""

import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import sinc2, waves

SUPPLY_HALF = 0.5
SENSOR_CYCLES = 200
SUPPLY_CYCLES = 64
GUARD = 1e-9
CLOCK_PERIOD = 1e-6
SETTLING = ("vptat", "vref", "vcmi", "vcmo", "vcmp")
COMMON_MODES = ("vcmi", "vcmo", "vcmp")
SETTLED_CYCLES = 20


@dataclass
class Conversion:
    mu: float
    mu_residue: float
    ratio: float
    data: int
    own_data: int
    cycles: int
    control_edge_ns: float
    controls_outside_gap: int
    vin1_first_v: float
    vin1_offset_mv: float
    settle_mv: dict
    settle_mu: float
    move_mv: dict
    level_v: dict


def read_value(text, name, path):
    """Return the one value written as 'name = value' in the deck's text file."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise waves.WaveError(f"{path}: expected one line '{name} = N', found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise waves.WaveError(f"{path}: {name} {found[0]} is not a number") from error


def read_data(path):
    """Return the decimator's output, which must come with done asserted."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise waves.WaveError(f"cannot read {path}: {error}") from error
    if read_value(text, "done", path) != 1:
        raise waves.WaveError(f"{path}: done was not asserted at the end of the run")
    value = read_value(text, "data", path)
    if value < 0 or value != int(value):
        raise waves.WaveError(f"{path}: data {value} is not a whole number")
    return int(value)


def conversion(wave_path, data_path, cycles, vdd, index=0):
    """Evaluate one conversion of `cycles` cycles, the index-th of the run."""
    table = waves.read(wave_path)
    time = waves.column(table, "time")
    level = SUPPLY_HALF * vdd
    phi1 = waves.column(table, "phi1")
    phi2 = waves.column(table, "phi2")
    phi1_rise = waves.crossings(time, phi1, level, rising=True)
    phi1_fall = waves.crossings(time, phi1, level, rising=False)
    phi2_fall = waves.crossings(time, phi2, level, rising=False)
    phi2_rise = waves.crossings(time, phi2, level, rising=True)

    # Take the first fall that keeps rst low for a whole clock period as the release, because
    # rst follows the supply ramp at power-up and can cross half the supply several times
    # within a few ns.
    rst = waves.column(table, "rst")
    released = waves.lasting_crossings(time, rst, level, CLOCK_PERIOD, rising=False)
    if released.size <= index:
        falls = waves.crossings(time, rst, level, rising=False).size
        raise waves.WaveError(
            f"{wave_path}: the integrators were released {released.size} times, not "
            f"{index + 1} (rst fell {falls} times, and a release keeps it low for "
            f"{CLOCK_PERIOD * 1e6:g} us)")

    # the first counted cycle is the last phi1 before the release
    before = np.flatnonzero(phi1_rise < released[index])
    if before.size == 0:
        raise waves.WaveError(f"{wave_path}: no phi1 before the integrators are released")
    first = int(before[-1])
    if first + cycles > phi1_rise.size:
        raise waves.WaveError(f"{wave_path}: the run ends before {cycles} cycles after the reset")
    starts = phi1_rise[first:first + cycles]
    ends = phi1_fall[phi1_fall > starts[0]][:cycles]
    last_phi2_end = phi2_fall[phi2_fall > ends[-1]]
    if ends.size < cycles or last_phi2_end.size == 0:
        raise waves.WaveError(f"{wave_path}: the last cycle is cut off")

    # The sampled charge is frozen when phi1e falls, a few ns before phi1.
    phi1e_fall = waves.crossings(time, waves.column(table, "phi1e"), level, rising=False)
    position = np.searchsorted(phi1e_fall, ends) - 1
    if np.any(position < 0) or np.any(phi1e_fall[np.maximum(position, 0)] < starts):
        raise waves.WaveError(f"{wave_path}: phi1e does not fall within every counted phi1")
    taken = phi1e_fall[position]

    # applied selections and the bench's own sinc2 of the strobed bits
    strobed = waves.sample(time, waves.column(table, "bs"), starts - GUARD) > level
    own_sel = strobed.astype(int)
    own_sel[0] = 0
    own_data = sinc2.double_sum(own_sel)
    data = read_data(data_path)

    # input ratio where every phi1 takes its charge
    sense = waves.sample(time, waves.column(table, "vsense"), taken - GUARD)
    vptat = waves.sample(time, waves.column(table, "vptat"), taken - GUARD) - sense
    vref = waves.sample(time, waves.column(table, "vref"), taken - GUARD) - sense

    # distance of each input and common mode from its settled value in the first counted cycle
    settle_mv = {}
    for name in SETTLING:
        values = waves.sample(time, waves.column(table, name), taken - GUARD)
        if name in ("vptat", "vref"):
            values = values - sense
        settled = np.mean(values[-SETTLED_CYCLES:])
        settle_mv[name] = float(abs(values[0] - settled) * 1e3)
    inputs = vptat / vref
    settle_mu = float(abs(inputs[0] - np.mean(inputs[-SETTLED_CYCLES:])))

    # level and movement of each common mode at the end of every phase
    phase_ends = np.sort(np.concatenate([ends, phi2_fall[(phi2_fall > starts[0]) & (
        phi2_fall <= last_phi2_end[0])]])) - GUARD
    move_mv, level_v = {}, {}
    for name in COMMON_MODES:
        values = waves.sample(time, waves.column(table, name), phase_ends)
        move_mv[name] = float((values.max() - values.min()) * 1e3)
        level_v[name] = float(np.mean(values))

    # Weight cycle i by N - i, as the sinc2 does, so that a drift of the inputs over the run
    # does not read as a converter error.
    ratio = float(np.average(inputs, weights=cycles - np.arange(cycles)))

    # residue at the end of the last phi2
    t_end = last_phi2_end[0] - GUARD
    y1 = float(waves.sample(time, waves.column(table, "y1"), [t_end])[0])
    y2 = float(waves.sample(time, waves.column(table, "y2"), [t_end])[0])
    mu_residue = sinc2.mu_with_residue(data, cycles, y1, y2, float(np.mean(vref)))

    # control edges against phase edges
    phase_edges = np.concatenate([phi1_rise, phi1_fall, phi2_rise, phi2_fall])
    control_edges = np.concatenate([
        waves.crossings(time, waves.column(table, name), level, rising)
        for name in ("sel", "rst") for rising in (True, False)])

    # keep the conversion's own edges, not the power-up glitches of the controls
    window = (control_edges > starts[0] - CLOCK_PERIOD) & (
        control_edges < last_phi2_end[0] + CLOCK_PERIOD)
    control_edges = control_edges[window]
    if control_edges.size == 0:
        raise waves.WaveError(f"{wave_path}: no control edge at all")
    distance = waves.nearest_distance(control_edges, phase_edges)
    phases_on = (waves.sample(time, phi1, control_edges) > level) | (
        waves.sample(time, phi2, control_edges) > level)

    # int1 input common mode over the first five cycles, against vcmi
    vin1 = waves.sample(time, waves.column(table, "vin1"), ends[:5] - GUARD)
    vcmi = waves.sample(time, waves.column(table, "vcmi"), ends[:5] - GUARD)

    return Conversion(
        mu=sinc2.mu_from_data(data, cycles),
        mu_residue=mu_residue,
        ratio=ratio,
        data=data,
        own_data=own_data,
        cycles=cycles,
        control_edge_ns=float(distance.min() * 1e9),
        controls_outside_gap=int(np.count_nonzero(phases_on)),
        vin1_first_v=float(vin1.min()),
        vin1_offset_mv=float(np.max(np.abs(vin1 - vcmi)) * 1e3),
        settle_mv=settle_mv,
        settle_mu=settle_mu,
        move_mv=move_mv,
        level_v=level_v,
    )


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def sensor(folder, cycles, vdd):
    result = conversion(os.path.join(folder, "sensor.dat"), os.path.join(folder, "sensor.txt"),
                        cycles, vdd)
    report("mu", result.mu)
    report("mu_residue", result.mu_residue)
    report("ratio", result.ratio)
    report("mu_error", abs(result.mu - result.ratio))
    report("mu_residue_error", abs(result.mu_residue - result.ratio))
    report("reading_c", sinc2.reading_c(result.mu))
    report("data", result.data)
    report("data_mismatch", abs(result.data - result.own_data))
    report("control_edge_ns", result.control_edge_ns)
    report("controls_in_phase", result.controls_outside_gap)
    report("vin1_first_v", result.vin1_first_v)
    report("vin1_offset_mv", result.vin1_offset_mv)
    report_settling([result])


def report_settling(results):
    """Print the settling and common-mode figures, the worst over the given conversions."""
    for name in SETTLING:
        report(f"settle_{name}_mv", max(result.settle_mv[name] for result in results))
    report("settle_mu", max(result.settle_mu for result in results))
    for name in COMMON_MODES:
        report(f"move_{name}_mv", max(result.move_mv[name] for result in results))
        report(f"{name}_v", min(result.level_v[name] for result in results))


def supply(folder, cycles):
    """Evaluate the supply deck's two conversions, at 1.08 V and after a step to 1.32 V."""
    waves_path = os.path.join(folder, "supply.dat")
    low = conversion(waves_path, os.path.join(folder, "low.txt"), cycles, 1.08, index=0)
    high = conversion(waves_path, os.path.join(folder, "high.txt"), cycles, 1.32, index=1)
    report("mu_low_supply", low.mu_residue)
    report("mu_high_supply", high.mu_residue)
    report("shift_c", abs(sinc2.reading_c(high.mu_residue) - sinc2.reading_c(low.mu_residue)))
    report("data_mismatch", max(abs(low.data - low.own_data), abs(high.data - high.own_data)))
    report_settling([low, high])
    return low, high


def run(argv, usage, actions):
    """Run the figure command named in argv on its run folder and return the exit status."""
    if len(argv) not in (2, 3) or argv[1] not in actions:
        print(usage, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        actions[argv[1]](folder)
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return run(argv, __doc__, {
        "sensor": lambda folder: sensor(folder, SENSOR_CYCLES, vdd),
        "supply": lambda folder: supply(folder, SUPPLY_CYCLES),
    })


if __name__ == "__main__":
    sys.exit(main(sys.argv))
