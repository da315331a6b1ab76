"""Byte figures of the model bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import lane  # noqa: E402
import logic_bench  # noqa: E402


def printed(bits=2, **changes):
    figures = {"cal_word_clocks": 671, "training_word_clocks": 1406, "done": 1, "cal_fail": 0,
               "fail_step": 0, "failed_bits": 0, "word_range": 0, "read_errors": 0,
               "read_bits_checked": 3200, "first_word_spread": 0, "byte_pass": 1}
    for bit in range(bits):
        figures.update({f"bit{bit}_{name}": value for name, value in {
            "deskew": 22 + bit, "w": 46, "w_best": 45, "os_e": 4, "os_o": -3, "lag": 72,
            "rotation": 1, "word_delay": bit, "read_errors": 0, "read_bits_checked": 1600,
            "failed": 0, "first_word_clock": 8}.items()})
    figures.update(changes)
    return figures


def test_byte_figures_are_named_byte():
    print("every byte figure gets the byte_ prefix once, and keeps its value")
    figures = lane.byte_figures(printed(bit1_deskew=40, cal_fail=1), bits=2)
    assert figures["byte_bit1_deskew"] == 40
    assert figures["byte_bit0_deskew"] == 22
    assert figures["byte_cal_fail"] == 1
    assert figures["byte_pass"] == 1
    assert "byte_byte_pass" not in figures
    assert figures["byte_bit1_word_delay"] == 1 and figures["byte_bit0_word_delay"] == 0


def test_failed_byte_is_reported_not_raised():
    print("a byte that ends in cal_fail still gives its figures")
    figures = lane.byte_figures(printed(cal_fail=1, byte_pass=0, failed_bits=8), bits=2)
    assert figures["byte_failed_bits"] == 8 and figures["byte_pass"] == 0


@pytest.mark.parametrize("missing", ["byte_pass", "first_word_spread", "bit1_lag", "bit0_failed"])
def test_missing_byte_figure_fails(missing):
    print(f"a byte run that prints no {missing} fails")
    figures = printed()
    del figures[missing]
    with pytest.raises(lane.LaneError):
        lane.byte_figures(figures, bits=2)


def test_byte_run_without_its_binary_fails(tmp_path, monkeypatch):
    print("the model bench's byte run fails when the byte bench top is not built")
    monkeypatch.setattr(lane, "BYTE_BINARY", tmp_path / "halsum_byte_tb")
    with pytest.raises(lane.LaneError):
        lane.train_byte(tmp_path)


def test_byte_bench_without_its_binary_fails(tmp_path, monkeypatch, capsys):
    print("the logic bench's byte cases fail when the byte bench top is not built")
    case = tmp_path / "one.case"
    case.write_text("args = +params=a.params\ncheck = byte_pass == 1\n")
    monkeypatch.setattr(logic_bench, "BYTE_BINARY", tmp_path / "halsum_byte_tb")
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--byte", str(case)])
    assert logic_bench.main() == 1
    assert "make byte" in capsys.readouterr().out
