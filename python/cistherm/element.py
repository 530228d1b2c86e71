"""Figures of the sensing element's benches.

Usage: python3 -m cistherm.element trim|noise [RUN_FOLDER]

The decks write their results with wrdata, one header line of column names and then rows:

  temperature.dat  temp-sweep (degC), mu, vref (V), vsd1 and vsd2 (V), a DC sweep at nominal supply
  supply.dat       v-sweep (V) and mu, rows at 1.08 and 1.32 V
  noise.dat        frequency (Hz) and onoise_spectrum (V/sqrt(Hz)) of vptat - mu*vref

trim prints residual_c, supply_shift_c and saturation_kt from temperature.dat and supply.dat.
noise prints noise_c from temperature.dat and noise.dat. Readings are trimmed at 25 and 125 degC
with the fixed curvature constant KAPPA of cistherm.curvature. The run folder defaults to
$SIGNOFF_DIR.
"""

import os
import sys
from dataclasses import dataclass

import numpy as np

from .bench import report, run
from .curvature import KAPPA
from .sinc2 import MU_NOMINAL
from .trim import TRIM_COLD_C, TRIM_HOT_C, linearized, linearized_slope
from .waves import WaveError, read_table

BOLTZMANN_OVER_CHARGE = 8.617333e-5
ZERO_CELSIUS_K = 273.15
SWEEP_COLD_C = -40.0
MIN_TEMPERATURES = 8
SUPPLY_LOW_V = 1.08
SUPPLY_HIGH_V = 1.32
BAND_LOW_HZ = 1.0
BAND_HIGH_HZ = 500.0

# Sweep and supply points are matched within these, because wrdata prints 11 digits.
TEMPERATURE_MATCH_C = 1e-6
SUPPLY_MATCH_V = 1e-6
FREQUENCY_MATCH = 1e-6


@dataclass
class Sweep:
    temperature: np.ndarray
    mu: np.ndarray
    columns: dict
    cold: int
    hot: int


def read_columns(path, names):
    """Return the named columns of a wrdata file, in any order, ignoring the others."""
    header, table = read_table(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}; it has {' '.join(header)}")
    columns = {name: table[:, header.index(name)] for name in names}
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise WaveError(f"{path}: a value of {name} is not finite")
    return columns


def single_row(values, target, tolerance, what, path):
    found = np.flatnonzero(np.abs(values - target) <= tolerance)
    if found.size != 1:
        raise WaveError(f"{path}: expected one row at {target:g} {what}, found {found.size}")
    return int(found[0])


def read_sweep(path, extra=()):
    """Return a temperature sweep, checked for the range and the two trim points."""
    columns = read_columns(path, ["temp-sweep", "mu", *extra])
    temperature = columns["temp-sweep"]
    distinct = np.unique(temperature).size
    if distinct < MIN_TEMPERATURES:
        raise WaveError(f"{path}: {distinct} temperatures, at least {MIN_TEMPERATURES} are needed")
    if temperature.min() > SWEEP_COLD_C + TEMPERATURE_MATCH_C or (
            temperature.max() < TRIM_HOT_C - TEMPERATURE_MATCH_C):
        raise WaveError(f"{path}: the sweep runs from {temperature.min():g} to "
                        f"{temperature.max():g} degC, not over {SWEEP_COLD_C:g} to {TRIM_HOT_C:g}")
    cold = single_row(temperature, TRIM_COLD_C, TEMPERATURE_MATCH_C, "degC", path)
    hot = single_row(temperature, TRIM_HOT_C, TEMPERATURE_MATCH_C, "degC", path)
    print(f"read {path}: {temperature.size} rows from {temperature.min():g} to "
          f"{temperature.max():g} degC", flush=True)
    return Sweep(temperature, columns["mu"], columns, cold, hot)


def trim(sweep, kappa=KAPPA):
    """Return the gain and offset that read the sweep's trim points as 25 and 125 degC."""
    cold = linearized(sweep.mu[sweep.cold], kappa)
    hot = linearized(sweep.mu[sweep.hot], kappa)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (TRIM_HOT_C - TRIM_COLD_C) / (hot - cold)
    offset = TRIM_COLD_C - gain * cold
    return gain, offset


