#!/usr/bin/env python3
"""Halsum lane bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

ROOT = deck.ROOT
UI = 1e-9
EDGE = 50e-12
SOURCE_OHM = 100
SETTLE = 20e-9

BLOCK_DECKS = ["txdrv", "frontend", "slicer", "strobe"]

READ_SEED = 0x7F
WRITE_SEED = 0x35
NEIGHBOUR_SEEDS = (0x5A, 0x13)

LANE_STOP = 180e-9
LANE_STEP = 20e-12
ECHO_STEP = 10e-12
ECHO_STOP = 60e-9
SEARCH_LOW = 40
SEARCH_HIGH = 56
MAX_LAG = 24

# bench timing, in ns from the start of the run
READ_LAUNCH = 2.0
CK0_RISE = 0.5
SERIALISER_DELAY = 0.15
CK_H_RISE = CK0_RISE + 0.5


class LaneError(RuntimeError):
    pass


def progress(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def nrz(bits, start, high, edge=EDGE):
    """PWL points of an NRZ stream whose bit k starts at start + k UI."""
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = start + index * UI
            points.append((time - edge / 2, high * bits[index - 1]))
            points.append((time + edge / 2, high * bits[index]))
    return points


def pwl_source(name, node, points, series_ohm=SOURCE_OHM):
    """Voltage source with points, through a real source impedance."""
    text = " ".join(f"{time:.4e} {value:.4f}" for time, value in points)
    if series_ohm:
        return [f"v{name} {node}_src 0 pwl({text})", f"r{name} {node}_src {node} {series_ohm}"]
    return [f"v{name} {node} 0 pwl({text})"]


def clock(period, rise_at, stop, high, edge=EDGE):
    """PWL points of a 50% clock whose first rising edge is at rise_at."""
    phase = (-rise_at) % period
    points = [(0.0, high if phase < period / 2 else 0.0)]
    time = rise_at % period - period
    while time < stop:
        for edge_time, level in ((time, high), (time + period / 2, 0.0)):
            if edge_time - edge / 2 > points[-1][0]:
                points.append((edge_time - edge / 2, high - level))
                points.append((edge_time + edge / 2, level))
        time += period
    return points


def static_source(name, node, level):
    return [f"v{name} {node}_src 0 {level:.4f}", f"r{name} {node}_src {node} 1k"]


def stimulus(vdd, stop, codes, write, far_end=True, neighbours=True):
    """Bench sources of one lane run, and the bits that they send.

    codes holds the echo weight w and the slicer trims os_e and os_o that the
    logic found on the model, and write the bit stream that the logic sends,
    repeated to fill the run.
    """
    count = int(stop / UI) + 8
    lines = ["* bench sources written by bench/lane.py"]

    # memory side: read data and the edge-aligned read strobe
    read = measure.prbs7(count, READ_SEED)
    start = READ_LAUNCH * 1e-9
    if far_end:
        lines += pwl_source("read_data", "read_data", nrz(read, start, vdd), 0)
    else:
        lines += [f"vread_data read_data 0 {vdd / 2:.4f}"]
    strobe = np.arange(count) % 2 == 0
    lines += pwl_source("read_strobe", "read_strobe", nrz(strobe.astype(int), start, vdd), 0)

    # neighbouring bits
    for index, seed in enumerate(NEIGHBOUR_SEEDS, start=1):
        if neighbours:
            aggressor = measure.prbs7(count, seed)
            lines += pwl_source(f"neighbour{index}", f"neighbour{index}",
                                nrz(aggressor, start, vdd), 0)
        else:
            lines += [f"vneighbour{index} neighbour{index} 0 {vdd / 2:.4f}"]

    # write words from the serialiser, launched on ck0
    write = np.resize(np.asarray(write, dtype=np.uint8), count)
    word_start = (CK0_RISE + SERIALISER_DELAY) * 1e-9
    for lane_bit in range(4):
        # each parallel bit holds one serial bit for a whole 4 UI word
        parallel = write[lane_bit::4]
        points = [(0.0, vdd * parallel[0])]
        for word in range(1, len(parallel)):
            if parallel[word] != parallel[word - 1]:
                time = word_start + word * 4 * UI
                points.append((time - EDGE / 2, vdd * parallel[word - 1]))
                points.append((time + EDGE / 2, vdd * parallel[word]))
        lines += pwl_source(f"d{lane_bit}", f"d{lane_bit}", points)

    # quarter-rate write clocks
    for phase, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        rise = (CK0_RISE + phase) * 1e-9
        lines += pwl_source(name, name, clock(4 * UI, rise, stop, vdd))

    # half-rate strobe phases, half a UI after the quarter-rate edges
    for shift, name in enumerate(("ck_h", "ck_hb")):
        rise = (CK_H_RISE + shift) * 1e-9
        lines += pwl_source(name, name, clock(2 * UI, rise, stop, vdd))

    # static controls
    lines += static_source("idle", "idle", 0.0)
    for name in ("w", "os_e", "os_o"):
        code = int(codes[name]) & 0x3F
        for bit in range(6):
            lines += static_source(f"{name}{bit}", f"{name}{bit}", vdd * ((code >> bit) & 1))
    lines += pwl_source("rst", "rst", [(0.0, vdd), (5e-9, vdd), (5e-9 + EDGE, 0.0)])
    return "\n".join(lines) + "\n", {"read": read, "write": write}


class Runner:
    def __init__(self, workdir, header, netlist):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist

    def deck(self, path, name, params=None):
        progress(f"running {name}")
        try:
            return deck.run(ROOT / "bench" / path, self.workdir / name, self.header,
                            self.netlist, params=params, name=name)
        except deck.DeckError as error:
            raise LaneError(str(error)) from error

    def lane(self, name, vdd, stop, weight, step=ECHO_STEP, **conditions):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        text, bits = stimulus(vdd, stop, weight, **conditions)
        (folder / "stimulus.spice").write_text(text)
        figures = self.deck("lane.sp", name, {"tstop": f"{stop:.4e}", "tmax": f"{step:.4e}"})
        if figures.get("lane_done") != 1:
            raise LaneError(f"{name}: the deck did not finish")
        table = measure.read_table(folder / "lane.txt", WAVES)
        return table, bits


WAVES = ["time", "v(xdut.xrx.outp)", "v(xdut.xrx.outn)", "v(xdut.cke)", "v(xdut.cko)",
         "v(ck4)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "v(fwd)", "v(dqs_w_far)",
         "v(vtt)", "v(dq)", "i(vsupply)"]


def sampling_instants(table, vdd, start):
    """Rising edges of cke and cko after start: the slicers' sampling instants."""
    times = []
    for name in ("v(xdut.cke)", "v(xdut.cko)"):
        edges = measure.crossings(table["time"], table[name], vdd / 2, "rise")
        times.append(edges[edges > start])
    instants = np.sort(np.concatenate(times))
    if len(instants) < 16:
        raise LaneError("the read strobe path gives too few sampling edges")
    return instants


