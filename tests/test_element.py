import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cistherm import element, waves

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TEMPERATURES = np.arange(-40.0, 126.0, 5.0)
GAIN = 600.0
X_AT_25 = 0.40
THERMAL = 8.617333e-5

spec = importlib.util.spec_from_file_location("fit_curvature", ROOT / "tools" / "fit_curvature.py")
fit_curvature = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit_curvature)


def ratio_for(x, kappa):
    """Return the mu that reads as x with the given kappa."""
    x = np.asarray(x, dtype=float)
    if kappa == 0:
        return x
    return element.MU_NOMINAL + (np.sqrt(1 + 4 * kappa * (x - element.MU_NOMINAL)) - 1) / (2 * kappa)


def save(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


def write_sweep(folder, kappa=element.KAPPA, error=None, temperatures=TEMPERATURES, vsd1=None,
                vsd2=None, vref=None, reverse=False):
    """Write a sweep whose trimmed reading is T + error(T), with the columns out of order."""
    temperature = np.asarray(temperatures, dtype=float)
    offset = np.zeros_like(temperature) if error is None else error(temperature)
    mu = ratio_for(X_AT_25 + (temperature + offset - 25) / GAIN, kappa)
    columns = {
        "vref": np.full_like(temperature, 0.5) if vref is None else vref(temperature),
        "mu": mu,
        "vsd2": np.full_like(temperature, 0.3) if vsd2 is None else vsd2(temperature),
        "temp-sweep": temperature,
        "vsd1": np.full_like(temperature, 0.25) if vsd1 is None else vsd1(temperature),
    }
    if reverse:
        columns = {name: values[::-1] for name, values in columns.items()}
    path = Path(folder) / "temperature.dat"
    save(path, columns)
    return path


def write_supply(folder, mu_low, mu_high, high_first=False):
    rows = [(1.08, mu_low), (1.32, mu_high)]
    if high_first:
        rows.reverse()
    supply, mu = zip(*rows)
    save(Path(folder) / "supply.dat", {"v-sweep": np.array(supply), "mu": np.array(mu)})


def write_noise(folder, frequency, spectrum):
    path = Path(folder) / "noise.dat"
    save(path, {"frequency": frequency, "onoise_spectrum": spectrum})
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def spot(temperature, value, at, elsewhere):
    return np.where(temperature == at, value, elsewhere)


# fit of the curvature constant

@pytest.mark.parametrize("kappa", [0.8, -0.6])
def test_fit_recovers_the_curvature_of_a_straight_reading(tmp_path, kappa):
    sweep = element.read_sweep(write_sweep(tmp_path, kappa=kappa))
    found, residual = fit_curvature.fit(sweep)
    assert found == pytest.approx(kappa, abs=1e-4)
    assert residual < 1e-4
    assert element.residual_c(sweep, 0.0) > 0.1


def test_fit_fails_at_the_edge_of_the_scan(tmp_path):
    sweep = element.read_sweep(write_sweep(tmp_path, kappa=0.8))
    with pytest.raises(waves.WaveError):
        fit_curvature.fit(sweep, np.linspace(-0.5, 0.5, 1001))


# residual after the two-point trim

def test_residual_of_a_quadratic_bow(tmp_path):
    # the bow is zero at the trim points and 0.5 degC at -40
    bow = 0.5 / (65 * 165)
    path = write_sweep(tmp_path, kappa=0.5, error=lambda t: bow * (t - 25) * (t - 125))
    sweep = element.read_sweep(path)
    assert element.residual_c(sweep, 0.5) == pytest.approx(0.5, rel=1e-6)
    assert element.residual_c(sweep, 0.5 + 1e-3) > 0.5 + 1e-3


def test_residual_takes_the_worst_end_in_both_orders(tmp_path):
    cold = write_sweep(tmp_path, kappa=0.5,
                       error=lambda t: spot(t, -0.3, -40, 0) + spot(t, 0.2, 100, 0))
    assert element.residual_c(element.read_sweep(cold), 0.5) == pytest.approx(0.3, rel=1e-6)
    hot = write_sweep(tmp_path, kappa=0.5, reverse=True,
                      error=lambda t: spot(t, 0.2, -40, 0) + spot(t, -0.45, 100, 0))
    assert element.residual_c(element.read_sweep(hot), 0.5) == pytest.approx(0.45, rel=1e-6)


# supply shift

@pytest.mark.parametrize("high_first", [False, True])
@pytest.mark.parametrize("rising", [True, False])
def test_supply_shift_in_degrees(tmp_path, high_first, rising):
    kappa = 0.5
    sweep = element.read_sweep(write_sweep(tmp_path, kappa=kappa))
    gain, _ = element.trim(sweep, kappa)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    low, high = ratio_for([0.45, 0.451], kappa)
    if not rising:
        low, high = high, low
    write_supply(tmp_path, low, high, high_first=high_first)
    mu_low, mu_high = element.read_supply(tmp_path / "supply.dat")
    assert (mu_low, mu_high) == pytest.approx((low, high), rel=1e-12)
    shift = element.supply_shift_c(gain, mu_low, mu_high, kappa)
    assert shift == pytest.approx(GAIN * 0.001, rel=1e-6)


@pytest.mark.parametrize("rows", [[1.08, 1.32, 1.2], [1.08, 1.2], [1.32, 1.32]])
def test_supply_file_needs_exactly_its_two_rows(tmp_path, rows):
    save(tmp_path / "supply.dat", {"v-sweep": np.array(rows), "mu": np.full(len(rows), 0.45)})
    with pytest.raises(waves.WaveError):
        element.read_supply(tmp_path / "supply.dat")


# headroom of the sensing pair

def test_saturation_of_a_hot_vsd1(tmp_path):
    # vsd2 holds the smallest voltage, but vsd1 the smallest in units of kT/q
    path = write_sweep(tmp_path, vsd1=lambda t: spot(t, 0.06, 125, 0.3),
                       vsd2=lambda t: spot(t, 0.04, -40, 0.3))
    sweep = element.read_sweep(path, ["vsd1", "vsd2"])
    expected = 0.06 / (THERMAL * 398.15)
    assert element.saturation_kt(sweep) == pytest.approx(expected, rel=1e-6)


def test_saturation_of_a_warm_vsd2(tmp_path):
    path = write_sweep(tmp_path, reverse=True, vsd1=lambda t: spot(t, 0.035, -40, 0.3),
                       vsd2=lambda t: spot(t, 0.05, 100, 0.3))
    sweep = element.read_sweep(path, ["vsd1", "vsd2"])
    expected = 0.05 / (THERMAL * 373.15)
    assert element.saturation_kt(sweep) == pytest.approx(expected, rel=1e-6)


# noise in degrees

def noise_sweep(folder, kappa):
    # vref changes with temperature, so that the one at 25 degC must be picked
    path = write_sweep(folder, kappa=kappa, vref=lambda t: 0.5 + 1e-3 * (t - 25))
    return element.read_sweep(path, ["vref"])


@pytest.mark.parametrize("top", [500.0, 1000.0])
def test_noise_of_a_white_spectrum(tmp_path, top):
    kappa = 0.5
    sweep = noise_sweep(tmp_path, kappa)
    gain, _ = element.trim(sweep, kappa)
    frequency = np.unique(np.concatenate([np.geomspace(1, top, 61), [500.0]]))
    level = 2e-6
    rms = element.read_noise(write_noise(tmp_path, frequency, np.full_like(frequency, level)))
    assert rms == pytest.approx(math.sqrt(level**2 * 499), rel=1e-9)
    mu = ratio_for(X_AT_25, kappa)
    slope = 1 + 2 * kappa * (mu - element.MU_NOMINAL)
    expected = GAIN * slope * rms / 0.5
    assert element.noise_c(sweep, gain, rms, kappa) == pytest.approx(expected, rel=1e-9)


def test_noise_of_a_flicker_spectrum(tmp_path):
    frequency = np.geomspace(1, 500, 5000)
    corner = 1e-10
    rms = element.read_noise(write_noise(tmp_path, frequency, np.sqrt(corner / frequency)))
    assert rms == pytest.approx(math.sqrt(corner * math.log(500)), rel=1e-5)


@pytest.mark.parametrize("start, stop", [(2.0, 500.0), (1.0, 446.68)])
def test_noise_file_must_cover_the_band(tmp_path, start, stop):
    frequency = np.geomspace(start, stop, 50)
    write_noise(tmp_path, frequency, np.full_like(frequency, 1e-6))
    with pytest.raises(waves.WaveError):
        element.read_noise(tmp_path / "noise.dat")
    shutil.copy(CASES / "element_noise_temperature.dat", tmp_path / "temperature.dat")
    assert element.main(["element", "noise", str(tmp_path)]) == 1


def test_noise_bench_writes_no_source_drain_voltages(tmp_path, capsys):
    shutil.copy(CASES / "element_noise_temperature.dat", tmp_path / "temperature.dat")
    frequency = np.geomspace(1, 500, 40)
    write_noise(tmp_path, frequency, np.full_like(frequency, 1e-6))
    assert element.main(["element", "noise", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["noise_c"] > 0
    write_supply(tmp_path, 0.45, 0.451)
    assert element.main(["element", "trim", str(tmp_path)]) == 1


# whole commands

def test_trim_command_prints_its_figures(tmp_path, capsys):
    write_sweep(tmp_path, vsd1=lambda t: spot(t, 0.05, 50, 0.3))
    low, high = ratio_for([0.45, 0.4515], element.KAPPA)
    write_supply(tmp_path, low, high, high_first=True)
    assert element.main(["element", "trim", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["residual_c"] < 1e-6
    assert found["supply_shift_c"] == pytest.approx(0.9, rel=1e-4)
    assert found["saturation_kt"] == pytest.approx(0.05 / (THERMAL * 323.15), rel=1e-4)


def test_run_folder_comes_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert element.main(["element", "trim"]) == 2
    write_sweep(tmp_path)
    write_supply(tmp_path, 0.45, 0.451)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert element.main(["element", "trim"]) == 0


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        element.read_sweep(tmp_path / "temperature.dat")
    assert element.main(["element", "trim", str(tmp_path)]) == 1
    write_sweep(tmp_path)
    assert element.main(["element", "trim", str(tmp_path)]) == 1


def test_missing_column_fails():
    path = CASES / "element_noise_temperature.dat"
    with pytest.raises(waves.WaveError, match="vsd1"):
        element.read_sweep(path, ["vsd1", "vsd2"])


@pytest.mark.parametrize("case, message", [
    ("element_garbled_temperature.dat", "not a number"),
    ("element_short_temperature.dat", "temperatures"),
])
def test_bad_sweep_file_fails(tmp_path, case, message):
    with pytest.raises(waves.WaveError, match=message):
        element.read_sweep(CASES / case)
    shutil.copy(CASES / case, tmp_path / "temperature.dat")
    write_supply(tmp_path, 0.45, 0.451)
    assert element.main(["element", "trim", str(tmp_path)]) == 1


def test_value_that_is_not_finite_fails(tmp_path):
    path = write_sweep(tmp_path, vsd2=lambda t: spot(t, np.nan, 0, 0.3))
    with pytest.raises(waves.WaveError, match="not finite"):
        element.read_sweep(path, ["vsd1", "vsd2"])




@pytest.mark.parametrize("temperatures", [
    np.append(np.arange(-40.0, 121.0, 10.0), 125.0),
    np.arange(-40.0, 121.0, 5.0),
    np.arange(-30.0, 126.0, 5.0),
])
def test_sweep_without_its_range_or_trim_points_fails(tmp_path, temperatures):
    write_sweep(tmp_path, temperatures=temperatures)
    with pytest.raises(waves.WaveError):
        element.read_sweep(tmp_path / "temperature.dat")
    write_supply(tmp_path, 0.45, 0.451)
    assert element.main(["element", "trim", str(tmp_path)]) == 1


def test_flat_sweep_has_no_gain(tmp_path):
    write_sweep(tmp_path, kappa=0.0, error=lambda t: -t + 25)
    write_supply(tmp_path, 0.45, 0.451)
    assert element.main(["element", "trim", str(tmp_path)]) == 1
