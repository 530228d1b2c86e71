import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a top cell with one ladder instance, whose only rppd has its body node a_10_50#
TOP_EXT = """tech ihp-sg13g2
style ngspice()
use element_ladder element_ladder_0 1 0 0 0 1 0
"""
LADDER_EXT = """tech ihp-sg13g2
style ngspice()
device rsubckt rppd 0 0 1 1 w=200 l=910 "vss" "a_10_50#" 0 0 "a_10_0#" 200 17200,572 "top" 200 17200,572
"""
RAW = """* two resistors, a shorted dummy and a switch
.subckt element vss top mid
X0 element_ladder_0/a_10_0# element_ladder_0/top vss rppd l=4.55u w=1u
X1 mid element_ladder_0/a_10_0# vss rppd l=4.55u w=1u
X2 vss vss vss vss sg13_lv_nmos w=1u l=1u
X3 mid top vss vss sg13_lv_nmos w=1u l=1u
C0 element_ladder_0/a_10_50# vss 2f
C1 element_ladder_0/a_10_50# mid 0.5f
C2 mid vss 1f
.ends
"""


def run(tmp_path, raw=RAW):
    (tmp_path / "element.ext").write_text(TOP_EXT)
    (tmp_path / "element_ladder.ext").write_text(LADDER_EXT)
    (tmp_path / "raw.spice").write_text(raw)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "netlist.py"), str(tmp_path),
                             str(tmp_path / "raw.spice"), str(out)], capture_output=True, text=True)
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
    result, out = run(tmp_path)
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
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "X2 " not in text
    assert "X3 mid top vss vss" in text


def test_unreadable_capacitance_fails(tmp_path):
    result, _ = run(tmp_path, RAW.replace("C2 mid vss 1f", "C2 mid vss 1.0x"))
    assert result.returncode != 0
    assert "unreadable capacitance" in result.stderr


def test_capacitor_order_does_not_follow_the_extraction(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    reordered = RAW.replace("C0 element_ladder_0/a_10_50# vss 2f\nC1 element_ladder_0/a_10_50# mid 0.5f\nC2 mid vss 1f",
                            "C7 vss mid 1f\nC3 element_ladder_0/a_10_50# mid 0.5f\nC9 vss element_ladder_0/a_10_50# 2f")
    assert reordered != RAW
    again = tmp_path / "again"
    again.mkdir()
    result, out_again = run(again, reordered)
    assert result.returncode == 0, result.stderr
    assert out_again.read_text() == out.read_text()
