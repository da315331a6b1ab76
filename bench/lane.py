#!/usr/bin/env python3
"""Halsum lane bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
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
               "channel_pulse.sp", "blocks/echo_dac.sp"]
MODEL_BINARY = ROOT / "build" / "model" / "halsum_tb"
BYTE_BINARY = ROOT / "build" / "byte" / "halsum_byte_tb"
BYTE_BITS = 8
BYTE_RUN_WORDS = 200

READ_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x5A, 0x13)

LANE_STOP = 180e-9
LANE_STEP = 20e-12
ECHO_STEP = 10e-12
ECHO_STOP = 60e-9
MAX_LAG = 24

# strobe deck: cke edges and data crossings printed for the sampling point
STROBE_EDGES = 8
STROBE_CROSSINGS = 10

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


def read_phase(text):
    """Shift of the memory's read data and DQS_R, in UI from 0 up to 1."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LaneError(f"read phase {text!r} is not a number of UI") from None
    if not 0 <= value < 1:
        raise LaneError(f"read phase {text!r} must lie from 0 up to 1 UI")
    return value


def read_launch(phase):
    """Launch of the first read bit and DQS_R edge, in ns, at a read phase in UI."""
    return READ_LAUNCH + read_phase(phase) * UI * 1e9


def model_strobe_phase(phase=0.0):
    """The model's +strobe_phase_ui for a read phase of this bench, in UI from 0 up to 1.

    The model launches the memory on its own ck0 grid, while this bench launches
    it READ_LAUNCH - CK0_RISE after a ck0 rise, so the two must be told apart for
    the model to sample the same point of the local UI as the lane.
    """
    shift = (READ_LAUNCH - CK0_RISE) * 1e-9 / UI + read_phase(phase)
    return round(shift % 1.0, 6)


def stimulus(vdd, stop, codes, write, far_end=True, neighbours=True, phase=0.0):
    """Bench sources of one lane run, and the bits that they send.

    codes holds the echo weight w and the slicer trims os_e and os_o that the
    logic found on the model, and write the bit stream that the logic sends,
    repeated to fill the run. phase delays the memory's read data and DQS_R
    together against the local transmit clocks, in UI.
    """
    count = int(stop / UI) + 8
    lines = ["* bench sources written by bench/lane.py"]

    # memory side: read data and the edge-aligned read strobe
    read = measure.prbs7(count, READ_SEED)
    start = read_launch(phase) * 1e-9
    if far_end:
        lines += pwl_source("read_data", "read_data", nrz(read, start, vdd), 0)
    else:
        lines += [f"vread_data read_data 0 {vdd / 2:.4f}"]
    strobe = np.arange(count) % 2 == 0
    lines += pwl_source("read_strobe", "read_strobe", nrz(strobe.astype(int), start, vdd), 0)

    # Keep the neighbours on the unshifted launch, because a read phase moves only the memory.
    for index, seed in enumerate(NEIGHBOUR_SEEDS, start=1):
        if neighbours:
            aggressor = measure.prbs7(count, seed)
            lines += pwl_source(f"neighbour{index}", f"neighbour{index}",
                                nrz(aggressor, READ_LAUNCH * 1e-9, vdd), 0)
        else:
            lines += [f"vneighbour{index} neighbour{index} 0 {vdd / 2:.4f}"]

    # write words and the local clocks
    write_lines, write = word_sources(vdd, count, write)
    lines += write_lines
    lines += clock_sources(vdd, stop)

    # static controls
    lines += static_source("idle", "idle", 0.0)
    lines += code_sources(vdd, codes)
    lines += pwl_source("rst", "rst", [(0.0, vdd), (5e-9, vdd), (5e-9 + EDGE, 0.0)])
    return "\n".join(lines) + "\n", {"read": read, "write": write}


def word_sources(vdd, count, write, suffix=""):
    """Sources of the write words, launched on ck0, and the write stream repeated to count bits.

    suffix follows each node name (d0 to d3), for a deck with more than one bit.
    """
    lines = []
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
        lines += pwl_source(f"d{lane_bit}{suffix}", f"d{lane_bit}{suffix}", points)
    return lines, write


