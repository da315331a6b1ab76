"""Lane measurements"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Named vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames), with "time"."""
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Find the columns
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {lines[0][1][0]!r}, not time")
    columns = {}
    for name in names:
        if name.lower() == "time":
            continue
        if header.count(name.lower()) != 1:
            found = "twice" if name.lower() in header else "missing"
            raise MeasureError(f"{path}: vector {name} {found} (header: {' '.join(lines[0][1])})")
        columns[name] = header.index(name.lower())

    # Parse the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, fields in rows:
            for field in fields:
                try:
                    if np.isfinite(float(field)):
                        continue
                except ValueError:
                    pass
                raise MeasureError(f"{path}:{number}: bad number {field!r}")

    # Check the time axis
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}:{number}: time does not increase")

    table = {"time": data[:, 0]}
    table.update({name: data[:, column] for name, column in columns.items()})
    return table


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("waveform has fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform has a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _bits(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{what} must be a 1-D array of 0 and 1")
    return bits.astype(np.uint8)


def prbs7(count, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1): bit n = bit n-7 XOR bit n-6.

    The seed holds the 7 bits before the first, the latest in its LSB.
    """
    if not 1 <= seed <= 0x7F:
        raise MeasureError(f"PRBS7 seed {seed:#x} must be 1 to 0x7f")
    if count < 0:
        raise MeasureError(f"bit count {count} is negative")
    state = seed
    bits = np.zeros(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def crossings(t, v, level, edge):
    """Times at which v crosses level, by linear interpolation.

    A rising crossing goes from below level to at or above it, a falling one back.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge {edge!r} must be rise, fall or both")
    t, v = _waveform(t, v)
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    k = np.flatnonzero(chosen)
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def sample(t, v, times):
    """Values of v at times, by linear interpolation. Every time must lie on the waveform."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise MeasureError("sample time is not finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"sample times {times.min():.4g} to {times.max():.4g} s "
                           f"leave the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(times, t, v)


def compare_bits(sent, received, max_lag, min_compared=64):
    """Compare received[k] with sent[k - lag] at the lag (0 to max_lag) with the lowest error ratio.

    Returns (errors, compared, lag). Ties go to the smaller lag, and every lag
    must overlap by at least min_compared bits.
    """
    sent = _bits(sent, "sent bits")
    received = _bits(received, "received bits")
    if max_lag < 0:
        raise MeasureError(f"max_lag {max_lag} is negative")
    shortest = min(len(received) - max_lag, len(sent))
    if shortest < min_compared:
        raise MeasureError(f"only {max(shortest, 0)} bits overlap at lag {max_lag}, need {min_compared}")

    best = None
    for lag in range(max_lag + 1):
        compared = min(len(received) - lag, len(sent))
        errors = int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))
        if best is None or errors * best[1] < best[0] * compared:
            best = (errors, compared, lag)
    return best


def _eye_bits(bits, ui, phases):
    bits = _bits(bits, "bits")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("eye needs both ones and zeros")
    if ui <= 0 or phases < 2:
        raise MeasureError("ui must be positive and phases at least 2")
    return bits


def _open_region(positions, heights, best):
    """Span of positive height around best, interpolated to the zero on each side."""
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1
    start = positions[left]
    if left > 0:
        step = positions[left] - positions[left - 1]
        start -= step * heights[left] / (heights[left] - heights[left - 1])
    stop = positions[right]
    if right < len(heights) - 1:
        step = positions[right + 1] - positions[right]
        stop += step * heights[right] / (heights[right] - heights[right + 1])
    return start, stop


def eye(t, v, ui, first, bits, phases=64):
    """Eye of v against the bits, bit k lying in [first + k*ui, first + (k+1)*ui).

    At each of phases + 1 points across the interval, the height is the lowest
    one minus the highest zero. Returns the best height (V), its phase (UI), and
    the start, stop and width (UI) of the open region around it, interpolated
    between points. A closed eye has width 0 and no start or stop (None).
    """
    bits = _eye_bits(bits, ui, phases)
    offsets = np.arange(phases + 1) / phases
    values = sample(t, v, first + (np.arange(len(bits))[:, None] + offsets[None, :]) * ui)
    heights = values[bits == 1].min(axis=0) - values[bits == 0].max(axis=0)
    best = int(np.argmax(heights))
    result = {"height": float(heights[best]), "phase": float(offsets[best]), "width": 0.0,
              "start": None, "stop": None}
    if heights[best] > 0:
        start, stop = _open_region(offsets, heights, best)
        result.update(width=float(stop - start), start=float(start), stop=float(stop))
    return result


def sampling_offset(t, v, ui, first, bits, instants, phases=64):
    """Mean distance (UI) of the sampling instants from the middle of the eye's open region.

    The eye is eye(t, v, ui, first, bits, phases). Late is positive, and each
    instant is first wrapped to within half a UI of the middle. The peak height
    is not used, because on a flat-topped eye it can sit anywhere across the
    opening. A closed eye, or one still open at an end of its interval, has no
    middle to measure from and raises.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("sampling instants must be a non-empty 1-D array of finite times")
    result = eye(t, v, ui, first, bits, phases)
    if result["width"] <= 0:
        raise MeasureError(f"eye is closed ({result['height'] * 1e3:.3g} mV): no middle to measure from")
    if result["start"] <= 0 or result["stop"] >= 1:
        raise MeasureError("eye is open at an end of its interval: centre it first (align_eye)")
    middle = first + (result["start"] + result["stop"]) / 2 * ui
    return circular_mean((instants - middle) / ui)


