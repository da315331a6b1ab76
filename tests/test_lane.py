"""Lane bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402

VDD = 1.8
UI = lane.UI
CODES = {"w": 47, "os_e": -3, "os_o": 5, "deskew": 38}
WRITE = [1, 0, 0, 1, 1, 1, 0, 1]


def level_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def square(time, period, rise_at):
    """Ideal clock sampled on time, high for the first half period after rise_at."""
    return np.where(((time - rise_at) % period) < period / 2, VDD, 0.0)


def test_nrz_places_each_bit_in_its_interval():
    print("NRZ points: bit k holds from start + k UI to start + (k + 1) UI")
    bits = [0, 1, 1, 0, 1]
    points = lane.nrz(bits, 2e-9, VDD)
    for index, bit in enumerate(bits):
        middle = 2e-9 + (index + 0.5) * UI
        assert level_at(points, middle) == pytest.approx(VDD * bit)
    assert level_at(points, 3e-9 - 30e-12) == pytest.approx(0.0)
    assert level_at(points, 3e-9 + 30e-12) == pytest.approx(VDD)


def test_clock_starts_at_its_level_and_rises_on_time():
    print("clock points: level at t = 0 follows the phase, rising edge where asked")
    late = lane.clock(4e-9, 2.5e-9, 12e-9, VDD)
    assert late[0][1] == pytest.approx(VDD)
    assert level_at(late, 2.5e-9 - 30e-12) == pytest.approx(0.0)
    assert level_at(late, 2.5e-9 + 30e-12) == pytest.approx(VDD)
    assert level_at(late, 4.5e-9 + 30e-12) == pytest.approx(0.0)
    early = lane.clock(4e-9, 0.5e-9, 12e-9, VDD)
    assert early[0][1] == pytest.approx(0.0)


def test_read_bits_take_q0_first():
    print("demux words sampled mid-period of ck4, q0 the earliest bit")
    time = np.arange(0, 60e-9, 5e-12)
    ck4 = square(time, 4e-9, 0.3e-9)
    words = np.array([[1, 0, 0, 0], [0, 1, 1, 0], [1, 1, 0, 1]] * 6)
    table = {"time": time, "v(ck4)": ck4}
    word_index = np.clip(np.floor((time - 0.3e-9 - 0.1e-9) / 4e-9).astype(int), 0, len(words) - 1)
    for bit in range(4):
        table[f"v(q{bit})"] = VDD * words[word_index, bit]
    bits, first = lane.read_bits(table, VDD)
    assert first > lane.SETTLE
    start = int(round((first - 0.3e-9 - 2e-9) / 4e-9))
    expected = words[start:start + len(bits) // 4].reshape(-1)
    assert np.array_equal(bits, expected)


def test_read_bits_fail_without_clock():
    print("a dead ck4 is a failure, not an empty stream")
    time = np.arange(0, 60e-9, 5e-12)
    table = {"time": time, "v(ck4)": np.zeros_like(time)}
    for bit in range(4):
        table[f"v(q{bit})"] = np.zeros_like(time)
    with pytest.raises(lane.LaneError):
        lane.read_bits(table, VDD)


def test_write_samples_on_both_strobe_edges():
    print("write samples taken on both edges of DQS_W against the wave's own mean")
    time = np.arange(0, 60e-9, 5e-12)
    vtt = np.full_like(time, VDD / 2)
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1] * 8)
    index = np.clip(np.floor(time / UI).astype(int), 0, len(bits) - 1)
    forward = VDD / 2 - 0.06 + 0.05 * (2 * bits[index] - 1)
    strobe = VDD / 2 + 0.1 * np.sign(np.sin(np.pi * (time - 0.5e-9) / UI))
    table = {"time": time, "v(vtt)": vtt, "v(fwd)": forward, "v(dqs_w_far)": strobe}
    values, instants = lane.write_samples(table)
    assert np.diff(instants) == pytest.approx(np.full(len(instants) - 1, UI), abs=0.01 * UI)
    start = int(round((instants[0] - 0.5e-9) / UI))
    sent = bits[start:start + len(values)]
    assert np.array_equal((values > 0).astype(int), sent)
    assert values[sent == 1] - values[sent == 0].mean() == pytest.approx(np.full(np.count_nonzero(sent), 0.1))


def write_table(delay_ns, late_ui):
    """Memory tap of a 100 mV write stream and DQS_W late_ui after each bit middle.

    Edges take 0.1 UI and start 0.05 UI early and late on alternate bits, so the
    eye is open from 0.05 to 0.95 UI of each bit and its height falls by 2 mV
    for every 0.001 UI beyond.
    """
    time = np.arange(0, 140e-9, 5e-12)
    bits = lane.stimulus(VDD, 140e-9, CODES, lane.measure.prbs7(127, 0x35))[1]["write"]
    start = (lane.CK0_RISE + lane.SERIALISER_DELAY + delay_ns) * 1e-9
    points = [(0.0, 0.1 * bits[0])]
    for index in np.flatnonzero(np.diff(bits)) + 1:
        edge = start + (index + (0.05 if index % 2 else -0.05)) * UI
        points += [(edge - 0.05 * UI, 0.1 * bits[index - 1]), (edge + 0.05 * UI, 0.1 * bits[index])]
    forward = VDD / 2 - 0.05 + np.interp(time, *zip(*points))
    phase = time - start - (0.5 + late_ui) * UI
    strobe = VDD / 2 + 0.1 * np.sin(np.pi * phase / UI)
    table = {"time": time, "v(vtt)": np.full_like(time, VDD / 2), "v(fwd)": forward,
             "v(dqs_w_far)": strobe}
    return table, {"write": bits}


@pytest.mark.parametrize("late_ui", [0.0, 0.2, -0.35])
def test_write_figures_against_the_eye_middle(late_ui):
    print(f"write eye: 100 mV stream, 0.9 UI open, DQS_W {late_ui:+} UI from the bit middle")
    table, bits = write_table(6.4, late_ui)
    figures = lane.write_figures(table, bits)
    print("  " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    assert figures["write_errors"] == 0
    assert figures["write_bits"] >= 64
    assert figures["write_sample_offset_ui"] == pytest.approx(late_ui, abs=0.002)
    assert figures["write_eye_width_ui"] == pytest.approx(0.9, abs=0.002)
    assert figures["write_eye_height_mv"] == pytest.approx(100, abs=1)


def test_write_figures_gap_in_the_edge():
    print("write eye: DQS_W 0.425 UI late samples where the early edges are a quarter done")
    table, bits = write_table(6.4, 0.425)
    figures = lane.write_figures(table, bits)
    assert figures["write_errors"] == 0
    assert figures["write_eye_height_mv"] == pytest.approx(50, abs=2)


def test_sent_from_starts_at_the_first_bit_launched_after():
    print("sent window starts with the bit launched at or after the first sample")
    bits = np.arange(40)
    assert lane.sent_from(bits, 12.0e-9, 2.0)[0] == 10
    assert lane.sent_from(bits, 12.3e-9, 2.0)[0] == 11


def test_stimulus_sets_codes_in_twos_complement():
    print("codes: w 47 = 101111, os_e -3 = 111101, os_o 5 = 000101, deskew 38 = 100110, bit 0 first")
    text, _ = lane.stimulus(VDD, 20e-9, CODES, WRITE)
    levels = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines()
              if line.startswith(("vw", "vos_", "vdeskew"))}
    assert [levels[f"vdeskew{bit}"] for bit in range(6)] == [0.0, VDD, VDD, 0.0, 0.0, VDD]
    assert [levels[f"vw{bit}"] for bit in range(6)] == [VDD, VDD, VDD, VDD, 0.0, VDD]
    assert [levels[f"vos_e{bit}"] for bit in range(6)] == [VDD, 0.0, VDD, VDD, VDD, VDD]
    assert [levels[f"vos_o{bit}"] for bit in range(6)] == [VDD, 0.0, VDD, 0.0, 0.0, 0.0]


def test_stimulus_sends_the_logic_write_bits():
    print("write bits: the logic's stream repeats to fill the run, d0 to d3 start with bits 0 to 3")
    text, bits = lane.stimulus(VDD, 40e-9, CODES, WRITE)
    assert list(bits["write"][:16]) == WRITE + WRITE
    for lane_bit in range(4):
        line = [line for line in text.splitlines() if line.startswith(f"vd{lane_bit} ")][0]
        first = line.split("pwl(")[1].rstrip(")").split()[1]
        assert first == f"{VDD * WRITE[lane_bit]:.4f}"


def test_eye_error_in_both_orders():
    print("model eye error: |model - transistor| / transistor, in percent")
    assert lane.eye_error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert lane.eye_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert lane.eye_error_pct(100.0, 200.0) == pytest.approx(50.0)
    with pytest.raises(lane.LaneError):
        lane.eye_error_pct(100.0, 0.0)


@pytest.mark.parametrize("text", ["", "0101" * 10, "01x1" * 100])
def test_write_bits_garbled_or_short_fail(tmp_path, text):
    print(f"write bits file {text[:12]!r}... fails")
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(lane.LaneError):
        lane.read_write_bits(path)
    with pytest.raises(lane.LaneError):
        lane.read_write_bits(tmp_path / "missing.txt")


def test_write_bits_read_in_order(tmp_path):
    print("write bits file: 300 bits in order, line breaks ignored")
    bits = (np.arange(300) * 7 % 3 == 0).astype(int)
    path = tmp_path / "bits.txt"
    path.write_text("".join(map(str, bits[:100])) + "\n" + "".join(map(str, bits[100:])) + "\n")
    assert list(lane.read_write_bits(path)) == list(bits)


def test_stimulus_silences_the_far_end():
    print("far end silent: the read data source sits at VTT")
    text, bits = lane.stimulus(VDD, 20e-9, CODES, WRITE, far_end=False, neighbours=False)
    assert f"vread_data read_data 0 {VDD / 2:.4f}" in text
    assert "vneighbour1 neighbour1 0" in text
    assert len(bits["read"]) >= 20
    active, _ = lane.stimulus(VDD, 20e-9, CODES, WRITE)
    assert "vread_data read_data 0 pwl(" in active


def test_mean_after_weights_time():
    print("time average on uneven steps, and a failure with nothing after the start")
    time = np.array([0.0, 1.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0])
    assert lane.mean_after(time, wave, 0.0) == pytest.approx(6.0 / 4.0)
    assert lane.mean_after(time, wave, 1.0) == pytest.approx(5.0 / 3.0)
    with pytest.raises(lane.LaneError):
        lane.mean_after(time, wave, 3.5)


def first_edge(text, source):
    """Time of the first change of level of a PWL source in a stimulus."""
    line = [line for line in text.splitlines() if line.startswith(f"v{source} ")][0]
    values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    for (time, level), (_, following) in zip(points, points[1:]):
        if following != level:
            return time
    raise AssertionError(f"{source} never changes level")


@pytest.mark.parametrize("phase", [0.25, 0.5, 0.75, 0.1])
def test_read_phase_moves_read_data_and_strobe_together(phase):
    print(f"read phase {phase} UI: read data and DQS_R move by exactly {phase} ns, the rest stays")
    base, _ = lane.stimulus(VDD, 20e-9, CODES, WRITE)
    shifted, _ = lane.stimulus(VDD, 20e-9, CODES, WRITE, phase=phase)
    for source in ("read_data", "read_strobe"):
        assert first_edge(shifted, source) - first_edge(base, source) == pytest.approx(
            phase * UI, abs=0.05e-12)
    for source in ("neighbour1", "ck0", "ck_h", "d1"):
        assert first_edge(shifted, source) == first_edge(base, source)
    assert lane.read_launch(phase) == pytest.approx(lane.READ_LAUNCH + phase)


def test_read_phase_moves_the_silent_far_end_strobe():
    print("far end silent: DQS_R still moves with the read phase, so the sampling instants do")
    base, _ = lane.stimulus(VDD, 20e-9, CODES, WRITE, far_end=False, neighbours=False)
    shifted, _ = lane.stimulus(VDD, 20e-9, CODES, WRITE, far_end=False, neighbours=False,
                               phase=0.5)
    assert first_edge(shifted, "read_strobe") - first_edge(base, "read_strobe") == pytest.approx(
        0.5 * UI, abs=0.05e-12)


@pytest.mark.parametrize("text", ["-0.25", "1", "1.5", "abc", "0.5UI", "", "nan", None])
def test_read_phase_refuses_negative_or_garbled(text):
    print(f"read phase {text!r} fails")
    with pytest.raises(lane.LaneError):
        lane.read_phase(text)
    with pytest.raises(lane.LaneError):
        lane.stimulus(VDD, 20e-9, CODES, WRITE, phase=text)


def write_configuration(folder, limits, project):
    (folder / "limits.toml").write_text(limits)
    (folder / "project.toml").write_text('include = "limits.toml"\n' + project)
    return folder / "project.toml"


def test_rows_read_includes_first(tmp_path):
    print("rows: the included limits first, then the project's own")
    path = write_configuration(
        tmp_path, '[[spec]]\nname = "a"\nfigure = "lane.x"\nmax = 12\n',
        '[[spec]]\nname = "b"\nfigure = "lane.y"\nmin = 1\nmax = 2\ncorners = ["tt"]\n')
    rows = lane.spec_rows(path, tmp_path)
    assert [row["name"] for row in rows] == ["a", "b"]
    assert lane.held_text(rows[1]) == "tt"
    assert lane.limit_text(rows[1]) == "1 to 2"


@pytest.mark.parametrize("project", ['[[spec]]\nname = "b"\nfigure = "lane.y"\n',
                                     '[[spec]]\nname = "b"\nmax = 3\n', "[[spec]\n"])
def test_rows_without_limit_or_garbled_fail(tmp_path, project):
    print("a row with no limit or no figure, or a garbled file, fails")
    path = write_configuration(tmp_path, "", project)
    with pytest.raises(lane.LaneError):
        lane.spec_rows(path, tmp_path)
    with pytest.raises(lane.LaneError):
        lane.spec_rows(tmp_path / "missing.toml", tmp_path)


def test_verdict_at_both_limits():
    print("verdict: below min and above max miss, the limits themselves hold")
    row = {"min": 38, "max": 66}
    assert [lane.verdict(row, value) for value in (37.9, 38, 66, 66.1)] == ["miss", "ok", "ok", "miss"]
    assert lane.verdict({"max": 12}, -5) == "ok"
    assert lane.verdict({"max": 12}, float("nan")) == "miss"


def test_row_table_lists_misses_by_corner():
    print("row table: a miss at one corner is listed there, stretch misses are marked only")
    rows = [{"name": "echo", "figure": "lane.e", "max": 12},
            {"name": "energy", "figure": "lane.p", "max": 14, "stretch": True},
            {"name": "unused", "figure": "lane.u", "max": 1}]
    results = {"hot": {"figures": {"lane.e": 13.0, "lane.p": 20.0}, "failures": []},
               "cold": {"figures": {"lane.e": 5.0}, "failures": []}}
    text, misses = lane.row_table(results, rows)
    assert misses == [("hot", "echo", 13.0)]
    assert "13 MISS" in text and "20 MISS" in text and "unused" not in text
    results = {"cold": results["cold"], "hot": results["hot"]}
    assert lane.row_table(results, rows)[1] == [("hot", "echo", 13.0)]


def strobe_figures(crossing, count=10):
    figures = {f"strobe_edge_{k}": k - 1 + 0.01 * (-1) ** k for k in range(1, 9)}
    figures.update({f"strobe_cross_{k}": crossing + k - 1 + 0.02 * (-1) ** k
                    for k in range(1, count + 1)})
    return figures


@pytest.mark.parametrize("crossing, shift, expected", [(0.05, 0.0, 0.45), (0.6, 0.0, -0.1),
                                                       (0.6, 0.3, 0.2), (0.4, -0.2, -0.1)])
def test_strobe_sampling_point(crossing, shift, expected):
    print(f"strobe sampling point: crossings {crossing} UI after cke, cke moved {shift:+} UI")
    point = lane.strobe_sampling_point(strobe_figures(crossing), shift)
    assert point == pytest.approx(expected, abs=0.005)


def test_strobe_sampling_point_missing_crossing():
    print("strobe sampling point: a missing data crossing fails")
    with pytest.raises(lane.LaneError, match="9 of 10"):
        lane.strobe_sampling_point(strobe_figures(0.5, count=9))


def deskew_figures(step_ps=45.0, mismatch_ps=6.0):
    figures = {}
    for code in range(64):
        figures[f"deskew_rise_{code}"] = 250.0 + step_ps * code + mismatch_ps / 2
        figures[f"deskew_fall_{code}"] = 250.0 + step_ps * code - mismatch_ps / 2
    return figures


@pytest.mark.parametrize("code, expected", [(0, 0.0), (1, 0.045), (40, 1.8), (63, 2.835)])
def test_deskew_shift_against_code_zero(code, expected):
    print(f"deskew shift: code {code} at 45 ps a code is {expected} UI after code 0")
    assert lane.deskew_shift_ui(deskew_figures(), code) == pytest.approx(expected, abs=1e-9)


def test_deskew_shift_moves_the_sampling_point():
    print("deskew shift: 0.3 UI of deskew moves edges 0.1 UI early to 0.2 UI late")
    figures = strobe_figures(0.6)
    figures.update(deskew_figures(step_ps=30.0))
    shift = lane.deskew_shift_ui(figures, 10)
    assert lane.strobe_sampling_point(figures, shift) == pytest.approx(0.2, abs=0.005)


def test_deskew_shift_missing_code():
    print("deskew shift: a code the deck did not print fails")
    figures = deskew_figures()
    del figures["deskew_fall_12"]
    with pytest.raises(lane.LaneError, match="deskew_fall_12"):
        lane.deskew_shift_ui(figures, 12)


@pytest.mark.parametrize("text", ["w=42,os_e=-3,os_o=5,deskew=38",
                                  "deskew=38 os_o=5 os_e=-3 w=42"])
def test_held_codes_in_any_order(text):
    print(f"held codes {text!r}: w 42, os_e -3, os_o 5, deskew 38")
    assert lane.held_codes(text) == {"w": 42, "os_e": -3, "os_o": 5, "deskew": 38}


@pytest.mark.parametrize("text", ["", "w=42,os_e=-3,os_o=5", "w=42,os_e=-3,os_o=5,deskew=38,w=43",
                                  "w=64,os_e=0,os_o=0,deskew=0", "w=4,os_e=32,os_o=0,deskew=0",
                                  "w=4,os_e=0,os_o=-33,deskew=0", "w=4.5,os_e=0,os_o=0,deskew=0",
                                  "w 42,os_e=0,os_o=0,deskew=0", "gain=3,w=4,os_e=0,os_o=0,deskew=0"])
def test_held_codes_missing_repeated_or_garbled_fail(text):
    print(f"held codes {text!r} fail")
    with pytest.raises(lane.LaneError):
        lane.held_codes(text)


@pytest.mark.parametrize("phase, expected", [(0, 0.5), ("0.25", 0.75), (0.6, 0.1), (0.9375, 0.4375)])
def test_model_strobe_phase_from_the_bench_launches(phase, expected):
    print(f"model strobe phase: read phase {phase} UI is {expected} UI after the model's ck0 grid")
    assert lane.model_strobe_phase(phase) == pytest.approx(expected, abs=1e-9)


def test_model_strobe_phase_follows_the_launch_constants(monkeypatch):
    print("model strobe phase: ck0 moved 0.25 UI later moves the memory 0.25 UI earlier against it")
    monkeypatch.setattr(lane, "CK0_RISE", 0.75)
    assert lane.model_strobe_phase(0) == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("phase", ["-0.1", "1", "half"])
def test_model_strobe_phase_refuses_a_bad_read_phase(phase):
    print(f"model strobe phase: read phase {phase!r} fails")
    with pytest.raises(lane.LaneError):
        lane.model_strobe_phase(phase)
