#!/usr/bin/env python3
"""Halsum pair bench"""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import deck  # noqa: E402
import lane  # noqa: E402
import logic_bench  # noqa: E402
import measure  # noqa: E402

ROOT = deck.ROOT
BITS = 2
CASE = ROOT / "tests" / "cases" / "byte" / "pair_skew.case"
CORNERS = ("tt", "ss", "ff")

# Bit 1 reads the memory's PRBS7 this many bits on from bit 0, well beyond the comparison's
# largest lag, so that a read of the other bit's data shows as errors.
READ_SHIFT = 64

SHARED_WAVES = ("time", "v(dqs_w_far)", "v(vtt)", "i(vsupply)")
SKEW_ARG = re.compile(r"^\+bit(\d+)_data_skew_ui=(.*)$")
CODES = ("w", "os_e", "os_o", "deskew")
FIGURES = ["deskew", "read_errors", "read_bits", "write_errors", "write_bits", "eye_height_mv",
           "eye_peak_mv", "sample_offset_ui", "write_eye_height_mv"]


class PairError(RuntimeError):
    pass


def progress(text):
    print(f"pair: {text}", file=sys.stderr, flush=True)


def case_conditions(path, bits=BITS):
    """Plusargs of a byte case less its parameter file, and the read skew of each bit in UI.

    A bit that the case gives no skew reads at 0 UI. A skew given twice, or one that is not a
    finite number, fails.
    """
    try:
        case = logic_bench.read_case(path)
    except (OSError, logic_bench.BenchError) as error:
        raise PairError(f"case {path}: {error}") from None
    conditions = [arg for arg in case["args"] if not arg.startswith("+params=")]
    skews = [0.0] * bits
    given = set()
    for arg in conditions:
        match = SKEW_ARG.match(arg)
        if not match:
            continue
        bit = int(match.group(1))
        if bit in given:
            raise PairError(f"case {path}: bit {bit} has its skew twice")
        given.add(bit)
        try:
            value = float(match.group(2))
        except ValueError:
            raise PairError(f"case {path}: skew {match.group(2)!r} of bit {bit} is not a number") \
                from None
        if not math.isfinite(value):
            raise PairError(f"case {path}: skew of bit {bit} is not finite")
        if bit < bits:
            skews[bit] = value
    return conditions, skews


def bit_codes(byte, bit):
    """Codes of one bit of the byte's training, and a failure if that bit did not train."""
    names = ["byte_done", "byte_cal_fail", f"byte_bit{bit}_failed"]
    names += [f"byte_bit{bit}_{name}" for name in CODES]
    missing = [name for name in names if name not in byte]
    if missing:
        raise PairError(f"the byte run printed no {', '.join(missing)}")
    if byte["byte_done"] != 1 or byte["byte_cal_fail"] != 0 or byte[f"byte_bit{bit}_failed"] != 0:
        raise PairError(f"training on the model did not pass for bit {bit} (done "
                        f"{byte['byte_done']:g}, cal_fail {byte['byte_cal_fail']:g}), "
                        f"so the pair has no codes to run")
    return {name: int(byte[f"byte_bit{bit}_{name}"]) for name in CODES}


def read_launch(skew):
    """Launch of a bit's first read bit, in ns, with its data skew in UI."""
    return lane.READ_LAUNCH + skew * lane.UI * 1e9


def read_stream(count, bit):
    """The memory's read bits of one bit of the pair."""
    return measure.prbs7(count + READ_SHIFT * bit, lane.READ_SEED)[READ_SHIFT * bit:]


