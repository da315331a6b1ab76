"""Pair bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
import measure  # noqa: E402
import pair  # noqa: E402

VDD = 1.8
CODES = [{"w": 47, "os_e": -3, "os_o": 5, "deskew": 22}, {"w": 40, "os_e": 2, "os_o": -6, "deskew": 25}]
WRITES = [[1, 0, 0, 1, 1, 1, 0, 1], [0, 1, 1, 0, 1, 0, 0, 0]]


def write_case(tmp_path, args, checks="check = byte_pass == 1\n"):
    path = tmp_path / "pair.case"
    path.write_text("# pair\n" + "".join(f"args = {line}\n" for line in args) + checks)
    return path


def source_points(text, name):
    line = [line for line in text.splitlines() if line.startswith(f"v{name} ")]
    assert len(line) == 1, f"v{name} appears {len(line)} times"
    values = [float(value) for value in line[0].split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[0::2], values[1::2]))


def static_level(text, name):
    line = [line for line in text.splitlines() if line.startswith(f"v{name} ")]
    assert len(line) == 1, f"v{name} appears {len(line)} times"
    return float(line[0].split()[-1])


def test_case_gives_skews_and_drops_its_parameter_file(tmp_path):
    print("case: bit 1 at 0.125 UI, bit 0 unstated at 0, +params left to the run's own model")
    path = write_case(tmp_path, ["+params=tests/cases/model/tt.params",
                                 "+bit1_data_skew_ui=0.125 +bit3_data_skew_ui=2 +bit2_noise_mv=5"])
    conditions, skews = pair.case_conditions(path)
    assert skews == [0.0, 0.125]
    assert conditions == ["+bit1_data_skew_ui=0.125", "+bit3_data_skew_ui=2", "+bit2_noise_mv=5"]


def test_case_skew_of_bit_zero_is_not_bit_one(tmp_path):
    print("case: a skew on bit 0 alone stays on bit 0")
    path = write_case(tmp_path, ["+params=a.params +bit0_data_skew_ui=-0.2"])
    assert pair.case_conditions(path)[1] == [-0.2, 0.0]


@pytest.mark.parametrize("args", [["+bit1_data_skew_ui=late"], ["+bit1_data_skew_ui=nan"],
                                  ["+bit1_data_skew_ui="],
                                  ["+bit1_data_skew_ui=0.1 +bit1_data_skew_ui=0.2"]])
def test_case_garbled_skew_fails(tmp_path, args):
    print(f"case: skew {args} fails")
    with pytest.raises(pair.PairError):
        pair.case_conditions(write_case(tmp_path, args))


def test_case_missing_or_without_check_fails(tmp_path):
    print("case: a missing file, or a case with no check, fails")
    with pytest.raises(pair.PairError):
        pair.case_conditions(tmp_path / "none.case")
    with pytest.raises(pair.PairError):
        pair.case_conditions(write_case(tmp_path, ["+bit1_data_skew_ui=0.1"], checks=""))


def test_stated_case_is_read():
    print("the pair's own case states a skew on bit 1 and trains at tt")
    conditions, skews = pair.case_conditions(pair.CASE)
    assert skews[1] != skews[0]
    assert not any(arg.startswith("+params=") for arg in conditions)


def byte(**changes):
    figures = {"byte_done": 1, "byte_cal_fail": 0, "byte_bit0_failed": 0, "byte_bit1_failed": 0}
    for bit, codes in enumerate(CODES):
        figures.update({f"byte_bit{bit}_{name}": value for name, value in codes.items()})
    figures.update(changes)
    return figures


def test_bit_codes_of_each_bit():
    print("codes: bit 1's codes come from bit 1's figures")
    assert pair.bit_codes(byte(), 0) == CODES[0]
    assert pair.bit_codes(byte(), 1) == CODES[1]


@pytest.mark.parametrize("changes", [{"byte_cal_fail": 1}, {"byte_done": 0},
                                     {"byte_bit1_failed": 1}])
def test_bit_codes_of_a_failed_training_fail(changes):
    print(f"codes: {changes} leaves bit 1 without codes")
    with pytest.raises(pair.PairError):
        pair.bit_codes(byte(**changes), 1)


def test_bit_codes_missing_figure_fails():
    print("codes: a byte run that printed no deskew of bit 1 fails")
    figures = byte()
    del figures["byte_bit1_deskew"]
    pair.bit_codes(figures, 0)
    with pytest.raises(pair.PairError):
        pair.bit_codes(figures, 1)
    figures = byte()
    del figures["byte_bit1_failed"]
    with pytest.raises(pair.PairError):
        pair.bit_codes(figures, 1)


def test_stimulus_skews_bit_one_against_the_shared_strobe():
    print("stimulus: bit 1's data starts 0.125 UI after bit 0's, the strobe with bit 0")
    text, sent = pair.stimulus(VDD, 40e-9, CODES, WRITES, [0.0, 0.125])
    strobe = source_points(text, "read_strobe")
    first_edge = [point for point in strobe if point[0] > 0][0][0] + lane.EDGE / 2
    assert first_edge == pytest.approx(lane.READ_LAUNCH * 1e-9 + lane.UI, abs=1e-13)
    for bit, skew in enumerate((0.0, 0.125)):
        points = source_points(text, f"read_data_{bit}")
        change = int(np.flatnonzero(np.diff(sent[bit]["read"]))[0]) + 1
        edge = (lane.READ_LAUNCH + skew) * 1e-9 + change * lane.UI
        assert np.interp(edge - 30e-12, *zip(*points)) == pytest.approx(VDD * sent[bit]["read"][0])
        assert np.interp(edge + 30e-12, *zip(*points)) == pytest.approx(VDD * sent[bit]["read"][change])


def test_stimulus_reads_other_bits_far_apart():
    print("stimulus: bit 1 reads the PRBS7 READ_SHIFT bits on, beyond every compared lag")
    _, sent = pair.stimulus(VDD, 40e-9, CODES, WRITES, [0.0, 0.0])
    count = len(sent[1]["read"])
    assert list(sent[1]["read"]) == list(measure.prbs7(count + pair.READ_SHIFT)[pair.READ_SHIFT:])
    assert pair.READ_SHIFT > lane.MAX_LAG
    for lag in range(lane.MAX_LAG + 1):
        errors = np.count_nonzero(sent[1]["read"][lag:] != sent[0]["read"][:count - lag])
        assert errors > (count - lag) / 4


def test_stimulus_puts_each_bit_codes_and_words_on_its_own_nodes():
    print("stimulus: deskew 22 on bit 0 and 25 on bit 1, os_e -3 in two's complement, words apart")
    text, sent = pair.stimulus(VDD, 40e-9, CODES, WRITES, [0.0, 0.125])
    assert [static_level(text, f"deskew{bit}_0") for bit in range(6)] == [0, VDD, VDD, 0, VDD, 0]
    assert [static_level(text, f"deskew{bit}_1") for bit in range(6)] == [VDD, 0, 0, VDD, VDD, 0]
    assert [static_level(text, f"os_e{bit}_0") for bit in range(6)] == [VDD, 0, VDD, VDD, VDD, VDD]
    for bit in range(2):
        assert list(sent[bit]["write"][:16]) == WRITES[bit] * 2
        for lane_bit in range(4):
            assert source_points(text, f"d{lane_bit}_{bit}")[0][1] == VDD * WRITES[bit][lane_bit]
    assert sum(line.startswith("vck0 ") for line in text.splitlines()) == 1
    assert sum(line.startswith("vidle ") for line in text.splitlines()) == 1


def test_stimulus_needs_every_bit():
    print("stimulus: codes for one bit only fail")
    with pytest.raises(pair.PairError):
        pair.stimulus(VDD, 40e-9, CODES[:1], WRITES, [0.0, 0.0])


def test_bit_view_takes_that_bit_and_the_shared_vectors():
    print("view: bit 1's lane names read bit 1's vectors, the write strobe is shared")
    table = {name: np.full(3, index, dtype=float) for index, name in enumerate(pair.WAVES)}
    for bit in range(2):
        view = pair.bit_view(table, bit)
        assert set(view) == set(lane.WAVES)
        for name in ("v(xdut.xrx.outp)", "v(xdut.cke)", "v(ck4)", "v(q0)", "v(fwd)", "v(dq)"):
            assert view[name][0] == pair.WAVES.index(pair.pair_name(name, bit))
        assert view["v(dqs_w_far)"][0] == pair.WAVES.index("v(dqs_w_far)")
    assert pair.pair_name("v(xdut.cko)", 1) == "v(xdut.cko_1)"
    assert pair.pair_name("v(xdut.xrx.outn)", 0) == "v(xdut.xrx_0.outn)"
    assert pair.bit_view(table, 0)["v(q2)"][0] != pair.bit_view(table, 1)["v(q2)"][0]


def test_bit_view_missing_vector_fails():
    print("view: a pair run without bit 1's fwd fails")
    table = {name: np.zeros(3) for name in pair.WAVES if name != "v(fwd_1)"}
    pair.bit_view(table, 0)
    with pytest.raises(pair.PairError):
        pair.bit_view(table, 1)


def eye_values(sent, lag, high, low):
    """Values that carry sent bits lag samples late, ones at high and zeros at low."""
    rng = np.random.default_rng(3)
    received = np.concatenate((rng.integers(0, 2, lag), sent))
    return np.where(received == 1, high, low).astype(float), received


def test_instant_eye_known_height_and_lag():
    print("eye at the instants: ones 60 to 90 mV, zeros -50 to -80 mV, 7 bits late: 110 mV at lag 7")
    sent = measure.prbs7(120)
    values, _ = eye_values(sent, 7, 0.09, -0.08)
    values[7 + np.flatnonzero(sent == 1)[5]] = 0.06
    values[7 + np.flatnonzero(sent == 0)[9]] = -0.05
    height, lag = pair.instant_eye(values, sent)
    assert lag == 7
    assert height == pytest.approx(0.11)


@pytest.mark.parametrize("where", [0, -1])
def test_instant_eye_takes_the_worst_bit_at_either_end(where):
    print(f"eye at the instants: the lowest one sets the height wherever it lies ({where})")
    sent = measure.prbs7(120)
    values, _ = eye_values(sent, 3, 0.1, -0.1)
    ones = 3 + np.flatnonzero(sent == 1)
    values[ones[where]] = 0.02
    values[ones[-1 - where]] = 0.07
    height, _ = pair.instant_eye(values, sent)
    assert height == pytest.approx(0.12)


def test_instant_eye_inverted_is_closed():
    print("eye at the instants: ones below zeros give a negative height")
    sent = measure.prbs7(120)
    values, _ = eye_values(sent, 4, -0.1, 0.1)
    height, _ = pair.instant_eye(values, sent)
    assert height < 0


@pytest.mark.parametrize("values", [[np.nan] * 100, [], [[0.1, -0.1]] * 60])
def test_instant_eye_garbled_values_fail(values):
    print("eye at the instants: non-finite, empty or 2-D values fail")
    with pytest.raises((pair.PairError, measure.MeasureError)):
        pair.instant_eye(np.array(values), measure.prbs7(100))


def test_instant_eye_too_short_or_garbled_bits_fail():
    print("eye at the instants: too few values to compare, or bits other than 0 and 1, fail")
    sent = measure.prbs7(120)
    values, _ = eye_values(sent, 2, 0.1, -0.1)
    with pytest.raises(measure.MeasureError):
        pair.instant_eye(values[:40], sent)
    with pytest.raises(measure.MeasureError):
        pair.instant_eye(values, sent * 2)


def test_read_launch_moves_by_the_skew():
    print("read launch: 0.125 UI of skew is 0.125 ns later, -0.25 UI is 0.25 ns earlier")
    assert pair.read_launch(0.125) == pytest.approx(lane.READ_LAUNCH + 0.125)
    assert pair.read_launch(-0.25) == pytest.approx(lane.READ_LAUNCH - 0.25)


def test_table_puts_each_bit_in_its_column():
    print("table: bit 1's errors in the bit 1 column")
    figures = {f"bit{bit}_{name}": 0.0 for bit in range(2) for name in pair.FIGURES}
    figures["bit1_read_errors"] = 3
    figures["bit0_deskew"] = 22
    lines = pair.table_text(figures).splitlines()
    assert lines[0].split() == ["figure", "bit", "0", "bit", "1"]
    row = [line.split() for line in lines if line.startswith("read_errors")][0]
    assert row == ["read_errors", "0", "3"]
    row = [line.split() for line in lines if line.startswith("deskew")][0]
    assert row == ["deskew", "22", "0"]


def test_table_missing_figure_fails():
    print("table: a bit without its eye height fails")
    figures = {f"bit{bit}_{name}": 0.0 for bit in range(2) for name in pair.FIGURES}
    del figures["bit1_eye_height_mv"]
    with pytest.raises(KeyError):
        pair.table_text(figures)


def test_missing_case_fails_before_any_run(tmp_path, monkeypatch, capsys):
    print("a missing case file fails the bench before anything runs")
    monkeypatch.setattr(sys, "argv", ["pair.py", "--dir", str(tmp_path / "run"),
                                      "--case", str(tmp_path / "none.case")])
    assert pair.main() == 1
    assert "FAILED" in capsys.readouterr().out
    assert not (tmp_path / "run").exists()
