"""Block decks on stand-in cells with known answers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import deck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "decks"


def run_on(deck_name, cell_file, tmp_path):
    """Run a block deck with a stand-in cell and no kit models."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    return deck.run(ROOT / "bench" / "blocks" / deck_name, tmp_path, header,
                    CASES / cell_file, levels=[])


def test_s2d_gain_reads_the_stated_gain(tmp_path):
    figures = run_on("s2d_gain.sp", "s2d_linear.spice", tmp_path)
    assert figures["s2d_vtrip_mv"] == pytest.approx(850, abs=1)
    assert figures["s2d_gain"] == pytest.approx(1.6, rel=0.01)


def test_s2d_gain_swapped_outputs_read_negative(tmp_path):
    figures = run_on("s2d_gain.sp", "s2d_swapped.spice", tmp_path)
    assert figures["s2d_gain"] == pytest.approx(-1.6, rel=0.01)


def test_s2d_gain_without_a_trip_point_fails(tmp_path):
    with pytest.raises(deck.DeckError):
        run_on("s2d_gain.sp", "s2d_no_trip.spice", tmp_path)


def test_tia_stage_reads_input_resistance_and_transimpedance(tmp_path):
    figures = run_on("tia_stage.sp", "tia_linear.spice", tmp_path)
    assert figures["tia_rin_ohm"] == pytest.approx(50, rel=0.01)
    assert figures["tia_zt_ohm"] == pytest.approx(150, rel=0.01)


def test_tia_copy_reads_its_pin_transimpedance(tmp_path):
    figures = run_on("tia_copy.sp", "tia_linear.spice", tmp_path)
    assert figures["copy_rin_ohm"] == pytest.approx(250, rel=0.01)
    assert figures["copy_zt_ohm"] == pytest.approx(400, rel=0.01)


@pytest.mark.parametrize("deck_name", ["tia_stage.sp", "tia_copy.sp"])
def test_stage_decks_without_their_cell_fail(deck_name, tmp_path):
    with pytest.raises(deck.DeckError):
        run_on(deck_name, "tia_missing.spice", tmp_path)
