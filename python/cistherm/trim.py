"""Production trim of the reading.

The R3 code is chosen at 25 degC as the one whose reading of mu lies nearest 0.450. Gain G
and offset O are then fitted to readings at 25 and 125 degC, so that the trimmed reading is
T = G*X + O with X = mu + KAPPA*(mu - 0.450)**2, the same fixed curvature constant for every
part. A one-point trim fits O alone at 25 degC with the nominal gain.
"""

import numpy as np

from .curvature import KAPPA
from .sinc2 import MU_NOMINAL, T_NOMINAL_K

TRIM_COLD_C = 25.0
TRIM_HOT_C = 125.0
NOMINAL_GAIN = T_NOMINAL_K / MU_NOMINAL


class TrimError(ValueError):
    """Readings from which no trim can be taken."""


def linearized(mu, kappa=KAPPA):
    """Return X, the ratio with the fixed second-order correction applied."""
    return mu + kappa * (mu - MU_NOMINAL) ** 2


def linearized_slope(mu, kappa=KAPPA):
    return 1 + 2 * kappa * (mu - MU_NOMINAL)


def choose_code(mu_by_code, target=MU_NOMINAL):
    """Return the code whose mu lies nearest the target; a tie goes to the lower code."""
    mu = np.asarray(mu_by_code, dtype=float)
    if mu.ndim != 1 or mu.size == 0:
        raise TrimError("the codes' readings must be a non-empty list")
    if not np.all(np.isfinite(mu)):
        raise TrimError("a code's reading is not finite")
    return int(np.argmin(np.abs(mu - target)))


def averaged(temperature_c, mu):
    """Return one trim point, the mean of its repeated readings."""
    values = np.atleast_1d(np.asarray(mu, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.isfinite(temperature_c):
        raise TrimError(f"the readings at {temperature_c} degC are missing or not finite")
    return float(temperature_c), float(np.mean(values))


def fit_two_point(readings, kappa=KAPPA):
    """Return (gain, offset) from two trim points given as (temperature in degC, mu) in any order.

    mu may be one reading or several, which are averaged.
    """
    if len(readings) != 2:
        raise TrimError(f"a two-point trim takes two temperatures, not {len(readings)}")
    (t_a, mu_a), (t_b, mu_b) = (averaged(*reading) for reading in readings)
    x_a = linearized(mu_a, kappa)
    x_b = linearized(mu_b, kappa)
    if t_a == t_b or x_a == x_b:
        raise TrimError(f"the trim points ({t_a:g} degC, mu {mu_a:.6g}) and ({t_b:g} degC, "
                        f"mu {mu_b:.6g}) do not set a gain")
    gain = (t_b - t_a) / (x_b - x_a)
    return gain, t_a - gain * x_a


def fit_one_point(reading, gain=NOMINAL_GAIN, kappa=KAPPA):
    """Return the offset that reads one trim point (temperature in degC, mu) right with a fixed gain."""
    temperature, mu = averaged(*reading)
    return temperature - gain * linearized(mu, kappa)


def reading_c(mu, gain, offset, kappa=KAPPA):
    """Return the trimmed reading in degC."""
    return gain * linearized(mu, kappa) + offset
