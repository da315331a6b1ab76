#!/usr/bin/env python3
"""Eye plot of a lane run"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402


def logged_weight(run):
    """Echo weight that the lane bench printed for this run."""
    log = run.parent / "command.log"
    if not log.exists():
        raise SystemExit(f"plot_eye: {log} is missing, give --weight")
    for line in log.read_text().splitlines():
        figures, _ = deck.parse_figures(line)
        if "echo_weight" in figures:
            return int(figures["echo_weight"])
    raise SystemExit(f"plot_eye: no echo_weight in {log}")


def main():
    parser = argparse.ArgumentParser(description="Eye at the slicer input of a lane run")
    parser.add_argument("run", help="folder of the lane bench's run with both directions (both/)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--weight", type=int, help="echo weight of the run (default: from its command.log)")
    parser.add_argument("--title", required=True)
    parser.add_argument("output")
    args = parser.parse_args()

    # read the run and rebuild its bits
    weight = args.weight if args.weight is not None else logged_weight(Path(args.run))
    table = measure.read_table(Path(args.run) / "lane.txt", lane.WAVES)
    _, bits = lane.stimulus(args.vdd, lane.LANE_STOP, weight)
    time = table["time"]
    differential = lane.slicer_input(table)
    eye, centre = lane.eye_at(time, differential, bits["read"], lane.READ_LAUNCH, 12)
    print(f"plot_eye: height {eye['height'] * 1e3:.1f} mV, width {eye['width']:.3f} UI")

    # fold two UI around the eye centre
    keep = time > lane.SETTLE
    phase = ((time[keep] - centre) / lane.UI + 1.0) % 2.0 - 1.0
    order = np.argsort(time[keep])
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=80)
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for segment in np.split(order, breaks):
        axes.plot(phase[segment], differential[keep][segment] * 1e3, color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    instants = lane.sampling_instants(table, args.vdd, lane.SETTLE)
    offset = lane.offset_ui(instants, centre)
    axes.axvline(offset, color="tab:red", linewidth=0.8, linestyle="--", label="sampling instant")
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(args.title, fontsize=8)
    axes.text(0.02, 0.03, f"{eye['height'] * 1e3:.0f} mV high, {eye['width']:.2f} UI wide",
              transform=axes.transAxes, fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
