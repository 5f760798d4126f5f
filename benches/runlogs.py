"""Figures and cost of the runs in a signoff output folder (spec/BENCH/CORNER/...)."""

import os
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
POINTS = re.compile(r"^Transient timepoints = ([0-9]+)\s*$")
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
CSPARAM = re.compile(r"^\s*\.csparam\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class RunError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (3m, 1.6m, 50n)."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise RunError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def runs(folder, required=True):
    """(bench, corner, path) of every run folder that holds a deck; none is an error if required."""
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
    if not found and required:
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


def command_decks(folder):
    """(bench, corner and deck, deck path, log path) of every deck that a command bench ran: a
    run folder with command.log holding NAME.sp and NAME.log pairs, there or in folders of their
    own below it (the model bench's)."""
    spec = os.path.join(folder, "spec")
    found = []
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        for root, _, files in sorted(os.walk(os.path.join(spec, bench))):
            if "command.log" not in files or "run.sp" in files:
                continue
            corner = os.path.relpath(root, os.path.join(spec, bench))
            for inner, _, names in sorted(os.walk(root)):
                for name in sorted(names):
                    stem, ext = os.path.splitext(name)
                    if ext == ".sp" and f"{stem}.log" in names:
                        found.append((bench, f"{corner} {stem}", os.path.join(inner, name), os.path.join(inner, f"{stem}.log")))
    return found


def deck_cost(deck, log):
    """Simulated time (s), CPU time of the analyses (s) and wall time (s) of one deck's run; a
    tran's stop may be a .csparam of the deck ($&NAME), and where that is an expression, the
    value that the deck prints under its name."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    params = {m.group(1): m.group(2) for m in map(CSPARAM.match, lines) if m}
    if not os.path.exists(log):
        raise RunError(f"{deck} has no log")
    with open(log, errors="replace") as handle:
        printed = {m.group(1): m.group(2) for m in map(FIGURE.match, handle) if m}
    simulated = 0.0
    for match in filter(None, map(TRAN.match, lines)):
        stop = match.group(2)
        if stop.startswith("$&"):
            if stop[2:] not in params:
                raise RunError(f"{deck}: tran stops at {stop}, which no .csparam sets")
            stop = params[stop[2:]]
            if stop.startswith("{"):             # an expression: the deck prints its value
                if match.group(2)[2:] not in printed:
                    raise RunError(f"{deck}: tran stops at {stop}, whose value its log does not print")
                stop = printed[match.group(2)[2:]]
        simulated += number(stop)
    cpu = None
    with open(log, errors="replace") as handle:
        for line in handle:
            match = ANALYSIS.match(line)
            if match:
                cpu = float(match.group(1))
    if cpu is None:
        raise RunError(f"{log} has no analysis time")
    return simulated, cpu, os.path.getmtime(log) - os.path.getmtime(deck)


def deck_points(log):
    """Time points of all the transient analyses of one deck's run (ngspice's rusage counts
    them over the run)."""
    if not os.path.exists(log):
        raise RunError(f"{log} is missing")
    points = None
    with open(log, errors="replace") as handle:
        for line in handle:
            match = POINTS.match(line)
            if match:
                points = int(match.group(1))
    if points is None:
        raise RunError(f"{log} has no time points")
    return points


def cost(path):
    """Simulated time (s), CPU time of the analyses (s) and wall time (s) of one run."""
    if not os.path.exists(os.path.join(path, "run.log")):
        raise RunError(f"{path} has no run.log")
    return deck_cost(os.path.join(path, "run.sp"), os.path.join(path, "run.log"))
