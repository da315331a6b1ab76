"""Model eye and bathtub tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import eye  # noqa: E402

BITS = 600


def shape(phase, rise=(0.1875, 0.3125), fall=(0.6875, 0.8125)):
    """0 outside the eye, 1 on its flat top, straight ramps between."""
    up = np.clip((phase - rise[0]) / (rise[1] - rise[0]), 0, 1)
    down = np.clip((fall[1] - phase) / (fall[1] - fall[0]), 0, 1)
    return np.minimum(up, down)


def write_eye(path, amplitude=0.1, first_phase=0.0, sample=0.5, **ramps):
    """Eye file of a clean eye: bit k is +-amplitude times the shape over its window."""
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 2, BITS) * 2 - 1
    phases = first_phase + np.arange(32) / 32
    lines = ["# test eye", "# ui_ps 1000.000", f"# first_phase_ui {first_phase:.6f}",
             f"# even_phase_ui {sample:.6f}", f"# odd_phase_ui {sample:.6f}",
             "# columns: bit mode sent local decision, then 32 samples in mV"]
    for k in range(BITS):
        samples = sent[k] * amplitude * shape(phases, **ramps) * 1e3
        words = [str(k + 100), "2", str(sent[k]), "1", str((sent[k] + 1) // 2)]
        lines.append(" ".join(words + [f"{value:.4f}" for value in samples]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def figures(path, settle=8):
    header, rows = eye.read_eye_file(path)
    start, stop = eye.run_mode_span(rows, settle)
    return header, rows, start, stop


def test_clean_eye_height_and_width(tmp_path):
    print("a clean eye of 200 mV that is open from 0.1875 to 0.8125 UI")
    height, width, centre = eye.eye_figures(*figures(write_eye(tmp_path / "eye.txt")))
    assert height == pytest.approx(0.2, rel=1e-3)
    assert width == pytest.approx(0.625, abs=1 / 64)
    assert centre == pytest.approx(0.5, abs=0.01)


def test_twice_the_amplitude_doubles_the_height_only(tmp_path):
    print("twice the amplitude gives twice the height and the same width")
    small = eye.eye_figures(*figures(write_eye(tmp_path / "small.txt", 0.1)))
    large = eye.eye_figures(*figures(write_eye(tmp_path / "large.txt", 0.2)))
    assert large[0] == pytest.approx(2 * small[0], rel=1e-3)
    assert large[1] == pytest.approx(small[1], abs=0.01)


def test_lopsided_eye_centre_follows_its_edges(tmp_path):
    print("an eye moved late by 1/8 UI has its centre at 0.625, one moved early at 0.375")
    path = write_eye(tmp_path / "late.txt", rise=(0.3125, 0.4375), fall=(0.8125, 0.9375))
    header, rows, start, stop = figures(path)
    height, width, centre = eye.eye_figures(header, rows, start, stop)
    assert width == pytest.approx(0.625, abs=1 / 64)
    assert centre == pytest.approx(0.625, abs=1 / 64)
    path = write_eye(tmp_path / "early.txt", rise=(0.0625, 0.1875), fall=(0.5625, 0.6875))
    assert eye.eye_figures(*figures(path))[2] == pytest.approx(0.375, abs=1 / 64)


def test_bathtub_opening_of_noise_alone(tmp_path):
    print("100 mV over 10 mV of noise is at 1e-12 where the 1/8 UI ramps reach 0.7034")
    header, rows, start, stop = figures(write_eye(tmp_path / "eye.txt"))
    phases, rate, threshold = eye.bathtub(header, rows, start, stop, 0.01, 0.0)
    margin, best = eye.opening(phases, rate)
    assert threshold == pytest.approx(0.0, abs=1e-6)
    assert margin == pytest.approx(0.625 - 2 * 0.125 * 0.7034, abs=0.005)
    assert rate[best] < 1e-20


def test_jitter_and_noise_narrow_the_bathtub(tmp_path):
    print("jitter narrows the opening, and 12 mV of noise moves its edges to a ramp of 0.844")
    header, rows, start, stop = figures(write_eye(tmp_path / "eye.txt"))
    quiet = eye.opening(*eye.bathtub(header, rows, start, stop, 0.01, 0.0)[:2])[0]
    jitter = eye.opening(*eye.bathtub(header, rows, start, stop, 0.01, 0.02)[:2])[0]
    noisy = eye.opening(*eye.bathtub(header, rows, start, stop, 0.012, 0.0)[:2])[0]
    assert jitter < quiet - 0.1
    assert noisy == pytest.approx(0.625 - 2 * 0.125 * 7.034 * 0.012 / 0.1, abs=0.005)


def test_closed_eye_has_no_margin(tmp_path):
    print("an eye smaller than its noise has no opening at 1e-12")
    header, rows, start, stop = figures(write_eye(tmp_path / "eye.txt", amplitude=0.005))
    phases, rate, _ = eye.bathtub(header, rows, start, stop, 0.01, 0.0)
    assert eye.opening(phases, rate)[0] == 0.0


def test_missing_or_garbled_file_fails(tmp_path):
    print("a missing file, a bad number, a missing header line or too few bits fail")
    with pytest.raises(eye.EyeError):
        eye.read_eye_file(tmp_path / "absent.txt")
    path = write_eye(tmp_path / "eye.txt")
    text = path.read_text()
    path.write_text(text.replace(" 2 1 1 ", " 2 1 x ", 1))
    with pytest.raises(eye.EyeError):
        eye.read_eye_file(path)
    path.write_text(text.replace("# first_phase_ui 0.000000\n", ""))
    with pytest.raises(eye.EyeError):
        eye.read_eye_file(path)
    lines = text.splitlines()
    path.write_text("\n".join(lines[:6 + 100]) + "\n")
    header, rows = eye.read_eye_file(path)
    with pytest.raises(eye.EyeError):
        eye.run_mode_span(rows, 8)


def test_training_rows_are_left_out(tmp_path):
    print("rows of the known word or an idle driver are not part of the eye")
    path = write_eye(tmp_path / "eye.txt")
    lines = path.read_text().splitlines()
    for index in range(6, 6 + 300):
        words = lines[index].split()
        words[1] = "1"
        lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    header, rows = eye.read_eye_file(path)
    start, stop = eye.run_mode_span(rows, 8)
    assert start == 308 and stop == BITS
