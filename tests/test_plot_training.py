"""Training trace reader tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import plot_training  # noqa: E402


def test_trace_columns_and_steps(tmp_path):
    print("trace: 6 word clocks over bias, idle offset and centring give three spans in order")
    path = tmp_path / "trace.txt"
    path.write_text("# word_clock step w os_e os_o deskew\n1 1 0 0 0 0\n2 1 0 0 0 0\n3 2 0 0 0 0\n"
                    "4 3 47 16 -16 0\n5 3 47 8 -8 1\n6 3 47 4 -12 2\n")
    trace = plot_training.read_trace(path)
    assert list(trace["os_o"]) == [0, 0, 0, -16, -8, -12]
    assert list(trace["deskew"]) == [0, 0, 0, 0, 1, 2]
    assert plot_training.step_spans(trace) == [(1, 2, 1), (3, 3, 2), (4, 6, 3)]


@pytest.mark.parametrize("text", ["", "1 1 0 0 0\n2 1 0 0 0\n", "1 1 0 0 0 x\n2 1 0 0 0 0\n",
                                  "2 1 0 0 0 0\n1 1 0 0 0 0\n"])
def test_garbled_trace_fails(tmp_path, text):
    print(f"garbled trace {text[:20]!r} raises")
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(path)
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(tmp_path / "missing.txt")
