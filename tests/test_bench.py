from pathlib import Path

import numpy as np
import pytest

from cistherm import bench, modulator, sinc2, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 1e-6


def pulse(time, rise, fall, edge=2e-9):
    """Return a trapezoid from 0 to VDD rising at rise and falling at fall."""
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return VDD * (up - down)


def write_conversion(folder, name, vptat, vref, cycles, idle=2, vsense=0.01, late_sel=False):
    """Write a waveform and data file of an ideal conversion, as the deck lays them out."""
    sel, y1_end, y2_end = modulator.convert(vptat, vref, cycles)
    total = idle + cycles + 2
    time = np.arange(0, total * PERIOD, 2e-9)
    phi1 = np.zeros_like(time)
    phi2 = np.zeros_like(time)
    rst = np.zeros_like(time)
    bs = np.zeros_like(time)
    selw = np.zeros_like(time)
    y1 = np.zeros_like(time)
    y2 = np.zeros_like(time)
    for cycle in range(total):
        start = cycle * PERIOD
        phi1 += pulse(time, start + 60e-9, start + 440e-9)
        phi2 += pulse(time, start + 560e-9, start + 940e-9)
        index = cycle - idle
        if index == 0:
            rst += VDD * (time < start + 500e-9)
        if index == cycles:
            rst += VDD * (time >= start + 500e-9)
        if 1 <= index < cycles:
            bs += pulse(time, start - 60e-9, start + PERIOD - 60e-9, edge=1e-9) * sel[index]
            shift = 100e-9 if late_sel else 0
            selw += pulse(time, start - 30e-9 + shift, start + PERIOD - 30e-9, edge=1e-9) * sel[index]
        if index == cycles - 1:
            inside = time >= start + 500e-9
            y1[inside] = y1_end
            y2[inside] = y2_end
    columns = {
        "time": time, "phi1": phi1, "phi2": phi2,
        "vptat": np.full_like(time, vptat + vsense), "vref": np.full_like(time, vref + vsense),
        "vsense": np.full_like(time, vsense), "bs": bs, "sel": selw, "rst": rst,
        "y1": y1, "y2": y2, "vin1": np.full_like(time, 0.65),
    }
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    np.savetxt(folder / f"{name}.dat", table, header=" ".join(names), comments="")
    (folder / f"{name}.txt").write_text(f"data = {sinc2.double_sum(sel)}\ndone = 1\n")
    return sel


def test_sensor_figures_of_an_ideal_conversion(tmp_path, capsys):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40)
    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    assert result.ratio == pytest.approx(0.45, abs=1e-12)
    assert result.mu_residue == pytest.approx(0.45, abs=1e-9)
    assert result.data == result.own_data
    assert abs(result.mu - 0.45) < 0.01
    # control edges are drawn 30 ns from the nearest phase edge
    assert result.control_edge_ns == pytest.approx(29.0, abs=1.5)
    assert result.controls_outside_gap == 0


def test_a_late_control_edge_is_seen(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40, late_sel=True)
    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    assert result.controls_outside_gap > 0


def test_cycle_count_must_match(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40)
    wrong = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 20, VDD)
    assert abs(wrong.mu_residue - 0.45) > 0.01


def test_supply_shift_in_degrees(tmp_path, capsys):
    write_conversion(tmp_path, "low", 0.315, 0.70, 40)
    write_conversion(tmp_path, "high", 0.315 * 1.001, 0.70, 40)
    bench.supply(tmp_path, 40)
    text = capsys.readouterr().out
    shift = float(text.split("shift_c = ")[1].split()[0])
    assert shift == pytest.approx(298.15 * 0.45e-3 / 0.45, rel=1e-3)


def test_nearest_distance_in_both_orders():
    edges = [10.0, 20.0, 30.0]
    assert list(waves.nearest_distance([12.0, 29.0], edges)) == [2.0, 1.0]
    assert list(waves.nearest_distance([29.0, 12.0], edges)) == [1.0, 2.0]
    assert list(waves.nearest_distance([31.0, 9.5], list(reversed(edges)))) == [1.0, 0.5]


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0])
    assert list(waves.crossings(time, signal, 0.6, rising=True)) == [0.5]
    assert list(waves.crossings(time, signal, 0.6, rising=False)) == [2.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.dat")
    assert bench.main(["bench", "sensor", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["garbled_waves.dat", "headless_waves.dat"])
def test_garbled_waves_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read(CASES / name)


def test_missing_column_fails(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 10)
    table = waves.read(tmp_path / "sensor.dat")
    with pytest.raises(waves.WaveError):
        waves.column(table, "y3")


def test_fractional_data_fails():
    with pytest.raises(waves.WaveError):
        bench.read_data(CASES / "fractional_data.txt")


def test_data_without_done_fails(tmp_path):
    (tmp_path / "sensor.txt").write_text("data = 100\ndone = 0\n")
    with pytest.raises(waves.WaveError):
        bench.read_data(tmp_path / "sensor.txt")


def test_no_reset_fails(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 10, idle=2)
    table = waves.read(tmp_path / "sensor.dat")
    names = list(table)
    table["rst"] = np.full_like(table["time"], VDD)
    np.savetxt(tmp_path / "sensor.dat", np.column_stack([table[key] for key in names]),
               header=" ".join(names), comments="")
    with pytest.raises(waves.WaveError):
        bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 10, VDD)
