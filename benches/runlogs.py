"""Figures and cost of the runs in a signoff output folder (spec/BENCH/CORNER/...)."""

import os
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class RunError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (3m, 1.6m, 50n)."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise RunError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def runs(folder):
    """(bench, corner, path) of every run folder that holds a deck."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise RunError(f"no run folders in {folder}")
    found = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for root, _, files in sorted(os.walk(path)):
            if "run.sp" in files:
                found.append((bench, os.path.relpath(root, path), root))
    if not found:
        raise RunError(f"no run folders in {folder}")
    return found


def figures(path):
    """name = value lines of a run's log and of its post script's log."""
    values = {}
    for name in ("run.log", "post.log"):
        log = os.path.join(path, name)
        if os.path.exists(log):
            with open(log, errors="replace") as handle:
                for line in handle:
                    match = FIGURE.match(line)
                    if match:
                        values[match.group(1)] = float(match.group(2))
    return values


def cost(path):
    """Simulated time (s), CPU time of the analyses (s) and wall time (s) of one run."""
    with open(os.path.join(path, "run.sp")) as handle:
        simulated = sum(number(m.group(2)) for m in map(TRAN.match, handle) if m)
    log = os.path.join(path, "run.log")
    if not os.path.exists(log):
        raise RunError(f"{path} has no run.log")
    cpu = None
    with open(log, errors="replace") as handle:
        for line in handle:
            match = ANALYSIS.match(line)
            if match:
                cpu = float(match.group(1))
    if cpu is None:
        raise RunError(f"{log} has no analysis time")
    wall = os.path.getmtime(log) - os.path.getmtime(os.path.join(path, "run.sp"))
    return simulated, cpu, wall
