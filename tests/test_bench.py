from pathlib import Path

import numpy as np
import pytest

from cistherm import bench, modulator, sinc2, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 1e-6
FIGURES = ["mu", "mu_residue", "ratio", "mu_error", "mu_residue_error", "reading_c", "data",
           "data_mismatch", "control_edge_ns", "controls_in_phase", "vin1_first_v", "vin1_offset_mv",
           "settle_vptat_mv", "settle_vref_mv", "settle_vcmi_mv", "settle_vcmo_mv", "settle_vcmp_mv",
           "settle_mu", "move_vcmi_mv", "vcmi_v", "move_vcmo_mv", "vcmo_v", "move_vcmp_mv", "vcmp_v"]


def pulse(time, rise, fall, edge=2e-9):
    """Return a trapezoid from 0 to VDD rising at rise and falling at fall."""
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return VDD * (up - down)


def write_conversion(folder, name, vptat, vref, cycles, **options):
    """Write a waveform and data file of an ideal conversion, as the sensor deck lays them out."""
    columns, data = ideal_conversion(vptat, vref, cycles, **options)
    save_waves(folder / f"{name}.dat", columns)
    (folder / f"{name}.txt").write_text(f"data = {data}\ndone = 1\n")
    return data


def write_supply(folder, low, high, cycles, **options):
    """Write the supply deck's files: two ideal conversions, one after the other in one run.

    low and high are (vptat, vref) pairs. options apply to the first conversion, and
    high_options to the second.
    """
    high_options = options.pop("high_options", {})
    first, data_low = ideal_conversion(*low, cycles, **options)
    second, data_high = ideal_conversion(*high, cycles, **high_options)
    offset = first["time"][-1] + 2e-9
    second["time"] = second["time"] + offset
    columns = {key: np.concatenate([first[key], second[key]]) for key in first}
    save_waves(folder / "supply.dat", columns)
    (folder / "low.txt").write_text(f"data = {data_low}\ndone = 1\n")
    (folder / "high.txt").write_text(f"data = {data_high}\ndone = 1\n")


def ideal_conversion(vptat, vref, cycles, idle=2, vsense=0.01, late_sel=False, drift=0.0,
                     vcmi_late=0.0, vcmo_ripple=0.0):
    """Return the waveform columns and the data of an ideal conversion.

    drift is the change of vptat from one cycle's end of phi1 to the next, in volts.
    vcmi_late is how far vcmi still is below its final value at the first end of phi1,
    decaying with a time constant of three cycles. vcmo_ripple is added to vcmo in every
    phi2 and in the gap after it.
    """
    sel, y1_end, y2_end = modulator.convert(vptat + drift * np.arange(cycles), vref, cycles)
    total = idle + cycles + 2
    time = np.arange(0, total * PERIOD, 2e-9)
    first_sample = idle * PERIOD + 430e-9
    phi1 = np.zeros_like(time)
    phi1e = np.zeros_like(time)
    phi2 = np.zeros_like(time)
    rst = np.zeros_like(time)
    bs = np.zeros_like(time)
    selw = np.zeros_like(time)
    y1 = np.zeros_like(time)
    y2 = np.zeros_like(time)
    for cycle in range(total):
        start = cycle * PERIOD
        phi1 += pulse(time, start + 60e-9, start + 440e-9)
        phi1e += pulse(time, start + 60e-9, start + 430e-9)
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
        "time": time, "phi1": phi1, "phi1e": phi1e, "phi2": phi2,
        "vptat": vptat + vsense + drift * (time - first_sample) / PERIOD,
        "vref": np.full_like(time, vref + vsense),
        "vsense": np.full_like(time, vsense), "bs": bs, "sel": selw, "rst": rst,
        "y1": y1, "y2": y2, "vin1": np.full_like(time, 0.65),
        "vcmi": 0.65 - vcmi_late * np.exp(-(time - first_sample) / (3 * PERIOD)),
        "vcmo": 0.55 + vcmo_ripple * (np.mod(time, PERIOD) > 500e-9),
        "vcmp": np.full_like(time, 0.70),
    }
    return columns, sinc2.double_sum(sel)


