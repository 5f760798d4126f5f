"""Tests of the logic replay (benches/logicreplay.py): tick_ctrl's kit-cell netlist in Icarus.

These need iverilog and build/cells/tick_ctrl.v (make cells); a missing one fails the test."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clockmeas as cm  # noqa: E402
import logicreplay as lr  # noqa: E402


def waves(first=23e-6, period=10e-6, ok=35e-6, stop=700e-6, ramp=0.0):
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
    assert lr.low_between(edges["clk_out"], edges["clk_out_fall"], 0.0, clk[49] - 1e-6)


def test_late_bias_ok_moves_ready_to_its_third_edge(tmp_path):
    # bias_ok after cycle 50's edge: ready on the third edge after it, cycle 53
    time, supply, signals = waves(ok=23e-6 + 505e-6)
    events = lr.input_events(time, supply, signals)
    edges = lr.replay(events, str(tmp_path))
    assert cm.start_cycles(edges["clk"], 10e-6, edges["ready"], edges["clk_out"])[0] == 53


def test_threshold_follows_the_supply():
    # on a 100 us ramp to 1.8 V, a signal stepped to 0.6 V at 20 us rises then and falls when the
    # supply passes 1.2 V; a signal that follows the supply never crosses half of it
    time = np.linspace(0, 100e-6, 1001)
    supply = 1.8 * np.clip(time / 100e-6, 0, 1)
    run = np.where(time >= 20e-6, 0.6, 0.0)
    events = lr.input_events(time, supply, {"clk": supply.copy(), "run": run, "bias_ok": np.zeros_like(time)})
    assert [(name, level) for _, name, level in events] == [("run", 1), ("run", 0)]
    assert events[0][0] == pytest.approx(20e-6, abs=0.2e-6)
    assert events[1][0] == pytest.approx(100e-6 * 1.2 / 1.8, rel=1e-3)


def test_edge_at_time_zero_is_taken_after_the_start():
    # run follows the supply up from 0 V and crosses half of it within the first picosecond:
    # its rise is replayed at 2 ps, after replay_tb has set its inputs low
    time = np.concatenate(([0.0, 1e-12], np.linspace(1e-9, 10e-6, 100)))
    supply = 1.8 * np.clip(time / 5e-6, 0, 1)
    run = np.where(time > 0, supply, -0.01)
    events = lr.input_events(time, supply, {"clk": np.zeros_like(time), "run": run, "bias_ok": np.zeros_like(time)})
    assert events == [(2e-12, "run", 1)]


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
