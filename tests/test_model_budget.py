"""Model budget tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402
import params  # noqa: E402
from test_model_params import figures, write_run  # noqa: E402


def run_budget(tmp_path, **changes):
    read, _ = params.read_figures(write_run(tmp_path / "run", figures(**changes)))
    return budget.budget(read)


def test_energy_adds_the_blocks(tmp_path):
    print("6.8 + 9.5 + 2 x 0.08 + 0.07 + 10.5 + 0.35 mW at 2 Gb/s")
    result = run_budget(tmp_path)
    total = 6.8 + 9.5 + 0.16 + 0.07 + 10.5 + 0.35
    assert result["blocks_power_mw"] == pytest.approx(total)
    assert result["blocks_energy_pj_per_bit"] == pytest.approx(total / 2)


def test_echo_and_best_code(tmp_path):
    print("the echo a UI after its edge over the replica per code gives the best code")
    result = run_budget(tmp_path)
    line = 1 + 0.03 * 32 / 768
    gain = 50 / 100 * 150 * 1.5 * 0.9
    assert result["echo_at_slicer_mv"] == pytest.approx(1.85e-3 * gain * line * 1e3)
    assert result["best_code"] == pytest.approx(47 * 1.85e-3 / 4 / 500e-6 * line)
    assert result["run_offset_mv"] == pytest.approx((-60e-6 * gain - 12e-6 * 4 * gain) * 1e3)


def test_missing_or_negative_power_fails(tmp_path):
    print("a block power that is missing or negative fails")
    with pytest.raises(params.ParamsError):
        run_budget(tmp_path / "a", frontend__frontend_power_mw=None)
    with pytest.raises(budget.BudgetError):
        run_budget(tmp_path / "b", strobe__strobe_power_mw=-10.5)