def stimulus(vdd, stop, codes, writes, skews):
    """Bench sources of one pair run, and the bits that each bit sends both ways.

    codes and writes hold each bit's codes and write stream from the byte's training,
    and skews each bit's read data against the shared DQS_R, in UI.
    """
    if not len(codes) == len(writes) == len(skews) == BITS:
        raise PairError(f"the pair takes codes, write bits and a skew for each of {BITS} bits")
    count = int(stop / lane.UI) + 8
    lines = ["* bench sources written by bench/pair.py"]

    # memory side: the shared read strobe, launched edge-aligned with unskewed data
    start = lane.READ_LAUNCH * 1e-9
    strobe = (np.arange(count) % 2 == 0).astype(int)
    lines += lane.pwl_source("read_strobe", "read_strobe", lane.nrz(strobe, start, vdd), 0)
    sent = []
    for bit in range(BITS):
        read = read_stream(count, bit)
        lines += lane.pwl_source(f"read_data_{bit}", f"read_data_{bit}",
                                 lane.nrz(read, read_launch(skews[bit]) * 1e-9, vdd), 0)
        sent.append({"read": read})

    # bench neighbours on the open sides
    for index, seed in enumerate(lane.NEIGHBOUR_SEEDS, start=1):
        aggressor = measure.prbs7(count, seed)
        lines += lane.pwl_source(f"neighbour{index}", f"neighbour{index}",
                                 lane.nrz(aggressor, start, vdd), 0)

    # write words and codes of each bit, and the shared clocks
    for bit in range(BITS):
        word_lines, write = lane.word_sources(vdd, count, writes[bit], f"_{bit}")
        lines += word_lines
        lines += lane.code_sources(vdd, codes[bit], f"_{bit}")
        sent[bit]["write"] = write
    lines += lane.clock_sources(vdd, stop)

    # shared controls
    lines += lane.static_source("idle", "idle", 0.0)
    lines += lane.pwl_source("rst", "rst", [(0.0, vdd), (5e-9, vdd), (5e-9 + lane.EDGE, 0.0)])
    return "\n".join(lines) + "\n", sent


def pair_name(name, bit):
    """The pair deck's vector of one bit that stands for a lane deck's vector."""
    if name in SHARED_WAVES:
        return name
    if name.startswith("v(xdut.xrx."):
        return name.replace("v(xdut.xrx.", f"v(xdut.xrx_{bit}.")
    return f"{name[:-1]}_{bit})"


WAVES = list(SHARED_WAVES) + [pair_name(name, bit) for bit in range(BITS)
                              for name in lane.WAVES if name not in SHARED_WAVES]


def bit_view(table, bit):
    """One bit's vectors of a pair run under the lane deck's names."""
    missing = [pair_name(name, bit) for name in lane.WAVES if pair_name(name, bit) not in table]
    if missing:
        raise PairError(f"the pair run has no {', '.join(missing)}")
    return {name: table[pair_name(name, bit)] for name in lane.WAVES}


def instant_eye(values, sent, max_lag=lane.MAX_LAG):
    """Eye height of values taken at the sampling instants, and the lag of sent bits into them.

    The lag is the one at which the values, each read against their mean, best match the
    sent bits. The height is the lowest value of a one less the highest value of a zero.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise PairError("the sampled values must be a non-empty 1-D array of finite numbers")
    decisions = (values > values.mean()).astype(int)
    _, count, lag = measure.compare_bits(sent, decisions, max_lag)
    return measure.eye_gap(values[lag:lag + count], np.asarray(sent)[:count]), lag


def bit_figures(table, sent, vdd, skew):
    """Read and write comparison and eyes of one bit of a pair run."""
    launch = read_launch(skew)
    read = lane.read_figures(table, sent, vdd, launch)
    write = lane.write_figures(table, sent)
    values, instants = lane.sampled_slicer_input(table, vdd)
    height, _ = instant_eye(values, lane.sent_from(sent["read"], instants[0], launch))
    figures = {"read_errors": read["read_errors"], "read_bits": read["read_bits"],
               "eye_height_mv": height * 1e3, "eye_peak_mv": read["eye_height_mv"],
               "eye_width_ui": read["eye_width_ui"], "sample_offset_ui": read["sample_offset_ui"],
               "read_latency_ui": read["read_latency_ui"]}
    figures.update({name: value for name, value in write.items()
                    if name in ("write_errors", "write_bits", "write_eye_height_mv",
                                "write_latency_ui")})
    return figures


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_pair(runner, vdd, codes, writes, skews, stop=lane.LANE_STOP, step=lane.LANE_STEP):
    """Two-bit transistor run with both directions active, and each bit's figures."""
    folder = runner.workdir / "pair"
    folder.mkdir(parents=True, exist_ok=True)
    text, sent = stimulus(vdd, stop, codes, writes, skews)
    (folder / "stimulus.spice").write_text(text)
    progress(f"running the pair to {stop * 1e9:g} ns")
    before = child_cpu_seconds()
    try:
        printed = deck.run(ROOT / "bench" / "pair.sp", folder, runner.header, runner.netlist,
                           params={"tstop": f"{stop:.4e}", "tmax": f"{step:.4e}"}, name="pair")
    except deck.DeckError as error:
        raise PairError(str(error)) from error
    cpu_minutes = (child_cpu_seconds() - before) / 60
    if printed.get("pair_done") != 1:
        raise PairError("the pair deck did not finish")
    table = measure.read_table(folder / "pair.txt", WAVES)

    figures = {"pair_cpu_minutes": cpu_minutes}
    for bit in range(BITS):
        view = bit_view(table, bit)
        figures.update({f"bit{bit}_{name}": value
                        for name, value in bit_figures(view, sent[bit], vdd, skews[bit]).items()})
        figures[f"bit{bit}_deskew"] = codes[bit]["deskew"]

    # energy of the pair, two pins at 2 Gb/s each
    time = table["time"]
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(
        time, -table["i(vsupply)"], vdd, lane.SETTLE, time[-1], bit_rate=BITS * 2e9)
    return figures


