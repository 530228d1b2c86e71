import numpy as np
import pytest

from cistherm import trim
from cistherm.sinc2 import MU_NOMINAL

GAIN = 612.5
OFFSET = -271.4
KAPPA = -0.38


def ratio_for(temperature_c, gain=GAIN, offset=OFFSET, kappa=KAPPA):
    """Return the mu of a synthetic sensor that reads T = gain*X + offset exactly."""
    x = (np.asarray(temperature_c, dtype=float) - offset) / gain
    return MU_NOMINAL + (np.sqrt(1 + 4 * kappa * (x - MU_NOMINAL)) - 1) / (2 * kappa)


def test_two_point_trim_returns_the_curve_coefficients_in_either_order():
    cold = (25.0, ratio_for(25.0))
    hot = (125.0, ratio_for(125.0))
    for readings in ([cold, hot], [hot, cold]):
        gain, offset = trim.fit_two_point(readings, KAPPA)
        assert gain == pytest.approx(GAIN, rel=1e-9)
        assert offset == pytest.approx(OFFSET, rel=1e-9)


def test_trimmed_reading_follows_the_curve_between_and_beyond_the_trim_points():
    gain, offset = trim.fit_two_point([(125.0, ratio_for(125.0)), (25.0, ratio_for(25.0))], KAPPA)
    temperatures = np.array([-40.0, 0.0, 85.0, 125.0])
    assert trim.reading_c(ratio_for(temperatures), gain, offset, KAPPA) == pytest.approx(
        temperatures, abs=1e-9)


def test_repeated_readings_are_averaged():
    spread = np.array([-2e-4, 1e-4, -1e-4, 2e-4])
    readings = [(25.0, ratio_for(25.0) + spread), (125.0, ratio_for(125.0) - spread)]
    gain, offset = trim.fit_two_point(readings, KAPPA)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert offset == pytest.approx(OFFSET, rel=1e-9)


def test_a_gain_or_offset_slip_is_seen():
    gain, offset = trim.fit_two_point([(25.0, ratio_for(25.0, gain=2 * GAIN)),
                                       (125.0, ratio_for(125.0, gain=2 * GAIN))], KAPPA)
    assert gain == pytest.approx(2 * GAIN, rel=1e-9)
    swapped = trim.fit_two_point([(125.0, ratio_for(25.0)), (25.0, ratio_for(125.0))], KAPPA)
    assert swapped[0] == pytest.approx(-GAIN, rel=1e-9)


def test_one_point_trim_returns_the_offset_at_the_nominal_gain():
    mu = ratio_for(25.0, gain=trim.NOMINAL_GAIN)
    assert trim.fit_one_point((25.0, mu), kappa=KAPPA) == pytest.approx(OFFSET, rel=1e-9)
    assert trim.fit_one_point((25.0, [mu, mu]), kappa=KAPPA) == pytest.approx(OFFSET, rel=1e-9)


@pytest.mark.parametrize("readings", [
    [(25.0, 0.45)],
    [(25.0, 0.45), (25.0, 0.46)],
    [(25.0, 0.45), (125.0, 0.45)],
    [(25.0, 0.45), (125.0, float("nan"))],
    [(25.0, []), (125.0, 0.6)],
    [(25.0, 0.45), (125.0, 0.6), (85.0, 0.55)],
])
def test_readings_that_set_no_trim_fail(readings):
    with pytest.raises(trim.TrimError):
        trim.fit_two_point(readings, KAPPA)


def test_code_nearest_the_nominal_ratio_is_chosen_from_either_end():
    mu = np.linspace(0.40, 0.50, 16)
    mu[11] = 0.4504
    assert trim.choose_code(mu) == 11
    assert trim.choose_code(mu[::-1]) == 4
    assert trim.choose_code([0.46, 0.44]) == 0
    assert trim.choose_code([0.449, 0.4505]) == 1


@pytest.mark.parametrize("mu", [[], [0.45, float("nan")], [[0.45, 0.46]]])
def test_bad_code_readings_fail(mu):
    with pytest.raises(trim.TrimError):
        trim.choose_code(mu)
