#!/usr/bin/env python3
"""Figures of the echo_dac bench from the table its deck writes in $SIGNOFF_DIR.

Each figure is the worse of the two data states, since the replica follows either.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, dac_linearity, read_dac_table  # noqa: E402


def figures(path):
    one, zero = read_dac_table(path)
    states = [dac_linearity(one), dac_linearity(zero)]
    return {
        "echo_dac_lsb_ua": min(state["lsb"] for state in states),
        "echo_dac_full_scale_ua": min(state["full_scale"] for state in states),
        "echo_dac_step_min_lsb": min(state["step_min_lsb"] for state in states),
        "echo_dac_dnl_lsb": max(state["dnl_lsb"] for state in states),
        "echo_dac_inl_lsb": max(state["inl_lsb"] for state in states),
        "echo_dac_one_zero_pct": abs(states[0]["full_scale"] - states[1]["full_scale"])
        / max(state["full_scale"] for state in states) * 100,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder / "echo_dac_codes.txt")
    except MeasureError as error:
        print(f"FAIL {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
