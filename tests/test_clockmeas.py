import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clockmeas as cm  # noqa: E402


def square(period, high, stop, edge=1e-9, phase=0.0, seed=1):
    """A clock with linear edges, sampled on an uneven grid as a simulator would."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(4 * stop / period * 50)) * period / 50
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    corners = []
    t = phase
    while t < stop + period:
        corners += [(t, 0.0), (t + edge, 1.8), (t + high, 1.8), (t + high + edge, 0.0)]
        t += period
    ct, cv = zip(*corners)
    grid = np.union1d(time, [c for c in ct if c <= stop])
    return grid, np.interp(grid, ct, cv)


def test_frequency_known_answer():
    time, value = square(10e-6, 4e-6, 1e-3)
    rise = cm.crossings(time, value, 0.9, True)
    assert cm.frequency(rise, 0.1e-3, 0.9e-3) == pytest.approx(100e3, rel=1e-4)


def test_rising_and_falling_edges_are_not_swapped():
    time, value = square(10e-6, 3e-6, 0.1e-3)
    rise = cm.crossings(time, value, 0.9, True)
    fall = cm.crossings(time, value, 0.9, False)
    assert rise[0] == pytest.approx(0.5e-9, abs=1e-10)
    assert fall[0] == pytest.approx(3.0005e-6, abs=1e-10)


def test_duty_known_answer():
    time, value = square(10e-6, 3e-6, 0.2e-3)
    rise = cm.crossings(time, value, 0.9, True)
    fall = cm.crossings(time, value, 0.9, False)
    assert cm.duty(rise, fall, 0, 0.2e-3) == pytest.approx(0.3, abs=1e-3)


def test_shortest_pulse_finds_a_runt_of_either_level():
    rise = np.array([0.0, 10.0, 20.0, 30.0])
    fall = np.array([5.0, 12.0, 25.0])
    assert cm.shortest_pulse(rise, fall, 0, 40) == pytest.approx(2.0)
    fall = np.array([5.0, 15.0, 29.0])
    assert cm.shortest_pulse(rise, fall, 0, 40) == pytest.approx(1.0)


def test_average_of_a_known_current():
    time = np.linspace(0, 1e-3, 1001)
    current = 1e-6 + 1e-6 * np.sign(np.sin(2 * np.pi * 1e4 * time))
    assert cm.average(time, current, 0, 1e-3) == pytest.approx(1e-6, rel=1e-2)
    assert cm.average(time, 2 * current, 0, 1e-3) == pytest.approx(2e-6, rel=1e-2)
    with pytest.raises(cm.MeasureError):
        cm.average(time, current, 0, 2e-3)


def chirp_edges(settled_at, count=80, final=100e3):
    """Rising edges whose periods are 10 % slow until edge settled_at, then exact."""
    periods = [1.1 / final if n + 1 < settled_at else 1 / final for n in range(count)]
    return np.concatenate(([0.0], np.cumsum(periods)))


def test_settle_cycles_known_answer():
    edges = chirp_edges(12)
    assert cm.settle_cycles(edges, 0, 100e3) == 12
    edges = chirp_edges(30)
    assert cm.settle_cycles(edges, 0, 100e3) == 30
    assert cm.settle_cycles(chirp_edges(1), 0, 100e3) == 1


def test_settle_cycles_worst_of_two_cases_in_both_orders():
    short, long = chirp_edges(12), chirp_edges(30)
    first = max(cm.settle_cycles(short, 0, 100e3), cm.settle_cycles(long, 0, 100e3))
    second = max(cm.settle_cycles(long, 0, 100e3), cm.settle_cycles(short, 0, 100e3))
    assert first == second == 30


def test_settle_cycles_counts_from_start_and_fails_a_dead_clock():
    edges = chirp_edges(30)
    assert cm.settle_cycles(edges, edges[9] - 1e-9, 100e3) == 21
    assert math.isinf(cm.settle_cycles(np.array([1e-3]), 0, 100e3))


def test_settle_cycles_tolerance_is_two_percent():
    periods = [1.019e-5] * 20 + [1.021e-5] + [1e-5] * 20
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert cm.settle_cycles(edges, 0, 100e3) == 22


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    write(path, " time  clk \n 0 0\n 1e-6 1.8\n")
    data = cm.read_wrdata(path)
    assert list(data) == ["time", "clk"]
    assert data["clk"][1] == 1.8


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(cm.MeasureError):
        cm.read_wrdata(tmp_path / "absent.dat")
    path = tmp_path / "garbled.dat"
    write(path, " time clk\n 0 0\n 1e-6 nonsense\n")
    with pytest.raises(cm.MeasureError):
        cm.read_wrdata(path)
    write(path, " time clk\n 0 0 0\n")
    with pytest.raises(cm.MeasureError):
        cm.read_wrdata(path)
    write(path, "")
    with pytest.raises(cm.MeasureError):
        cm.read_wrdata(path)
    with pytest.raises(cm.MeasureError):
        cm.column({"time": np.zeros(2)}, "clk")


TONES = (500.0, 1000.0, 1500.0, 2000.0, 3000.0, 4000.0, 6000.0)


def loop_signals(fc, pole, sign=1.0, stop=2.8e-3):
    """x with seven tones; y = -T x for T = (wc/s) / (1 + s/wp), sampled unevenly."""
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, 60000))))
    x = np.zeros_like(time)
    y = np.zeros_like(time)
    for k, f in enumerate(TONES):
        s = 2j * np.pi * f
        gain = (2 * np.pi * fc / s) / (1 + s / (2 * np.pi * pole))
        wave = np.exp(1j * (2 * np.pi * f * time + np.pi * k * k / 7))
        x += 1.5e-3 * wave.real
        y += (-sign * 1.5e-3 * gain * wave).real
    return time, x, y


def exact_margin(fc, pole):
    lo, hi = fc / 10, fc * 10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        magnitude = (fc / mid) / math.sqrt(1 + (mid / pole) ** 2)
        lo, hi = (mid, hi) if magnitude > 1 else (lo, mid)
    return mid, 90 - math.degrees(math.atan(mid / pole))


def test_loop_margin_known_answer():
    time, x, y = loop_signals(2000.0, 6000.0)
    gain = cm.return_ratio(time, x, y, TONES, 0.8e-3, 2.8e-3)
    crossing, margin = cm.crossover(TONES, gain)
    exact_f, exact_pm = exact_margin(2000.0, 6000.0)
    assert crossing == pytest.approx(exact_f, rel=0.03)
    assert margin == pytest.approx(exact_pm, abs=1.5)


def test_loop_crossover_follows_a_doubled_gain():
    time, x, y = loop_signals(1000.0, 6000.0)
    low, _ = cm.crossover(TONES, cm.return_ratio(time, x, y, TONES, 0.8e-3, 2.8e-3))
    time, x, y = loop_signals(2000.0, 6000.0)
    high, _ = cm.crossover(TONES, cm.return_ratio(time, x, y, TONES, 0.8e-3, 2.8e-3))
    assert low == pytest.approx(exact_margin(1000.0, 6000.0)[0], rel=0.03)
    assert high == pytest.approx(exact_margin(2000.0, 6000.0)[0], rel=0.03)


def test_loop_sign_swap_is_not_a_margin():
    time, x, y = loop_signals(2000.0, 6000.0, sign=-1.0)
    gain = cm.return_ratio(time, x, y, TONES, 0.8e-3, 2.8e-3)
    _, margin = cm.crossover(TONES, gain)
    assert abs(margin - exact_margin(2000.0, 6000.0)[1]) > 90


def test_loop_phase_known_answer():
    # T = (wc/s) / (1 + s/wp): -90 deg less atan(f/fp) at each tone
    time, x, y = loop_signals(2000.0, 6000.0)
    phase = cm.loop_phase(cm.return_ratio(time, x, y, TONES, 0.8e-3, 2.8e-3))
    exact = [-90 - math.degrees(math.atan(f / 6000.0)) for f in TONES]
    assert phase == pytest.approx(exact, abs=1.5)


def test_loop_without_crossing_fails():
    time, x, y = loop_signals(100.0, 6000.0)
    with pytest.raises(cm.MeasureError):
        cm.crossover(TONES, cm.return_ratio(time, x, y, TONES, 0.8e-3, 2.8e-3))


def two_rate_clock(first, second, change, stop, start=10e-6):
    """Rising edges at period 1/first until change, then at 1/second, as a sampled square."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1.0 / (first if edges[-1] < change else second))
    time = np.sort(np.concatenate([[0.0, stop]] + [[e - 1e-9, e + 1e-9, e + 0.4 / first, e + 0.4 / first + 2e-9] for e in edges]))
    time = time[(time >= 0) & (time <= stop)]
    value = np.zeros_like(time)
    for e in edges:
        value[(time >= e + 1e-9) & (time <= e + 0.4 / first)] = 1.8
    return time, value


