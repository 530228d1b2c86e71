import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cistherm import model, sinc2, trim
from cistherm.waves import WaveError

CASES = Path(__file__).parent / "cases"
CYCLES = 64


def brute_window_power(frequency, cycles):
    weights = np.arange(cycles, 0, -1, dtype=float)
    phase = np.exp(-2j * np.pi * np.outer(frequency, np.arange(cycles)) / model.CLOCK_HZ)
    return np.abs(phase @ weights / weights.sum()) ** 2


def test_window_matches_the_sum_of_its_weights():
    frequency = np.array([0.0, 1.0, 977.0, 12345.0, 250e3, 499e3])
    assert model.window_power(frequency, CYCLES) == pytest.approx(
        brute_window_power(frequency, CYCLES), rel=1e-7, abs=1e-15)
    assert model.window_power(np.array([0.0]))[0] == pytest.approx(1.0)


def test_flat_element_noise_reads_through_the_window_bandwidth():
    # A flat density S passes S times the one-sided bandwidth of the weights, Parseval's
    # sum of squared weights over the squared sum, times half the clock.
    weights = np.arange(model.CYCLES, 0, -1, dtype=float)
    bandwidth = model.CLOCK_HZ / 2 * np.sum(weights ** 2) / np.sum(weights) ** 2
    frequency = np.geomspace(1.0, 1e6, 121)
    density = np.full_like(frequency, (1e-6) ** 2)
    element = model.Element(None, None, None, frequency, density)
    assert model.element_noise_v(element) == pytest.approx(1e-6 * math.sqrt(bandwidth), rel=0.02)


def converter(temperature, offset=0.0, gain=1e9, out_noise=0.0, k1=sinc2.K1):
    return model.Converter(temperature, 0.0, gain, out_noise, offset, k1, {})


def test_converter_noise_is_kt_over_c_and_the_referred_amplifier_through_the_weights():
    converters = [converter(temperature, out_noise=25e-6) for temperature in model.CONVERTER_C]
    weights = np.arange(CYCLES, 0, -1, dtype=float)
    share = math.sqrt(np.sum(weights ** 2)) / np.sum(weights)
    thermal = model.BOLTZMANN * 300.0 / model.SAMPLING_F
    expected = math.sqrt(thermal + (25e-6 / sinc2.K1) ** 2) * share
    assert model.converter_noise_v(converters, 300.0 - model.ZERO_CELSIUS_K, CYCLES) == pytest.approx(
        expected, rel=1e-9)

    # a smaller k1 refers the same output noise to a larger input noise
    converters = [converter(temperature, out_noise=25e-6, k1=sinc2.K1 / 10)
                  for temperature in model.CONVERTER_C]
    expected = math.sqrt(thermal + (250e-6 / sinc2.K1) ** 2) * share
    assert model.converter_noise_v(converters, 300.0 - model.ZERO_CELSIUS_K, CYCLES) == pytest.approx(
        expected, rel=1e-9)


def test_converter_figures_are_interpolated_through_three_temperatures():
    converters = [converter(temperature, offset=1e-3 + 2e-6 * temperature + 3e-8 * temperature ** 2)
                  for temperature in model.CONVERTER_C]
    for temperature in (-40.0, 0.0, 85.0, 125.0):
        assert model.quadratic(converters, "offset_v", temperature) == pytest.approx(
            1e-3 + 2e-6 * temperature + 3e-8 * temperature ** 2, rel=1e-9)


def test_an_offset_moves_the_reading_by_half_over_vref_and_a_leak_barely():
    vptat, vref = 0.25, 0.55
    plain = [converter(temperature) for temperature in model.CONVERTER_C]
    offset = [converter(temperature, offset=1e-3) for temperature in model.CONVERTER_C]
    leaky = [converter(temperature, gain=500.0) for temperature in model.CONVERTER_C]
    exact = model.Effects(True, True, False)
    assert model.mu_reading(vptat, vref, 25.0, plain, exact) == pytest.approx(vptat / vref, rel=1e-12)
    assert model.mu_reading(vptat, vref, 25.0, offset, exact) == pytest.approx(
        (vptat + 1e-3) / vref, rel=1e-12)
    converted = model.mu_reading(vptat, vref, 25.0, plain)
    assert abs(converted - vptat / vref) <= 2.4 / sinc2.terms(model.CYCLES)
    assert abs(model.mu_reading(vptat, vref, 25.0, leaky) - converted) < 2e-5


def write_converter(path, offset, gain=2000.0, vptat=0.25, vref=0.55, k1=sinc2.K1, **changes):
    """Write a first-integrator file whose transients integrate vptat + offset and vptat + offset - vref."""
    leak = model.leak_per_cycle(gain, sinc2.K1)
    values = {"vos_mv": 0.3, "vptat_op_v": vptat, "vref_op_v": vref, "gain": gain,
              "out_noise_v": 2e-4}
    values |= {f"node_{node}": 0.1 * index for index, node in enumerate(model.ELEMENT_NODES)}
    for selection, step in ((0, vptat + offset), (1, vptat + offset - vref)):
        state = 0.0
        for cycle in (1, 2, 3):
            state = (1 - leak) * state + k1 * step
            values[f"y1_{cycle}_{selection}"] = state
        values[f"vptat_v_{selection}"] = vptat
        values[f"vx_v_{selection}"] = vptat - vref
    values |= changes
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