def circular_mean(phases, least_length=0.3):
    """Mean of phases in UI taken on the unit circle, in [-0.5, 0.5).

    Phases that straddle a whole UI (0.97 and 0.03) average to 0, not to 0.5. A set
    spread so widely that the mean vector is shorter than least_length has no mean.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasureError("phases must be a non-empty 1-D array of finite values")
    vector = np.mean(np.exp(2j * np.pi * phases))
    if abs(vector) < least_length:
        raise MeasureError(f"phases are spread over the UI (mean vector {abs(vector):.2f}): no mean")
    return float((np.angle(vector) / (2 * np.pi) + 0.5) % 1.0 - 0.5)


def sampling_point(crossings_ui, edges_ui):
    """Clock edges against the middle of the data eye, in UI, late positive, in [-0.5, 0.5).

    Both lists are times in UI from one reference. The eye's middle lies half a UI
    after the circular mean of the data crossings.
    """
    crossing = circular_mean(crossings_ui)
    edge = circular_mean(edges_ui)
    return float((edge - crossing) % 1.0 - 0.5)


def eye_gap(values, bits):
    """Lowest value of a one minus highest value of a zero, each value taken at its own instant."""
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    if values.ndim != 1 or values.shape != bits.shape:
        raise MeasureError(f"values and bits differ in shape: {values.shape} and {bits.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sampled value is not finite")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("eye gap needs both ones and zeros")
    return float(values[bits == 1].min() - values[bits == 0].max())


def align_eye(t, v, ui, bits, search, phases=64):
    """The first (s) that puts the middle of the open eye at mid-UI.

    The eye is found by the highest mid-UI height over first in search =
    (earliest, latest), in steps of ui/phases. Centring the open region rather
    than the peak keeps a lopsided eye clear of the interval ends, so eye() does
    not cut its width short. A closed eye returns the least closed first.
    """
    bits = _eye_bits(bits, ui, phases)
    earliest, latest = search
    if not latest >= earliest:
        raise MeasureError(f"search window {earliest:.4g} to {latest:.4g} s is empty")
    candidates = np.arange(earliest, latest + ui / (2 * phases), ui / phases)
    values = sample(t, v, candidates[:, None] + (np.arange(len(bits)) + 0.5)[None, :] * ui)
    heights = (np.where(bits == 1, values, np.inf).min(axis=1)
               - np.where(bits == 0, values, -np.inf).max(axis=1))
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(candidates[best])
    start, stop = _open_region(candidates, heights, best)
    if start <= candidates[0] or stop >= candidates[-1]:
        raise MeasureError(f"eye is still open at an end of the search window "
                           f"{earliest:.4g} to {latest:.4g} s: widen it")
    return float((start + stop) / 2)


def residual(values):
    """Largest deviation from the mean, max |v - mean(v)|."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("residual needs a non-empty 1-D array of finite values")
    return float(np.max(np.abs(values - values.mean())))


