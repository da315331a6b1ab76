#!/usr/bin/env python3
"""Eye and bathtub of the model's slicer input"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.special import erfc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

TARGET_BER = 1e-12
DEFAULT_JITTER_UI = 0.01
SETTLE_BITS = 64
BATHTUB_POINTS = 256
JITTER_POINTS = 31


class EyeError(ValueError):
    pass


def progress(text):
    print(f"eye: {text}", file=sys.stderr, flush=True)


def read_eye_file(path):
    """Header values and rows (bit, mode, sent, local, decision, samples in V) of an eye file."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: no such file")
    header = {}
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) == 3:
                try:
                    header[words[1]] = float(words[2])
                except ValueError:
                    header[words[1]] = words[2]
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise EyeError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        rows.append(values)
    for key in ("ui_ps", "first_phase_ui", "even_phase_ui", "odd_phase_ui"):
        if not isinstance(header.get(key), float):
            raise EyeError(f"{path}: header has no {key}")
    if not rows:
        raise EyeError(f"{path}: no rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() < 5 + 8:
        raise EyeError(f"{path}: rows of unequal or too small width")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise EyeError(f"{path}: a value is not finite")
    return header, {
        "bit": data[:, 0].astype(int),
        "mode": data[:, 1].astype(int),
        "sent": data[:, 2].astype(int),
        "local": data[:, 3].astype(int),
        "decision": data[:, 4].astype(int),
        "samples": data[:, 5:] * 1e-3,
    }


def run_mode_span(rows, settle=SETTLE_BITS):
    """Longest stretch of consecutive bits with the memory on PRBS and the local driver
    running, less its first settle bits."""
    good = (rows["mode"] == 2) & (rows["local"] != 0) & (rows["sent"] != 0)
    best = (0, 0)
    start = None
    for index in range(len(good) + 1):
        inside = (index < len(good) and good[index]
                  and (start is None or rows["bit"][index] == rows["bit"][index - 1] + 1))
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = index if index < len(good) and good[index] else None
    start, stop = best[0] + settle, best[1]
    if stop - start < 127:
        raise EyeError(f"only {max(stop - start, 0)} bits with both directions active after "
                       f"{settle} bits of settling, need 127")
    return start, stop


def waveform(header, rows, start, stop):
    """Time (s) and slicer input (V) of rows start..stop, bit k's window starting at k UI."""
    ui = header["ui_ps"] * 1e-12
    samples = rows["samples"][start:stop]
    count = samples.shape[1]
    offsets = (header["first_phase_ui"] + np.arange(count) / count) * ui
    times = rows["bit"][start:stop, None] * ui + offsets[None, :]
    return times.reshape(-1), samples.reshape(-1), ui


def centred(header, rows, start, stop):
    """Waveform, bits and the start of bit 0 that puts the middle of the open eye at mid-UI,
    as the lane aligns its own eye."""
    time, wave, ui = waveform(header, rows, start, stop)
    bits = (rows["sent"][start + 2:stop - 2] > 0).astype(int)
    nominal = (rows["bit"][start] + 2) * ui
    first = measure.align_eye(time, wave, ui, bits, (nominal - ui, nominal + ui))
    return time, wave, ui, bits, first, (first - nominal) / ui


def eye_figures(header, rows, start, stop):
    """Height (V), width (UI) and centre (UI after the start of the bit's window)."""
    time, wave, ui, bits, first, shift = centred(header, rows, start, stop)
    eye = measure.eye(time, wave, ui, first, bits)
    return eye["height"], eye["width"], (shift + 0.5) % 1.0


def q_function(x):
    return 0.5 * erfc(x / np.sqrt(2.0))


def bathtub(header, rows, start, stop, noise, jitter_ui, points=BATHTUB_POINTS):
    """Error rate against the sampling phase over one UI centred on the eye, with Gaussian
    noise (V) and random jitter (UI) on top of the eye's own spread. The threshold sits
    mid-eye at the centre, as a trimmed slicer's would."""
    if noise <= 0 or jitter_ui < 0:
        raise EyeError("noise must be positive and jitter not negative")
    if jitter_ui * 5 > 0.5:
        raise EyeError(f"jitter of {jitter_ui} UI is too large for this bathtub")
    time, wave, ui, bits, first, _ = centred(header, rows, start, stop)
    bits = bits[1:-1]
    first += ui
    signs = 2 * bits - 1
    phases = np.arange(points + 1) / points

    # jitter as a Gaussian quadrature over +-5 sigma
    if jitter_ui > 0:
        spread = np.linspace(-5, 5, JITTER_POINTS)
        weights = np.exp(-spread ** 2 / 2)
        weights /= weights.sum()
        shifts = spread * jitter_ui
    else:
        weights = np.array([1.0])
        shifts = np.array([0.0])

    at_centre = measure.sample(time, wave, first + (np.arange(len(bits)) + 0.5) * ui)
    threshold = (at_centre[bits == 1].min() + at_centre[bits == 0].max()) / 2

    rate = np.zeros(len(phases))
    for shift, weight in zip(shifts, weights):
        instants = first + (np.arange(len(bits))[:, None] + phases[None, :] + shift) * ui
        values = measure.sample(time, wave, instants)
        rate += weight * q_function(signs[:, None] * (values - threshold) / noise).mean(axis=0)
    return phases, rate, threshold


def opening(phases, rate, target=TARGET_BER):
    """Width (UI) of the span of phases around the best one where the rate is at most target."""
    best = int(np.argmin(rate))
    if rate[best] > target:
        return 0.0, best
    step = phases[1] - phases[0]
    log_rate = np.log10(np.maximum(rate, 1e-300))
    level = np.log10(target)
    left = best
    while left > 0 and rate[left - 1] <= target:
        left -= 1
    right = best
    while right < len(rate) - 1 and rate[right + 1] <= target:
        right += 1
    start = phases[left]
    if left > 0:
        start -= step * (level - log_rate[left]) / (log_rate[left - 1] - log_rate[left])
    stop = phases[right]
    if right < len(rate) - 1:
        stop += step * (level - log_rate[right]) / (log_rate[right + 1] - log_rate[right])
    return float(stop - start), best


def noise_from_params(header):
    path = header.get("params")
    if not isinstance(path, str) or not Path(path).is_file():
        return None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "v_noise":
            return float(words[1])
    return None


def plot(path, phases, rate, noise, jitter_ui, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogy(phases, np.maximum(rate, 1e-30))
    axes.axhline(TARGET_BER, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase, eye centre at 0.5 (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(title or f"model bathtub, noise {noise * 1e3:.2f} mV, jitter {jitter_ui:.3f} UI rms")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Eye and bathtub of the model's slicer input")
    parser.add_argument("eye_file")
    parser.add_argument("--noise-mv", type=float,
                        help="Gaussian noise at the slicer input, sigma (default v_noise of the params)")
    parser.add_argument("--jitter-ui", type=float, default=DEFAULT_JITTER_UI,
                        help="random jitter of the sampling instant, sigma in UI")
    parser.add_argument("--settle", type=int, default=SETTLE_BITS,
                        help="bits skipped after the start of run mode")
    parser.add_argument("--plot", help="write the bathtub as a PNG")
    parser.add_argument("--title")
    args = parser.parse_args()

    try:
        progress(f"reading {args.eye_file}")
        header, rows = read_eye_file(args.eye_file)
        start, stop = run_mode_span(rows, args.settle)
        noise = args.noise_mv * 1e-3 if args.noise_mv is not None else noise_from_params(header)
        if noise is None:
            raise EyeError("no noise given and no v_noise in the params file named in the eye file")
        progress(f"{stop - start} bits, eye and bathtub")
        height, width, centre = eye_figures(header, rows, start, stop)
        phases, rate, threshold = bathtub(header, rows, start, stop, noise, args.jitter_ui)
        margin, best = opening(phases, rate)
    except (EyeError, measure.MeasureError) as error:
        print(f"eye: FAILED: {error}")
        return 1

    sample = header["even_phase_ui"]
    print(f"bits = {stop - start}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"eye_centre_ui = {centre:.4f}")
    print(f"sample_offset_ui = {(sample - centre + 0.5) % 1.0 - 0.5:.4f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"timing_margin_ui = {margin:.4f}")
    print(f"noise_sigma_mv = {noise * 1e3:.3f}")
    print(f"jitter_sigma_ui = {args.jitter_ui:.4f}")
    print(f"target_error_rate = {TARGET_BER:g}")
    print(f"best_rate = {rate[best]:.3g}")
    if args.plot:
        plot(args.plot, phases, rate, noise, args.jitter_ui, args.title)
        progress(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