def residual_c(sweep, kappa=KAPPA):
    """Return the largest trimmed reading error over the sweep.

    kappa may be an array, in which case one residual is returned for each value, and a
    kappa that leaves no gain gives an infinite residual.
    """
    kappa = np.asarray(kappa, dtype=float)
    gain, offset = trim(sweep, kappa)
    x = linearized(sweep.mu, kappa[..., None])
    with np.errstate(invalid="ignore"):
        error = np.abs(gain[..., None] * x + offset[..., None] - sweep.temperature)
        worst = error.max(axis=-1)
    return np.where(np.isfinite(worst), worst, np.inf)


def checked_gain(sweep, path):
    gain, _ = trim(sweep)
    if not np.isfinite(gain):
        raise WaveError(f"{path}: the trim gain is not finite, X is the same at 25 and 125 degC")
    return float(gain)


def read_supply(path):
    """Return mu at the low and the high supply."""
    columns = read_columns(path, ["v-sweep", "mu"])
    supply = columns["v-sweep"]
    if supply.size != 2:
        raise WaveError(f"{path}: expected the rows at 1.08 and 1.32 V only, found {supply.size}")
    low = single_row(supply, SUPPLY_LOW_V, SUPPLY_MATCH_V, "V", path)
    high = single_row(supply, SUPPLY_HIGH_V, SUPPLY_MATCH_V, "V", path)
    mu_low, mu_high = columns["mu"][low], columns["mu"][high]
    print(f"read {path}: mu {mu_low:.6g} at {SUPPLY_LOW_V:g} V and {mu_high:.6g} at "
          f"{SUPPLY_HIGH_V:g} V", flush=True)
    return float(mu_low), float(mu_high)


def supply_shift_c(gain, mu_low, mu_high, kappa=KAPPA):
    return abs(gain) * abs(linearized(mu_high, kappa) - linearized(mu_low, kappa))


def saturation_kt(sweep):
    """Return the smallest source-drain voltage of the sensing pair in units of kT/q.

    A negative voltage counts as no headroom at all, so the figure stays a magnitude.
    """
    thermal = BOLTZMANN_OVER_CHARGE * (sweep.temperature + ZERO_CELSIUS_K)
    smallest = min(np.min(sweep.columns["vsd1"] / thermal), np.min(sweep.columns["vsd2"] / thermal))
    return max(float(smallest), 0.0)


def read_noise(path):
    """Return the output noise in V rms over the band."""
    columns = read_columns(path, ["frequency", "onoise_spectrum"])
    frequency = columns["frequency"]
    density = columns["onoise_spectrum"] ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise WaveError(f"{path}: the frequencies must rise from row to row")
    if frequency[0] > BAND_LOW_HZ * (1 + FREQUENCY_MATCH) or (
            frequency[-1] < BAND_HIGH_HZ * (1 - FREQUENCY_MATCH)):
        raise WaveError(f"{path}: the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not over {BAND_LOW_HZ:g} to {BAND_HIGH_HZ:g} Hz")

    # cut the trapezoid at the band edges
    inside = (frequency > BAND_LOW_HZ) & (frequency < BAND_HIGH_HZ)
    points = np.concatenate([[BAND_LOW_HZ], frequency[inside], [BAND_HIGH_HZ]])
    values = np.interp(points, frequency, density)
    rms = float(np.sqrt(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2))
    print(f"read {path}: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz, "
          f"{rms * 1e6:.4g} uV rms from {BAND_LOW_HZ:g} to {BAND_HIGH_HZ:g} Hz", flush=True)
    return rms


def noise_c(sweep, gain, rms, kappa=KAPPA):
    mu = sweep.mu[sweep.cold]
    vref = sweep.columns["vref"][sweep.cold]
    return abs(gain * linearized_slope(mu, kappa) * rms / vref)


def trim_figures(folder):
    path = os.path.join(folder, "temperature.dat")
    sweep = read_sweep(path, ["vsd1", "vsd2"])
    gain = checked_gain(sweep, path)
    mu_low, mu_high = read_supply(os.path.join(folder, "supply.dat"))
    print(f"trim with kappa {KAPPA:g}, gain {gain:.6g} degC per unit of X", flush=True)
    report("residual_c", float(residual_c(sweep)))
    report("supply_shift_c", supply_shift_c(gain, mu_low, mu_high))
    report("saturation_kt", saturation_kt(sweep))


def noise_figures(folder):
    path = os.path.join(folder, "temperature.dat")
    sweep = read_sweep(path, ["vref"])
    gain = checked_gain(sweep, path)
    rms = read_noise(os.path.join(folder, "noise.dat"))
    report("noise_c", noise_c(sweep, gain, rms))


def main(argv):
    return run(argv, __doc__, {"trim": trim_figures, "noise": noise_figures})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