def test_converter_offset_is_read_from_the_charge_balance(tmp_path):
    write_converter(tmp_path / "converter_25.txt", 7e-4)
    found = model.read_converter(tmp_path, 25.0)
    assert found.offset_v == pytest.approx(7e-4, rel=1e-6)
    assert found.vos_v == pytest.approx(3e-4)
    assert found.k1 == pytest.approx(sinc2.K1, rel=1e-3)

    # a capacitor ratio off by 5 % leaves the offset alone and shows in k1
    write_converter(tmp_path / "converter_25.txt", 7e-4, k1=1.05 * sinc2.K1)
    found = model.read_converter(tmp_path, 25.0)
    assert found.offset_v == pytest.approx(7e-4, rel=1e-4)
    assert found.k1 == pytest.approx(1.05 * sinc2.K1, rel=1e-3)


@pytest.mark.parametrize("changes", [
    {"gain": 0.5},
    {"y1_2_1": 0.2, "y1_3_1": 0.3},
])
def test_implausible_converter_files_fail(tmp_path, changes):
    write_converter(tmp_path / "converter_25.txt", 0.0, **changes)
    with pytest.raises(WaveError):
        model.read_converter(tmp_path, 25.0)


def test_missing_or_garbled_converter_files_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        model.read_converter(tmp_path, 25.0)
    shutil.copy(CASES / "model_garbled_converter.txt", tmp_path / "converter_25.txt")
    with pytest.raises(WaveError, match="cannot read the line"):
        model.read_converter(tmp_path, 25.0)
    write_converter(tmp_path / "converter_25.txt", 0.0)
    text = (tmp_path / "converter_25.txt").read_text()
    (tmp_path / "converter_25.txt").write_text(text.replace("gain = 2000.0\n", ""))
    with pytest.raises(WaveError, match="no value of gain"):
        model.read_converter(tmp_path, 25.0)
    (tmp_path / "converter_25.txt").write_text(text + "gain = 3.0\n")
    with pytest.raises(WaveError, match="given twice"):
        model.read_converter(tmp_path, 25.0)
    (tmp_path / "converter_25.txt").write_text(text.replace("gain = 2000.0", "gain = nan"))
    with pytest.raises(WaveError, match="not finite"):
        model.read_converter(tmp_path, 25.0)


def ratio_for(x, kappa=trim.KAPPA):
    """Return the mu that reads as X with the fixed curvature constant."""
    return sinc2.MU_NOMINAL + (np.sqrt(1 + 4 * kappa * (x - sinc2.MU_NOMINAL)) - 1) / (2 * kappa)


def write_element(folder, bow=0.0, codes=model.CODES):
    """Write an element whose X is PTAT, 0.450 at 25 degC at code 8, with a quadratic bow."""
    temperature = model.SWEEP_C[::-1]
    kelvin = temperature + model.ZERO_CELSIUS_K
    for code in range(codes):
        scale = 1 + 0.015 * (code - 8)
        vref = np.full_like(kelvin, 0.55)
        x = 0.45 * (kelvin / 298.15 + bow * (temperature - 25) * (temperature - 125))
        vptat = scale * 0.55 * ratio_for(x)
        np.savetxt(folder / f"element_{code}.dat", np.column_stack([temperature, vptat, vref]),
                   header="temp-sweep vptat vref", comments="")
    frequency = np.geomspace(1.0, 1e6, 121)
    np.savetxt(folder / "element_noise.dat", np.column_stack([frequency, np.full_like(frequency, 1e-6)]),
               header="frequency onoise_spectrum", comments="")


def test_missing_or_garbled_element_files_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        model.read_element(tmp_path)
    write_element(tmp_path, codes=model.CODES - 1)
    with pytest.raises(WaveError, match="element_15.dat"):
        model.read_element(tmp_path)
    write_element(tmp_path)
    shutil.copy(CASES / "model_garbled_element.dat", tmp_path / "element_3.dat")
    with pytest.raises(WaveError, match="element_3.dat"):
        model.read_element(tmp_path)
    write_element(tmp_path)
    (tmp_path / "element_noise.dat").write_text("frequency onoise_spectrum\n1 1e-6\n")
    with pytest.raises(WaveError, match="element_noise.dat"):
        model.read_element(tmp_path)


def test_an_ideal_element_and_converter_read_within_quantization(tmp_path):
    write_element(tmp_path)
    element = model.read_element(tmp_path)
    converters = [converter(temperature) for temperature in model.CONVERTER_C]
    result = model.evaluate(element, converters, 27.0)
    assert result.code == 8
    ideal, offset, converted, noisy = (step[1] for step in result.budget)
    assert ideal == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert converted < 0.01
    assert noisy > converted