def read_bits(table, vdd):
    """Demux words at mid-period of ck4, earliest bit first."""
    time = table["time"]
    rises = measure.crossings(time, table["v(ck4)"], vdd / 2, "rise")
    rises = rises[rises > SETTLE]
    if len(rises) < 8:
        raise LaneError("ck4 has too few edges")
    middles = (rises[:-1] + rises[1:]) / 2
    words = [measure.sample(time, table[f"v(q{bit})"], middles) > vdd / 2 for bit in range(4)]
    bits = np.column_stack(words).reshape(-1).astype(int)
    return bits, middles[0]


def dqs_w_edges(table):
    """Both edges of the received DQS_W after the settling time: the memory's sampling instants."""
    time = table["time"]
    edges = measure.crossings(time, table["v(dqs_w_far)"] - table["v(vtt)"], 0.0, "both")
    edges = edges[edges > SETTLE]
    if len(edges) < 16:
        raise LaneError("DQS_W has too few edges at the memory")
    return edges


def forward_wave(table):
    """Wave from the slice at the memory's tap, against VTT."""
    return table["v(fwd)"] - table["v(vtt)"]


def write_samples(table):
    """Forward wave at the memory's sampling instants, less its mean, and the instants.

    The memory compares the forward wave with its own mean over the run, as a
    trained reference (VrefDQ) would, because the line's DC level is the stage's
    trip point and not VTT.
    """
    time = table["time"]
    edges = dqs_w_edges(table)
    forward = forward_wave(table)
    reference = mean_after(time, forward, SETTLE)
    return measure.sample(time, forward, edges) - reference, edges


