"""Logic bench case runner tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import logic_bench  # noqa: E402


def write(tmp_path, text, name="sample.case"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_case_reads_args_sweep_and_checks(tmp_path):
    print("a case file gives its args, a sweep of 4 values and two checks")
    path = write(tmp_path, "# strobe sweep\nargs = +params=a.params +words=900\n"
                           "sweep = strobe_phase_ui 0:1:4\ncheck = done == 1\n"
                           "check = abs(w - w_best) <= 1\n")
    case = logic_bench.read_case(path)
    assert case["about"] == "strobe sweep"
    assert case["args"] == ["+params=a.params", "+words=900"]
    runs = logic_bench.runs_of(case)
    assert [label for label, _ in runs][1] == "sample[strobe_phase_ui=0.25]"
    assert runs[3][1][-1] == "+strobe_phase_ui=0.75"
    assert len(case["checks"]) == 2


def test_listed_sweep_keeps_its_order(tmp_path):
    print("a listed sweep runs its values in the order given")
    case = logic_bench.read_case(write(tmp_path, "sweep = word_offset 3 0 15\ncheck = done == 1\n"))
    assert [args[-1] for _, args in logic_bench.runs_of(case)] == [
        "+word_offset=3", "+word_offset=0", "+word_offset=15"]


@pytest.mark.parametrize("text", [
    "args = +a=1\n",                                   # no check
    "check = done ==\n",                               # does not parse
    "check = __import__('os')\n",                      # a call other than abs
    "check = done.real == 1\n",                        # attribute access
    "speed = 3\ncheck = done == 1\n",                  # unknown key
    "sweep = word_offset\ncheck = done == 1\n",        # sweep without values
    "sweep = x 0:1:0\ncheck = done == 1\n",            # empty sweep
    "sweep = x a b\ncheck = done == 1\n",              # values that are not numbers
])
def test_garbled_case_fails(tmp_path, text):
    print(f"garbled case {text!r} raises")
    with pytest.raises((logic_bench.BenchError, ValueError)):
        logic_bench.read_case(write(tmp_path, text))


def test_check_holds_and_misses_on_values():
    print("abs(w - w_best) <= 1 holds at 47 against 48 and misses at 45, in both orders")
    assert logic_bench.evaluate("abs(w - w_best) <= 1", {"w": 47, "w_best": 48})[0]
    assert logic_bench.evaluate("abs(w - w_best) <= 1", {"w": 48, "w_best": 47})[0]
    assert not logic_bench.evaluate("abs(w - w_best) <= 1", {"w": 45, "w_best": 47})[0]
    assert not logic_bench.evaluate("abs(w - w_best) <= 1", {"w": 47, "w_best": 45})[0]


def test_check_on_a_figure_not_printed_fails():
    print("a check whose figure was not printed fails and names it")
    held, shown = logic_bench.evaluate("cal_fail == 1", {"done": 1})
    assert not held
    assert "cal_fail" in shown


def test_figures_and_fatal_lines():
    print("name = value lines are read, and a fatal line raises")
    figures = logic_bench.parse_figures("logic: training\nw = 47\n cal_word_clocks = 731 \n")
    assert figures == {"w": 47.0, "cal_word_clocks": 731.0}
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figures("w = 47\n%Fatal: halsum_model.sv:10: parameter z_t missing\n")
