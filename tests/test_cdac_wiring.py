"""Tests of the DAC's wiring-budget script (benches/cdac_wiring.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cdac_wiring"
sys.path.insert(0, str(ROOT / "benches"))

import cdac_wiring  # noqa: E402


def budget(case):
    return cdac_wiring.budget((CASES / case).read_text())


def figures(case):
    lines = cdac_wiring.report(*budget(case))
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_answer():
    result, unit = budget("known.spice")
    assert unit == pytest.approx(6.32e-15)
    assert result["p"]["delta"][7] == pytest.approx(12.8e-15 + 0.2e-15)
    assert [result["p"]["carry"][n] * 1e15 for n in range(6, 10)] == pytest.approx([0.1, 0.3, -0.1, -0.1])
    assert [result["n"]["carry"][n] * 1e15 for n in range(6, 10)] == pytest.approx([0.1, 0.1, 0.1, -0.4])
    assert figures("known.spice")["carry_worst_ff"] == pytest.approx(0.4)


def test_equal_coupling_on_every_line_fails_the_budget():
    # review G2: 0.6 fF on each of bits 0-8 puts the MSB step 0.85 LSB off
    found = figures("equal.spice")
    assert found["carry_p9_ff"] == pytest.approx(-5.4)
    assert found["carry_p6_ff"] == pytest.approx(-3.0)
    assert found["carry_worst_lsb"] == pytest.approx(0.854, abs=0.001)
    assert found["carry_worst_ff"] > 0.6


def test_other_sides_lines_do_not_count_as_own():
    found = figures("swapped.spice")
    assert found["carry_worst_ff"] == pytest.approx(0.1)
    assert found["cross_max_ff"] == pytest.approx(0.6)
    assert found["delta_p3_ff"] == pytest.approx(0.8)


@pytest.mark.parametrize("case", ["garbled.spice", "missing_net.spice", "other_cell.spice"])
def test_bad_netlists_fail(case):
    with pytest.raises(cdac_wiring.WiringError):
        budget(case)


def test_missing_file_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/cdac_wiring.py"), str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "can't read" in done.stderr
    done = subprocess.run([sys.executable, str(ROOT / "benches/cdac_wiring.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "no netlist" in done.stderr