def residual_over_ui(t, v, ui, first, phases=64, count=None):
    """Largest residual over phases points across the UI, each taken over count UIs from first.

    The mean is removed at each phase on its own. count defaults to every whole
    UI from first to the end of the data.
    """
    if count is None:
        count = int(np.floor((t[-1] - first) / ui + 1e-6)) if len(t) else 0
    if ui <= 0 or count < 2 or phases < 1:
        raise MeasureError(f"residual over the UI needs ui > 0, at least 2 UIs (have {count}) and 1 phase")
    offsets = np.arange(phases) / phases
    values = sample(t, v, first + (np.arange(count)[:, None] + offsets[None, :]) * ui)
    return float(np.max(np.abs(values - values.mean(axis=0))))


def energy_pj_per_bit(t, i_supply, vdd, t0, t1, bit_rate=2e9):
    """Mean supply power over [t0, t1] (trapezoidal) divided by bit_rate, in pJ.

    i_supply is the current delivered by the supply, which is minus ngspice's
    i(vsource). A negative mean power means the sign is flipped and raises.
    """
    t, current = _waveform(t, i_supply)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"energy window {t0:.4g} to {t1:.4g} s is empty or leaves the data "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    if bit_rate <= 0:
        raise MeasureError(f"bit rate {bit_rate} must be positive")
    power = vdd * current
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    watts = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    mean_power = np.sum((watts[1:] + watts[:-1]) * np.diff(times)) / 2 / (t1 - t0)
    if mean_power < 0:
        raise MeasureError(f"mean supply power {mean_power:.4g} W is negative: check the current's sign")
    return float(mean_power / bit_rate * 1e12)


def read_dac_table(path, codes=64):
    """Codes and settled currents of the echo_dac bench's table: code, data one, data zero.

    Every code from 0 to codes - 1 must appear once, in order, with two finite currents.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, need code, one and zero")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: bad number in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: bad number in {line.strip()!r}")
        rows.append(values)
    if [int(row[0]) for row in rows] != list(range(codes)) or any(row[0] != int(row[0]) for row in rows):
        raise MeasureError(f"{path}: codes are not 0 to {codes - 1} once each, in order")
    table = np.array(rows)
    return table[:, 1], table[:, 2]


def dac_linearity(currents):
    """Linearity of a current DAC from its current at every code, one data state.

    The sign of the current does not matter, only its size. The LSB is the endpoint
    step, (|I(last)| - |I(0)|) / (codes - 1). Returns the LSB, the full scale |I(last)|,
    the smallest step in LSB (negative where the code is not monotonic), the largest
    step error |step - LSB| in LSB (DNL), and the largest distance from the endpoint
    line in LSB (INL).
    """
    size = np.abs(np.asarray(currents, dtype=float))
    if size.ndim != 1 or size.size < 3 or not np.all(np.isfinite(size)):
        raise MeasureError("currents must be at least three finite values")
    lsb = (size[-1] - size[0]) / (size.size - 1)
    if lsb <= 0:
        raise MeasureError(f"the last code's current {size[-1]:.4g} is not above the first's {size[0]:.4g}")
    steps = np.diff(size) / lsb
    line = size[0] + lsb * np.arange(size.size)
    return {
        "lsb": float(lsb),
        "full_scale": float(size[-1]),
        "step_min_lsb": float(np.min(steps)),
        "dnl_lsb": float(np.max(np.abs(steps - 1))),
        "inl_lsb": float(np.max(np.abs(size - line)) / lsb),
    }
