#!/usr/bin/env python3
"""Model parameters from one run of the block decks"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import deck  # noqa: E402

UI = 1e-9
GRID = UI / 32

# decks and the folders a run leaves them in, lane layout first
DECKS = {
    "txdrv": ("bench/blocks/txdrv.sp", "block_txdrv"),
    "frontend": ("bench/blocks/frontend.sp", "block_frontend"),
    "slicer": ("bench/blocks/slicer.sp", "block_slicer"),
    "strobe": ("bench/blocks/strobe.sp", "block_strobe"),
    "channel": ("bench/channel_pulse.sp", "channel_pulse"),
    "echo_dac": ("bench/blocks/echo_dac.sp", "block_echo_dac"),
}

# front end steps: 96 points from 4 grid steps before the edge midpoint
STEP_POINTS = 96
STEP_FIRST = -4

# channel table: from a little before the first arrival, 40 UI long
CHANNEL_UI = 40
CHANNEL_LEAD = 8
ARRIVAL_FRACTION = 1e-3

# deskew codes, each with a rising and a falling delay in the deck
DESKEW_CODES = 64

# echo_dac codes, each with its settled current
DAC_CODES = 64

# Stage and line share the pad current in proportion to their conductances. The line is
# the channel's own 50 ohm, and channel_pulse.sp ends it in the same 50 ohm.
R_LINE = 50.0


class ParamsError(ValueError):
    pass


def progress(text):
    print(f"params: {text}", file=sys.stderr, flush=True)


def find_log(run_dir, name):
    """Log of one deck in a run folder, in the lane's layout or deck.py's."""
    path, folder = DECKS[name]
    stem = Path(path).stem
    candidates = [Path(run_dir) / folder / f"{folder}.log",
                  Path(run_dir) / stem / f"{stem}.log"]
    found = [candidate for candidate in dict.fromkeys(candidates) if candidate.is_file()]
    if not found:
        raise ParamsError(f"{run_dir}: no log of {stem} (looked for "
                          f"{', '.join(str(c) for c in candidates)})")
    if len(found) > 1:
        raise ParamsError(f"{run_dir}: two logs of {stem}: {found[0]} and {found[1]}")
    return found[0]


def read_figures(run_dir):
    """Figures of every deck in one run folder, and the corner of the run."""
    figures = {}
    headers = set()
    netlists = set()
    for name in DECKS:
        log = find_log(run_dir, name)
        values, failures = deck.parse_figures(log.read_text())
        if failures:
            raise ParamsError(f"{log}: the run failed: {failures[0]}")
        if not values:
            raise ParamsError(f"{log}: no figures")
        figures[name] = values
        composed = log.with_suffix(".sp")
        if composed.is_file():
            includes = [line.split()[1] for line in composed.read_text().splitlines()[:3]
                        if line.startswith(".include")]
            headers.update(includes[:1])
            netlists.update(includes[1:2])
    if len(headers) > 1:
        raise ParamsError(f"{run_dir}: the decks come from different runs ({', '.join(sorted(headers))})")
    corner = None
    if headers:
        header = Path(next(iter(headers)))
        if header.is_file():
            first = header.read_text().splitlines()[:1]
            if first and first[0].startswith("*"):
                corner = first[0][1:].strip()
    made = Path(run_dir) / "made_by.txt"
    return figures, {"corner": corner, "netlist": ", ".join(sorted(netlists)) or "unknown",
                     "made_by": made.read_text().strip() if made.is_file() else "unknown"}


def figure(figures, deck_name, name):
    values = figures[deck_name]
    if name not in values:
        raise ParamsError(f"{deck_name}: figure {name} is missing")
    value = values[name]
    if not math.isfinite(value):
        raise ParamsError(f"{deck_name}: figure {name} is not finite")
    return value


def table(figures, deck_name, prefix, count=None):
    """Values prefix_0 .. prefix_{n-1}, with n from count or from prefix_points."""
    values = figures[deck_name]
    if count is None:
        count = int(figure(figures, deck_name, f"{prefix.rsplit('_', 1)[0]}_points"))
    indices = sorted(int(key[len(prefix) + 1:]) for key in values
                     if key.startswith(prefix + "_") and key[len(prefix) + 1:].isdigit())
    if indices != list(range(count)):
        missing = sorted(set(range(count)) - set(indices))
        extra = sorted(set(indices) - set(range(count)))
        raise ParamsError(f"{deck_name}: table {prefix} should have {count} points "
                          f"(missing {missing[:5]}, extra {extra[:5]})")
    data = np.array([values[f"{prefix}_{index}"] for index in range(count)])
    if not np.all(np.isfinite(data)):
        raise ParamsError(f"{deck_name}: table {prefix} has a value that is not finite")
    return data


def positive(name, value):
    if not value > 0:
        raise ParamsError(f"{name} = {value:.6g} must be positive")
    return value


def normalised_step(samples, name):
    """A step from its level before the edge (first two points) to its last point, as 0 to 1."""
    before = float(np.mean(samples[:2]))
    after = float(samples[-1])
    swing = after - before
    if abs(swing) < 1e-3 * max(np.max(np.abs(samples)), 1e-12):
        raise ParamsError(f"{name}: the step does not move")
    step = (samples - before) / swing
    if np.max(np.abs(step[:2])) > 0.02 or abs(step[-1] - 1) > 1e-9:
        raise ParamsError(f"{name}: the step does not start flat")
    return step, swing


def channel_step(samples, grid):
    """The memory's step at the near end from a little before its arrival, and that start."""
    peak = np.max(np.abs(samples))
    if peak <= 0:
        raise ParamsError("channel: the memory step never arrives")
    first = int(np.argmax(np.abs(samples) > ARRIVAL_FRACTION * peak))
    start = max(first - CHANNEL_LEAD, 0)
    length = CHANNEL_UI * 32
    if start + length > len(samples):
        raise ParamsError(f"channel: the run ends {len(samples) - start} points after the "
                          f"arrival, need {length}")
    return samples[start:start + length], start * grid