def test_frequency_before_takes_the_cycles_before_the_step_only():
    time, value = two_rate_clock(100e3, 80e3, 0.3e-3, 0.6e-3)
    rise = cm.crossings(time, value, 0.9, True)
    assert cm.frequency_before(rise, 0.3e-3, 10) == pytest.approx(100e3, rel=1e-3)
    assert cm.frequency_before(rise, 0.6e-3, 10) == pytest.approx(80e3, rel=1e-3)
    with pytest.raises(cm.MeasureError):
        cm.frequency_before(rise, 0.05e-3, 10)


def write_line(path, rates, stop=1.5e-3):
    """line.dat with the supply ramping from 0 to 1.8 V in 5 us as in the whole-circuit bench, then at 1.8, 1.62,
    1.98 and 1.8 V, and the clock at the given rates."""
    import measure

    steps = measure.LINE_STEPS["line"]
    levels = (1.8, 1.62, 1.98, 1.8)
    edges = [10e-6]
    while edges[-1] < stop:
        segment = sum(edges[-1] >= s for s in steps)
        edges.append(edges[-1] + 1.0 / rates[segment])
    rows = [f" {0.0:.12e} 0.0 0.0", f" {2.5e-6:.12e} 0.9 0.0", f" {5e-6:.12e} 1.8 0.0"]
    for e in edges:
        for t, v in ((e - 1e-9, 0.0), (e + 1e-9, 1.8), (e + 4e-6, 1.8), (e + 4.002e-6, 0.0)):
            if t <= stop:
                level = levels[sum(t >= s for s in steps)]
                rows.append(f" {t:.12e} {level} {v}")
    write(path, " time vdd clk\n" + "\n".join(rows) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_line_known_answer_in_both_orders(tmp_path, capsys):
    import measure

    write_line(tmp_path / "line.dat", (100e3, 99.5e3, 100.2e3, 100.1e3))
    measure.line(str(tmp_path))
    got = figures(capsys)
    assert got["f_162_khz"] == pytest.approx(99.5, rel=1e-4)
    assert got["f_198_khz"] == pytest.approx(100.2, rel=1e-4)
    assert got["shift_pct"] == pytest.approx(0.7, rel=1e-3)
    assert got["return_pct"] == pytest.approx(0.1, rel=1e-3)
    write_line(tmp_path / "line.dat", (100e3, 100.2e3, 99.5e3, 99.8e3))
    measure.line(str(tmp_path))
    got = figures(capsys)
    assert got["f_162_khz"] == pytest.approx(100.2, rel=1e-4)
    assert got["shift_pct"] == pytest.approx(0.7, rel=1e-3)
    assert got["return_pct"] == pytest.approx(-0.2, rel=1e-3)


def test_line_missing_or_short_data_fails(tmp_path):
    import measure

    with pytest.raises(cm.MeasureError):
        measure.line(str(tmp_path))
    write_line(tmp_path / "line.dat", (100e3, 99.5e3, 100.2e3, 100e3), stop=1.0e-3)
    with pytest.raises(cm.MeasureError):
        measure.line(str(tmp_path))


def test_tempco_known_answer_and_missing_temperature(tmp_path, capsys):
    import measure

    for temp, rate in ((0, 101e3), (35, 100e3), (70, 98.5e3)):
        time, value = two_rate_clock(rate, rate, 1.0, 0.5e-3)
        write(tmp_path / f"tempco_{temp}.dat", " time clk\n" + "\n".join(f" {t:.12e} {v}" for t, v in zip(time, value)) + "\n")
    measure.tempco(str(tmp_path))
    got = figures(capsys)
    assert got["f_70_khz"] == pytest.approx(98.5, rel=1e-4)
    assert got["shift_pct"] == pytest.approx(2.5, rel=1e-3)
    os.remove(tmp_path / "tempco_35.dat")
    with pytest.raises(cm.MeasureError):
        measure.tempco(str(tmp_path))


def ring_and_clock(periods, skip=(), extra=(), delay=3e-9):
    """Ring rising edges at the given periods, and a clock that rises on every second one.

    skip removes clock edges by index; extra adds clock edges at given times.
    """
    ring = np.concatenate(([0.0], np.cumsum(periods)))
    clk = [t + delay for n, t in enumerate(ring) if n % 2 == 0]
    clk = [t for n, t in enumerate(clk) if n not in skip] + list(extra)
    return ring, np.array(sorted(clk))


def test_divide_errors_known_answer():
    ring, clk = ring_and_clock([5e-6] * 40)
    assert cm.divide_errors(ring, clk, 0, 1) == 0
    # a skipped clock edge spans four ring periods: one error
    ring, clk = ring_and_clock([5e-6] * 40, skip=(5,))
    assert cm.divide_errors(ring, clk, 0, 1) == 1


def test_divide_errors_catches_a_toggle_on_the_falling_edge():
    # an extra clock edge half a ring period after a proper one breaks two periods
    ring, clk = ring_and_clock([5e-6] * 40)
    clk = np.sort(np.append(clk, clk[6] + 2.5e-6))
    assert cm.divide_errors(ring, clk, 0, 1) == 2
    # a divide by one is an error in every period
    ring = np.arange(0, 100e-6, 5e-6)
    assert cm.divide_errors(ring, ring + 3e-9, 0, 1) == len(ring) - 1


def test_divide_errors_follows_a_changing_frequency_and_needs_edges():
    ring, clk = ring_and_clock(list(np.linspace(10e-6, 4e-6, 60)))
    assert cm.divide_errors(ring, clk, 0, 1) == 0
    with pytest.raises(cm.MeasureError):
        cm.divide_errors(ring, clk, 2, 3)


def test_shortest_gap_known_answer_in_both_orders():
    # phi1 high 0 to 4.9 us, phi2 high 5.0 to 9.95 us, period 10 us: gaps 100 ns and 50 ns
    period = 10e-6
    rise1 = np.arange(0, 100e-6, period)
    fall1 = rise1 + 4.9e-6
    rise2 = rise1 + 5.0e-6
    fall2 = rise1 + 9.95e-6
    assert cm.shortest_gap(rise1, fall1, rise2, fall2, 0, 1) == pytest.approx(50e-9, abs=1e-12)
    assert cm.shortest_gap(rise2, fall2, rise1, fall1, 0, 1) == pytest.approx(50e-9, abs=1e-12)
    # the other gap shorter: 20 ns after phi1 falls
    rise2 = fall1 + 20e-9
    assert cm.shortest_gap(rise1, fall1, rise2, fall2, 0, 1) == pytest.approx(20e-9, abs=1e-12)


def test_shortest_gap_overlap_is_negative_and_no_edges_fail():
    rise1 = np.arange(0, 100e-6, 10e-6)
    fall1 = rise1 + 5.03e-6
    rise2 = rise1 + 5.0e-6
    fall2 = rise1 + 9.9e-6
    assert cm.shortest_gap(rise1, fall1, rise2, fall2, 0, 1) == pytest.approx(-30e-9, abs=1e-12)
    with pytest.raises(cm.MeasureError):
        cm.shortest_gap(rise1, fall1, rise2, fall2, 2, 3)


def two_phases(time, gap, period=10e-6):
    """phi1 high for the first half less the gap, phi2 for the second half less the gap."""
    phase = np.mod(time, period)
    phi1 = np.where((phase >= gap) & (phase < period / 2), 1.8, 0.0)
    phi2 = np.where(phase >= period / 2 + gap, 1.8, 0.0)
    return phi1, phi2


def gap_bound_of(time, phi1, phi2):
    import measure

    data = {"time": time, "phi1": phi1, "phi2": phi2}
    return measure.phase_gap_bound(data, np.full_like(time, 1.8), 0.0, time[-1])


def test_gap_bound_known_answer_fine_steps_in_both_orders():
    time = np.arange(0, 50e-6, 1e-9)
    phi1, phi2 = two_phases(time, 40e-9)
    assert gap_bound_of(time, phi1, phi2) == pytest.approx(39e-9, abs=1.5e-9)
    assert gap_bound_of(time, phi2, phi1) == pytest.approx(39e-9, abs=1.5e-9)
    # a gap half as long reads half
    phi1, phi2 = two_phases(time, 20e-9)
    assert gap_bound_of(time, phi1, phi2) == pytest.approx(19e-9, abs=1.5e-9)


def test_gap_bound_step_across_both_edges_shows_no_gap():
    # fine samples, except one 130 ns step that holds one phase's fall and the other's rise
    time = np.arange(0, 50e-6, 1e-9)
    keep = ~((time > 25.0e-6 - 60e-9) & (time < 25.0e-6 + 70e-9))
    time = time[keep]
    phi1, phi2 = two_phases(time, 40e-9)
    assert gap_bound_of(time, phi1, phi2) < 0


def test_crossing_bounds_bracket_the_interpolated_crossing():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    before, after = cm.crossing_bounds(time, value, 0.9, True)
    assert list(before) == [1.0] and list(after) == [3.0]
    assert before[0] <= cm.crossings(time, value, 0.9, True)[0] <= after[0]
    before, after = cm.crossing_bounds(time, value, 0.9, False)
    assert len(before) == 0 and len(after) == 0


def test_gap_bound_without_edges_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(cm.MeasureError):
        gap_bound_of(time, np.zeros_like(time), np.zeros_like(time))


# ---- tick_ctrl's outputs: ready's cycle, clk_out's first cycle, runts, stop ----------------


def logic_start(t_en=100e-6, first=23e-6, ready_at=48, gate_at=49, delay=0.4e-9, stop=0.7e-3):
    """Edges of one start: clk from first after en (10 us, 5 us high), sampled and cut at half of
    1.8 V; ready rising delay after clk's edge ready_at; clk_out, clk delayed by 0.3 ns, passing
    clk's pulses from edge gate_at on. Returns clk's rise and fall, ready's rise, clk_out's rise
    and fall."""
    time, clk = square(10e-6, 5e-6, stop, phase=t_en + first)
    clk_rise, clk_fall = cm.crossings(time, clk, 0.9, True), cm.crossings(time, clk, 0.9, False)
    ready = np.array([clk_rise[ready_at] + delay])
    time, late = square(10e-6, 5e-6, stop, phase=t_en + first + 0.3e-9)
    gated = np.where(time >= clk_rise[gate_at] - 1e-9, late, 0.0)
    return clk_rise, clk_fall, ready, cm.crossings(time, gated, 0.9, True), cm.crossings(time, gated, 0.9, False)


def test_start_cycles_known_answer():
    clk, _, ready, gated, _ = logic_start()
    ready_cycle, gate_cycle, ready_after = cm.start_cycles(clk, 100e-6, ready, gated)
    assert (ready_cycle, gate_cycle) == (48, 49)
    assert ready_after == pytest.approx(23e-6 + 480e-6 + 0.5e-9 + 0.4e-9, abs=1e-10)


def test_start_cycles_counts_from_the_first_edge_after_en():
    # en 1 ns before a clk edge: that edge is cycle 0; en 1 ns after it: the next one is
    clk, _, ready, gated, _ = logic_start(first=1e-9)
    assert cm.start_cycles(clk, 100e-6, ready, gated)[:2] == (48, 49)
    assert cm.start_cycles(clk, 100e-6 + 2e-9, ready, gated)[:2] == (47, 48)


def test_start_cycles_ready_just_before_its_edge_and_the_gate_one_late():
    # ready 1 ns before edge 49 belongs to cycle 48; clk_out opening one edge later is cycle 50
    clk, _, ready, gated, _ = logic_start(ready_at=49, delay=-1e-9, gate_at=50)
    assert cm.start_cycles(clk, 100e-6, ready, gated)[:2] == (48, 50)


def test_start_cycles_falling_edges_are_not_rising_ones():
    # falling edges given for the rising ones, of clk_out or of clk, put clk_out's first edge
    # half a period off every clk edge
    clk, clk_fall, ready, gated, gated_fall = logic_start()
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk, 100e-6, ready, gated_fall)
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk_fall, 100e-6, ready, gated)


