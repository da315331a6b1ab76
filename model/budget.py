#!/usr/bin/env python3
"""Energy and echo budget from one run of the block decks"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params  # noqa: E402

BIT_RATE = 2e9
GRID = params.GRID


class BudgetError(ValueError):
    pass


def energy(figures):
    """Block powers (mW) of the decks and the energy per bit (pJ) at 2 Gb/s per pin.

    The write strobe transmitter has no block deck, so it is left out and named."""
    def power(deck, name):
        return params.figure(figures, deck, name)

    parts = {
        "tx_power_mw": power("txdrv", "tx_power_mw"),
        "frontend_power_mw": power("frontend", "frontend_power_mw"),
        "slicers_power_mw": 2 * power("slicer", "slicer_power_mw"),
        "demux_power_mw": power("slicer", "demux_power_mw"),
        "strobe_rx_power_mw": power("strobe", "strobe_power_mw"),
        "bias_power_mw": power("strobe", "bias_power_mw"),
    }
    for name, value in parts.items():
        if not value > 0:
            raise BudgetError(f"{name} = {value:.4g} is not a positive power")
    total = sum(parts.values())
    parts["blocks_power_mw"] = total
    parts["blocks_energy_pj_per_bit"] = total * 1e-3 / BIT_RATE * 1e12
    return parts


def pulse_at_slicer(values, steps):
    """Slicer input (V) of one memory symbol on the 1/32 UI grid, linear front end."""
    division = values["r_line"] / (values["r_line"] + values["r_in"])
    gain = division * values["z_t"] * values["a_s2d"] * values["a_fvf"]
    channel = np.array([steps[f"channel_step_{i}"] for i in range(int(values["channel_points"]))])
    echo = np.array([steps[f"echo_step_{i}"] for i in range(int(values["step_points"]))])
    norton = 2 * values["i_rx"] * channel / values["r_line"]
    step = gain * np.convolve(norton, np.diff(echo))[:len(channel)]
    pulse = step.copy()
    pulse[32:] -= step[:-32]
    return pulse


def echo_budget(values, steps):
    """Echo, replica per code, best code and the parts of the residual, in mV at the slicer."""
    division = values["r_line"] / (values["r_line"] + values["r_in"])
    gain = division * values["z_t"] * values["a_s2d"] * values["a_fvf"]
    copy_gain = division * 4 * values["z_t"] / values["replica_weight"] * values["a_s2d"] * values["a_fvf"]
    near_end = np.array([steps[f"near_end_step_{i}"] for i in range(int(values["near_end_points"]))])
    # echo one UI after the edge, the line's slower creep counted as residual
    echo = values["i_tx"] * gain * near_end[32]
    per_code = values["k_dac"] * values["i_tx"] / 4 / 63 * copy_gain
    best = echo / per_code
    if not 0 < best:
        raise BudgetError(f"best code {best:.4g} is not positive")
    nearest = min(max(round(best), 0), 63)
    tail = near_end[32:]
    return {
        "echo_at_slicer_mv": echo * 1e3,
        "replica_per_code_mv": per_code * 1e3,
        "best_code": best,
        "echo_range_ratio": 63 / best,
        "residual_code_mv": abs(best - nearest) * per_code * 1e3,
        "residual_line_mv": (tail.max() - tail.min()) / 2 * values["i_tx"] * gain * 1e3,
        "run_offset_mv": (gain * values["i_tx_mean"] + copy_gain * values["i_rep_mean"]) * 1e3,
        "idle_offset_mv": values["v_idle_offset"] * 1e3,
        "slicer_offset_mv": values["v_slicer_offset"] * 1e3,
        "trim_range_mv": 31 * values["v_os_lsb"] * 1e3,
    }


def eye_budget(values, steps, residual_mv):
    """Worst-case eye from the received pulse, its ISI, crosstalk and twice the residual."""
    pulse = pulse_at_slicer(values, steps)
    best_phase, best_height, parts = None, -np.inf, None
    for phase in range(32):
        cursors = pulse[phase::32]
        main = int(np.argmax(cursors))
        isi = np.sum(np.abs(cursors)) - abs(cursors[main])
        height = 2 * (cursors[main] - isi)
        if height > best_height:
            best_phase, best_height, parts = phase, height, (cursors[main], isi)
    division = values["r_line"] / (values["r_line"] + values["r_in"])
    gain = division * values["z_t"] * values["a_s2d"] * values["a_fvf"]
    next_step = np.array([steps[f"next_step_{i}"] for i in range(int(values["next_points"]))])
    next_pulse = np.concatenate((next_step, np.full(32, next_step[-1])))
    next_pulse[32:] -= next_pulse[:-32].copy()
    crosstalk = 2 * np.max([np.sum(np.abs(next_pulse[phase::32])) for phase in range(32)]) * gain
    main, isi = parts
    return {
        "signal_mv": 2 * main * 1e3,
        "isi_mv": 2 * isi * 1e3,
        "crosstalk_mv": 2 * crosstalk * 1e3,
        "residual_twice_mv": 2 * residual_mv,
        "eye_budget_mv": (2 * main - 2 * isi - 2 * crosstalk) * 1e3 - 2 * residual_mv,
    }


def budget(figures):
    values, steps = params.measure(figures)
    result = energy(figures)
    echo = echo_budget(values, steps)
    result.update(echo)
    result.update(eye_budget(values, steps, echo["residual_code_mv"] + echo["residual_line_mv"]))
    return result


def main():
    parser = argparse.ArgumentParser(description="Energy and echo budget of one run")
    parser.add_argument("run_dir", help="run folder with the logs of the five decks")
    args = parser.parse_args()
    try:
        print(f"budget: reading {args.run_dir}", file=sys.stderr)
        figures, run = params.read_figures(args.run_dir)
        result = budget(figures)
    except (params.ParamsError, BudgetError) as error:
        print(f"budget: FAILED: {error}")
        return 1
    print(f"budget: corner {run['corner'] or 'unknown'}, block decks of {args.run_dir}",
          file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
