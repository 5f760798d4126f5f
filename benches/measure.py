"""Figures of the clock benches, read from the data that each deck writes in its run folder.

Usage: python3 benches/measure.py BENCH [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeas as cm  # noqa: E402
import logicreplay  # noqa: E402


def show(name, value):
    print(f"{name} = {value:.6g}")


def edges_of(data, name, supply):
    level = 0.5 * float(np.max(supply))
    value = cm.column(data, name)
    time = cm.column(data, "time")
    return cm.crossings(time, value, level, True), cm.crossings(time, value, level, False)


def phase_gap_bound(data, supply, start, stop):
    level = 0.5 * float(np.max(supply))
    time = cm.column(data, "time")
    edges = []
    for name in ("phi1", "phi2"):
        value = cm.column(data, name)
        rise, _ = cm.crossing_bounds(time, value, level, True)
        _, fall = cm.crossing_bounds(time, value, level, False)
        edges += [rise, fall]
    return cm.shortest_gap(*edges, start, stop)


def osc(folder):
    data = cm.read_wrdata(os.path.join(folder, "osc.dat"))
    time = cm.column(data, "time")
    supply = cm.column(data, "vdd")
    current = cm.column(data, "idd")
    clk_rise, clk_fall = edges_of(data, "clk", supply)
    en_rise, en_fall = edges_of(data, "en", supply)
    phi_rise, phi_fall = edges_of(data, "phi1", supply)
    ring_rise, _ = edges_of(data, "ring", supply)

    # events: end of the supply ramp, disable at clock high, re-enable, disable at clock low
    ramp_end = time[np.nonzero(supply >= 0.999 * np.max(supply))[0][0]]
    if len(en_fall) != 2 or len(en_rise) < 1:
        raise cm.MeasureError(f"en has {len(en_rise)} rising and {len(en_fall)} falling edges, expected 1 or 2 and 2")
    reenable = en_rise[-1]
    if not en_fall[0] < reenable < en_fall[1]:
        raise cm.MeasureError("en edges out of order")

    # locked window: the up to 1 ms before the first disable, from 0.4 ms after the ramp (cycles
    # 100 to 200 in the 200-cycle record at tt)
    stop = en_fall[0]
    start = max(ramp_end + 0.4e-3, stop - 1.0e-3)
    if stop - start < 0.2e-3:
        raise cm.MeasureError("the first disable leaves no locked window after the start-up")
    final = cm.frequency(clk_rise, start, stop)
    locked = cm.window(clk_rise, start, stop)
    idd = -cm.average(time, current, locked[0], locked[-1])

    ramp_cycles = cm.settle_cycles(clk_rise, ramp_end, final, stop=en_fall[0])
    reenable_cycles = cm.settle_cycles(clk_rise, reenable, final, stop=en_fall[1])
    first_edge = cm.window(clk_rise, reenable, en_fall[1])
    pulse = cm.shortest_pulse(clk_rise, clk_fall, ramp_end, time[-1])
    errors = cm.divide_errors(ring_rise, clk_rise, ramp_end, en_fall[0]) + cm.divide_errors(
        ring_rise, clk_rise, reenable, en_fall[1]
    )
    # the gap's lower bound: each rise at the last sample before it, each fall at the first
    # sample after it, so a solver step that straddles the edges cannot show a gap it lacks
    gap = phase_gap_bound(data, supply, start, stop)

    # stopped state: clock level in the middle of the power-down and at the end
    middle = 0.5 * (en_fall[0] + reenable)
    level = 0.5 * float(np.max(supply))
    stopped_high = int(np.interp(middle, time, cm.column(data, "clk")) > level or cm.column(data, "clk")[-1] > level)

    # the logic's outputs, from tick_ctrl's kit cells in Icarus on this run's clk, run and bias_ok;
    # each start counted on clk from en: at power-up en rises with the supply
    logic = logicreplay.replay(
        logicreplay.input_events(time, supply, {name: cm.column(data, name) for name in logicreplay.INPUTS}), folder
    )
    # counted on clk's edges as the logic saw them (the same instants as its outputs' edges)
    ready_rise, out_rise, out_fall = logic["ready"], logic["clk_out"], logic["clk_out_fall"]
    power_up = en_rise[en_rise < en_fall[0]]
    if len(power_up) != 1:
        raise cm.MeasureError(f"en has {len(power_up)} rising edges before the first disable, expected 1")
    starts = [
        cm.start_cycles(logic["clk"], power_up[0], ready_rise, out_rise, stop=en_fall[0]),
        cm.start_cycles(logic["clk"], reenable, ready_rise, out_rise, stop=en_fall[1]),
    ]
    runts = cm.runt_pulses(out_rise, out_fall, logic["clk"], logic["clk_fall"], time[0], time[-1])
    # clk_out low from one clk period after each disable to the next enable or the end
    out_high = sum(
        not logicreplay.low_between(out_rise, out_fall, off + 1 / final, on)
        for off, on in ((en_fall[0], reenable), (en_fall[1], time[-1]))
    )

    show("freq_khz", final / 1e3)
    show("idd_ua", idd * 1e6)
    show("settle_cycles", max(ramp_cycles, reenable_cycles) if not math.isinf(max(ramp_cycles, reenable_cycles)) else 9999)
    show("settle_ramp_cycles", ramp_cycles if not math.isinf(ramp_cycles) else 9999)
    show("settle_reenable_cycles", reenable_cycles if not math.isinf(reenable_cycles) else 9999)
    show("first_edge_us", (first_edge[0] - reenable) * 1e6 if len(first_edge) else 9999)
    show("phi1_duty_pct", 100 * cm.duty(phi_rise, phi_fall, start, stop))
    show("clk_min_pulse_us", pulse * 1e6)
    show("divide_errors", errors)
    show("phase_gap_ns", gap * 1e9)
    show("stopped_high", stopped_high)
    show("ready_cycles", max(start[0] for start in starts))
    show("ready_ramp_cycles", starts[0][0])
    show("ready_reenable_cycles", starts[1][0])
    show("clk_out_first_cycle", max(start[1] for start in starts))
    show("clk_out_first_ramp_cycle", starts[0][1])
    show("clk_out_first_reenable_cycle", starts[1][1])
    show("ready_us", max(start[2] for start in starts) * 1e6)
    show("clk_out_runts", runts)
    show("clk_out_stopped_high", out_high)


# tones and window of benches/loop.sp
LOOP_TONES = (1000.0, 2000.0, 3000.0, 4000.0, 6000.0, 8000.0)
LOOP_WINDOW = (0.6e-3, 1.6e-3)


def loop(folder):
    data = cm.read_wrdata(os.path.join(folder, "loop.dat"))
    time = cm.column(data, "time")
    gain = cm.return_ratio(time, cm.column(data, "x"), cm.column(data, "y"), LOOP_TONES, *LOOP_WINDOW)
    crossover, margin = cm.crossover(LOOP_TONES, gain)
    clk = cm.column(data, "clk")
    rise = cm.crossings(time, clk, 0.5 * float(np.max(clk)), True)
    clock = cm.frequency(rise, *LOOP_WINDOW)
    show("pm_deg", margin)
    show("fc_hz", crossover)
    show("f_over_fc", clock / crossover)
    for tone, value, phase in zip(LOOP_TONES, gain, cm.loop_phase(gain)):
        show(f"gain_db_{int(tone)}", 20 * math.log10(abs(value)))
        show(f"phase_deg_{int(tone)}", phase)


# supply steps of benches/line.sp (core on the bench clock) and benches/linetop.sp (the whole
# circuit); each figure is the last 10 cycles before a step or the end; the last level returns
# to 1.8 V and is compared with the first
LINE_STEPS = {"line": (0.6e-3, 0.9e-3, 1.2e-3), "linetop": (0.8e-3, 1.35e-3, 1.9e-3)}
LINE_LEVELS = (1.8, 1.62, 1.98, 1.8)


def line(folder, bench="line"):
    data = cm.read_wrdata(os.path.join(folder, f"{bench}.dat"))
    time = cm.column(data, "time")
    supply = cm.column(data, "vdd")
    clk = cm.column(data, "clk")
    # half the lowest level: the supply itself ramps from 0 at the start
    rise = cm.crossings(time, clk, 0.5 * min(LINE_LEVELS), True)
    frequencies = []
    for stop, level in zip(LINE_STEPS[bench] + (time[-1],), LINE_LEVELS):
        if abs(np.interp(stop - 20e-6, time, supply) - level) > 0.01:
            raise cm.MeasureError(f"supply is not {level} V before {stop * 1e3:.3g} ms")
        frequencies.append(cm.frequency_before(rise, stop, 10))
    nominal = frequencies[0]
    spread = frequencies[:3]
    shift = 100 * (max(spread) - min(spread)) / nominal
    for level, frequency in zip(LINE_LEVELS[:3], spread):
        show(f"f_{int(round(level * 100))}_khz", frequency / 1e3)
    show("shift_pct", shift)
    show("return_pct", 100 * (frequencies[3] - nominal) / nominal)


TEMPCO_TEMPS = (0, 35, 70)


def tempco(folder):
    frequencies = {}
    for temp in TEMPCO_TEMPS:
        data = cm.read_wrdata(os.path.join(folder, f"tempco_{temp}.dat"))
        time = cm.column(data, "time")
        clk = cm.column(data, "clk")
        rise = cm.crossings(time, clk, 0.9, True)
        frequencies[temp] = cm.frequency_before(rise, time[-1], 10)
    shift = 100 * (max(frequencies.values()) - min(frequencies.values())) / frequencies[35]
    for temp in TEMPCO_TEMPS:
        show(f"f_{temp}_khz", frequencies[temp] / 1e3)
    show("shift_pct", shift)


def short(folder):
    data = cm.read_wrdata(os.path.join(folder, "short.dat"))
    time = cm.column(data, "time")
    supply = cm.column(data, "vdd")
    current = cm.column(data, "idd")
    clk_rise, _ = edges_of(data, "clk", supply)
    ring_rise, _ = edges_of(data, "ring", supply)
    en_rise, _ = edges_of(data, "en", supply)
    if len(en_rise) != 1:
        raise cm.MeasureError(f"en has {len(en_rise)} rising edges, expected 1")
    final = cm.frequency_before(clk_rise, time[-1], 10)
    last = cm.window(clk_rise, en_rise[0], time[-1])[-11:]
    idd = -cm.average(time, current, last[0], last[-1])
    cycles = cm.settle_cycles(clk_rise, en_rise[0], final)
    show("freq_khz", final / 1e3)
    show("idd_ua", idd * 1e6)
    show("settle_cycles", cycles if not math.isinf(cycles) else 9999)
    show("divide_errors", cm.divide_errors(ring_rise, clk_rise, en_rise[0], time[-1]))


BENCHES = {"osc": osc, "loop": loop, "line": line, "linetop": lambda folder: line(folder, "linetop"),
           "tempco": tempco, "tempcotop": tempco, "short": short}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except cm.MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