def save_waves(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[key] for key in names]),
               header=" ".join(names), comments="")


def power_up(path, ramp=5e-6, release=True):
    """Rewrite a conversion so that the phases and rst follow a supply ramp from zero.

    Just after rst crosses half the supply it dips back below it for about a ns, so that it
    crosses three times within 2 ns. Without release, rst stays high to the end of the run.
    """
    table = waves.read(path)
    time = table["time"]
    crossing = ramp / 2
    fine = np.arange(crossing - 10e-9, crossing + 10e-9, 0.1e-9)
    coarse = time[(time < fine[0]) | (time > fine[-1])]
    new_time = np.sort(np.concatenate([coarse, fine]))
    columns = {key: np.interp(new_time, time, value) for key, value in table.items()}
    columns["time"] = new_time

    # supply ramp and the glitch on rst
    scale = np.clip(new_time / ramp, 0, 1)
    dip = 0.05 * np.clip(1 - np.abs(new_time - crossing - 1e-9) / 0.5e-9, 0, None)
    columns["phi1"] *= scale
    columns["phi1e"] *= scale
    columns["phi2"] *= scale
    held = columns["rst"] if release else np.full_like(new_time, VDD)
    columns["rst"] = held * scale - dip
    save_waves(path, columns)
    return crossing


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
    assert result.vin1_offset_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("dip_third, dip_fourth", [(0.005, 0.012), (0.012, 0.005)])
def test_input_common_mode_is_read_against_vcmi(tmp_path, dip_third, dip_fourth):
    columns, data = ideal_conversion(0.315, 0.70, 40)
    cycle = np.floor(columns["time"] / PERIOD)
    columns["vin1"] = columns["vin1"] - np.where(cycle == 3, dip_third, 0.0) - np.where(
        cycle == 4, dip_fourth, 0.0)
    save_waves(tmp_path / "sensor.dat", columns)
    (tmp_path / "sensor.txt").write_text(f"data = {data}\ndone = 1\n")
    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    # cycles 2 to 6 are the first five counted, so the 12 mV dip is the worst
    assert result.vin1_offset_mv == pytest.approx(12.0, rel=1e-6)
    assert result.vin1_first_v == pytest.approx(0.638, rel=1e-6)


def test_settling_at_the_start_is_measured(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40, vcmi_late=0.005)
    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    # the first sample falls 1 ns before the end of phi1, where the decay has barely begun
    assert result.settle_mv["vcmi"] == pytest.approx(5.0, rel=1e-3)
    assert result.settle_mv["vcmo"] == pytest.approx(0.0, abs=1e-9)
    assert result.settle_mv["vptat"] == pytest.approx(0.0, abs=1e-9)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("late_low, late_high", [(0.003, 0.001), (0.001, 0.003)])
def test_supply_settling_is_the_worse_run(tmp_path, capsys, late_low, late_high):
    write_supply(tmp_path, (0.315, 0.70), (0.315, 0.70), 40, vcmi_late=late_low,
                 high_options={"vcmi_late": late_high})
    bench.supply(tmp_path, 40)
    figures = printed(capsys.readouterr().out)
    assert figures["settle_vcmi_mv"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("ripple_low, ripple_high", [(0.004, 0.0), (0.0, 0.004)])
def test_common_mode_movement_is_the_worse_run(tmp_path, capsys, ripple_low, ripple_high):
    write_supply(tmp_path, (0.315, 0.70), (0.315, 0.70), 40, vcmo_ripple=ripple_low,
                 high_options={"vcmo_ripple": ripple_high})
    bench.supply(tmp_path, 40)
    figures = printed(capsys.readouterr().out)
    # the end of phi2 sees the ripple, the end of phi1 does not
    assert figures["move_vcmo_mv"] == pytest.approx(4.0, rel=1e-6)
    assert figures["move_vcmi_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vcmo_v"] == pytest.approx(0.55, abs=1e-9)
    assert figures["vcmi_v"] == pytest.approx(0.65, abs=1e-9)


def test_settling_needs_the_common_modes(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40)
    table = waves.read(tmp_path / "sensor.dat")
    del table["vcmp"]
    save_waves(tmp_path / "sensor.dat", table)
    with pytest.raises(waves.WaveError, match="vcmp"):
        bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)


