#!/usr/bin/env python3
"""Halsum lane bench"""

import argparse
import os
import re
import subprocess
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

BLOCK_DECKS = ["blocks/txdrv.sp", "blocks/frontend.sp", "blocks/slicer.sp", "blocks/strobe.sp",
               "channel_pulse.sp"]
MODEL_BINARY = ROOT / "build" / "model" / "halsum_tb"

READ_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x5A, 0x13)

LANE_STOP = 180e-9
LANE_STEP = 20e-12
ECHO_STEP = 10e-12
ECHO_STOP = 60e-9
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

    def lane(self, name, vdd, stop, codes, write, step=ECHO_STEP, **conditions):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        text, bits = stimulus(vdd, stop, codes, write, **conditions)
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


def block_figures(runner):
    """Block decks and the channel's step, run side by side."""
    figures = {}
    with ThreadPoolExecutor(max_workers=len(BLOCK_DECKS)) as pool:
        futures = [pool.submit(runner.deck, path, Path(path).stem if "/" not in path
                               else f"block_{Path(path).stem}") for path in BLOCK_DECKS]
        for future in futures:
            figures.update(future.result())

    # leave the step tables to the model's parameter file
    return {name: value for name, value in figures.items() if not re.search(r"_\d+$", name)}


def script(args, what):
    """Output of one of the project's scripts or the model, which must exit 0."""
    progress(f"running {what}")
    result = subprocess.run([str(arg) for arg in args], cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:]) or "no output"
        raise LaneError(f"{what} exited {result.returncode}: {tail}")
    figures, failures = deck.parse_figures(result.stdout)
    fatal = [line for line in failures if "fatal" in line.lower() or "failed" in line.lower()]
    if fatal:
        raise LaneError(f"{what}: {fatal[0]}")
    return figures


def read_write_bits(path):
    """Bits that the logic sent in run mode, one line of 0 and 1."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"{path}: the model wrote no write bits")
    text = "".join(path.read_text().split())
    if len(text) < 256 or set(text) - {"0", "1"}:
        raise LaneError(f"{path}: {len(text)} write bits, or a character other than 0 and 1")
    return np.array([int(bit) for bit in text], dtype=np.uint8)


def train(workdir):
    """Model parameters from this run's decks, then the logic on the model from reset to run.

    Returns the codes that the logic found, the write bits that it sent in run
    mode, and the model's figures. A training that ends in cal_fail is not done:
    the bench then prints the word clocks that it waited as cal_word_clocks, and
    with no run mode there are no write bits (None) and no eye.
    """
    workdir = Path(workdir)
    if not MODEL_BINARY.exists():
        raise LaneError(f"{MODEL_BINARY} is missing (make model)")
    params = workdir / "model.params"
    figures = {f"param_{name}": value for name, value in script(
        [sys.executable, ROOT / "model" / "params.py", workdir, "--out", params],
        "model parameters").items()}
    figures.update({f"budget_{name}": value for name, value in script(
        [sys.executable, ROOT / "model" / "budget.py", workdir], "budget").items()})

    eye_file = workdir / "model_eye.txt"
    write_file = workdir / "model_write_bits.txt"
    model = script([MODEL_BINARY, f"+params={params}", f"+eye_file={eye_file}",
                    f"+write_file={write_file}"], "logic on the model")
    needed = ["cal_word_clocks", "waited_word_clocks", "done", "cal_fail", "w", "os_e", "os_o",
              "lag", "rotation", "read_errors", "read_bits_checked", "w_best", "os_e_best",
              "os_o_best"]
    missing = [name for name in needed if name not in model]
    if missing:
        raise LaneError(f"the model run printed no {', '.join(missing)}")
    trained = model["done"] == 1 and model["cal_fail"] == 0
    if not trained:
        model["cal_word_clocks"] = model["waited_word_clocks"]
        progress(f"training did not pass: cal_fail {model['cal_fail']:g}, "
                 f"waited {model['waited_word_clocks']:g} word clocks")
    figures.update({name if name.startswith("cal_") else f"model_{name}": value
                    for name, value in model.items()})
    codes = {"w": int(model["w"]), "os_e": int(model["os_e"]), "os_o": int(model["os_o"])}
    if not trained:
        return codes, None, figures

    # eye and margin of the run-mode slicer input
    eye = script([sys.executable, ROOT / "model" / "eye.py", eye_file], "model eye")
    for name in ("eye_height_mv", "eye_width_ui", "sample_offset_ui", "timing_margin_ui",
                 "noise_sigma_mv", "jitter_sigma_ui", "bits"):
        if name not in eye:
            raise LaneError(f"model/eye.py printed no {name}")
    figures.update({f"model_{name}": value for name, value in eye.items()})
    figures["timing_margin_ui"] = eye["timing_margin_ui"]
    return codes, read_write_bits(write_file), figures


def run_model(runner):
    """Bench model: block decks, the model's parameters and the logic on the model."""
    figures = block_figures(runner)
    codes, write, trained = train(runner.workdir)
    figures.update(trained)
    return figures, codes, write


def run_lane(runner, vdd):
    figures, codes, write = run_model(runner)
    if write is None:
        raise LaneError("training on the model did not pass, so the lane has no codes to run")
    progress(f"codes from the logic on the model: w {codes['w']}, os_e {codes['os_e']}, "
             f"os_o {codes['os_o']}")

    # residual echo with far end and neighbours silent, and both directions
    with ThreadPoolExecutor(max_workers=2) as pool:
        silent = pool.submit(runner.lane, "echo", vdd, ECHO_STOP, codes, write,
                             far_end=False, neighbours=False)
        active = pool.submit(runner.lane, "both", vdd, LANE_STOP, codes, write, LANE_STEP)
        echo_table, _ = silent.result()
        table, bits = active.result()

    at_instants, over_ui = echo_residual(echo_table, vdd)
    figures["echo_residual_mv"] = at_instants * 1e3
    figures["echo_residual_ui_mv"] = over_ui * 1e3
    figures.update(lane_figures(table, bits, vdd))
    figures["model_eye_error_pct"] = eye_error_pct(figures["model_eye_height_mv"],
                                                   figures["eye_height_mv"])
    return figures


def eye_error_pct(model_mv, transistor_mv):
    """Model eye height against the transistors', in percent of the transistors'."""
    if not transistor_mv > 0:
        raise LaneError(f"the transistor eye is closed ({transistor_mv:.3g} mV)")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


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
    parser.add_argument("--model", action="store_true",
                        help="stop after the logic has trained on the model (bench model)")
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
        runner = Runner(workdir, header, netlist)
        figures = run_model(runner)[0] if args.model else run_lane(runner, vdd)
    except (LaneError, deck.DeckError, ValueError) as error:
        print(f"lane: FAILED: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