def table_text(figures):
    """Each bit's figures as aligned columns."""
    lines = [["figure"] + [f"bit {bit}" for bit in range(BITS)]]
    for name in FIGURES:
        lines.append([name] + [f"{figures[f'bit{bit}_{name}']:.4g}" for bit in range(BITS)])
    return lane.columns(lines)


def train(runner, conditions):
    """Block decks, this corner's model parameters, and the byte's logic on the model.

    conditions are the byte case's plusargs. Returns the codes and write streams of the
    pair's bits, and the figures.
    """
    figures = lane.without_tables(lane.block_figures(runner))
    figures.update(lane.model_parameters(runner.workdir)[1])
    byte = lane.train_byte(runner.workdir, conditions + [f"+write_dir={runner.workdir}"])
    figures.update(byte)
    codes = [bit_codes(byte, bit) for bit in range(BITS)]
    writes = [lane.read_write_bits(runner.workdir / f"write_bits_{bit}.txt") for bit in range(BITS)]
    for bit in range(BITS):
        progress(f"bit {bit} codes from the logic on the model: "
                 + ", ".join(f"{name} {codes[bit][name]}" for name in CODES))
    return codes, writes, figures


def main():
    parser = argparse.ArgumentParser(description="Two bits of the byte on transistors")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--case", default=str(CASE), help="byte case that states the read skews")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--stop", type=float, default=lane.LANE_STOP * 1e9,
                        help="length of the pair run in ns")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = child_cpu_seconds()
    workdir = Path(args.dir).resolve()
    try:
        conditions, skews = case_conditions(args.case)
        progress(f"read skews from {Path(args.case).name}: "
                 + ", ".join(f"bit {bit} {skew:g} UI" for bit, skew in enumerate(skews)))
        runner = lane.corner_runner(args.corner, workdir, args.jobs)
        codes, writes, trained = train(runner, conditions)
        vdd = deck.CORNERS[args.corner]["vdd"]
        figures = run_pair(runner, vdd, codes, writes, skews, args.stop * 1e-9)
        for bit in range(BITS):
            name = f"byte_bit{bit}_centring_offset_ui"
            if name not in trained:
                raise PairError(f"the byte run printed no {name}")
            figures[f"bit{bit}_model_centring_offset_ui"] = trained[name]
    except (PairError, lane.LaneError, deck.DeckError, ValueError) as error:
        print(f"pair: FAILED: {error}")
        return 1
    figures["cpu_minutes"] = (child_cpu_seconds() - started) / 60
    errors = sum(figures[f"bit{bit}_{name}"] for bit in range(BITS)
                 for name in ("read_errors", "write_errors"))
    figures["errors"] = errors

    text = (f"Pair at {args.corner}, tia, tia_copy and s2d extracted, other blocks schematic, "
            f"{lane.source_text()}\n\n{table_text(figures)}")
    (workdir / "table.txt").write_text(text)
    (workdir / "figures.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    print(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"pair: {'PASS' if errors == 0 else 'FAIL'}, {errors:g} errors at {args.corner}")
    return 0 if errors == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
