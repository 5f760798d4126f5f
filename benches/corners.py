"""Markdown table of the crossings run by `make corners`, from its output folder.

Usage: python3 benches/corners.py FOLDER   (prints the table; the Makefile writes docs/corners.md)
"""

import sys

import runlogs

# the figures shown for each bench, in order
SHOWN = {
    "short": ("freq_khz", "idd_ua", "settle_cycles", "divide_errors"),
    "bias": ("settle_us", "ok_us", "iref_na"),
    "ota": ("gain_db", "ugf_hz", "pm_deg"),
    "vcotune": ("k_ring_pv", "vctrl_200k"),
    "novstart": ("start_a_us", "start_b_us", "gap_ns"),
    "mc": ("freq_khz",),
}


def table(folder):
    found = {}
    for bench, corner, path in runlogs.runs(folder):
        found.setdefault(corner, {})[bench] = runlogs.figures(path)
    columns = [(bench, name) for bench, names in SHOWN.items() for name in names]
    lines = ["| crossing | " + " | ".join(f"{bench}.{name}" for bench, name in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner in sorted(found):
        cells = []
        for bench, name in columns:
            value = found[corner].get(bench, {}).get(name)
            cells.append("not run" if bench not in found[corner] else ("missing" if value is None else f"{value:.4g}"))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: corners.py FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except (runlogs.RunError, OSError) as error:
        print(f"corners.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
