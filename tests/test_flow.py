"""Logic flow report tests"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


CASE_FILES = {"slack": "slack_slow_setup.rpt", "route": "route_clean.log",
              "metrics": "metrics.json", "final": "finish.rpt"}


def work_tree(tmp_path, **names):
    """A finished run's folder with the named case files in place (None leaves one out)."""
    paths = figures.report_paths(tmp_path)
    for key, name in {**CASE_FILES, **names}.items():
        if name is not None:
            paths[key].parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, paths[key])
    return tmp_path


def run_figures(work):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(work)],
                          capture_output=True, text=True, check=False)


def test_slacks_are_read_per_corner():
    print("four known slacks are read at their own corner and check")
    slacks = figures.corner_slacks(case("slack_slow_setup.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(0.8123)
    assert slacks[("slow", "hold")] == pytest.approx(0.21)
    assert slacks[("fast", "setup")] == pytest.approx(2.5)
    assert slacks[("fast", "hold")] == pytest.approx(0.045)


@pytest.mark.parametrize("name, setup, hold", [
    ("slack_slow_setup.rpt", 0.8123, 0.045),
    ("slack_fast_setup.rpt", -0.25, 0.02),
])
def test_worst_slack_is_taken_over_both_corners(name, setup, hold):
    print(f"{name}: the worst setup and hold slacks come from either corner")
    slacks = figures.corner_slacks(case(name))
    assert figures.worst_slack(slacks, "setup") == pytest.approx(setup)
    assert figures.worst_slack(slacks, "hold") == pytest.approx(hold)


@pytest.mark.parametrize("name, words", [
    ("slack_missing.rpt", "no hold slack for the fast corner"),
    ("slack_garbled.rpt", "line 3"),
])
def test_bad_slack_report_fails(name, words):
    print(f"{name} is refused")
    with pytest.raises(figures.ReportError, match=words):
        figures.corner_slacks(case(name))


def test_repeated_slack_fails():
    print("a corner's slack given twice is refused")
    with pytest.raises(figures.ReportError, match="twice"):
        figures.corner_slacks(case("slack_slow_setup.rpt") + "slow setup 0.9\n")


@pytest.mark.parametrize("name, count", [
    ("route_clean.log", 0),
    ("route_dirty.log", 3),
])
def test_violations_of_the_last_iteration(name, count):
    print(f"{name}: the last iteration's count is {count}")
    assert figures.route_violations(case(name)) == count


@pytest.mark.parametrize("text, words", [
    ("[INFO DRT-0195] Start 0th optimization iteration.\n", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = 12.\n"
     "[INFO DRT-0199]   Number of violations = many.\n", "unreadable"),
])
def test_bad_routing_log_fails(text, words):
    print(f"a routing log with {words} is refused")
    with pytest.raises(figures.ReportError, match=words):
        figures.route_violations(text)


def test_final_metrics():
    print("logic cells, flip-flops, core area and worst slacks from the metrics")
    result = figures.final_metrics(case("metrics.json"))
    assert result["cells"] == 7100
    assert result["flip_flops"] == 1061
    assert result["core_area_um2"] == pytest.approx(160000.5)
    assert result["setup_ws_ns"] == pytest.approx(0.812345)
    assert result["hold_ws_ns"] == pytest.approx(0.0450021)


@pytest.mark.parametrize("drop, words", [
    ("finish__timing__hold__ws", "no finish__timing__hold__ws"),
    ("finish__design__core__area", "no finish__design__core__area"),
    ("finish__design__instance__count__class:sequential_cell", "no sequential"),
])
def test_missing_metric_fails(drop, words):
    print(f"metrics without {drop} are refused")
    metrics = json.loads(case("metrics.json"))
    del metrics[drop]
    with pytest.raises(figures.ReportError, match=words):
        figures.final_metrics(json.dumps(metrics))


def test_garbled_metrics_fail():
    print("metrics that are not JSON, or hold text for a number, are refused")
    with pytest.raises(figures.ReportError, match="not JSON"):
        figures.final_metrics(case("metrics.json")[:-20])
    metrics = json.loads(case("metrics.json"))
    metrics["finish__design__core__area"] = "N/A"
    with pytest.raises(figures.ReportError, match="not a number"):
        figures.final_metrics(json.dumps(metrics))


def test_power_per_corner():
    print("the total power of each corner, 4.5 mW slow and 9.25 mW fast")
    power = figures.corner_power(case("finish.rpt"))
    assert power["slow"] == pytest.approx(4.5e-3)
    assert power["fast"] == pytest.approx(9.25e-3)


@pytest.mark.parametrize("old, new, words", [
    ("Corner: fast", "Corner: typical", "no power at the fast corner"),
    ("6.43e-03   2.82e-03   2.00e-06   9.25e-03", "6.43e-03   2.82e-03   9.25e-03",
     "unreadable power total at the fast"),
    ("4.50e-03 100.0%", "4.5O-03 100.0%", "unreadable power total at the slow"),
])
def test_bad_power_report_fails(old, new, words):
    print(f"a power report with {words} is refused")
    with pytest.raises(figures.ReportError, match=words):
        figures.corner_power(case("finish.rpt").replace(old, new))


def test_corner_report_must_agree_with_the_flow():
    print("a corner report whose worst slack is not the flow's is refused, either check")
    slacks = figures.corner_slacks(case("slack_slow_setup.rpt"))
    metrics = figures.final_metrics(case("metrics.json"))
    figures.check_agreement(slacks, metrics)
    for check, wrong in (("setup", 0.4062), ("hold", 0.09)):
        changed = dict(metrics, **{f"{check}_ws_ns": wrong})
        with pytest.raises(figures.ReportError, match=f"worst {check} slack"):
            figures.check_agreement(slacks, changed)


def test_whole_run_prints_figures(tmp_path):
    print("a finished run prints the worst slacks, the violations and the summary")
    work = work_tree(tmp_path, slack="slack_fast_setup.rpt", route="route_dirty.log")
    metrics_path = figures.report_paths(work)["metrics"]
    metrics = json.loads(metrics_path.read_text())
    metrics.update({"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": 0.02})
    metrics_path.write_text(json.dumps(metrics))
    result = run_figures(work)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for line in ("setup_slack_ns = -0.25", "hold_slack_ns = 0.02", "violations = 3",
                 "setup_slack_fast_ns = -0.25", "hold_slack_slow_ns = 0.02",
                 "cells = 7100", "flip_flops = 1061", "core_area_um2 = 160000.5",
                 "power_fast_mw = 9.25"):
        assert line in lines


@pytest.mark.parametrize("missing", ["slack", "route", "metrics", "final"])
def test_missing_report_prints_nothing(tmp_path, missing):
    print(f"without the {missing} report the run fails and prints no figure")
    result = run_figures(work_tree(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert result.stdout == ""


def test_disagreeing_run_prints_nothing(tmp_path):
    print("a run whose corner report disagrees with the flow's metrics prints no figure")
    result = run_figures(work_tree(tmp_path, slack="slack_fast_setup.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""
