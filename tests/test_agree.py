import numpy as np
import pytest

from cistherm import agree, model, modulator, sinc2
from cistherm.waves import WaveError

CYCLES = agree.SENSOR_CYCLES


def converters(offset=0.0, gain=1e9):
    return [model.Converter(temperature, 0.0, gain, 0.0, offset, sinc2.K1, {})
            for temperature in model.CONVERTER_C]


def linear_element():
    """Return an element whose vptat rises 1 mV/K and vref falls 0.5 mV/K at every code."""
    temperature = model.SWEEP_C.copy()
    vptat = np.tile(0.25 + 1e-3 * (temperature - 25), (model.CODES, 1))
    vref = np.tile(0.55 - 0.5e-3 * (temperature - 25), (model.CODES, 1))
    return model.Element(temperature, vptat, vref, None, None)


def test_the_element_is_read_between_its_sweep_points():
    vptat, vref = agree.element_at(linear_element(), agree.CODE, 27.0)
    assert vptat == pytest.approx(0.252, abs=1e-12)
    assert vref == pytest.approx(0.549, abs=1e-12)


@pytest.mark.parametrize("temperature", [-40.5, 125.5])
def test_a_temperature_outside_the_sweep_fails(temperature):
    with pytest.raises(WaveError, match="outside the element sweep"):
        agree.element_at(linear_element(), agree.CODE, temperature)


def test_an_ideal_converter_reads_the_ratio_within_quantization():
    mu = agree.model_mu(0.2475, 0.55, 27.0, converters())
    sel, _, _ = modulator.convert(0.2475, 0.55, CYCLES)
    assert mu == sinc2.mu_from_data(sinc2.double_sum(sel), CYCLES)
    assert mu == pytest.approx(0.45, abs=2.0 / CYCLES)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_the_converter_offset_moves_mu_by_its_share_of_vref(offset):
    # The converter's offset is referred to its input, so 2 mV at a vref of 0.5 V moves mu
    # by 0.004, and a sign error moves it the other way.
    clean = agree.model_mu(0.225, 0.5, 27.0, converters())
    moved = agree.model_mu(0.225, 0.5, 27.0, converters(offset))
    assert moved - clean == pytest.approx(offset / 0.5, abs=5e-4)


def test_figures_need_the_whole_circuit_files(tmp_path):
    with pytest.raises(WaveError, match="sensor.dat"):
        agree.figures(tmp_path)
