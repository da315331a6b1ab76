#!/usr/bin/env python3
"""Training trace plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

STEPS = {1: "bias", 2: "idle\noffset", 3: "centring", 4: "lag", 5: "offset", 6: "echo",
         7: "offset", 8: "align", 9: "run"}
COLUMNS = ("clock", "step", "w", "os_e", "os_o", "deskew")


class TraceError(ValueError):
    pass


def read_trace(path):
    """Columns word_clock, step, w, os_e, os_o, deskew of a bench-top trace file."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(fields)} fields, need {len(COLUMNS)}")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise TraceError(f"{path}:{number}: not an integer in {line!r}") from None
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than 2 rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TraceError(f"{path}: word clocks do not increase")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def step_spans(trace):
    """(first, last, step) word clocks of each step in order."""
    spans = []
    start = 0
    for index in range(1, len(trace["step"]) + 1):
        if index == len(trace["step"]) or trace["step"][index] != trace["step"][start]:
            spans.append((int(trace["clock"][start]), int(trace["clock"][index - 1]),
                          int(trace["step"][start])))
            start = index
    return spans


def plot(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 3.8))
    for first, last, step in step_spans(trace):
        if step in STEPS:
            axes.axvspan(first, last, color="0.92" if step % 2 else "0.85", linewidth=0)
            axes.text((first + last) / 2, 68, STEPS[step], ha="center", va="top", fontsize=7)
    axes.step(trace["clock"], trace["w"], where="post", label="echo weight w")
    axes.step(trace["clock"], trace["os_e"], where="post", label="even trim os_e")
    axes.step(trace["clock"], trace["os_o"], where="post", label="odd trim os_o", linestyle="--")
    axes.step(trace["clock"], trace["deskew"], where="post", label="deskew code")
    axes.set_xlabel("word clocks after reset release")
    axes.set_ylabel("code")
    axes.set_ylim(-34, 72)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot codes against word clocks during training")
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("--title", default="training on the model")
    args = parser.parse_args()
    try:
        trace = read_trace(args.trace)
    except TraceError as error:
        print(f"plot_training: FAILED: {error}")
        return 1
    for first, last, step in step_spans(trace):
        name = STEPS.get(step, str(step)).replace("\n", " ")
        print(f"step {name}: word clocks {first} to {last}")
    plot(trace, args.png, args.title)
    print(f"plot_training: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
