"""Lane measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 1e-9
POINTS = 256

# Rows of a transient wrdata file as ngspice writes them
WRDATA = """\
 time            v(a)            v(b)            i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 5.00000000e-13  5.00000000e-04  2.49875062e-07 -4.99750125e-07 
 1.00000000e-12  1.00000000e-03  7.49500312e-07 -9.99250500e-07 
 2.00000000e-12  2.00000000e-03  2.24800156e-06 -1.99775200e-06 
"""


def bit_wave(bits, start, shape, tail=3e-9):
    """Waveform on a grid of POINTS per UI, bit k from start + k*UI, zeros around the bits."""
    t = np.arange(int(round((start + len(bits) * UI + tail) / UI * POINTS)) + 1) * UI / POINTS
    position = (t - start) / UI
    k = np.floor(position + 1e-9).astype(int)
    phase = np.clip(position - k, 0, None)
    levels = np.concatenate(([-1.0], 2.0 * np.asarray(bits) - 1, [-1.0]))
    now = levels[np.clip(k, -1, len(bits)) + 1]
    before = levels[np.clip(k - 1, -1, len(bits)) + 1]
    return t, shape(before, now, phase)


def eye_shape(peak, amplitude=0.2, isi=0.05, offset=0.02):
    """Raised cosine per bit with its phase axis bent to peak at the given phase, plus the previous bit's ISI.

    The height is 2f - 2*isi, so the eye is 2*amplitude - 2*isi high. It opens
    where f = isi, at the same warped phases for every peak, so the width is
    1 - 2*closing wherever the peak lies.
    """
    def shape(before, now, phase):
        warped = np.where(phase < peak, phase / (2 * peak), 0.5 + (phase - peak) / (2 * (1 - peak)))
        return now * amplitude * (1 - np.cos(2 * np.pi * warped)) / 2 + isi * before + offset

    closing = np.arccos(1 - 2 * isi / amplitude) / (2 * np.pi)
    centre = 0.5 + closing * (2 * peak - 1)
    return shape, 2 * amplitude - 2 * isi, 1 - 2 * closing, centre


# read_table

def write(tmp_path, text, name="lane.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_table_columns(tmp_path):
    print("read_table: columns by name, case-insensitive")
    table = measure.read_table(write(tmp_path, WRDATA), ["V(B)", "i(v1)"])
    assert sorted(table) == ["V(B)", "i(v1)", "time"]
    assert table["time"][2] == pytest.approx(1e-12)
    assert table["V(B)"][3] == pytest.approx(2.248e-6, rel=1e-6)
    assert table["i(v1)"][1] == pytest.approx(-4.9975e-7, rel=1e-6)


@pytest.mark.parametrize("label, text, names", [
    ("missing vector", WRDATA, ["v(c)"]),
    ("header only", WRDATA.splitlines()[0] + "\n", ["v(a)"]),
    ("one row", "\n".join(WRDATA.splitlines()[:2]) + "\n", ["v(a)"]),
    ("empty file", "\n", ["v(a)"]),
    ("non-numeric field", WRDATA.replace("1.00000000e-03", "1.0000000Oe-03"), ["v(a)"]),
    ("not a number", WRDATA.replace("1.00000000e-03", "nan"), ["v(a)"]),
    ("short row", WRDATA.replace("  7.49500312e-07", ""), ["v(a)"]),
    ("long row", WRDATA.replace("-9.99250500e-07", "-9.99250500e-07 1.0"), ["v(a)"]),
    ("repeated time", WRDATA.replace("1.00000000e-12", "5.00000000e-13"), ["v(a)"]),
    ("falling time", WRDATA.replace("2.00000000e-12", "7.00000000e-13"), ["v(a)"]),
    ("no time column", WRDATA.replace(" time ", " v(x) "), ["v(a)"]),
])
def test_read_table_rejects(tmp_path, label, text, names):
    print(f"read_table: rejects {label}")
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path, text), names)


def test_read_table_missing_file(tmp_path):
    print("read_table: rejects a missing file")
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt", ["v(a)"])


# prbs7

def test_prbs7_sequence():
    print("prbs7: recurrence, period, balance and first bits")
    bits = measure.prbs7(400)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    assert "".join(map(str, bits[:16])) == "0000001000001100"
    assert not np.array_equal(measure.prbs7(127, seed=0x01), bits[:127])
    assert np.array_equal(measure.prbs7(50), bits[:50])


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed(seed):
    print(f"prbs7: rejects seed {seed}")
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=seed)


# crossings and sample

def test_crossings_edges():
    print("crossings: rising and falling times on uneven steps")
    t = np.array([0, 0.5, 1, 2, 3, 3.5, 4]) * 1e-9
    v = np.array([0, 0.5, 1, 0, 1, 0.5, 0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9, 2.25e-9])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75e-9, 3.75e-9])
    assert measure.crossings(t, v, 0.75, "both") == pytest.approx([0.75e-9, 1.25e-9, 2.75e-9, 3.25e-9])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5e-9, 2.5e-9])


def test_crossings_rejects():
    print("crossings: rejects a bad edge and a garbled waveform")
    t = np.arange(4.0)
    with pytest.raises(MeasureError):
        measure.crossings(t, t, 1.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings(t, t[:3], 1.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t, [0, np.nan, 2, 3], 1.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1, 2], t, 1.5, "rise")


def test_sample_values():
    print("sample: interpolation on uneven steps, rejects times off the waveform")
    t = np.array([0, 0.1, 1.0, 3.0])
    v = 2 * t - 1
    assert measure.sample(t, v, [0.05, 0.5, 2.5, 3.0]) == pytest.approx([-0.9, 0.0, 4.0, 5.0])
    for outside in ([-0.01, 1.0], [1.0, 3.01], [np.nan]):
        with pytest.raises(MeasureError):
            measure.sample(t, v, outside)
    with pytest.raises(MeasureError):
        measure.sample(t[:0], v[:0], [0.0])


# compare_bits

def test_compare_bits_planted_errors():
    print("compare_bits: exactly 3 errors at lag 9")
    sent = measure.prbs7(300)
    received = np.concatenate((np.ones(9, dtype=np.uint8), sent[:-9]))
    received[[20, 150, 290]] ^= 1
    assert measure.compare_bits(sent, received, 20) == (3, 291, 9)
    assert measure.compare_bits(sent, sent, 20) == (0, 300, 0)


@pytest.mark.parametrize("first, second, split, expected", [(3, 11, 280, 3), (11, 3, 120, 3), (3, 11, 120, 11)])
def test_compare_bits_best_lag(first, second, split, expected):
    print(f"compare_bits: lag {first} then lag {second} from bit {split}, best is {expected}")
    sent = measure.prbs7(400)
    early = np.concatenate((np.zeros(first, dtype=np.uint8), sent))[:400]
    late = np.concatenate((np.zeros(second, dtype=np.uint8), sent))[:400]
    received = np.concatenate((early[:split], late[split:]))
    errors, compared, lag = measure.compare_bits(sent, received, 16)
    assert lag == expected
    assert compared == 400 - expected
    assert errors == np.count_nonzero(received[lag:] != sent[:400 - lag])
    assert 0 < errors < compared / 3


def test_compare_bits_ratio():
    print("compare_bits: the error ratio picks the lag, not the error count")
    sent = measure.prbs7(200)
    received = np.concatenate((np.zeros(2, dtype=np.uint8), sent[:-2]))
    received[[40, 80, 120, 140, 160, 180]] ^= 1
    assert measure.compare_bits(sent, received, 129) == (6, 198, 2)


def test_compare_bits_inverted():
    print("compare_bits: an inverted stream is errors, not a match")
    sent = measure.prbs7(300)
    received = 1 - np.concatenate((np.zeros(5, dtype=np.uint8), sent[:-5]))
    errors, compared, _ = measure.compare_bits(sent, received, 20)
    assert errors > 0.4 * compared


def test_compare_bits_rejects():
    print("compare_bits: rejects short overlap and garbled bits")
    sent = measure.prbs7(100)
    with pytest.raises(MeasureError, match="overlap"):
        measure.compare_bits(sent, sent, 50)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, np.where(sent == 1, 2, 0), 4)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, sent, -1)
    with pytest.raises(MeasureError):
        measure.compare_bits([], sent, 0)


# eye and align_eye

@pytest.mark.parametrize("peak", [0.3, 0.7])
def test_eye_known(peak):
    print(f"eye: raised cosine peaking at {peak} UI")
    bits = measure.prbs7(127)
    shape, height, width, _ = eye_shape(peak)
    assert height == pytest.approx(0.3) and width == pytest.approx(2 / 3)
    t, v = bit_wave(bits, 2e-9, shape)
    result = measure.eye(t, v, UI, 2e-9, bits)
    print(f"  height {result['height']:.4f} V, phase {result['phase']:.4f}, width {result['width']:.4f} UI")
    assert result["height"] == pytest.approx(height, abs=1e-3)
    assert result["phase"] == pytest.approx(peak, abs=1 / 64)
    assert result["width"] == pytest.approx(width, abs=0.005)
    assert result["start"] == pytest.approx(peak / 3, abs=0.005)
    assert result["stop"] == pytest.approx((2 + peak) / 3, abs=0.005)


def test_eye_closed():
    print("eye: inverted bits give a closed eye")
    bits = measure.prbs7(127)
    shape, _, _, _ = eye_shape(0.5)
    t, v = bit_wave(bits, 2e-9, shape)
    result = measure.eye(t, v, UI, 2e-9, 1 - bits)
    assert result["height"] == pytest.approx(-0.1, abs=1e-3)
    assert result["width"] == 0.0
    assert result["start"] is None and result["stop"] is None


@pytest.mark.parametrize("peak", [0.85, 0.15])
def test_align_eye(peak):
    print(f"align_eye: lopsided eye peaking at {peak} UI, bits from 1.25 ns")
    bits = measure.prbs7(127)
    shape, height, width, centre = eye_shape(peak)
    t, v = bit_wave(bits, 1.25e-9, shape)
    found = measure.align_eye(t, v, UI, bits, (0.0, 3e-9))
    result = measure.eye(t, v, UI, found, bits)
    print(f"  first {found * 1e9:.4f} ns, phase {result['phase']:.4f}, width {result['width']:.4f} UI")
    assert found == pytest.approx(1.25e-9 + (centre - 0.5) * UI, abs=0.005 * UI)
    assert result["phase"] == pytest.approx(0.5 + peak - centre, abs=1 / 64)
    assert result["height"] == pytest.approx(height, abs=1e-3)
    assert result["width"] == pytest.approx(width, abs=0.005)


def test_eye_rejects():
    print("eye: rejects one-sided bits, a window off the data and garbled input")
    bits = measure.prbs7(127)
    shape, _, _, _ = eye_shape(0.5)
    t, v = bit_wave(bits, 2e-9, shape)
    with pytest.raises(MeasureError):
        measure.eye(t, v, UI, 2e-9, np.ones(127, dtype=int))
    with pytest.raises(MeasureError):
        measure.eye(t, v, UI, 6e-9, bits)
    with pytest.raises(MeasureError):
        measure.eye(t, v[:-1], UI, 2e-9, bits)
    with pytest.raises(MeasureError):
        measure.align_eye(t, v, UI, bits, (0.0, 6e-9))
    with pytest.raises(MeasureError):
        measure.align_eye(t, v, UI, bits, (2e-9, 1e-9))
    with pytest.raises(MeasureError, match="widen"):
        measure.align_eye(t, v, UI, bits, (1.9e-9, 2.1e-9))


# sampling_offset and eye_gap

@pytest.mark.parametrize("peak, shift", [(0.8, 0.0), (0.8, 0.2), (0.8, -0.15), (0.2, 0.1), (0.2, -0.2),
                                         (0.8, 0.45), (0.2, -0.45)])
def test_sampling_offset_from_middle(peak, shift):
    print(f"sampling_offset: eye peaking at {peak} UI, strobe {shift:+} UI from the middle")
    bits = measure.prbs7(127)
    shape, _, _, centre = eye_shape(peak)
    assert centre == pytest.approx((1 + peak) / 3)
    t, v = bit_wave(bits, 2e-9, shape)
    instants = 2e-9 + (np.arange(3, 120, 7) + centre + shift) * UI
    offset = measure.sampling_offset(t, v, UI, 2e-9, bits, instants)
    print(f"  offset {offset:+.4f} UI, peak {peak - centre:+.4f} UI from the middle")
    assert offset == pytest.approx(shift, abs=0.005)


def test_sampling_offset_ignores_the_peak():
    print("sampling_offset: a strobe on the peak of a lopsided eye is 0.2 UI late, not centred")
    bits = measure.prbs7(127)
    shape, _, _, _ = eye_shape(0.8)
    t, v = bit_wave(bits, 2e-9, shape)
    on_peak = 2e-9 + (np.arange(10, 100) + 0.8) * UI
    assert measure.sampling_offset(t, v, UI, 2e-9, bits, on_peak) == pytest.approx(0.2, abs=0.005)
    assert measure.sampling_offset(t, v, UI, 2e-9, bits, on_peak - 0.4 * UI) == pytest.approx(-0.2, abs=0.005)


def test_sampling_offset_rejects():
    print("sampling_offset: rejects a closed eye, an eye cut by its interval and garbled input")
    bits = measure.prbs7(127)
    shape, _, _, _ = eye_shape(0.5)
    t, v = bit_wave(bits, 2e-9, shape)
    instants = 2e-9 + (np.arange(10, 20) + 0.5) * UI
    with pytest.raises(MeasureError, match="closed"):
        measure.sampling_offset(t, v, UI, 2e-9, 1 - bits, instants)
    with pytest.raises(MeasureError, match="end of its interval"):
        measure.sampling_offset(t, v, UI, 2.5e-9, bits, instants)
    for bad in ([], [np.nan, 12e-9], [[12e-9]]):
        with pytest.raises(MeasureError):
            measure.sampling_offset(t, v, UI, 2e-9, bits, bad)
    with pytest.raises(MeasureError):
        measure.sampling_offset(t, np.where(t > 50e-9, np.nan, v), UI, 2e-9, bits, instants)
    with pytest.raises(MeasureError):
        measure.sampling_offset(t, v, UI, 2e-9, np.where(bits == 1, 2, 0), instants)


@pytest.mark.parametrize("values, bits, gap", [
    ([0.05, 0.03, -0.04, -0.01], [1, 1, 0, 0], 0.04),
    ([-0.01, -0.04, 0.03, 0.05], [0, 0, 1, 1], 0.04),
    ([0.05, -0.02, 0.01, -0.06], [1, 0, 1, 0], 0.03),
    ([0.05, 0.02, -0.06, 0.04], [1, 0, 0, 1], 0.02),
    ([0.05, 0.02, -0.06, -0.01], [0, 1, 0, 1], -0.06),
])
def test_eye_gap(values, bits, gap):
    print(f"eye_gap: lowest one less highest zero of {values} is {gap * 1e3:.0f} mV")
    assert measure.eye_gap(values, bits) == pytest.approx(gap)


def test_eye_gap_rejects():
    print("eye_gap: rejects one-sided bits, unequal lengths and garbled input")
    with pytest.raises(MeasureError):
        measure.eye_gap([0.1, 0.2], [1, 1])
    with pytest.raises(MeasureError):
        measure.eye_gap([0.1, -0.2, 0.3], [1, 0])
    with pytest.raises(MeasureError):
        measure.eye_gap([0.1, np.nan], [1, 0])
    with pytest.raises(MeasureError):
        measure.eye_gap([0.1, -0.2], [2, 0])


# residual and residual_over_ui

@pytest.mark.parametrize("sign", [1, -1])
def test_residual(sign):
    print(f"residual: largest deviation {'above' if sign > 0 else 'below'} a 0.9 V mean")
    values = 0.9 + sign * np.array([0.012, -0.004, -0.004, -0.004])
    assert measure.residual(values) == pytest.approx(0.012)
    assert measure.residual(values[1:]) == pytest.approx(0.0, abs=1e-12)


def test_residual_rejects():
    print("residual: rejects empty and garbled values")
    for values in ([], [0.1, np.nan], [[0.1, 0.2]]):
        with pytest.raises(MeasureError):
            measure.residual(values)


@pytest.mark.parametrize("early, late", [(0.008, 0.005), (0.005, 0.008)])
def test_residual_over_ui(early, late):
    print(f"residual_over_ui: echo lobes of {early * 1e3} and {late * 1e3} mV on a moving 0.9 V baseline")
    bits = np.random.default_rng(5).permutation(np.repeat([0, 1], 32))

    def shape(before, now, offset):
        lobe = np.where(offset < 0.5, early, late) * np.sin(2 * np.pi * offset)
        return 0.9 + 0.03 * np.cos(2 * np.pi * offset) + now * lobe

    t, v = bit_wave(bits, 2e-9, shape, tail=0.0)
    assert measure.residual_over_ui(t, v, UI, 2e-9) == pytest.approx(max(early, late), rel=1e-6)
    assert measure.residual_over_ui(t, v, UI, 2e-9, count=64) == pytest.approx(max(early, late), rel=1e-6)
    assert measure.residual_over_ui(t, v, UI, 2e-9, phases=2) == pytest.approx(0.0, abs=1e-9)
    for count in (65, 1):
        with pytest.raises(MeasureError):
            measure.residual_over_ui(t, v, UI, 2e-9, count=count)
    with pytest.raises(MeasureError):
        measure.residual_over_ui(t, v, UI, 65.5e-9)
    with pytest.raises(MeasureError):
        measure.residual_over_ui(t, v[:-1], UI, 2e-9)


# energy_pj_per_bit

def test_energy_uneven_steps():
    print("energy_pj_per_bit: 10 mA + 2 mA/ns on uneven steps, window cut mid-step")
    t = np.concatenate((np.geomspace(0.01, 1, 60) - 0.01, [1.7, 2.9, 4.0])) * 1e-9
    current = 10e-3 + 2e-3 * t / 1e-9
    energy = measure.energy_pj_per_bit(t, current, 1.8, 0.5e-9, 3.5e-9)
    assert energy == pytest.approx(1.8 * 14e-3 / 2e9 * 1e12)
    assert energy == pytest.approx(12.6)
    assert measure.energy_pj_per_bit(t, current, 1.8, 0.5e-9, 3.5e-9, bit_rate=1e9) == pytest.approx(25.2)


def test_energy_rejects():
    print("energy_pj_per_bit: rejects windows off the data, a flipped sign and garbled input")
    t = np.linspace(0, 4e-9, 41)
    current = np.full(41, 5e-3)
    for start, stop in ((-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 2e-9), (3e-9, 1e-9)):
        with pytest.raises(MeasureError):
            measure.energy_pj_per_bit(t, current, 1.8, start, stop)
    with pytest.raises(MeasureError, match="sign"):
        measure.energy_pj_per_bit(t, -current, 1.8, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(t, np.where(t > 2e-9, np.nan, current), 1.8, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(t[:-1], current, 1.8, 1e-9, 3e-9)


# circular_mean and sampling_point

# data crossings of the strobe deck at ss devices, 1.71 V and -40 C, in UI from the first cke edge
STRADDLING = [-0.93, -0.04, 2.06, 5.02, 7.05, 7.96, 9.03, 11.00, 12.01, 12.98]


def test_circular_mean_straddling():
    print("circular_mean: phases on both sides of a whole UI average near it, not at 0.5")
    mean = measure.circular_mean(STRADDLING)
    folded = np.mean(np.asarray(STRADDLING) % 1.0)
    print(f"  circular {mean:+.4f} UI, folded into 0 to 1 {folded:.4f} UI")
    assert mean == pytest.approx(0.014, abs=0.003)
    assert abs(folded - 0.5) < 0.4


@pytest.mark.parametrize("shift", [1.0, -3.0, 0.5, 0.25])
def test_circular_mean_shifted(shift):
    print(f"circular_mean: the straddling set moved by {shift} UI")
    mean = measure.circular_mean(np.asarray(STRADDLING) + shift)
    expected = (0.014 + shift + 0.5) % 1.0 - 0.5
    assert mean == pytest.approx(expected, abs=0.003)


@pytest.mark.parametrize("phases", [[], [0.1, float("nan")], [[0.1, 0.2]], np.arange(8) / 8])
def test_circular_mean_rejects(phases):
    print(f"circular_mean: rejects {phases!r}")
    with pytest.raises(MeasureError):
        measure.circular_mean(phases)


@pytest.mark.parametrize("crossing, expected", [(0.05, 0.45), (1.05, 0.45), (0.55, -0.05), (0.6, -0.1),
                                                (0.4, 0.1), (-0.3, -0.2)])
def test_sampling_point_known(crossing, expected):
    print(f"sampling_point: crossings at {crossing} UI after the edges give {expected:+} UI")
    spread = np.array([-0.06, 0.03, 0.05, -0.02, 0.0, 0.01, -0.04, 0.03])
    crossings = crossing + np.arange(8) * 2 + spread
    edges = np.arange(6) + np.array([0.01, -0.01, 0.0, 0.02, -0.02, 0.0])
    assert measure.sampling_point(crossings, edges) == pytest.approx(expected, abs=0.006)
    assert measure.sampling_point(crossings[::-1], edges[::-1]) == pytest.approx(expected, abs=0.006)


def test_sampling_point_straddling():
    print("sampling_point: the straddling crossings put the edges 0.49 UI late, not 0.15")
    assert measure.sampling_point(STRADDLING, np.arange(8)) == pytest.approx(0.486, abs=0.004)


def test_sampling_point_rejects():
    print("sampling_point: rejects missing crossings or edges")
    with pytest.raises(MeasureError):
        measure.sampling_point([], [0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.sampling_point([0.1, 1.1], [])


# echo_dac bench: linearity from the current at every code

def dac_table(path, one, zero):
    lines = ["* code i_one_ua i_zero_ua"]
    lines += [f"{code} {a:.6g} {b:.6g}" for code, (a, b) in enumerate(zip(one, zero))]
    path.write_text("\n".join(lines) + "\n")
    return path


def binary_dac(unit, weights=(1, 2, 4, 8, 16, 32), codes=64):
    return np.array([sum(w * unit for bit, w in enumerate(weights) if code >> bit & 1)
                     for code in range(codes)], dtype=float)


def test_dac_linearity_of_a_straight_line():
    result = measure.dac_linearity(-10.0 * np.arange(64))
    assert result["lsb"] == pytest.approx(10.0)
    assert result["full_scale"] == pytest.approx(630.0)
    assert result["step_min_lsb"] == pytest.approx(1.0)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_dac_linearity_finds_a_halved_msb():
    # bit 5 carries 16 units where it needs 32: full scale 47 units, the step 31 to 32 is -15
    currents = binary_dac(10.0, weights=(1, 2, 4, 8, 16, 16))
    result = measure.dac_linearity(currents)
    lsb = 470.0 / 63
    assert result["lsb"] == pytest.approx(lsb)
    assert result["step_min_lsb"] == pytest.approx(-150.0 / lsb)
    assert result["dnl_lsb"] == pytest.approx(150.0 / lsb + 1)


def test_dac_linearity_of_a_bend():
    # a quadratic bow of 2 units at mid-scale is an INL of 2 units and a DNL under 0.2 unit
    codes = np.arange(64)
    currents = 10.0 * codes + 2.0 * 10.0 * 4 * codes * (63 - codes) / 63**2
    result = measure.dac_linearity(currents)
    assert result["inl_lsb"] == pytest.approx(2.0, rel=0.01)
    assert result["dnl_lsb"] < 0.2


def test_dac_linearity_rejects_a_falling_or_short_table():
    with pytest.raises(MeasureError):
        measure.dac_linearity(10.0 * np.arange(64)[::-1])
    with pytest.raises(MeasureError):
        measure.dac_linearity([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.dac_linearity([0.0, np.nan, 2.0])


def test_read_dac_table(tmp_path):
    one = -10.0 * np.arange(64)
    zero = 10.5 * np.arange(64)
    a, b = measure.read_dac_table(dac_table(tmp_path / "t.txt", one, zero))
    assert np.allclose(a, one) and np.allclose(b, zero)


@pytest.mark.parametrize("garble", ["missing", "gap", "order", "word", "short", "nan"])
def test_read_dac_table_rejects_garbled_input(tmp_path, garble):
    path = dac_table(tmp_path / "t.txt", -10.0 * np.arange(64), 10.0 * np.arange(64))
    lines = path.read_text().splitlines()
    if garble == "missing":
        path.unlink()
    elif garble == "gap":
        del lines[20]
    elif garble == "order":
        lines[20], lines[21] = lines[21], lines[20]
    elif garble == "word":
        lines[20] = "19 -190 abc"
    elif garble == "short":
        lines[20] = "19 -190"
    elif garble == "nan":
        lines[20] = "19 nan 190"
    if garble != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.read_dac_table(path)


def test_echo_dac_post_takes_the_worse_state_in_both_orders(tmp_path):
    import echo_dac_post
    good = 10.0 * np.arange(64)
    bad = binary_dac(10.0, weights=(1, 2, 4, 8, 16, 16))
    first = echo_dac_post.figures(dac_table(tmp_path / "a.txt", -bad, good))
    second = echo_dac_post.figures(dac_table(tmp_path / "b.txt", -good, bad))
    for result in (first, second):
        assert result["echo_dac_dnl_lsb"] > 20
        assert result["echo_dac_step_min_lsb"] < -20
        assert result["echo_dac_full_scale_ua"] == pytest.approx(470.0)
        assert result["echo_dac_one_zero_pct"] == pytest.approx(160.0 / 630.0 * 100)


def test_echo_dac_post_fails_on_a_missing_table(tmp_path, capsys, monkeypatch):
    import echo_dac_post
    monkeypatch.setattr(sys, "argv", ["echo_dac_post.py", str(tmp_path)])
    assert echo_dac_post.main() == 1
    assert "FAIL" in capsys.readouterr().out