def test_a_bow_is_left_at_minus_40_after_the_trim(tmp_path):
    # A bow of b*(T - 25)(T - 125) in X, after a linear trim at 25 and 125 degC, leaves
    # b*65*165 of X at -40 degC, read through the trim's gain.
    bow = 2e-7
    write_element(tmp_path, bow=bow)
    element = model.read_element(tmp_path)
    converters = [converter(temperature) for temperature in model.CONVERTER_C]
    mu = model.conversions(element, converters, 8, model.Effects(False, False, False))
    two_point, _, gain, error, noise = model.trimmed_errors(element, mu, np.zeros_like(mu))
    assert np.all(noise == 0)
    assert error[0] == pytest.approx(gain * 0.45 * bow * 65 * 165, rel=0.02)
    assert two_point == pytest.approx(np.max(np.abs(error)))


def test_noise_at_the_trim_points_is_carried_to_minus_40(tmp_path):
    write_element(tmp_path)
    element = model.read_element(tmp_path)
    converters = [converter(temperature) for temperature in model.CONVERTER_C]
    mu = model.conversions(element, converters, 8, model.Effects(False, False, False))
    sigma = np.full_like(mu, 1e-5)
    two_point, _, gain, _, _ = model.trimmed_errors(element, mu, sigma)
    cold, trim_cold, trim_hot = (trim.linearized_slope(mu[list(element.temperature).index(temperature)])
                                 for temperature in (-40.0, 25.0, 125.0))
    carried = math.sqrt(cold ** 2 + ((1.65 * trim_cold) ** 2 + (0.65 * trim_hot) ** 2) / model.TRIM_READINGS)
    assert two_point == pytest.approx(3 * abs(gain) * 1e-5 * carried, rel=1e-6)


def test_figures_need_every_block_file(tmp_path):
    write_element(tmp_path)
    with pytest.raises(WaveError, match="converter_-40.txt"):
        model.figures(tmp_path)


def write_nodes(folder, n=1.3):
    temperature = model.SWEEP_C[::-1]
    kelvin = temperature + model.ZERO_CELSIUS_K
    columns = [temperature] + [np.full_like(kelvin, 0.1 * (index + 1)) for index in range(7)]
    columns.append(n * model.BOLTZMANN_OVER_CHARGE * kelvin * math.log(model.CURRENT_RATIO))
    np.savetxt(folder / "element_nodes.dat", np.column_stack(columns),
               header="temp-sweep " + " ".join(model.ELEMENT_NODES) + " dvgs", comments="")


def test_slope_factor_is_read_from_the_pair_voltage(tmp_path):
    write_nodes(tmp_path, n=1.27)
    assert model.slope_factor(tmp_path, -40.0) == pytest.approx(1.27, rel=1e-6)
    assert model.slope_factor(tmp_path, 125.0) == pytest.approx(1.27, rel=1e-6)


def test_both_decks_must_hold_the_same_element(tmp_path):
    write_nodes(tmp_path)
    write_element(tmp_path)
    nodes = {node: 0.1 * (index + 1) for index, node in enumerate(model.ELEMENT_NODES)}
    same = model.Converter(25.0, 0.0, 1e4, 0.0, 0.0, sinc2.K1, dict(nodes))
    model.check_same_element(tmp_path, [same])
    nodeset, held = model.element_start(tmp_path, 25.0)
    assert nodeset.startswith(".nodeset v(el_pg)=0.1 v(xel.lift)=0.2")
    assert held == nodeset.replace(".nodeset", ".ic")
    nodeset, held = model.element_start(tmp_path, 25.0, with_outputs=True)
    assert nodeset.startswith(".nodeset v(vptat)=0.2475 v(vref)=0.55 v(el_pg)=0.1 v(xel.lift)=0.2")
    assert held == nodeset.replace(".nodeset v(vptat)=0.2475 v(vref)=0.55", ".ic")
    nodes["sa"] += 1e-3
    other = model.Converter(25.0, 0.0, 1e4, 0.0, 0.0, sinc2.K1, nodes)
    with pytest.raises(WaveError, match="different elements"):
        model.check_same_element(tmp_path, [other])


def test_a_transient_off_the_working_point_fails():
    vptat, vref = 0.25, 0.55
    settled = model.Converter(25.0, 0.0, 1e4, 0.0, 0.0, sinc2.K1, {},
                              {0: (vptat, vref), 1: (vptat + 2e-4, vref - 2e-4)}, (vptat, vref))
    model.check_settled_outputs([settled])
    started_low = model.Converter(25.0, 0.0, 1e4, 0.0, 0.0, sinc2.K1, {},
                                  {0: (vptat - 0.037, vref), 1: (vptat, vref)}, (vptat, vref))
    with pytest.raises(WaveError, match="sel = 0"):
        model.check_settled_outputs([started_low])