def test_start_cycles_missing_or_garbled_edges_fail():
    clk, _, ready, gated, _ = logic_start()
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk, 100e-6, [], gated)  # ready never rises
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk, 100e-6, ready, [])  # clk_out never rises
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk, 100e-6, ready, gated, stop=ready[0] - 1e-6)  # ready after the window
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk, 100e-6, [110e-6], gated)  # ready before clk's first edge
    with pytest.raises(cm.MeasureError):
        cm.start_cycles([], 100e-6, ready, gated)
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk[::-1], 100e-6, ready, gated)  # not in order
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk, 100e-6, [np.nan], gated)
    with pytest.raises(cm.MeasureError):
        cm.start_cycles(clk, 100e-6, ready, ["x"])


def test_runt_pulses_known_answer():
    # clk high 0 to 5 us of each 10 us; clk_out 0.3 ns behind it: a whole pulse, one cut at 60 %,
    # one 2 us late, pulses of 85 % and 79 %, and one that rises while clk is low
    d = 0.3e-9
    clk_rise = np.arange(6) * 10e-6
    clk_fall = clk_rise + 5e-6
    rise = np.array([0, 10e-6, 22e-6, 30e-6, 40e-6, 57e-6]) + d
    fall = np.array([5e-6, 13e-6, 25e-6, 34.25e-6, 43.95e-6, 58e-6]) + d
    assert cm.runt_pulses(rise, fall, clk_rise, clk_fall, 0, 60e-6) == 4
    assert cm.runt_pulses(rise[[0, 3]], fall[[0, 3]], clk_rise, clk_fall, 0, 60e-6) == 0
    # a gated pulse crossing the level 0.1 ns before clk does (a slow clk edge) is whole
    assert cm.runt_pulses([10e-6 - 0.1e-9], [15e-6], clk_rise, clk_fall, 0, 60e-6) == 0
    # a pulse cut by the window's end is not counted
    assert cm.runt_pulses(rise[:2], fall[:2], clk_rise, clk_fall, 0, 12e-6) == 0


def test_runt_pulses_of_a_whole_gated_clock_and_edges_swapped():
    clk, clk_fall, _, gated, gated_fall = logic_start()
    assert cm.runt_pulses(gated, gated_fall, clk, clk_fall, 0, 0.7e-3) == 0
    # clk's edges swapped: every pulse rises while clk is low
    assert cm.runt_pulses(gated, gated_fall, clk_fall, clk, 0, 0.7e-3) == len(gated_fall)
    # clk_out's edges swapped: every pulse lies in clk's low phase
    assert cm.runt_pulses(gated_fall, gated, clk, clk_fall, 0, 0.7e-3) == len(gated_fall) - 1


def test_runt_pulses_garbled_edges_fail():
    clk_rise = np.arange(6) * 10e-6
    with pytest.raises(cm.MeasureError):
        cm.runt_pulses([1e-6], [4e-6], clk_rise, [], 0, 60e-6)  # clk never falls
    with pytest.raises(cm.MeasureError):
        cm.runt_pulses([1e-6, 0.5e-6], [4e-6], clk_rise, clk_rise + 5e-6, 0, 60e-6)

