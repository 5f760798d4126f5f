"""Table of each run's simulated time, time points, CPU time and wall time in a signoff output
folder.

Usage: python3 benches/simtime.py FOLDER
"""

import sys

import runlogs


def main(argv):
    if len(argv) != 2:
        print("usage: simtime.py FOLDER", file=sys.stderr)
        return 2
    try:
        rows = [(bench, corner, *runlogs.cost(path), runlogs.deck_points(f"{path}/run.log"))
                for bench, corner, path in runlogs.runs(argv[1], required=False)]
        rows += [(bench, corner, *runlogs.deck_cost(deck, log), runlogs.deck_points(log))
                 for bench, corner, deck, log in runlogs.command_decks(argv[1])]
        if not rows:
            raise runlogs.RunError(f"no run folders in {argv[1]}")
    except (runlogs.RunError, OSError) as error:
        print(f"simtime.py: {error}", file=sys.stderr)
        return 1
    print("| bench | corner | simulated ms | time points | CPU min | wall min | CPU min a simulated ms |")
    print("|---|---|---|---|---|---|---|")
    for bench, corner, simulated, cpu, wall, points in rows:
        rate = f"{cpu / 60 / (simulated * 1e3):.2f}" if simulated > 0 else "-"
        print(f"| {bench} | {corner} | {simulated * 1e3:.3g} | {points} | {cpu / 60:.2f} | {wall / 60:.2f} | {rate} |")
    total = sum(row[3] for row in rows)
    print(f"\n{len(rows)} runs, {total / 60:.1f} CPU-minutes of analysis in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
