import numpy as np
import pytest

from cistherm import modulator, sinc2


def test_double_sum_weights_early_bits_most():
    # one bit in the first of four cycles counts four times, in the last once
    assert sinc2.double_sum([1, 0, 0, 0]) == 4
    assert sinc2.double_sum([0, 0, 0, 1]) == 1
    assert sinc2.double_sum([1, 1, 1, 1]) == sinc2.terms(4) == 10


def test_double_sum_refuses_non_bits():
    with pytest.raises(ValueError):
        sinc2.double_sum([0, 2, 1])
    with pytest.raises(ValueError):
        sinc2.double_sum([])


@pytest.mark.parametrize("mu", [0.2, 0.3371, 0.45, 0.6, 0.8])
def test_residue_closes_the_ideal_conversion(mu):
    vref = 0.7
    sel, y1, y2 = modulator.convert(mu * vref, vref, 200)
    data = sinc2.double_sum(sel)
    assert sinc2.mu_with_residue(data, 200, y1, y2, vref) == pytest.approx(mu, abs=1e-12)
    # the decimator alone is within its quantization step
    assert abs(sinc2.mu_from_data(data, 200) - mu) < 4 / 200**2 * 10


def test_residue_sign_and_scale_matter():
    vref = 0.7
    sel, y1, y2 = modulator.convert(0.123456 * vref, vref, 200)
    data = sinc2.double_sum(sel)
    assert abs(y2) > 0.01
    exact = sinc2.mu_with_residue(data, 200, y1, y2, vref)
    assert abs(sinc2.mu_with_residue(data, 200, -y1, -y2, vref) - exact) > 1e-5
    assert abs(sinc2.mu_with_residue(data, 200, 2 * y1, 2 * y2, vref) - exact) > 1e-5


def test_offset_moves_mu_by_half_over_vref():
    vref = 0.7
    sel, y1, y2 = modulator.convert(0.45 * vref, vref, 1024, offset=1e-3)
    data = sinc2.double_sum(sel)
    mu = sinc2.mu_with_residue(data, 1024, y1, y2, vref)
    assert mu - 0.45 == pytest.approx(1e-3 / (2 * vref), rel=1e-6)


def test_reading_at_nominal_mu_is_25_degrees():
    assert sinc2.reading_c(0.45) == pytest.approx(25.0)
    assert sinc2.reading_c(0.45 * 398.15 / 298.15) == pytest.approx(125.0)
