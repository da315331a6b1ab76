#!/usr/bin/env python3
"""Parallel-device reduction of extracted netlists"""

import argparse
import re
import sys
from pathlib import Path

AREA_KEYS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ReduceError(RuntimeError):
    pass


def joined_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_device(line):
    """Name, nodes, model and parameters of an X line."""
    tokens = line.split()
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_param < 3:
        raise ReduceError(f"device line has no nodes or model: {line}")
    params = {}
    for token in tokens[first_param:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise ReduceError(f"garbled parameter {token!r} in: {line}")
        params[key.lower()] = value
    return tokens[0], tokens[1:first_param - 1], tokens[first_param - 1], params


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise ReduceError(f"parameter {text!r} is not a number in: {line}") from None


def merge_key(nodes, model, params):
    """Devices with equal keys sit in parallel. A MOS device's drain and source are put in name
    order, and its junction areas follow them."""
    fixed = tuple(sorted((key, value) for key, value in params.items()
                         if key not in AREA_KEYS + ("m", "mult")))
    is_mos = "fet" in model and len(nodes) == 4
    if is_mos:
        drain, gate, source, body = nodes
        swapped = drain > source
        ends = (source, drain) if swapped else (drain, source)
        return (model, ends, gate, body, fixed), [ends[0], gate, ends[1], body], swapped
    return (model, tuple(nodes), fixed), list(nodes), False


def reduce_netlist(text):
    """Merge parallel devices into one instance each, with m summed and mean junction areas."""
    out = []
    groups = {}
    for line in joined_lines(text):
        if not line[:1] in ("X", "x"):
            if line.lower().startswith(".ends"):
                out.extend(merged_lines(groups))
                groups = {}
            out.append(line)
            continue
        name, nodes, model, params = parse_device(line)
        key, canonical, swapped = merge_key(nodes, model, params)
        count = number(params.get("m", "1"), line)
        group = groups.setdefault(key, {"name": name, "nodes": canonical, "model": model,
                                        "params": params, "m": 0.0, "area": {}})
        for area in AREA_KEYS:
            if area in params:
                target = SWAPPED[area] if swapped else area
                group["area"][target] = group["area"].get(target, 0.0) + count * number(params[area], line)
        group["m"] += count
    if groups:
        raise ReduceError("device lines after the last .ends")
    return "\n".join(out) + "\n"


def merged_lines(groups):
    lines = []
    for group in groups.values():
        params = {key: value for key, value in group["params"].items()
                  if key not in AREA_KEYS + ("m", "mult")}
        for area, total in group["area"].items():
            params[area] = f"{total / group['m']:.6g}"
        count = group["m"]
        text = " ".join([group["name"], *group["nodes"], group["model"]]
                        + [f"{key}={value}" for key, value in params.items()])
        # mult for the kit's mismatch scaling, as the schematic gives it
        if count != 1:
            text += f" mult={count:g} m={count:g}"
        lines.append(text)
    return lines


def main():
    parser = argparse.ArgumentParser(description="Merge parallel devices of extracted netlists")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()

    source = Path(args.netlist)
    if not source.is_file():
        print(f"reduce: {source} is missing")
        return 1
    try:
        text = source.read_text()
        reduced = reduce_netlist(text)
    except ReduceError as error:
        print(f"reduce: FAILED: {error}")
        return 1
    before = sum(1 for line in joined_lines(text) if line[:1] in ("X", "x"))
    after = sum(1 for line in reduced.splitlines() if line[:1] in ("X", "x"))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(reduced)
    print(f"reduce: {source.name} {before} devices to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
