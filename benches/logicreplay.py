"""tick_ctrl's kit-cell netlist driven by a transistor run's clk, run and bias_ok (Icarus).

The whole-circuit benches simulate the analog top with tick_ctrl's input pins as capacitors: the
logic feeds nothing back into the analog blocks, and its cells as transistors need solver steps
the benches do not take (Design failures, tick_ctrl's kit cells clocked wrongly in the whole
circuit). The edges of clk, run and bias_ok, each taken where it crosses half the supply of the
same sample, are replayed into build/cells/tick_ctrl.v (flow/cells.sh's gate-level netlist) with
the kit's Verilog models by benches/replay_tb.sv; ready's and clk_out's edges come back.

The logic is taken to power up at the first sample where the supply reaches half its final
value: its flops and latch start unknown there, as the cells do in Icarus, and each input starts
at the level it has then. Nothing before is replayed, so a signal held low only while the supply
was still too low for the logic acts as no reset.
"""

import os
import subprocess

import numpy as np

import clockmeas as cm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "cells", "tick_ctrl.v")
INPUTS = ("run", "bias_ok", "clk")  # the order of their first levels at power-up
START = 2e-12  # s, the first instant at which replay_tb takes an edge
POWER_UP = 0.5  # share of the supply's final value at which the logic powers up


def input_events(time, supply, signals):
    """(time s, name, level): each input's level at power-up, then every crossing of half the
    supply by each signal, in time order."""
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    final = float(np.max(supply)) if len(supply) else 0.0
    if final <= 0.0:
        raise cm.MeasureError("the supply never rises")
    first = int(np.nonzero(supply >= POWER_UP * final)[0][0])
    power_up = float(time[first])
    events = []
    for name in INPUTS:
        if name not in signals:
            raise cm.MeasureError(f"no {name} to replay")
        offset = np.asarray(signals[name], dtype=float) - 0.5 * supply
        level = int(offset[first] > 0.0)
        events.append((power_up, name, level))
        edges = sorted([(float(t), 1) for t in cm.crossings(time, offset, 0.0, True)]
                       + [(float(t), 0) for t in cm.crossings(time, offset, 0.0, False)])
        for t, new in edges:
            if t > power_up and new != level:
                events.append((t, name, new))
                level = new
    # a stable sort keeps the power-up levels first, in INPUTS order
    events.sort(key=lambda event: event[0])
    return [(max(t, START), name, level) for t, name, level in events]


def parse(text):
    """Rising edges of clk, ready and clk_out and falling edges of clk and clk_out (s) in
    replay_tb's output."""
    edges = {"clk": [], "clk_fall": [], "ready": [], "clk_out": [], "clk_out_fall": []}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "error" or "ERROR" in line:
            raise cm.MeasureError(f"replay_tb: {line}")
        if words[0] == "end":
            ended = True
        elif words[0] in edges and len(words) == 2:
            try:
                edges[words[0]].append(float(words[1]) * 1e-9)
            except ValueError as error:
                raise cm.MeasureError(f"replay_tb: cannot read '{line}'") from error
    if not ended:
        raise cm.MeasureError("replay_tb did not reach its last event")
    return {name: np.array(times) for name, times in edges.items()}


def replay(events, folder):
    """Runs replay_tb on events (from input_events) in folder; the edges of clk as the logic saw
    them, of ready and of clk_out."""
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    sources = [os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v"), NETLIST,
               os.path.join(ROOT, "benches", "replay_tb.sv")]
    for source in sources:
        if not os.path.isfile(source):
            raise cm.MeasureError(f"{source} is missing (make cells builds the netlist)")
    path = os.path.join(folder, "logic_events.txt")
    with open(path, "w") as handle:
        # whole picoseconds, the simulator's resolution, so events of one instant stay together
        handle.writelines(f"{t * 1e9:.3f} {name} {level}\n" for t, name, level in events)
    image = os.path.join(folder, "replay_tb.vvp")
    # the kit's unit delay: each flop switches 1 ns after its clock edge. With none, ready's flop
    # and the and2 on the clock gate's clock switch in the same instant, and the gate's latch can
    # take ready on the very edge that raises it (the flow's STA times that hold)
    done = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "replay_tb", "-o", image,
                           *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise cm.MeasureError(f"iverilog: {done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", image, f"+events={path}"], capture_output=True, text=True)
    with open(os.path.join(folder, "replay_tb.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise cm.MeasureError(f"vvp exited {done.returncode}: {done.stderr}")
    return parse(done.stdout)


def low_between(rise, fall, start, stop):
    """Whether a signal with these rising and falling edges is low from start to stop."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    before_rise, before_fall = rise[rise < start], fall[fall < start]
    high = len(before_rise) > 0 and (len(before_fall) == 0 or before_rise[-1] > before_fall[-1])
    return not high and not np.any((rise >= start) & (rise < stop))
