"""Parallel-device reduction of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import reduce_extracted as reduce  # noqa: E402

FINGERS = ROOT / "tests" / "cases" / "decks" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nodes, model, params = reduce.parse_device(line)
            found[name] = (nodes, model, params)
    return found


def test_fingers_merge_with_summed_count_and_mean_areas():
    reduced = devices(reduce.reduce_netlist(FINGERS.read_text()))
    nodes, model, params = reduced["X0"]
    assert nodes == ["out", "in", "vss", "vss"]
    assert params["m"] == "3" and params["mult"] == "3"

    # X1 has drain and source swapped, so its ad counts at vss, the new source
    assert float(params["ad"]) == pytest.approx((0.3 + 0.2 + 0.1) / 3)
    assert float(params["as"]) == pytest.approx((0.1 + 0.5 + 0.3) / 3)
    assert float(params["pd"]) == pytest.approx((2 + 1.5 + 1) / 3)
    assert float(params["ps"]) == pytest.approx((1 + 3 + 2) / 3)


def test_devices_that_differ_stay_apart():
    reduced = devices(reduce.reduce_netlist(FINGERS.read_text()))
    assert set(reduced) == {"X0", "X3", "X4", "X5"}
    assert "m" not in reduced["X3"][2] and "m" not in reduced["X4"][2]
    assert reduced["X4"][2]["w"] == "2"
    assert reduced["X5"][2]["m"] == "2" and reduced["X5"][0] == ["out", "in", "vss"]


def test_capacitors_and_subcircuit_lines_are_kept():
    text = reduce.reduce_netlist(FINGERS.read_text())
    assert "Cw0 in out 1e-15" in text and "Cw1 out vss 2e-15" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_garbled_device_line_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_netlist(".subckt a x y\nX0 x y nfet w=\n.ends a\n")
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_netlist(".subckt a x y\nX0 w=1\n.ends a\n")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "reduce_extracted.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