def clock_sources(vdd, stop):
    """Sources of the quarter-rate write clocks and the half-rate strobe phases."""
    lines = []

    # quarter-rate write clocks
    for phase, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        rise = (CK0_RISE + phase) * 1e-9
        lines += pwl_source(name, name, clock(4 * UI, rise, stop, vdd))

    # half-rate strobe phases, half a UI after the quarter-rate edges
    for shift, name in enumerate(("ck_h", "ck_hb")):
        rise = (CK_H_RISE + shift) * 1e-9
        lines += pwl_source(name, name, clock(2 * UI, rise, stop, vdd))
    return lines


def code_sources(vdd, codes, suffix=""):
    """Static sources of the codes w, os_e, os_o and deskew, bit 0 of each code first."""
    lines = []
    for name in ("w", "os_e", "os_o", "deskew"):
        code = int(codes[name]) & 0x3F
        for bit in range(6):
            lines += static_source(f"{name}{bit}{suffix}", f"{name}{bit}{suffix}",
                                   vdd * ((code >> bit) & 1))
    return lines


class Runner:
    def __init__(self, workdir, header, netlist, jobs=None):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.jobs = jobs or len(BLOCK_DECKS)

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
    with ThreadPoolExecutor(max_workers=min(runner.jobs, len(BLOCK_DECKS))) as pool:
        futures = [pool.submit(runner.deck, path, Path(path).stem if "/" not in path
                               else f"block_{Path(path).stem}") for path in BLOCK_DECKS]
        for future in futures:
            figures.update(future.result())
    return figures


def without_tables(figures):
    """Figures less the step and delay tables, which go to the model's parameter file."""
    return {name: value for name, value in figures.items() if not re.search(r"_\d+$", name)}