def mean_after(time, wave, start):
    """Time average of a waveform from start to its end."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise LaneError("no waveform after the settling time")
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(wave[keep], time[keep]) / span)


def sent_from(bits, time, start_ns):
    """Sent bits from the one launched at or after time."""
    return bits[int(np.ceil((time - start_ns * 1e-9) / UI)):]


def slicer_input(table):
    """Differential slicer input, outp - outn."""
    return table["v(xdut.xrx.outp)"] - table["v(xdut.xrx.outn)"]


def sampled_slicer_input(table, vdd):
    """Slicer input at the sampling instants after the settling time."""
    instants = sampling_instants(table, vdd, SETTLE)
    return measure.sample(table["time"], slicer_input(table), instants), instants


def echo_residual(table, vdd):
    """Slicer-input residual at the sampling instants, and over the whole UI."""
    values, instants = sampled_slicer_input(table, vdd)
    over_ui = measure.residual_over_ui(table["time"], slicer_input(table), UI, instants[0])
    return measure.residual(values), over_ui


def choose_weight(low_run, high_run, vdd):
    """Echo weight from the slicer input at two codes either side of nominal.

    The converter compresses a large echo, so the two codes sit close to the
    nominal 47, where the residual is small and linear in the code.
    """
    samples = [sampled_slicer_input(table, vdd)[0] for table in (low_run, high_run)]
    count = min(len(samples[0]), len(samples[1]))
    low, high = samples[0][:count], samples[1][:count]
    span = SEARCH_HIGH - SEARCH_LOW

    def predicted(code):
        return measure.residual(low + (high - low) * (code - SEARCH_LOW) / span)

    return min(range(64), key=predicted)


def eye_at(time, wave, bits, launch_ns, search_ui, instants):
    """Eye of a stream launched at launch_ns, seen after an unknown delay.

    Returns the eye and the mean offset (UI) of the sampling instants from the
    middle of its open region.
    """
    keep = time > SETTLE
    skip = int(np.ceil((SETTLE - launch_ns * 1e-9) / UI)) + 2
    count = int((time[-1] - SETTLE) / UI) - search_ui - 4
    window = bits[skip:skip + count]
    launch = launch_ns * 1e-9 + skip * UI
    first = measure.align_eye(time[keep], wave[keep], UI, window,
                              (launch, launch + search_ui * UI))
    eye = measure.eye(time[keep], wave[keep], UI, first, window)
    offset = measure.sampling_offset(time[keep], wave[keep], UI, first, window, instants)
    return eye, offset


def run_lane(runner, vdd):
    figures = {}

    # block benches, and the echo at two codes for the weight
    with ThreadPoolExecutor(max_workers=len(BLOCK_DECKS) + 2) as pool:
        blocks = [pool.submit(runner.deck, f"blocks/{name}.sp", f"block_{name}")
                  for name in BLOCK_DECKS]
        echoes = [pool.submit(runner.lane, f"echo_w{code}", vdd, ECHO_STOP, code,
                              far_end=False, neighbours=False)
                  for code in (SEARCH_LOW, SEARCH_HIGH)]
        for future in blocks:
            figures.update(future.result())
        low_run, high_run = (future.result()[0] for future in echoes)

    # echo weight, stand-in for the calibration logic
    weight = choose_weight(low_run, high_run, vdd)
    figures["echo_weight"] = weight
    progress(f"echo weight {weight}")

    # residual echo with far end and neighbours silent, and both directions
    with ThreadPoolExecutor(max_workers=2) as pool:
        silent = pool.submit(runner.lane, "echo", vdd, ECHO_STOP, weight,
                             far_end=False, neighbours=False)
        active = pool.submit(runner.lane, "both", vdd, LANE_STOP, weight, LANE_STEP)
        echo_table, _ = silent.result()
        table, bits = active.result()

    at_instants, over_ui = echo_residual(echo_table, vdd)
    figures["echo_residual_mv"] = at_instants * 1e3
    figures["echo_residual_ui_mv"] = over_ui * 1e3
    figures.update(lane_figures(table, bits, vdd))
    return figures


def lane_figures(table, bits, vdd):
    """Bit comparison, eyes and energy of the run with both directions active."""
    figures = read_figures(table, bits, vdd)
    figures.update(write_figures(table, bits))
    figures["errors"] = figures["read_errors"] + figures["write_errors"]

    # energy per bit, 2 Gb/s per pin
    time = table["time"]
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(
        time, -table["i(vsupply)"], vdd, SETTLE, time[-1])
    return figures


def read_figures(table, bits, vdd):
    """Read bits, and the eye at the slicer input against the read strobe's sampling edges."""
    received, first = read_bits(table, vdd)
    sent = sent_from(bits["read"], first, READ_LAUNCH)
    errors, count, lag = measure.compare_bits(sent, received, MAX_LAG)

    instants = sampling_instants(table, vdd, SETTLE)
    eye, offset = eye_at(table["time"], slicer_input(table), bits["read"], READ_LAUNCH, 12, instants)
    return {"read_errors": errors, "read_bits": count, "read_latency_ui": lag,
            "eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width"],
            "sample_offset_ui": offset}