def measure(figures):
    """Model parameters, in SI units, from the figures of one run."""
    params = {}

    # line and memory driver
    grid = figure(figures, "channel", "channel_grid_ps") * 1e-12
    if abs(grid - GRID) > 1e-15:
        raise ParamsError(f"channel: grid {grid:.6g} s is not 1/32 UI")
    params["ui"] = UI
    params["table_grid"] = grid
    params["r_line"] = R_LINE
    params["i_rx"] = positive("i_rx", figure(figures, "channel", "mem_norton_ma") * 1e-3)

    # local driver and echo DAC
    one = figure(figures, "txdrv", "txdrv_one_ma") * 1e-3
    zero = figure(figures, "txdrv", "txdrv_zero_ma") * 1e-3
    if not one > 0 > zero:
        raise ParamsError(f"txdrv: a one puts {one:.4g} A and a zero {zero:.4g} A into the pad")
    params["i_tx"] = (one - zero) / 2
    params["i_tx_mean"] = figure(figures, "txdrv", "txdrv_mean_ua") * 1e-6
    echo_w47 = positive("echo_dac_w47_ua", figure(figures, "txdrv", "echo_dac_w47_ua")) * 1e-6
    params["k_dac"] = echo_w47 / 47 * 63 / (params["i_tx"] / 4)
    params["i_rep_mean"] = figure(figures, "txdrv", "echo_dac_mean_ua") * 1e-6
    params["t_tx"] = positive("tx_delay_ps", figure(figures, "txdrv", "tx_delay_ps")) * 1e-12
    params["t_rep_skew"] = figure(figures, "txdrv", "echo_dac_skew_ps") * 1e-12

    # stage, copy, converter and followers
    params["r_in"] = positive("fe_rin_ohm", figure(figures, "frontend", "fe_rin_ohm"))
    params["z_t"] = positive("fe_zt_ohm", figure(figures, "frontend", "fe_zt_ohm"))
    params["a_s2d"] = positive("s2d_gain", figure(figures, "frontend", "s2d_gain"))
    params["a_fvf"] = positive("fvf_gain", figure(figures, "frontend", "fvf_gain"))
    params["replica_weight"] = positive("replica_weight",
                                        figure(figures, "frontend", "replica_weight"))

    # The converter's units bend as h(x) = x + k2 x^2 + k3 x^3 at the slicer's scale, A on
    # the echo e and signal s, B on the copy's -e, with k3 alike but k2 set by each unit's
    # own bias. A local one against a local zero then moves a received one by
    # 4 k2a E S + 6 k3 E S^2 and a received zero by -4 k2a E S + 6 k3 E S^2, and the mean
    # with both drivers moves by k2a (E^2 + S^2) + k2b E^2 from the quiet offset.
    gain = (R_LINE / (R_LINE + params["r_in"]) * params["z_t"] * params["a_s2d"]
            * params["a_fvf"])
    echo = positive("fe_itx_ma", figure(figures, "frontend", "fe_itx_ma")) * 1e-3 * gain
    signal = positive("fe_irx_ma", figure(figures, "frontend", "fe_irx_ma")) * 1e-3 * gain
    mix_one = figure(figures, "frontend", "fe_mix_one_mv") * 1e-3
    mix_zero = figure(figures, "frontend", "fe_mix_zero_mv") * 1e-3
    shift = (figure(figures, "frontend", "fe_mix_mean_mv")
             - figure(figures, "frontend", "fe_idle_offset_mv")) * 1e-3
    params["k2a_s2d"] = (mix_one - mix_zero) / 2 / (4 * echo * signal)
    params["k2b_s2d"] = (shift - params["k2a_s2d"] * (echo ** 2 + signal ** 2)) / echo ** 2
    params["k3_s2d"] = (mix_one + mix_zero) / 2 / (6 * echo * signal ** 2)
    params["v_idle_offset"] = figure(figures, "frontend", "fe_idle_offset_mv") * 1e-3
    params["v_noise"] = positive("fe_noise_mv", figure(figures, "frontend", "fe_noise_mv")) * 1e-3
    echo, echo_swing = normalised_step(table(figures, "frontend", "fe_echo_step", STEP_POINTS),
                                       "fe_echo_step")
    replica, replica_swing = normalised_step(
        table(figures, "frontend", "fe_replica_step", STEP_POINTS), "fe_replica_step")
    if echo_swing * replica_swing >= 0:
        raise ParamsError("frontend: the echo and replica steps have the same sign")

    # slicers, clock tree and demux
    params["t_clk_q"] = positive("slicer_clk_q_ps", figure(figures, "slicer", "slicer_clk_q_ps")) * 1e-12
    params["v_os_lsb"] = positive("slicer_os_lsb_mv", figure(figures, "slicer", "slicer_os_lsb_mv")) * 1e-3
    params["v_slicer_offset"] = figure(figures, "slicer", "slicer_offset_mv") * 1e-3
    params["t_aperture"] = figure(figures, "slicer", "slicer_aperture_ps") * 1e-12
    params["t_eo_skew"] = figure(figures, "slicer", "clkbuf_skew_ps") * 1e-12
    params["t_ck4"] = positive("demux_ck4_delay_ps", figure(figures, "slicer", "demux_ck4_delay_ps")) * 1e-12
    params["t_demux_q"] = positive("demux_clk_q_ps", figure(figures, "slicer", "demux_clk_q_ps")) * 1e-12
    if figure(figures, "slicer", "demux_ok") != 1:
        raise ParamsError("slicer: demux_ok is not 1")

    # strobe path from the followers to cke
    params["t_strobe"] = positive("strobe_delay_ui", figure(figures, "strobe", "strobe_delay_ui")) * UI

    # deskew delay per code against code 0, from the strobe deck's two held cells
    rise = table(figures, "strobe", "deskew_rise", DESKEW_CODES)
    fall = table(figures, "strobe", "deskew_fall", DESKEW_CODES)
    delay = (rise + fall) / 2 * 1e-12
    if not np.all(np.diff(delay) > 0):
        code = int(np.argmax(np.diff(delay) <= 0))
        raise ParamsError(f"strobe: the deskew delay does not rise from code {code} to {code + 1}")

    # tables last
    params["step_first"] = STEP_FIRST * grid
    params["step_points"] = STEP_POINTS
    steps = {f"echo_step_{index}": value for index, value in enumerate(echo)}
    steps.update({f"replica_step_{index}": value for index, value in enumerate(replica)})

    memory, start = channel_step(table(figures, "channel", "channel_step"), grid)
    params["channel_first"] = start
    params["channel_points"] = len(memory)
    steps.update({f"channel_step_{index}": value / params["i_rx"]
                  for index, value in enumerate(memory)})

    near_end = table(figures, "channel", "near_end_step")
    if not 0.8 < near_end[-1] < 1.2:
        raise ParamsError(f"channel: near-end step ends at {near_end[-1]:.4g}, not near 1")
    params["near_end_points"] = len(near_end)
    steps.update({f"near_end_step_{index}": value for index, value in enumerate(near_end)})

    neighbour = table(figures, "channel", "next_step")
    params["next_points"] = len(neighbour)
    steps.update({f"next_step_{index}": value for index, value in enumerate(neighbour)})

    params["deskew_points"] = DESKEW_CODES
    steps.update({f"deskew_delay_{code}": value - delay[0] for code, value in enumerate(delay)})

    # echo_dac's settled current at every code, the mean of both data states
    dac = table(figures, "echo_dac", "echo_dac_ua", DAC_CODES) * 1e-6
    if not dac[-1] > dac[0]:
        raise ParamsError(f"echo_dac: code 63 gives {dac[-1]:.4g} A, not more than code 0's {dac[0]:.4g} A")
    params["dac_points"] = DAC_CODES
    steps.update({f"dac_current_{code}": value for code, value in enumerate(dac)})
    return params, steps


