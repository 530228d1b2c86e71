import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "netlist"


def run(tmp_path, raw):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "netlist.py"), str(CASE), str(raw), str(out)],
                            capture_output=True, text=True)
    return result, out


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, a, b, value = line.split()
            key = tuple(sorted((a, b)))
            found[key] = found.get(key, 0.0) + float(value)
    return found


def test_body_capacitance_goes_to_the_ends(tmp_path):
    result, out = run(tmp_path, CASE / "raw.spice")
    assert result.returncode == 0, result.stderr
    caps = capacitors(out.read_text())
    end = "element_ladder_0_a_10_0_"
    assert caps[tuple(sorted((end, "vss")))] == pytest.approx(1e-15)
    assert caps[tuple(sorted(("element_ladder_0_top", "vss")))] == pytest.approx(1e-15)
    # the body's coupling to mid lands on the ends, and mid keeps its own 1 fF
    assert caps[tuple(sorted((end, "mid")))] == pytest.approx(0.25e-15)
    assert caps[tuple(sorted(("mid", "vss")))] == pytest.approx(1e-15)
    assert "a_10_50" not in out.read_text()


def test_shorted_dummy_is_dropped(tmp_path):
    result, out = run(tmp_path, CASE / "raw.spice")
    text = out.read_text()
    assert "X2 " not in text
    assert "X3 mid top vss vss" in text


def test_unreadable_capacitance_fails(tmp_path):
    raw = tmp_path / "raw.spice"
    raw.write_text((CASE / "raw.spice").read_text().replace("C2 mid vss 1f", "C2 mid vss 1.0x"))
    result, _ = run(tmp_path, raw)
    assert result.returncode != 0
    assert "unreadable capacitance" in result.stderr