def write_figures(table, bits):
    """Write bits, and the write eye at the memory's tap against the received DQS_W."""
    values, instants = write_samples(table)
    launch = CK0_RISE + SERIALISER_DELAY
    sent = sent_from(bits["write"], instants[0], launch)
    errors, count, lag = measure.compare_bits(sent, (values > 0).astype(int), MAX_LAG)

    # gap at the memory's own sampling instants, and the eye over the whole UI
    gap = measure.eye_gap(values[lag:lag + count], sent[:count])
    eye, offset = eye_at(table["time"], forward_wave(table), bits["write"], launch, 16, instants)
    return {"write_errors": errors, "write_bits": count, "write_latency_ui": lag,
            "write_eye_height_mv": gap * 1e3, "write_eye_peak_mv": eye["height"] * 1e3,
            "write_eye_width_ui": eye["width"], "write_sample_offset_ui": offset}


def main():
    parser = argparse.ArgumentParser(description="Halsum lane bench")
    parser.add_argument("--corner", help="corner for a run outside signoff")
    parser.add_argument("--dir", help="run folder for a run outside signoff")
    args = parser.parse_args()

    if args.corner:
        if not args.dir:
            parser.error("--corner needs --dir")
        workdir = Path(args.dir)
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(deck.corner_header(args.corner))
        netlist = deck.built_netlist(workdir)
        vdd = deck.CORNERS[args.corner]["vdd"]
    else:
        needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            print(f"lane: {', '.join(missing)} not set; run under signoff or give --corner and --dir")
            return 2
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (header, netlist):
            if not Path(path).exists():
                print(f"lane: {path} is missing")
                return 2

    try:
        figures = run_lane(Runner(workdir, header, netlist), vdd)
    except (LaneError, deck.DeckError, ValueError) as error:
        print(f"lane: FAILED: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