def summary(params, steps):
    """Figures worth reading beside the parameters."""
    division = params["r_line"] / (params["r_line"] + params["r_in"])
    gain = division * params["z_t"] * params["a_s2d"] * params["a_fvf"]
    copy_gain = division * 4 * params["z_t"] / params["replica_weight"] * params["a_s2d"] * params["a_fvf"]
    code = params["k_dac"] * params["i_tx"] / 4 / 63
    return {
        "echo_at_slicer_v": params["i_tx"] * gain,
        "replica_per_code_v": code * copy_gain,
        "best_code": params["i_tx"] * gain / (code * copy_gain),
        "run_offset_v": gain * params["i_tx_mean"] + copy_gain * params["i_rep_mean"],
        "channel_peak_v": float(np.max(np.array([steps[f"channel_step_{i}"]
                                                 for i in range(params["channel_points"])]))
                                * params["i_rx"]),
    }


def write(path, params, steps, note):
    lines = [f"# {line}" for line in note]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    lines += [f"{name} {value:.9g}" for name, value in steps.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def shown(path):
    """A path inside the project as seen from its root."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def run_decks(run_dir, corner, command, jobs=2):
    """Run the block decks at one corner into run_dir, in the lane's layout."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "made_by.txt").write_text(command + "\n")
    header = run_dir / "header.spice"
    header.write_text(deck.corner_header(corner))
    netlist = deck.built_netlist(run_dir)

    def one(name):
        path, folder = DECKS[name]
        progress(f"running {folder} at {corner}")
        return deck.run(ROOT / path, run_dir / folder, header, netlist, name=folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(one, name) for name in DECKS]:
            future.result()


def main():
    parser = argparse.ArgumentParser(description="Measure the model's parameters from one run")
    parser.add_argument("run_dir", help="run folder with the logs of the block decks")
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--run", metavar="CORNER", help="run the decks at this corner first")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs with --run")
    args = parser.parse_args()

    try:
        command = "model/params.py " + " ".join(sys.argv[1:])
        if args.run:
            run_decks(args.run_dir, args.run, command, args.jobs)
        progress(f"reading {args.run_dir}")
        figures, run = read_figures(args.run_dir)
        params, steps = measure(figures)
    except (ParamsError, deck.DeckError) as error:
        print(f"params: FAILED: {error}")
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for name, value in summary(params, steps).items():
        print(f"{name} = {value:.6g}")
    if args.out:
        note = ["Halsum model parameters, generated by model/params.py, do not edit",
                f"command: {command}",
                f"decks run by: {run['made_by']}",
                f"run: {shown(args.run_dir)}, corner {run['corner'] or 'unknown'}",
                f"netlist: {', '.join(shown(path) for path in run['netlist'].split(', '))}",
                "SI units; tables are on the 1/32 UI grid"]
        write(args.out, params, steps, note)
        progress(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
