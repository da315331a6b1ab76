#!/usr/bin/env python3
"""Deck runner"""

import argparse
import fcntl
import glob
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = "libs.tech/combined"

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE_LINE = re.compile(r"error|failed|not found|could not|singular|aborted", re.IGNORECASE)
# operating-point search: its start, the warnings of its methods, and a method that succeeded
OP_START_LINE = re.compile(r"^note: starting dynamic gmin stepping$", re.IGNORECASE)
OP_WARNING_LINE = re.compile(r"^warning: (singular matrix:\s+check node \S+|dynamic gmin stepping failed|"
                             r"true gmin stepping failed|source stepping failed)$", re.IGNORECASE)
OP_DONE_LINE = re.compile(r"^note: (true gmin stepping completed|transient op finished successfully)$",
                          re.IGNORECASE)

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": None, "cap": None},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 110, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
}

# crossings of process, supply, temperature and res and cap that the three corners leave out
CROSSED = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_low_vdd": {"process": "ff", "vdd": 1.71, "temp": 110, "res": "low", "cap": "low"},
    "tt_cold": {"process": "tt", "vdd": 1.8, "temp": -40, "res": None, "cap": None},
    "tt_hot": {"process": "tt", "vdd": 1.8, "temp": 110, "res": None, "cap": None},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 110, "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}
CORNERS.update(CROSSED)


# blocks drawn in layout/
DRAWN = ("tia", "tia_copy", "s2d")


class DeckError(RuntimeError):
    pass


def corner_header(corner):
    """Model set-up of a corner, for runs outside signoff."""
    if corner not in CORNERS:
        raise DeckError(f"unknown corner {corner}")
    setting = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / COMBINED
    process = setting["process"]
    res = setting["res"] or "nom"
    cap = setting["cap"] or "nom"
    rescap = "res_typical__cap_typical" if setting["res"] is None else f"res_{res}__cap_{cap}"
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        ".option seed=1",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    for path in lines:
        if path.startswith(".include") and not Path(path.split()[1]).exists():
            raise DeckError(f"model file missing: {path.split()[1]}")
    return "\n".join(lines) + "\n"


def built_netlist(workdir, cells=None, drawn=()):
    """Concatenated leaf netlists from build/netlist, for runs outside signoff. The cells in
    drawn come from their reduced extraction in build/extracted/reduced instead."""
    if cells:
        parts = [str(ROOT / "build" / "netlist" / f"{cell}.spice") for cell in cells]
        missing = [part for part in parts if not Path(part).exists()]
        if missing:
            raise DeckError(f"netlist missing: {missing[0]} (make {missing[0]})")
    else:
        parts = sorted(glob.glob(str(ROOT / "build" / "netlist" / "*.spice")))
    if not parts:
        raise DeckError("no leaf netlists in build/netlist: run make netlists")

    # drawn blocks from their layout
    for cell in drawn:
        extracted = ROOT / "build" / "extracted" / "reduced" / f"{cell}.spice"
        if not extracted.exists():
            raise DeckError(f"extracted netlist missing: {extracted} (make extracted)")
        schematic = str(ROOT / "build" / "netlist" / f"{cell}.spice")
        parts = [str(extracted) if part == schematic else part for part in parts]
    path = Path(workdir) / "cells.spice"
    with open(path, "w") as out:
        for part in parts:
            out.write(Path(part).read_text())
            out.write("\n")
    return str(path)


