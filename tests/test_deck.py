"""Deck runner tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import deck  # noqa: E402


def test_figures_are_whole_lines():
    print("parse name = value lines, skip measure results with trailing fields")
    text = "\n".join([
        "fe_rin_ohm = 49.33",
        "tp                  =  4.970168e-11 targ=  3.076e-09 trig=  3.026e-09",
        "  gain_db = -3.5e+00  ",
        "note: rin is 49 ohm",
    ])
    figures, failures = deck.parse_figures(text)
    assert figures == {"fe_rin_ohm": 49.33, "gain_db": -3.5}
    assert failures == []


def test_error_lines_fail_unless_expected():
    print("an ngspice error line is a failure, unless the deck expects it")
    text = "Error: measure  tp  :  failed!\nvalue = 2"
    figures, failures = deck.parse_figures(text)
    assert figures == {"value": 2.0}
    assert len(failures) == 1
    _, failures = deck.parse_figures(text, may_fail=("tp",))
    assert failures == []


def test_compose_overrides_params_and_roots_paths():
    print("compose puts models and cells first and overrides declared params")
    text = "bench title\n.param w=47\n.include $ROOT/bench/memory.spice\n.end\n"
    out = deck.compose(text, "h.spice", "n.spice", {"w": 12}, levels=[])
    lines = out.splitlines()
    assert lines[:3] == ["bench title", ".include h.spice", ".include n.spice"]
    assert ".param w=12" in lines and ".param w=47" not in lines
    assert f".include {deck.ROOT}/bench/memory.spice" in lines


def test_compose_refuses_unknown_param_and_missing_title():
    print("an override without its .param, or a deck without a title, fails")
    with pytest.raises(deck.DeckError):
        deck.compose("title\n.end\n", "h", "n", {"w": 1}, levels=[])
    with pytest.raises(deck.DeckError):
        deck.compose("\n.end\n", "h", "n", levels=[])
    with pytest.raises(deck.DeckError):
        deck.compose("title\n.end\n", "h", "n", levels=["no_such_level"])


def test_missing_deck_fails(tmp_path):
    print("a missing deck fails before ngspice runs")
    with pytest.raises(deck.DeckError):
        deck.run(tmp_path / "absent.sp", tmp_path, "h", "n")


def test_corner_headers_differ():
    print("each corner names its own process, rescap file, temperature and supply")
    typical = deck.corner_header("tt")
    slow = deck.corner_header("ss")
    assert "parameters_fet_tt.spice" in typical and ".temp 27" in typical
    assert "res_high__cap_high.spice" in slow and ".param vdd=1.71" in slow
    with pytest.raises(deck.DeckError):
        deck.corner_header("nokit")


def test_recovered_gmin_warning_is_not_a_failure():
    print("dynamic gmin stepping that ngspice recovers from is not a failure, a failed op is")
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\n")
    _, failures = deck.parse_figures(text + "Note: True gmin stepping completed\nx = 1")
    assert failures == []
    _, failures = deck.parse_figures(text + "Warning: True gmin stepping failed\nx = 1")
    assert len(failures) == 2
    _, failures = deck.parse_figures(text + "Note: True gmin stepping completed\n"
                                     "Error: Transient op failed, timestep too small")
    assert len(failures) == 1


def test_transient_op_after_failed_stepping():
    print("an operating point found by the transient op after every stepping failed is not a failure")
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n")
    _, failures = deck.parse_figures(text + "Note: Transient op finished successfully\nx = 1")
    assert failures == []
    _, failures = deck.parse_figures(text + "Error: Transient op failed, timestep too small\nx = 1")
    assert len(failures) == 4


STEPPING = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xshaper2.gaten

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
"""


def test_singular_matrix_in_abandoned_gmin_stepping():
    print("a singular matrix inside dynamic gmin stepping is dropped once true gmin stepping completes")
    figures, failures = deck.parse_figures(STEPPING + "Note: True gmin stepping completed\nx = 1")
    assert failures == [] and figures == {"x": 1.0}


@pytest.mark.parametrize("tail", ["x = 1", "Error: True gmin stepping failed\nx = 1",
                                  "Note: True gmin stepping completed\n"
                                  "Warning: singular matrix:  check node xdut.n1\nx = 1"])
def test_singular_matrix_not_recovered(tail):
    print(f"a singular matrix stays a failure when followed by {tail.splitlines()[0]!r}")
    _, failures = deck.parse_figures(STEPPING + tail)
    assert any("singular matrix" in failure for failure in failures)


def test_crossed_corner_headers():
    print("crossings: ss devices cold, ff devices hot at 1.71 V, and res and cap against the devices")
    cold = deck.corner_header("ss_cold")
    assert "parameters_fet_ss.spice" in cold and ".temp -40" in cold and ".param vdd=1.71" in cold
    assert "res_high__cap_high.spice" in cold
    hot = deck.corner_header("ff_hot_low_vdd")
    assert "parameters_fet_ff.spice" in hot and ".temp 110" in hot and ".param vdd=1.71" in hot
    assert "res_low__cap_low.spice" in deck.corner_header("ss_rc_low")
    assert "parameters_fet_ss.spice" in deck.corner_header("ss_rc_low")
    assert "res_high__cap_high.spice" in deck.corner_header("ff_rc_high")
    assert "res_typical__cap_typical.spice" in deck.corner_header("tt_hot")
    assert ".temp 110" in deck.corner_header("tt_hot") and ".temp -40" in deck.corner_header("tt_cold")
    assert set(deck.CROSSED) <= set(deck.CORNERS)


def test_drawn_cells_come_from_their_reduced_extraction(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "build" / "netlist").mkdir(parents=True)
    (root / "build" / "extracted" / "reduced").mkdir(parents=True)
    for cell in ("tia", "fvf"):
        (root / "build" / "netlist" / f"{cell}.spice").write_text(f"* {cell} schematic\n")
    (root / "build" / "extracted" / "reduced" / "tia.spice").write_text("* tia extracted\n")
    monkeypatch.setattr(deck, "ROOT", root)

    text = Path(deck.built_netlist(tmp_path, drawn=("tia",))).read_text()
    assert "* tia extracted" in text and "* tia schematic" not in text
    assert "* fvf schematic" in text

    text = Path(deck.built_netlist(tmp_path)).read_text()
    assert "* tia schematic" in text and "* tia extracted" not in text

    with pytest.raises(deck.DeckError):
        deck.built_netlist(tmp_path, drawn=("tia", "fvf"))