def test_a_late_control_edge_is_seen(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40, late_sel=True)
    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    assert result.controls_outside_gap > 0


def test_cycle_count_must_match(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40)
    wrong = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 20, VDD)
    assert abs(wrong.mu_residue - 0.45) > 0.01


def test_supply_shift_in_degrees(tmp_path, capsys):
    write_supply(tmp_path, (0.315, 0.70), (0.315 * 1.001, 0.70), 40)
    bench.supply(tmp_path, 40)
    figures = printed(capsys.readouterr().out)
    assert figures["shift_c"] == pytest.approx(298.15 * 0.45e-3 / 0.45, rel=1e-6)


@pytest.mark.parametrize("low, high", [
    ((0.2891, 0.6410), (0.3127, 0.6983)),
    ((0.3127, 0.6983), (0.2891, 0.6410)),
    ((0.1700, 0.7900), (0.4400, 0.5600)),
])
def test_supply_reads_each_conversion_with_its_residue(tmp_path, capsys, low, high):
    cycles = 64
    write_supply(tmp_path, low, high, cycles)
    first, second = bench.supply(tmp_path, cycles)
    assert first.mu_residue == pytest.approx(low[0] / low[1], abs=1e-9)
    assert second.mu_residue == pytest.approx(high[0] / high[1], abs=1e-9)
    figures = printed(capsys.readouterr().out)
    exact = 298.15 * abs(high[0] / high[1] - low[0] / low[1]) / 0.45
    assert figures["shift_c"] == pytest.approx(exact, rel=1e-5)
    assert figures["data_mismatch"] == 0

    # a dropped residue or one of the wrong sign misses by far more than the tolerance
    for ratio in (low[0] / low[1], high[0] / high[1]):
        sel, y1, y2 = modulator.convert(ratio * 0.7, 0.7, cycles)
        data = sinc2.double_sum(sel)
        dropped = sinc2.mu_from_data(data, cycles)
        swapped = (data - (y2 + sinc2.K2 * y1) / (sinc2.K1 * sinc2.K2 * 0.7)) / sinc2.terms(cycles)
        assert abs(dropped - ratio) > 1e-6
        assert abs(swapped - ratio) > 1e-6


def test_supply_needs_two_conversions(tmp_path):
    write_conversion(tmp_path, "supply", 0.315, 0.70, 40)
    (tmp_path / "low.txt").write_text("data = 1\ndone = 1\n")
    (tmp_path / "high.txt").write_text("data = 1\ndone = 1\n")
    with pytest.raises(waves.WaveError, match="released 1 times, not 2"):
        bench.supply(tmp_path, 40)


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
    table["rst"] = np.full_like(table["time"], VDD)
    save_waves(tmp_path / "sensor.dat", table)
    with pytest.raises(waves.WaveError):
        bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 10, VDD)


def test_lasting_crossings_skip_short_stays():
    time = np.arange(10.0)
    signal = np.array([1, 0, 1, 1, 0, 0, 0, 0, 1, 0], dtype=float)
    # falls at 0.5, 3.5 and 8.5 stay low for 1, 4 and, to the end of the run, 0.5
    assert list(waves.lasting_crossings(time, signal, 0.5, 2.0, rising=False)) == [3.5]
    assert list(waves.lasting_crossings(time, signal, 0.5, 1.0, rising=False)) == [0.5, 3.5]
    assert list(waves.lasting_crossings(time, signal, 0.5, 0.5, rising=False)) == [0.5, 3.5, 8.5]
    assert list(waves.lasting_crossings(time, signal, 0.5, 2.0, rising=True)) == [1.5]