def compose(deck_text, header, netlist, params=None, levels=None):
    """Deck with models, leaf cells and SPICE levels in front of its body."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise DeckError("deck has no title line")
    title, body = lines[0], lines[1:]
    params = dict(params or {})
    out = [title, f".include {header}", f".include {netlist}"]
    if levels is None:
        level_paths = sorted((ROOT / "spice").glob("*.spice"))
    else:
        level_paths = [ROOT / "spice" / f"{level}.spice" for level in levels]
    for level in level_paths:
        if not level.exists():
            raise DeckError(f"SPICE level missing: {level}")
        out.append(f".include {level}")

    for line in body:
        match = re.match(r"^\.param\s+([A-Za-z_]\w*)\s*=", line)
        if match and match.group(1) in params:
            name = match.group(1)
            line = f".param {name}={params.pop(name)}"
        out.append(line.replace("$ROOT", str(ROOT)))
    if params:
        raise DeckError(f"deck has no .param for {', '.join(sorted(params))}")
    return "\n".join(out) + "\n"


def parse_figures(text, may_fail=()):
    """name = number lines of a run's output, and its failure lines.

    The warnings of an operating-point search (a singular matrix, a stepping method
    that failed) are dropped once ngspice reports that a later method of the same
    search succeeded, because the operating point then comes from that method.
    """
    figures = {}
    failures = []
    searching = []
    for line in text.splitlines():
        stripped = line.strip()
        match = FIGURE_LINE.match(stripped)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        if OP_START_LINE.match(stripped):
            searching = []
            continue
        if OP_DONE_LINE.match(stripped):
            failures = [failure for failure in failures if failure not in searching]
            searching = []
            continue
        if FAILURE_LINE.search(line) and not any(name in line for name in may_fail):
            failures.append(stripped)
            if OP_WARNING_LINE.match(stripped):
                searching.append(stripped)
    return figures, failures


def run(deck, workdir, header, netlist, params=None, name=None, may_fail=(), levels=None):
    """Run one deck in workdir and return its figures. Raises on any failure."""
    deck = Path(deck)
    if not deck.exists():
        raise DeckError(f"deck missing: {deck}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or deck.stem
    text = compose(deck.read_text(), header, netlist, params, levels)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(text)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    figures, failures = parse_figures(log, may_fail)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited {result.returncode}, see {workdir / (name + '.log')}")
    if failures:
        raise DeckError(f"{name}: {failures[0]} (see {workdir / (name + '.log')})")
    return figures


INCLUDE_LINE = re.compile(r"^\s*\.(?:include|lib)\s+\"?([^\s\"]+)\"?(.*)$", re.IGNORECASE)


def deck_key(text, base, _open=()):
    """Digest of a deck with each included file's content in place of its path.

    Two benches that compose the same deck on equal netlists from their own folders get
    the same digest. Comment lines are left out, because signoff heads each bench's
    netlist with the bench's name. Kit files under PDK_ROOT are taken by path, because
    the kit does not change between runs.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE_LINE.match(line)
        if match:
            path = Path(match.group(1))
            path = (path if path.is_absolute() else Path(base) / path).resolve()
            if kit in path.parents:
                line = f".include {path}{match.group(2)}"
            elif path in _open:
                raise DeckError(f"{path} includes itself")
            elif not path.exists():
                raise DeckError(f"included file missing: {path}")
            else:
                inner = deck_key(path.read_text(errors="replace"), path.parent, _open + (path,))
                line = f".include sha256:{inner}{match.group(2)}"
        lines.append(line)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def run_shared(deck, workdir, header, netlist, shared, params=None, name=None, may_fail=(), levels=None):
    """run(), once for every bench that composes the same deck on the same netlists.

    Two commands of one signoff run (the model bench and the lane bench at one corner)
    run the same block decks. The first to take the lock in shared runs the deck and
    leaves its figures and log there; the other waits and takes them. A deck that fails
    leaves nothing, so the next bench runs it again.
    """
    deck = Path(deck)
    if not deck.exists():
        raise DeckError(f"deck missing: {deck}")
    name = name or deck.stem
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = compose(deck.read_text(), header, netlist, params, levels)
    folder = Path(shared) / deck_key(text, workdir)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "figures.json"
        if done.exists():
            (workdir / f"{name}.log").write_text((folder / "run.log").read_text())
            (workdir / f"{name}.shared").write_text(f"figures and log taken from {folder}\n")
            return json.loads(done.read_text())
        figures = run(deck, workdir, header, netlist, params, name, may_fail, levels)
        (folder / "run.log").write_text((workdir / f"{name}.log").read_text())
        done.write_text(json.dumps(figures))
        return figures


def main():
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder of this worker")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--cells", help="leaf netlists to include, comma separated (default all)")
    parser.add_argument("--levels", help="SPICE levels to include, comma separated (default all)")
    parser.add_argument("--extracted", action="store_true",
                        help=f"take {', '.join(DRAWN)} from their reduced extraction")
    args = parser.parse_args()

    workdir = Path(args.dir)
    workdir.mkdir(parents=True, exist_ok=True)
    header_path = workdir / "header.spice"
    header_path.write_text(corner_header(args.corner))
    cells = args.cells.split(",") if args.cells else None
    levels = args.levels.split(",") if args.levels is not None else None
    levels = [level for level in levels if level] if levels is not None else None
    params = dict(item.split("=", 1) for item in args.param)
    try:
        netlist = built_netlist(workdir, cells, DRAWN if args.extracted else ())
        figures = run(args.deck, workdir, header_path, netlist, params, levels=levels)
    except DeckError as error:
        print(f"FAIL {error}")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