def deskew_shift_ui(figures, code):
    """Deskew delay at code less its delay at code 0, in UI, from the strobe deck's table."""
    names = [f"deskew_{edge}_{index}" for edge in ("rise", "fall") for index in (0, code)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise LaneError(f"the strobe deck printed no {', '.join(missing)}")
    rise_0, rise, fall_0, fall = (figures[name] for name in (names[0], names[1], names[2], names[3]))
    return ((rise + fall) - (rise_0 + fall_0)) / 2 * 1e-12 / UI


def strobe_sampling_point(figures, shift_ui=0.0):
    """cke edges of the strobe deck, moved by shift_ui, against the middle of its data eye."""
    edges = [figures.get(f"strobe_edge_{k}") for k in range(1, STROBE_EDGES + 1)]
    crossings = [figures.get(f"strobe_cross_{k}") for k in range(1, STROBE_CROSSINGS + 1)]
    if None in edges or None in crossings:
        raise LaneError(f"the strobe deck printed {len(edges) - edges.count(None)} of "
                        f"{STROBE_EDGES} cke edges and {len(crossings) - crossings.count(None)} "
                        f"of {STROBE_CROSSINGS} data crossings")
    return measure.sampling_point(crossings, np.asarray(edges) + shift_ui)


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


def train(workdir, phase=0.0):
    """Model parameters from this run's decks, then the logic on the model from reset to run.

    Returns the codes that the logic found, the write bits that it sent in run
    mode, and the model's figures. A training that ends in cal_fail is not done:
    the bench then prints the word clocks that it waited as cal_word_clocks and
    training_word_clocks, and with no run mode there are no write bits (None) and
    no eye. The model runs at the lane's read phase (phase, in UI).
    """
    workdir = Path(workdir)
    if not MODEL_BINARY.exists():
        raise LaneError(f"{MODEL_BINARY} is missing (make model)")
    params, figures = model_parameters(workdir)

    eye_file = workdir / "model_eye.txt"
    write_file = workdir / "model_write_bits.txt"
    model = script([MODEL_BINARY, f"+params={params}", f"+eye_file={eye_file}",
                    f"+write_file={write_file}", f"+strobe_phase_ui={model_strobe_phase(phase):g}"],
                   "logic on the model")
    needed = ["cal_word_clocks", "training_word_clocks", "waited_word_clocks", "done", "cal_fail",
              "w", "os_e", "os_o", "deskew", "lag", "rotation", "read_errors",
              "read_bits_checked", "w_best", "os_e_best", "os_o_best"]
    missing = [name for name in needed if name not in model]
    if missing:
        raise LaneError(f"the model run printed no {', '.join(missing)}")
    trained = model["done"] == 1 and model["cal_fail"] == 0
    if not trained:
        model["cal_word_clocks"] = model["waited_word_clocks"]
        model["training_word_clocks"] = model["waited_word_clocks"]
        progress(f"training did not pass: cal_fail {model['cal_fail']:g}, "
                 f"waited {model['waited_word_clocks']:g} word clocks")
    figures.update({name if name.startswith(("cal_", "training_")) else f"model_{name}": value
                    for name, value in model.items()})
    codes = {name: int(model[name]) for name in ("w", "os_e", "os_o", "deskew")}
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


def model_parameters(workdir):
    """The model's parameter file from this run's block decks, and the energy and echo budget."""
    workdir = Path(workdir)
    params = workdir / "model.params"
    figures = {f"param_{name}": value for name, value in script(
        [sys.executable, ROOT / "model" / "params.py", workdir, "--out", params],
        "model parameters").items()}
    figures.update({f"budget_{name}": value for name, value in script(
        [sys.executable, ROOT / "model" / "budget.py", workdir], "budget").items()})
    return params, figures


def byte_figures(printed, bits=BYTE_BITS):
    """The byte bench top's figures as byte_*. A missing figure fails.

    A byte that ends in cal_fail is reported with its figures, not raised, because
    the slice's own figures of the same run still stand.
    """
    per_bit = ["deskew", "w", "w_best", "os_e", "os_o", "lag", "rotation", "word_delay",
               "read_errors", "read_bits_checked", "failed", "first_word_clock"]
    needed = ["cal_word_clocks", "training_word_clocks", "done", "cal_fail", "fail_step",
              "failed_bits", "word_range", "read_errors", "read_bits_checked",
              "first_word_spread", "byte_pass"]
    needed += [f"bit{bit}_{name}" for bit in range(bits) for name in per_bit]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise LaneError(f"the byte run printed no {', '.join(missing[:4])}"
                        f"{' and more' if len(missing) > 4 else ''}")
    return {name if name.startswith("byte_") else f"byte_{name}": value
            for name, value in printed.items()}


def train_byte(workdir, conditions=()):
    """The byte's logic trained on eight slices of this run's model, sharing one strobe path.

    conditions are further plusargs of the byte bench top, such as per-bit skews.
    """
    if not BYTE_BINARY.exists():
        raise LaneError(f"{BYTE_BINARY} is missing (make byte)")
    params = Path(workdir) / "model.params"
    figures = byte_figures(script([BYTE_BINARY, f"+params={params}",
                                   f"+run_words={BYTE_RUN_WORDS}", *conditions],
                                  "byte logic on the model"))
    progress(f"byte: pass {figures['byte_pass']:g}, cal_fail {figures['byte_cal_fail']:g}, "
             f"{figures['byte_read_errors']:g} errors in {figures['byte_read_bits_checked']:g} bits")
    return figures


def run_model(runner, phase=0.0):
    """Bench model: block decks, the model's parameters and the logic on the model.

    The strobe deck's cke edges are taken at deskew code 0, so the sampling point is
    moved by the deskew delay at the code that the logic found.
    """
    blocks = block_figures(runner)
    codes, write, trained = train(runner.workdir, phase)
    figures = without_tables(blocks)
    figures.update(trained)
    figures.update(train_byte(runner.workdir))
    figures["sample_point_ui"] = strobe_sampling_point(
        blocks, deskew_shift_ui(blocks, codes["deskew"]))
    return figures, codes, write


def run_lane(runner, vdd, phase=0.0):
    figures, codes, write = run_model(runner, phase)
    figures.update(transistor_lane(runner, vdd, codes, write, figures, phase))
    return figures


def transistor_lane(runner, vdd, codes, write, trained, phase=0.0):
    """Far-end-silent lane and the lane with both directions, on the codes from the model."""
    if write is None:
        raise LaneError("training on the model did not pass, so the lane has no codes to run")
    progress(f"codes from the logic on the model: w {codes['w']}, os_e {codes['os_e']}, "
             f"os_o {codes['os_o']}, deskew {codes['deskew']}, read phase {phase:g} UI")

    # residual echo with far end and neighbours silent, and both directions
    with ThreadPoolExecutor(max_workers=min(runner.jobs, 2)) as pool:
        silent = pool.submit(runner.lane, "echo", vdd, ECHO_STOP, codes, write,
                             far_end=False, neighbours=False, phase=phase)
        active = pool.submit(runner.lane, "both", vdd, LANE_STOP, codes, write, LANE_STEP,
                             phase=phase)
        echo_table, _ = silent.result()
        table, bits = active.result()

    figures = {}
    at_instants, over_ui = echo_residual(echo_table, vdd)
    figures["echo_residual_mv"] = at_instants * 1e3
    figures["echo_residual_ui_mv"] = over_ui * 1e3
    figures.update(lane_figures(table, bits, vdd, read_launch(phase)))
    figures["model_eye_error_pct"] = eye_error_pct(trained["model_eye_height_mv"],
                                                   figures["eye_height_mv"])
    return figures


def eye_error_pct(model_mv, transistor_mv):
    """Model eye height against the transistors', in percent of the transistors'."""
    if not transistor_mv > 0:
        raise LaneError(f"the transistor eye is closed ({transistor_mv:.3g} mV)")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


def lane_figures(table, bits, vdd, launch_ns=READ_LAUNCH):
    """Bit comparison, eyes and energy of the run with both directions active."""
    figures = read_figures(table, bits, vdd, launch_ns)
    figures.update(write_figures(table, bits))
    figures["errors"] = figures["read_errors"] + figures["write_errors"]

    # energy per bit, 2 Gb/s per pin
    time = table["time"]
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(
        time, -table["i(vsupply)"], vdd, SETTLE, time[-1])
    return figures


def read_figures(table, bits, vdd, launch_ns=READ_LAUNCH):
    """Read bits, and the eye at the slicer input against the read strobe's sampling edges."""
    received, first = read_bits(table, vdd)
    sent = sent_from(bits["read"], first, launch_ns)
    errors, count, lag = measure.compare_bits(sent, received, MAX_LAG)

    instants = sampling_instants(table, vdd, SETTLE)
    eye, offset = eye_at(table["time"], slicer_input(table), bits["read"], launch_ns, 12, instants)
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


CONFIGURATION = ROOT / "signoff" / "halsum.toml"
SWEEP_FIGURES = ["errors", "echo_residual_mv", "echo_residual_ui_mv", "eye_height_mv",
                 "sample_offset_ui"]


def spec_rows(path=CONFIGURATION, root=ROOT):
    """Rows of a signoff configuration and of the files that it includes, includes first."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LaneError(f"{path}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(Path(root) / name, root)
    for row in data.get("spec", []):
        if not {"name", "figure"} <= set(row) or not {"min", "max"} & set(row):
            raise LaneError(f"{path}: row {row.get('name', '?')} has no figure or no limit")
        rows.append(row)
    return rows


def verdict(row, value):
    """Whether a figure lies inside a row's min and max: ok, or miss."""
    if not math.isfinite(value):
        return "miss"
    if "min" in row and value < row["min"]:
        return "miss"
    if "max" in row and value > row["max"]:
        return "miss"
    return "ok"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f">= {row['min']:g}{unit}"
    else:
        text = f"<= {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def held_text(row):
    text = ", ".join(row["corners"]) if "corners" in row else "every corner"
    return text + (f", {row['samples']} samples" if "samples" in row else "")


def columns(lines):
    """Lines of cells as text in aligned columns."""
    widths = [max(len(line[index]) for line in lines) for index in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines) + "\n"


def row_table(results, rows):
    """Each row with a figure at some corner against that corner's figure.

    results maps a corner to its figures (BENCH.NAME) and failures. Returns the
    table and the misses of binding rows as (corner, row, value).
    """
    corners = list(results)
    lines = [["row", "limit", "held at"] + corners]
    misses = []
    for row in rows:
        values = [results[corner]["figures"].get(row["figure"]) for corner in corners]
        if all(value is None for value in values):
            continue
        cells = []
        for corner, value in zip(corners, values):
            if value is None:
                cells.append("-")
                continue
            missed = verdict(row, value) == "miss"
            cells.append(f"{value:.4g}" + (" MISS" if missed else ""))
            if missed and not row.get("stretch"):
                misses.append((corner, row["name"], value))
        lines.append([row["name"], limit_text(row), held_text(row)] + cells)
    return columns(lines), misses


def source_text():
    """Commit of the worktree, and whether it has changes of its own."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown (no git)"
    return f"commit {commit}" + (" with uncommitted changes" if changed.strip() else "")


def corner_runner(corner, workdir, jobs):
    """Runner with its own header and leaf netlists for a run outside signoff."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(deck.corner_header(corner))
    return Runner(workdir, header, deck.built_netlist(workdir, drawn=deck.DRAWN), jobs)


def crossed_corner(corner, workdir, jobs, with_lane=False):
    """Model bench, return loss and the slicer offset at its nominal sample at one corner.

    The lane bench runs the same block decks and training as the model bench,
    so its rows on block figures read the model bench's figures. with_lane adds
    the whole transistor lane on the codes that the logic found.
    """
    result = {"figures": {}, "failures": []}
    runner = corner_runner(corner, workdir, jobs)
    try:
        figures, codes, write = run_model(runner)
    except (LaneError, deck.DeckError, ValueError) as error:
        result["failures"].append(f"model: {error}")
    else:
        for bench in ("model", "lane"):
            result["figures"].update({f"{bench}.{name}": value for name, value in figures.items()})
        if with_lane:
            vdd = deck.CORNERS[corner]["vdd"]
            try:
                lane = transistor_lane(runner, vdd, codes, write, figures)
                result["figures"].update({f"lane.{name}": value for name, value in lane.items()})
            except (LaneError, deck.DeckError, ValueError) as error:
                result["failures"].append(f"lane: {error}")

    # return loss brings its own SPICE levels, and the slicer deck needs none
    with ThreadPoolExecutor(max_workers=min(runner.jobs, 2)) as pool:
        futures = {name: pool.submit(runner_deck, runner, f"{name}.sp", name)
                   for name in ("return_loss", "slicer_offset")}
        for name, future in futures.items():
            try:
                result["figures"].update({f"{name}.{key}": value
                                          for key, value in future.result().items()})
            except (LaneError, deck.DeckError) as error:
                result["failures"].append(f"{name}: {error}")

    # keep every figure beside the run
    lines = [f"{name} = {value:.6g}" for name, value in result["figures"].items()]
    lines += [f"failed: {text}" for text in result["failures"]]
    (runner.workdir / "figures.txt").write_text("\n".join(lines) + "\n")
    return result


def runner_deck(runner, path, name):
    progress(f"running {name}")
    return deck.run(ROOT / "bench" / path, runner.workdir / name, runner.header,
                    runner.netlist, name=name, levels=[])


def crossed(corners, workdir, jobs, lane_at=None):
    """Short benches at each corner, and the lane at lane_at, as a table against the rows."""
    if lane_at and lane_at not in corners:
        raise LaneError(f"--lane-at {lane_at} is not among the corners {', '.join(corners)}")
    rows = spec_rows()
    source = source_text()
    results = {}
    for corner in corners:
        progress(f"corner {corner}")
        results[corner] = crossed_corner(corner, Path(workdir) / corner, jobs, corner == lane_at)

    table, misses = row_table(results, rows)
    lines = [f"Crossed corners, tia, tia_copy and s2d extracted, other blocks schematic, {source}", ""]
    for corner in corners:
        setting = deck.CORNERS[corner]
        res, cap = setting["res"] or "typical", setting["cap"] or "typical"
        rescap = f"res and cap {res}" if res == cap else f"res {res}, cap {cap}"
        lines.append(f"{corner}: {setting['process']} devices, {setting['vdd']:g} V, "
                     f"{setting['temp']:g} C, {rescap}")
    lines += ["", table.rstrip(), ""]
    failures = [(corner, text) for corner in corners for text in results[corner]["failures"]]
    lines.append(f"runs that failed: {len(failures)}")
    lines += [f"  {corner}: {text}" for corner, text in failures]
    lines.append(f"rows missed, stretch rows not counted: {len(misses)}")
    lines += [f"  {corner}: {name} = {value:.4g}" for corner, name, value in misses]
    return "\n".join(lines) + "\n", len(failures) + len(misses)


def phase_sweep(corners, phases, workdir, jobs):
    """Lane at each read phase and corner, with one model training per corner."""
    source = source_text()
    lines = [["corner", "read phase UI", "w, os_e, os_o"] + SWEEP_FIGURES]
    failures = []
    for corner in corners:
        runner = corner_runner(corner, Path(workdir) / corner, jobs)
        vdd = deck.CORNERS[corner]["vdd"]
        try:
            trained, codes, write = run_model(runner)
        except (LaneError, deck.DeckError, ValueError) as error:
            failures.append(f"{corner}: model: {error}")
            continue
        code_text = f"{codes['w']}, {codes['os_e']}, {codes['os_o']}"
        for phase in phases:
            progress(f"corner {corner}, read phase {phase:g} UI")
            shifted = Runner(runner.workdir / f"phase_{phase:g}", runner.header, runner.netlist, jobs)
            try:
                figures = transistor_lane(shifted, vdd, codes, write, trained, phase)
            except (LaneError, deck.DeckError, ValueError) as error:
                failures.append(f"{corner} at {phase:g} UI: {error}")
                lines.append([corner, f"{phase:g}", code_text] + ["failed"] * len(SWEEP_FIGURES))
                continue
            lines.append([corner, f"{phase:g}", code_text]
                         + [f"{figures[name]:.4g}" for name in SWEEP_FIGURES])
            (shifted.workdir / "figures.txt").write_text(
                "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))

    text = [f"Read phase sweep, tia, tia_copy and s2d extracted, other blocks schematic, {source}", "",
            columns(lines).rstrip(), "", f"runs that failed: {len(failures)}"]
    text += [f"  {failure}" for failure in failures]
    return "\n".join(text) + "\n", len(failures)


def names(text):
    return [name for name in re.split(r"[,\s]+", text or "") if name]


CODE_RANGES = {"w": (0, 63), "os_e": (-32, 31), "os_o": (-32, 31), "deskew": (0, 63)}


def held_codes(text):
    """Codes given as w=N,os_e=N,os_o=N,deskew=N, each once and inside its range."""
    codes = {}
    for item in names(text):
        name, equals, value = item.partition("=")
        if not equals or name not in CODE_RANGES:
            raise LaneError(f"held code {item!r} is not one of {', '.join(CODE_RANGES)} as NAME=N")
        if name in codes:
            raise LaneError(f"held code {name} is given twice")
        try:
            code = int(value)
        except ValueError:
            raise LaneError(f"held code {item!r} is not a whole number") from None
        low, high = CODE_RANGES[name]
        if not low <= code <= high:
            raise LaneError(f"held code {name} = {code} lies outside {low} to {high}")
        codes[name] = code
    missing = [name for name in CODE_RANGES if name not in codes]
    if missing:
        raise LaneError(f"held codes lack {', '.join(missing)}")
    return codes


def held_echo(args, phase):
    """--held-codes: the far-end-silent lane alone, on codes and write bits from an earlier run."""
    codes = held_codes(args.held_codes)
    write = read_write_bits(args.write_bits)
    runner = corner_runner(args.corner, args.dir, args.jobs)
    vdd = deck.CORNERS[args.corner]["vdd"]
    progress(f"held codes: w {codes['w']}, os_e {codes['os_e']}, os_o {codes['os_o']}, "
             f"deskew {codes['deskew']}, read phase {phase:g} UI")
    table, _ = runner.lane("echo", vdd, ECHO_STOP, codes, write, far_end=False,
                           neighbours=False, phase=phase)
    at_instants, over_ui = echo_residual(table, vdd)
    return {"echo_residual_mv": at_instants * 1e3, "echo_residual_ui_mv": over_ui * 1e3}


def sweep_main(args):
    """--crossed and --phase-sweep: many runs outside signoff, one table."""
    corners = names(args.corners) or (list(deck.CROSSED) if args.crossed else ["tt"])
    unknown = [corner for corner in corners if corner not in deck.CORNERS]
    if unknown:
        raise LaneError(f"unknown corner {unknown[0]}")
    if args.crossed:
        text, failed = crossed(corners, args.dir, args.jobs, args.lane_at)
    else:
        phases = [read_phase(phase) for phase in names(args.phase_sweep)]
        if not phases:
            raise LaneError("--phase-sweep names no phase")
        text, failed = phase_sweep(corners, phases, args.dir, args.jobs)
    if args.table:
        Path(args.table).parent.mkdir(parents=True, exist_ok=True)
        Path(args.table).write_text(text)
    print(text, end="")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="Halsum lane bench")
    parser.add_argument("--corner", help="corner for a run outside signoff")
    parser.add_argument("--dir", help="run folder for a run outside signoff")
    parser.add_argument("--model", action="store_true",
                        help="stop after the logic has trained on the model (bench model)")
    parser.add_argument("--jobs", type=int,
                        help="simulations at once (default: every block deck at once)")
    parser.add_argument("--read-phase", default="0",
                        help="delay of the memory's read data and DQS_R against the local "
                             "transmit clocks, in UI from 0 up to 1")
    parser.add_argument("--crossed", action="store_true",
                        help="model bench, return loss and slicer offset at each of --corners "
                             "(default the crossings), tabulated against the rows")
    parser.add_argument("--lane-at", help="corner of --crossed at which the whole lane runs too")
    parser.add_argument("--phase-sweep", metavar="PHASES",
                        help="read phases in UI: the lane at each of --corners (default tt)")
    parser.add_argument("--corners", help="corners of --crossed or --phase-sweep")
    parser.add_argument("--table", help="file for the table of --crossed or --phase-sweep")
    parser.add_argument("--held-codes", metavar="CODES",
                        help="run only the far-end-silent lane at --corner on w=N,os_e=N,os_o=N,"
                             "deskew=N, with the write bits of --write-bits")
    parser.add_argument("--write-bits", metavar="FILE",
                        help="bits that the logic sent in run mode (model_write_bits.txt of a run)")
    args = parser.parse_args()
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    if args.crossed or args.phase_sweep:
        if not args.dir:
            parser.error("--crossed and --phase-sweep need --dir")
        try:
            return sweep_main(args)
        except (LaneError, deck.DeckError) as error:
            print(f"lane: FAILED: {error}")
            return 1

    try:
        phase = read_phase(args.read_phase)
    except LaneError as error:
        parser.error(str(error))

    if args.held_codes:
        if not (args.corner and args.dir and args.write_bits):
            parser.error("--held-codes needs --corner, --dir and --write-bits")
        if args.corner not in deck.CORNERS:
            parser.error(f"unknown corner {args.corner}")
        try:
            figures = held_echo(args, phase)
        except (LaneError, deck.DeckError, ValueError) as error:
            print(f"lane: FAILED: {error}")
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    if args.corner:
        if not args.dir:
            parser.error("--corner needs --dir")
        workdir = Path(args.dir)
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(deck.corner_header(args.corner))
        netlist = deck.built_netlist(workdir, drawn=deck.DRAWN)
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

    # Give way to the lane bench
    # Under signoff run both benches start at once, and the lane bench's strobe deck, training
    # and lane with both directions are the run's longest chain, so the model bench runs at a
    # lower priority. Its figures do not change.
    if args.model:
        os.nice(5)

    try:
        runner = Runner(workdir, header, netlist, args.jobs)
        figures = run_model(runner, phase)[0] if args.model else run_lane(runner, vdd, phase)
    except (LaneError, deck.DeckError, ValueError) as error:
        print(f"lane: FAILED: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
