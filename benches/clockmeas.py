"""Clock measurements on ngspice transient data (wrdata with one time column)."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(header)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name} (have {', '.join(data)})")
    return data[name]


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level upwards (or downwards)."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing_bounds(time, value, level, rising=True):
    """The samples that bracket each crossing: (time before, time after) arrays.

    The true crossing lies between them whatever the solver's step, so a gap taken from a rise's
    time before and a fall's time after is a lower bound of the true gap.
    """
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index], time[index + 1]


def window(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def frequency(edges, start, stop):
    """Mean frequency over the whole cycles between start and stop."""
    inside = window(edges, start, stop)
    if len(inside) < 2:
        raise MeasureError(f"fewer than two edges between {start} and {stop}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def frequency_before(edges, stop, cycles, start=0.0):
    """Mean frequency over the last whole cycles that end at or before stop."""
    inside = window(edges, start, stop)
    if len(inside) < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} edges between {start} and {stop}")
    return cycles / (inside[-1] - inside[-1 - cycles])


def settle_cycles(edges, start, final, tolerance=0.02, stop=math.inf):
    """Clock cycles from start until every later period is within tolerance of 1/final.

    The count is the number of rising edges after start up to the first period of
    the settled run; a clock that never settles inside the window counts all its
    edges plus one, and a clock that never starts gives infinity.
    """
    inside = window(edges, start, stop)
    if len(inside) < 2:
        return math.inf
    error = np.abs(final * np.diff(inside) - 1.0)
    bad = np.nonzero(error > tolerance)[0]
    if len(bad) == 0:
        return 1
    return int(bad[-1]) + 2


def duty(rise, fall, start, stop):
    """Share of whole cycles between start and stop that the signal is high."""
    rise = window(rise, start, stop)
    if len(rise) < 2:
        raise MeasureError("fewer than two rising edges for a duty")
    high = 0.0
    for first, second in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > first) & (fall < second)]
        if len(falls) != 1:
            raise MeasureError(f"{len(falls)} falling edges in the cycle at {first}")
        high += falls[0] - first
    return high / (rise[-1] - rise[0])


def shortest_pulse(rise, fall, start, stop):
    """Shortest high or low pulse bounded by edges on both sides inside the window."""
    edges = sorted([(t, 1) for t in window(rise, start, stop)] + [(t, 0) for t in window(fall, start, stop)])
    widths = [b[0] - a[0] for a, b in zip(edges[:-1], edges[1:]) if a[1] != b[1]]
    if not widths:
        raise MeasureError("no whole pulse in the window")
    return min(widths)


def average(time, value, start, stop):
    """Time average of value from start to stop (trapezoids on the simulator's steps)."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} outside the data {time[0]} to {time[-1]}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def phasor(time, value, frequency, start, stop):
    """Complex amplitude of value at frequency over start to stop (whole periods)."""
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value) * np.exp(-2j * np.pi * frequency * grid)
    return complex(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def return_ratio(time, x, y, tones, start, stop):
    """Loop return ratio T = -Y/X at each tone, x on the injected side of the break."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} outside the data")
    return np.array([-phasor(time, y, f, start, stop) / phasor(time, x, f, start, stop) for f in tones])


def loop_phase(gain):
    """Phase of T at each tone in degrees, unwrapped and starting at or below 0."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 0:
        phase -= 360.0
    return phase


def crossover(tones, gain):
    """Frequency where |T| falls through 1, and the phase margin there (log interpolation)."""
    tones = np.asarray(tones, dtype=float)
    magnitude = np.log(np.abs(gain))
    phase = loop_phase(gain)
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(below) == 0:
        raise MeasureError("|T| does not cross 1 between the tones")
    index = below[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logf = np.log(tones[index]) + share * (np.log(tones[index + 1]) - np.log(tones[index]))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return float(np.exp(logf)), float(180.0 + angle)


def divide_errors(ring, clk, start, stop, ratio=2):
    """Clock periods between start and stop that do not span exactly ratio ring periods.

    Each clock rising edge is matched to the nearest ring rising edge, which must lie within a
    quarter of a ring period; a period whose edges are unmatched, or whose matched ring edges
    are not ratio apart, is an error.
    """
    ring = window(ring, start, stop)
    clk = window(clk, start, stop)
    if len(ring) < 3 or len(clk) < 2:
        raise MeasureError(f"{len(ring)} ring and {len(clk)} clock edges between {start} and {stop}")
    quarter = 0.25 * float(np.median(np.diff(ring)))
    index = np.clip(np.searchsorted(ring, clk), 1, len(ring) - 1)
    nearest = np.where(clk - ring[index - 1] <= ring[index] - clk, index - 1, index)
    matched = np.abs(clk - ring[nearest]) <= quarter
    errors = 0
    for k in range(len(clk) - 1):
        if not (matched[k] and matched[k + 1]) or nearest[k + 1] - nearest[k] != ratio:
            errors += 1
    return errors


def shortest_gap(rise_a, fall_a, rise_b, fall_b, start, stop):
    """Shortest time from one phase's falling edge to the other's rising edge, start to stop.

    A phase that rises while the other is still high gives a negative gap, the overlap.
    """
    gaps = []
    for rise, other_rise, other_fall in ((rise_a, rise_b, fall_b), (rise_b, rise_a, fall_a)):
        for t in window(rise, start, stop):
            falls_before = other_fall[other_fall < t]
            rises_before = other_rise[other_rise < t]
            if len(falls_before) == 0 and len(rises_before) == 0:
                continue
            if len(rises_before) and (len(falls_before) == 0 or rises_before[-1] > falls_before[-1]):
                falls_after = other_fall[other_fall >= t]
                if len(falls_after) == 0:
                    raise MeasureError(f"the other phase never falls after {t}")
                gaps.append(t - falls_after[0])
            else:
                gaps.append(t - falls_before[-1])
    if not gaps:
        raise MeasureError("no phase edge in the window")
    return min(gaps)


def edge_times(edges, name):
    """Edge times as an array, which must be finite and in increasing order."""
    try:
        edges = np.asarray(edges, dtype=float).reshape(-1)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a list of times ({error})") from error
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times are not finite and increasing")
    return edges


def start_cycles(clk, start, ready, gated, stop=math.inf):
    """A start from an enable at start, counted on clk: (ready's cycle, gated's first cycle, ready's time).

    clk, ready and gated (the gated clock) are rising-edge times. Cycle 0 is clk's first rising
    edge after start. ready's cycle is that of the last clk rising edge at or before ready's first
    rise after start; gated's first rising edge after start is given the cycle of the nearest clk
    rising edge, which must lie within a quarter of clk's period. ready's time is from start.
    """
    clk = window(edge_times(clk, "clk"), start, stop)
    ready = window(edge_times(ready, "ready"), start, stop)
    gated = window(edge_times(gated, "the gated clock"), start, stop)
    if len(clk) < 2:
        raise MeasureError(f"{len(clk)} clk rising edges between {start} and {stop}")
    if len(ready) == 0:
        raise MeasureError(f"ready does not rise between {start} and {stop}")
    if len(gated) == 0:
        raise MeasureError(f"the gated clock does not rise between {start} and {stop}")
    ready_cycle = int(np.searchsorted(clk, ready[0], side="right")) - 1
    if ready_cycle < 0:
        raise MeasureError(f"ready rises at {ready[0]}, before clk's first edge after {start}")
    nearest = int(np.argmin(np.abs(clk - gated[0])))
    period = float(np.median(np.diff(clk)))
    if abs(clk[nearest] - gated[0]) > 0.25 * period:
        raise MeasureError(f"the gated clock's first edge at {gated[0]} is on no clk edge")
    return ready_cycle, nearest, float(ready[0] - start)


def runt_pulses(rise, fall, clk_rise, clk_fall, start, stop, share=0.8):
    """High pulses of a gated clock, start to stop, shorter than share of clk's high pulse they sit in.

    A pulse sits in the clk high pulse that holds its middle, so a gated edge a little before or
    after clk's own at the same level does not move it; a pulse whose middle falls while clk is
    low sits in none and is a runt too. A pulse cut by the window's ends is not counted.
    """
    clk_rise = edge_times(clk_rise, "clk's rising edges")
    clk_fall = edge_times(clk_fall, "clk's falling edges")
    fall = edge_times(fall, "the falling edges")
    runts = 0
    for up in window(edge_times(rise, "the rising edges"), start, stop):
        down = fall[fall > up]
        if len(down) == 0 or down[0] > stop:
            continue
        middle = 0.5 * (up + down[0])
        before = clk_rise[clk_rise <= middle]
        if len(before) == 0:
            runts += 1
            continue
        clk_down = clk_fall[clk_fall > before[-1]]
        if len(clk_down) == 0:
            raise MeasureError(f"clk never falls after {before[-1]}")
        if clk_down[0] <= middle or down[0] - up < share * (clk_down[0] - before[-1]):
            runts += 1
    return runts

