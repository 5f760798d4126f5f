"""Tests of the logic replay (benches/logicreplay.py): tick_ctrl's kit-cell netlist in Icarus.

These need iverilog and build/cells/tick_ctrl.v (make cells); a missing one fails the test."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clockmeas as cm  # noqa: E402
import logicreplay as lr  # noqa: E402


def waves(first=23e-6, period=10e-6, ok=20e-6, stop=700e-6, ramp=0.0):
    """clk from first at period, run at 10 us, bias_ok at ok, on a supply that ramps over ramp."""
    time = np.linspace(0, stop, int(stop / 5e-8) + 1)
    supply = 1.8 * np.clip(time / ramp, 0, 1) if ramp else np.full_like(time, 1.8)
    clk = np.where((time > first) & (((time - first) % period) < period / 2), supply, 0.0)
    run = np.where(time > 10e-6, supply, 0.0)
    bias_ok = np.where(time > ok, supply, 0.0)
    return time, supply, {"clk": clk, "run": run, "bias_ok": bias_ok}


def test_ready_on_cycle_48_and_clk_out_on_49(tmp_path):
    time, supply, signals = waves()
    events = lr.input_events(time, supply, signals)
    edges = lr.replay(events, str(tmp_path))
    clk = edges["clk"]
    assert clk == pytest.approx([t for t, name, level in events if name == "clk" and level], abs=1e-12)
    ready_cycle, out_cycle, ready_s = cm.start_cycles(clk, 10e-6, edges["ready"], edges["clk_out"])
    assert (ready_cycle, out_cycle) == (48, 49)
    assert ready_s == pytest.approx(23e-6 + 480e-6 - 10e-6, abs=5e-8)   # half a sample
    # clk_out passes whole clk pulses: each rise is a clk rise, each fall a clk fall
    assert edges["clk_out"][:3] == pytest.approx(clk[49:52], abs=1e-9)
    assert edges["clk_out_fall"][:3] == pytest.approx(edges["clk_fall"][49:52], abs=1e-9)
    assert lr.low_between(edges["clk_out"], edges["clk_out_fall"], 0.0, clk[49] - 1e-6)


def test_late_bias_ok_counts_from_it(tmp_path):
    # bias_ok after cycle 2's edge from run: cycle 0 is the edge after it, so ready on cycle 51
    time, supply, signals = waves(ok=23e-6 + 25e-6)
    events = lr.input_events(time, supply, signals)
    edges = lr.replay(events, str(tmp_path))
    assert cm.start_cycles(edges["clk"], 10e-6, edges["ready"], edges["clk_out"])[:2] == (51, 52)


def power_up_waves(stop=700e-6):
    """A supply ramp over 20 us with en high: run follows the supply, clk is high from power-up to
    60 us (a partial pulse) and then runs at 100 kHz from 65 us, bias_ok rises at 45 us."""
    time = np.linspace(0, stop, int(stop / 5e-8) + 1)
    supply = 1.8 * np.clip(time / 20e-6, 0, 1)
    clk = np.where((time < 60e-6) | ((time >= 65e-6) & (((time - 65e-6) % 10e-6) < 5e-6)), supply, 0.0)
    return time, supply, {"clk": clk, "run": supply.copy(), "bias_ok": np.where(time > 45e-6, supply, 0.0)}


def test_power_up_levels_and_no_earlier_event():
    # the logic powers up at 10 us (0.9 V): run and clk are high there, bias_ok low; nothing before
    time, supply, signals = power_up_waves(stop=98e-6)
    events = lr.input_events(time, supply, signals)
    assert events[:3] == [(pytest.approx(10e-6, abs=0.1e-6), "run", 1), (pytest.approx(10e-6, abs=0.1e-6), "bias_ok", 0),
                          (pytest.approx(10e-6, abs=0.1e-6), "clk", 1)]
    assert [(name, level) for _, name, level in events[3:]] == [
        ("bias_ok", 1)] + [("clk", 0), ("clk", 1)] * 4
    assert events[3][0] == pytest.approx(45e-6, abs=0.1e-6)
    assert events[4][0] == pytest.approx(60e-6, abs=0.1e-6)


def test_power_up_with_en_high_clears_the_logic(tmp_path):
    # run never falls: bias_ok alone clears the logic, so no output is unknown, the partial pulse
    # does not reach clk_out, and ready rises on cycle 48 counted from clk's first rise after it
    time, supply, signals = power_up_waves()
    edges = lr.replay(lr.input_events(time, supply, signals), str(tmp_path))
    clk = edges["clk"]
    assert clk[0] == pytest.approx(65e-6, abs=0.1e-6)   # the partial pulse's start is no edge
    assert edges["ready"] == pytest.approx([clk[48] + 1e-9], abs=1e-12)   # the flop's unit delay
    assert edges["clk_out"][0] == pytest.approx(clk[49], abs=1e-9)
    assert lr.low_between(edges["clk_out"], edges["clk_out_fall"], 0.0, clk[49] - 1e-6)


def test_threshold_follows_the_supply():
    # a signal stepped to 0.6 V at 70 us on a 100 us ramp to 1.8 V rises then, and falls when the
    # supply passes 1.2 V; a signal that follows the supply never crosses half of it
    time = np.linspace(0, 100e-6, 1001)
    supply = 1.8 * np.clip(time / 100e-6, 0, 1)
    run = np.where(time >= 60e-6, 0.6, 0.0)
    events = lr.input_events(time, supply, {"clk": supply.copy(), "run": run, "bias_ok": np.zeros_like(time)})
    assert [(name, level) for _, name, level in events] == [
        ("run", 0), ("bias_ok", 0), ("clk", 1), ("run", 1), ("run", 0)]
    assert events[3][0] == pytest.approx(60e-6, abs=0.2e-6)
    assert events[4][0] == pytest.approx(100e-6 * 1.2 / 1.8, rel=1e-3)


def test_flat_supply_powers_up_after_the_start():
    # a supply at its value from time 0: the power-up levels are taken at 2 ps
    time, supply, signals = waves(stop=50e-6)
    events = lr.input_events(time, supply, signals)
    assert events[:3] == [(2e-12, "run", 0), (2e-12, "bias_ok", 0), (2e-12, "clk", 0)]


def test_low_between_known_answer():
    rise, fall = np.array([1.0, 5.0]), np.array([2.0, 6.0])
    assert lr.low_between(rise, fall, 2.5, 4.9)
    assert not lr.low_between(rise, fall, 1.5, 4.0)   # high at the start
    assert not lr.low_between(rise, fall, 2.5, 5.5)   # rises inside


def test_missing_input_or_garbled_output_fails(tmp_path):
    time, supply, signals = waves(stop=100e-6)
    del signals["bias_ok"]
    with pytest.raises(cm.MeasureError):
        lr.input_events(time, supply, signals)
    with pytest.raises(cm.MeasureError):
        lr.parse("ready 100.0\n")                       # no end
    with pytest.raises(cm.MeasureError):
        lr.parse("ready 1x0\nend 5\n")
    with pytest.raises(cm.MeasureError):
        lr.parse("error unknown signal foo\nend 5\n")
    with pytest.raises(cm.MeasureError):
        lr.parse("error unknown output at 5.000: ready 0, clk_out x\nend 5\n")
    time, supply, signals = waves(stop=100e-6)
    with pytest.raises(cm.MeasureError):
        lr.input_events(time, np.zeros_like(supply), signals)     # a supply that never rises


def test_power_up_between_picoseconds(tmp_path):
    # the power-up levels at an instant between two picoseconds are all taken at that instant
    time = np.concatenate(([0.0], np.linspace(2.5081025e-6, 60e-6, 1001)))
    supply = np.where(time > 0, 1.8, 0.0)
    run = supply.copy()
    clk = np.where((time > 20e-6) & (((time - 20e-6) % 10e-6) < 5e-6), supply, 0.0)
    bias_ok = np.where(time > 12e-6, supply, 0.0)
    events = lr.input_events(time, supply, {"clk": clk, "run": run, "bias_ok": bias_ok})
    edges = lr.replay(events, str(tmp_path))
    assert edges["clk"][:2] == pytest.approx([20e-6, 30e-6], abs=0.1e-6)

