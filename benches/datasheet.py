"""The datasheet's plots and specification table from one sign-off run.

Usage: python3 benches/datasheet.py RUN_DIR "RUN NAME" OUT_DIR

RUN_DIR is the folder that 'signoff run' leaves (build/signoff/NAME): report.json with the rows'
limits, spec/values.csv with every row's value at each corner and netlist, and spec/BENCH/POINT/
with each run's logs and data. A point is a corner and the row's conditions ('tt temp=0'), in a
folder of that name with '_' for spaces and '=' (tt_temp_0). The plots take the lines
'name = number' that a run's deck (run.log) and post script (post.log) print, and osc.dat.
Writes freq_supply, freq_temp, freq_trim, startup and loop .png into OUT_DIR and prints the
specification table as markdown. A figure that a plot needs and no run printed is an error.
"""

import csv
import json
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeas as cm  # noqa: E402
import measure  # noqa: E402
import runlogs  # noqa: E402

STARTUP_SPAN = 0.6e-3  # s of start-up shown, from the supply ramp's start
SETTLE_BAND = 0.02  # the start-up row's tolerance around the final frequency
TRIM_CODES = range(16)  # benches/trim.sp prints f_code0_khz .. f_code15_khz
LIMIT = re.compile(r"\((at (?:least|most) [^)]*|no limit)\) at ")
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
STYLES = ("-", "--", ":", "-.")  # a corner's conditions (line's 0 and 70 C), in one colour
UNITS = {"temp": "°C", "vdd": "V"}


class DatasheetError(Exception):
    pass


def read_report(run):
    """{row: limit text} from the spec check of report.json; and the rows that have no value."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items, notes = report["checks"]["spec"]["items"], report["checks"]["spec"].get("notes", [])
        texts = [(item["name"].removesuffix("/schematic"), item["text"]) for item in items]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path} is not a sign-off report with a spec check and its items ({error!r})") from error
    limits, unmeasured = {}, []
    for name, text in texts:
        if match := LIMIT.search(text):
            limits[name] = match[1]
        elif name != "corners":
            unmeasured.append(name)
    for note in notes:
        if match := re.match(r"stretch row (\S+), .*?" + LIMIT.pattern, note):
            limits[match[1]] = match[2] + " (stretch)"
    return limits, [name for name in dict.fromkeys(unmeasured) if name not in limits]


def read_values(run):
    """[(row, where, value, unit, netlist)] of spec/values.csv, in its order."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row, where, value, unit, netlist = line
            values.append((row, where, float(value), unit, netlist))
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: not row,where,number,unit,netlist: {line}") from error
    return values


def split_where(where):
    """'tt temp=0' -> ('tt', 'temp=0'); 'tt, sigma of 30 samples' -> ('tt', 'sigma of ...'); a size has no corner."""
    if where.startswith("the bounding box of"):
        return "", where
    corner, _, rest = where.partition(" ")
    return corner.rstrip(","), rest


def corners_of(values):
    return list(dict.fromkeys(corner for _, where, *_ in values if (corner := split_where(where)[0])))


def table(limits, unmeasured, values):
    """The specification as markdown: a line per row and condition, a column per corner."""
    corners = corners_of(values)
    lines = {}
    for row, where, value, unit, netlist in values:
        if row not in limits:
            raise DatasheetError(f"report.json states no limit for the row {row} of values.csv")
        corner, rest = split_where(where)
        line = lines.setdefault((row, rest if corner else ""), {"unit": unit, "netlist": {}, "cells": {}})
        line["netlist"][NETLISTS.get(netlist, netlist)] = True
        for place in [corner] if corner else corners:
            line["cells"].setdefault(place, []).append(value)
    text = ["| Row | Limit | " + " | ".join(corners) + " | Unit | Netlist |", "|---" * (len(corners) + 4) + "|"]
    for (row, rest), line in lines.items():
        cells = []
        for corner in corners:
            found = line["cells"].get(corner, [])
            if not found:
                cells.append("-")
            else:
                cells.append(f"{found[0]:.5g}" if len(set(found)) == 1 else f"{min(found):.5g} to {max(found):.5g}")
        label = f"{row} ({rest})" if rest else row
        netlist = ", ".join(line["netlist"])
        text.append(f"| {label} | {limits[row]} | " + " | ".join(cells) + f" | {line['unit']} | {netlist} |")
    for row in unmeasured:
        text.append(f"| {row} |  | " + " | ".join("-" for _ in corners) + " |  | not measured |")
    return "\n".join(text)


def runs(run, bench, values):
    """[(label, style, folder)] of a bench's runs, in the order of the points in values.csv."""
    top = os.path.join(run, "spec", bench)
    folders = sorted(entry.name for entry in os.scandir(top) if entry.is_dir()) if os.path.isdir(top) else []
    if not folders:
        raise DatasheetError(f"bench {bench} has no runs in {top}")
    places = list(dict.fromkeys(where for _, where, *_ in values))
    named = {re.sub(r"[^\w.+-]", "_", where): where for where in places}
    folders.sort(key=lambda name: places.index(named[name]) if name in named else len(places))
    corners, found = corners_of(values), []
    for name in folders:
        corner, rest = split_where(named.get(name, name))
        if corner not in corners:
            corners.append(corner)
        variant = sum(other[0] == corner for other in found)
        words = re.sub(r"(temp|vdd)=(\S+)", lambda match: f"{float(match[2]):g} " + UNITS[match[1]], rest)
        label = f"{corner}, {words}" if words else corner
        found.append((corner, label, {"color": f"C{corners.index(corner) % 10}", "linestyle": STYLES[variant % 4]},
                      os.path.join(top, name)))
    return [(label, style, folder) for _, label, style, folder in found]


