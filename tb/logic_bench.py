#!/usr/bin/env python3
"""Logic bench"""

import argparse
import ast
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import deck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
BINARY = ROOT / "build" / "model" / "halsum_tb"
BYTE_CASES = ROOT / "tests" / "cases" / "byte"
BYTE_BINARY = ROOT / "build" / "byte" / "halsum_byte_tb"
RESET_TEST = ["make", "-s", "reset-test"]

FATAL_LINE = re.compile(r"%Error|%Fatal|\$fatal|Assertion failed|error:", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"logic: {text}", flush=True)


def parse_figures(text):
    """name = number lines of a simulation's output. Any fatal line raises."""
    figures = {}
    for line in text.splitlines():
        if FATAL_LINE.search(line):
            raise BenchError(f"simulation reported: {line.strip()}")
        match = deck.FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def sweep_values(text):
    """Values of a sweep: 'NAME a b c' or 'NAME start:stop:count' (stop excluded)."""
    fields = text.split()
    if len(fields) < 2:
        raise BenchError(f"sweep needs a name and values: {text!r}")
    name, values = fields[0], fields[1:]
    if len(values) == 1 and values[0].count(":") == 2:
        start, stop, count = values[0].split(":")
        start, stop, count = float(start), float(stop), int(count)
        if count < 1:
            raise BenchError(f"sweep count must be positive: {text!r}")
        values = [f"{start + (stop - start) * k / count:.6g}" for k in range(count)]
    for value in values:
        float(value)
    return name, values


def read_case(path):
    """A case file: args, an optional sweep, and one or more checks."""
    path = Path(path)
    case = {"name": path.stem, "args": [], "sweep": None, "checks": [], "about": ""}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            case["about"] = case["about"] or line.lstrip("# ")
            continue
        key, _, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if key == "args":
            case["args"] += value.split()
        elif key == "sweep":
            if case["sweep"]:
                raise BenchError(f"{path}:{number}: a case has one sweep")
            try:
                case["sweep"] = sweep_values(value)
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from error
        elif key == "check":
            compile_check(value, f"{path}:{number}")
            case["checks"].append(value)
        else:
            raise BenchError(f"{path}:{number}: unknown key {key!r}")
    if not case["checks"]:
        raise BenchError(f"{path}: no check")
    return case


ALLOWED = (ast.Expression, ast.Compare, ast.BoolOp, ast.And, ast.Or, ast.Name, ast.Load,
           ast.Constant, ast.BinOp, ast.Add, ast.Sub, ast.Mult, ast.UnaryOp, ast.USub,
           ast.Call, ast.Eq, ast.NotEq, ast.Lt, ast.LtE, ast.Gt, ast.GtE)


def compile_check(text, where):
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise BenchError(f"{where}: check {text!r} does not parse") from error
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED):
            raise BenchError(f"{where}: check {text!r} uses {type(node).__name__}")
        if isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name)
                                               and node.func.id == "abs"):
            raise BenchError(f"{where}: check {text!r} calls something other than abs")
    return tree


def evaluate(check, figures):
    """Value of a check on a run's figures. A name the run did not print fails."""
    tree = compile_check(check, "check")
    names = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name)} - {"abs"}
    missing = sorted(names - figures.keys())
    if missing:
        return False, f"not printed: {', '.join(missing)}"
    scope = {"abs": abs, **{name: figures[name] for name in names}}
    shown = ", ".join(f"{name} = {figures[name]:g}" for name in sorted(names))
    return bool(eval(compile(tree, "check", "eval"), {"__builtins__": {}}, scope)), shown


def runs_of(case):
    if not case["sweep"]:
        return [(case["name"], case["args"])]
    name, values = case["sweep"]
    return [(f"{case['name']}[{name}={value}]", case["args"] + [f"+{name}={value}"])
            for value in values]


def simulate(binary, args):
    result = subprocess.run([str(binary)] + args, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        tail = text.strip().splitlines()[-1:] or ["no output"]
        raise BenchError(f"exit {result.returncode}: {tail[0]}")
    return parse_figures(text)


def judge(label, checks, binary, args):
    """One run of one case: (passed, line)."""
    try:
        figures = simulate(binary, args)
    except BenchError as error:
        return False, f"{label}: FAIL ({error})"
    misses = []
    for check in checks:
        held, shown = evaluate(check, figures)
        if not held:
            misses.append(f"{check} [{shown}]")
    if misses:
        return False, f"{label}: FAIL " + "; ".join(misses)
    return True, f"{label}: pass"


def reset_unknowns():
    """unknown_outputs from the Icarus reset test."""
    progress("reset test in Icarus")
    result = subprocess.run(RESET_TEST, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"reset test exited {result.returncode}: {text.strip()[-300:]}")
    values = [float(m.group(1)) for m in re.finditer(r"^unknown_outputs\s*=\s*(\S+)\s*$", text,
                                                      re.MULTILINE)]
    if len(values) != 1:
        raise BenchError(f"reset test printed unknown_outputs {len(values)} times")
    return values[0]


def main():
    parser = argparse.ArgumentParser(description="Logic bench around the model")
    parser.add_argument("cases", nargs="*", help="case files (default tests/cases/logic/*.case)")
    parser.add_argument("--jobs", type=int, default=max(1, min(4, (os.cpu_count() or 2) // 2)))
    parser.add_argument("--byte", action="store_true",
                        help="run the byte's cases (default tests/cases/byte/*.case) on the byte "
                             "bench top, without the slice's reset test")
    args = parser.parse_args()

    cases_dir, binary, target = ((BYTE_CASES, BYTE_BINARY, "make byte") if args.byte
                                 else (CASES, BINARY, "make model"))
    paths = [Path(path) for path in args.cases] or sorted(cases_dir.glob("*.case"))
    if not paths:
        print(f"logic: FAILED: no case files in {cases_dir}")
        return 1
    if not binary.exists():
        print(f"logic: FAILED: {binary} is missing ({target})")
        return 1
    try:
        cases = [read_case(path) for path in paths]
    except (OSError, BenchError) as error:
        print(f"logic: FAILED: {error}")
        return 1

    runs = [(label, case["checks"], run_args) for case in cases for label, run_args in runs_of(case)]
    progress(f"{len(cases)} cases, {len(runs)} runs, {args.jobs} at a time")
    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(judge, label, checks, binary, run_args)
                   for label, checks, run_args in runs]
        for future in futures:
            passed, line = future.result()
            failures += not passed
            progress(line)

    if args.byte:
        print(f"runs = {len(runs)}")
        print(f"failures = {failures}")
        return 0

    try:
        unknown = reset_unknowns()
    except BenchError as error:
        print(f"logic: FAILED: {error}")
        return 1
    print(f"runs = {len(runs)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