def test_ratio_is_weighted_as_the_sinc2_weights_cycles(tmp_path, capsys):
    cycles = 40
    vptat = 0.300
    vref = 0.70
    drift = 50e-6
    write_conversion(tmp_path, "sensor", vptat, vref, cycles, drift=drift)

    # known answers: the N - i weights put the mean cycle at (N - 1)/3, a flat mean at
    # (N - 1)/2 and the reversed weights i + 1 at 2(N - 1)/3
    weighted = (vptat + drift * (cycles - 1) / 3) / vref
    flat = (vptat + drift * (cycles - 1) / 2) / vref
    reversed_order = (vptat + drift * 2 * (cycles - 1) / 3) / vref
    tolerance = 1e-7
    assert abs(flat - weighted) > 1000 * tolerance
    assert abs(reversed_order - weighted) > 1000 * tolerance

    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", cycles, VDD)
    assert result.ratio == pytest.approx(weighted, abs=tolerance)
    assert result.mu_residue == pytest.approx(weighted, abs=tolerance)
    assert result.data == result.own_data

    # printed figures keep their names, and the drift reads as no converter error
    capsys.readouterr()
    bench.sensor(tmp_path, cycles, VDD)
    lines = capsys.readouterr().out.splitlines()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert list(figures) == FIGURES
    assert figures["ratio"] == pytest.approx(weighted, abs=tolerance)
    assert figures["mu_residue_error"] < tolerance


def test_power_up_glitch_is_not_the_release(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40, idle=7)
    crossing = power_up(tmp_path / "sensor.dat")

    # the glitch: three crossings of half the supply within 2 ns, the first fall among them
    table = waves.read(tmp_path / "sensor.dat")
    level = bench.SUPPLY_HALF * VDD
    falls = waves.crossings(table["time"], table["rst"], level, rising=False)
    rises = waves.crossings(table["time"], table["rst"], level, rising=True)
    near = np.concatenate([falls, rises])
    near = near[np.abs(near - crossing) < 5e-9]
    assert near.size == 3 and near.max() - near.min() < 2e-9
    assert falls[0] == pytest.approx(crossing, abs=2e-9)
    assert waves.crossings(table["time"], table["phi1"], level)[0] > crossing

    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    assert result.ratio == pytest.approx(0.45, abs=1e-12)
    assert result.mu_residue == pytest.approx(0.45, abs=1e-9)
    assert result.data == result.own_data

    # the glitch is no control edge of the conversion
    assert result.control_edge_ns == pytest.approx(29.0, abs=1.5)
    assert result.controls_outside_gap == 0


def test_power_up_glitch_without_release_fails(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 10, idle=7)
    power_up(tmp_path / "sensor.dat", release=False)
    with pytest.raises(waves.WaveError, match="released 0 times"):
        bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 10, VDD)


def test_idle_control_glitch_is_not_a_conversion_edge(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40, idle=4)
    table = waves.read(tmp_path / "sensor.dat")

    # dip rst for 6 ns, 3 ns after the first phi1 of the idle cycles
    level = bench.SUPPLY_HALF * VDD
    first_phi1 = waves.crossings(table["time"], table["phi1"], level)[0]
    dip = (table["time"] > first_phi1 + 3e-9) & (table["time"] < first_phi1 + 9e-9)
    table["rst"] = np.where(dip, 0.0, table["rst"])
    save_waves(tmp_path / "sensor.dat", table)

    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    assert result.control_edge_ns == pytest.approx(29.0, abs=1.5)
    assert result.controls_outside_gap == 0


def test_inputs_are_read_where_phi1e_takes_the_charge(tmp_path):
    write_conversion(tmp_path, "sensor", 0.315, 0.70, 40)
    table = waves.read(tmp_path / "sensor.dat")

    # kick vptat by 6 mV between the fall of phi1e and the fall of phi1
    within = (np.mod(table["time"], PERIOD) > 432e-9) & (np.mod(table["time"], PERIOD) < 445e-9)
    table["vptat"] = table["vptat"] + 0.006 * within
    save_waves(tmp_path / "sensor.dat", table)

    result = bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
    assert result.ratio == pytest.approx(0.45, abs=1e-12)

    # without phi1e the figure cannot be made
    del table["phi1e"]
    save_waves(tmp_path / "sensor.dat", table)
    with pytest.raises(waves.WaveError, match="phi1e"):
        bench.conversion(tmp_path / "sensor.dat", tmp_path / "sensor.txt", 40, VDD)