def figures(folder):
    """{name: number} of the lines 'name = number' in run.log and then post.log (runlogs)."""
    return {name.lower(): value for name, value in runlogs.figures(folder).items()}


def figure(found, bench, name, folder):
    value = found.get(name.lower(), math.nan)
    if not math.isfinite(value):
        raise DatasheetError(f"figure {bench}.{name} is missing in {folder} (run.log, post.log)")
    return value


def new_plot(name, panels=1):
    fig, axes = plt.subplots(panels, 1, figsize=(6.4, 4.2), dpi=100, sharex=True, squeeze=False)
    fig.text(0.995, 0.005, name, ha="right", va="bottom", fontsize=7, color="0.35")
    for axis in axes[:, 0]:
        axis.grid(alpha=0.3)
    return fig, list(axes[:, 0])


def save(fig, out, file):
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(os.path.join(out, file), dpi=100)
    plt.close(fig)


def sweep(run, name, out, values, bench, xs, names, xlabel, title, file):
    """Frequency against one swept quantity, a line per corner (and condition)."""
    fig, (axis,) = new_plot(name)
    for label, style, folder in runs(run, bench, values):
        found = figures(folder)
        ys = [figure(found, bench, one, folder) for one in names]
        axis.plot(xs, ys, marker="o", markersize=3, label=label, **style)
    axis.set(xlabel=xlabel, ylabel="Clock frequency (kHz)", title=title, xticks=xs)
    axis.legend(fontsize=7, ncol=2)
    save(fig, out, file)


def freq_supply(run, name, out, values):
    levels = measure.LINE_LEVELS[:3]
    names = [f"f_{int(round(level * 100))}_khz" for level in levels]
    sweep(run, name, out, values, "line", levels, names, "Supply (V)", "Frequency against supply", "freq_supply.png")


def freq_temp(run, name, out, values):
    temps = measure.TEMPCO_TEMPS
    sweep(run, name, out, values, "tempco", temps, [f"f_{temp}_khz" for temp in temps], "Temperature (°C)",
          "Frequency against temperature, 1.8 V", "freq_temp.png")


def freq_trim(run, name, out, values):
    sweep(run, name, out, values, "trim", list(TRIM_CODES), [f"f_code{code}_khz" for code in TRIM_CODES],
          "Trim code", "Frequency against trim code", "freq_trim.png")


def startup_curve(data):
    """(time from the supply ramp's start, frequency) of each clk cycle, rising edges at half the supply."""
    time, supply, clk = cm.column(data, "time"), cm.column(data, "vdd"), cm.column(data, "clk")
    top = float(np.max(supply))
    low, high = cm.crossings(time, supply, 0.1 * top, True), cm.crossings(time, supply, 0.9 * top, True)
    if top <= 0 or not len(low) or not len(high):
        raise cm.MeasureError("vdd does not ramp up from below 10 % of its top")
    start = low[0] - (high[0] - low[0]) / 8  # a linear ramp's start, from its 10 % and 90 % points
    edges = cm.crossings(time, clk, 0.5 * top, True)
    if len(edges) < 2:
        raise cm.MeasureError("clk has fewer than two rising edges")
    return edges[1:] - start, 1.0 / np.diff(edges)


def startup(run, name, out, values):
    fig, (axis,) = new_plot(name)
    for label, style, folder in runs(run, "osc", values):
        final = figure(figures(folder), "osc", "freq_khz", folder)
        time, frequency = startup_curve(cm.read_wrdata(os.path.join(folder, "osc.dat")))
        shown = time <= STARTUP_SPAN
        axis.plot(time[shown] * 1e3, frequency[shown] / 1e3, marker=".", markersize=2, label=label, **style)
        band = (final * (1 - SETTLE_BAND), final * (1 + SETTLE_BAND))
        axis.axhspan(*band, color=style["color"], alpha=0.15, linewidth=0)
    axis.set(xlabel="Time from the supply ramp's start (ms)", ylabel="Clock frequency (kHz)",
             title="Start-up: each clk cycle, and the final frequency ±2 %", xlim=(0, STARTUP_SPAN * 1e3))
    axis.legend(fontsize=7)
    save(fig, out, "startup.png")


def loop(run, name, out, values):
    tones = measure.LOOP_TONES
    fig, (gain, phase) = new_plot(name, 2)
    for label, style, folder in runs(run, "loop", values):
        found = figures(folder)
        for axis, quantity in ((gain, "gain_db"), (phase, "phase_deg")):
            ys = [figure(found, "loop", f"{quantity}_{int(tone)}", folder) for tone in tones]
            axis.plot(tones, ys, marker="o", markersize=3, label=label, **style)
    gain.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    gain.set(xscale="log", ylabel="Loop gain (dB)", title="Frequency loop, broken: gain and phase")
    phase.set_xticks(tones, [f"{tone:g}" for tone in tones], minor=False)
    phase.set_xticks([], minor=True)
    phase.set(xlabel="Tone frequency (Hz)", ylabel="Loop phase (deg)")
    gain.legend(fontsize=7)
    save(fig, out, "loop.png")


PLOTS = (freq_supply, freq_temp, freq_trim, startup, loop)


def main(argv):
    if len(argv) != 4:
        print('usage: datasheet.py RUN_DIR "RUN NAME" OUT_DIR', file=sys.stderr)
        return 2
    run, name, out = argv[1:]
    try:
        values = read_values(run)
        text = table(*read_report(run), values)
        os.makedirs(out, exist_ok=True)
        for plot in PLOTS:
            plot(run, name, out, values)
    except (DatasheetError, cm.MeasureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
