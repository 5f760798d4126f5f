"""Tests of the model bench's fit and measurements (benches/model.py)."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model as mb  # noqa: E402

KNOWN = {"f_corner_khz": 98.0, "s1": 0.037, "s2": 7e-4, "kv": 2.5e-3, "a1": 8e-5, "a2": -4e-6}


def runs_of(p, vdd, temps=(0.0, 27.0, 70.0)):
    """Block-run frequencies that a circuit following the model's equations would give."""
    codes = {c: mb.model_khz(p, c, vdd, temps[0]) for c in (4, 8, 12)}
    supplies = {v: mb.model_khz(p, 8, v, temps[0]) for v in (1.62, 1.98)}
    return codes, supplies, {t: mb.model_khz(p, 8, vdd, t) for t in temps}


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_fit_recovers_known_parameters(vdd):
    # the corner's temperature (first) leads: codes and supplies are taken there
    codes, supplies, temps = runs_of(KNOWN, vdd, (70.0, 0.0, 27.0))
    got = mb.fit(codes, supplies, temps, vdd)
    for key, value in KNOWN.items():
        assert got[key] == pytest.approx(value, rel=1e-6, abs=1e-12), key


def test_fit_sees_the_trim_direction_and_supply_sign():
    # codes 4 and 12 swapped, and the supplies swapped: s1 and kv change sign
    codes, supplies, temps = runs_of(KNOWN, 1.8)
    got = mb.fit({4: codes[12], 8: codes[8], 12: codes[4]}, {1.62: supplies[1.98], 1.98: supplies[1.62]}, temps, 1.8)
    assert got["s1"] == pytest.approx(-KNOWN["s1"], rel=1e-6)
    assert got["kv"] == pytest.approx(-KNOWN["kv"], rel=1e-3)


def test_fit_interpolates_a_skipped_code_of_an_exponential_trim():
    # a trim of 3.7 % a code, as the resistor string's: code 11 from codes 4, 8 and 12
    codes = {c: 100.0 * 1.037 ** (c - 8) for c in (4, 8, 12)}
    got = mb.fit(codes, {1.62: 100.0, 1.98: 100.0}, {0.0: 100.0, 27.0: 100.0, 70.0: 100.0}, 1.8)
    assert mb.model_khz(got, 11, 1.8, 27.0) == pytest.approx(100.0 * 1.037 ** 3, rel=2e-3)
    assert got["kv"] == 0 and got["a1"] == pytest.approx(0, abs=1e-12)


def test_fit_refuses_missing_or_bad_points():
    codes, supplies, temps = runs_of(KNOWN, 1.8)
    with pytest.raises(mb.ModelError):
        mb.fit({4: codes[4], 8: codes[8]}, supplies, temps, 1.8)
    with pytest.raises(mb.ModelError):
        mb.fit(codes, supplies, {0.0: temps[0.0], 27.0: temps[27.0]}, 1.8)
    with pytest.raises(mb.ModelError):
        mb.fit({**codes, 12: float("nan")}, supplies, temps, 1.8)


def clock(f_hz, t_first, stop):
    return t_first + np.arange(0, (stop - t_first) * f_hz) / f_hz


def test_clock_and_logic_figures_known_answer():
    t_en = 10e-6
    clk = clock(100e3, 33e-6, 1e-3)
    got = mb.clock_figures(t_en, clk)
    assert got["freq_khz"] == pytest.approx(100.0, rel=1e-9)
    assert got["first_edge_us"] == pytest.approx(23.0)
    # ready 1 us after cycle 48's edge; clk_out's first edge 2 ns after cycle 49's
    got = mb.logic_figures(t_en, clk, [clk[48] + 1e-6], [clk[49] + 2e-9, clk[50]])
    assert got["ready_us"] == pytest.approx(clk[48] * 1e6 + 1 - 10)
    assert got["ready_cycles"] == 48
    assert got["clk_out_first_cycle"] == 49


def test_figures_count_from_en_not_from_time_zero():
    # edges before en belong to an earlier run and are not cycles of this start
    clk = np.concatenate((clock(1e6, 1e-6, 5e-6), clock(100e3, 33e-6, 1e-3)))
    assert len(clk[clk < 10e-6]) == 5
    got = mb.logic_figures(10e-6, clk, [clk[53]], [clk[54]])
    assert got["ready_cycles"] == 48 and got["clk_out_first_cycle"] == 49
    assert mb.clock_figures(10e-6, clk)["first_edge_us"] == pytest.approx(23.0)


def test_clock_window_is_whole_cycles_50_to_70():
    # the period changes at cycle 60: the window holds ten cycles at each
    clk = clock(100e3, 33e-6, 1e-3)
    clk[61:] = clk[60] + np.arange(1, len(clk) - 60) / 50e3
    got = mb.clock_figures(10e-6, clk)
    assert got["freq_khz"] == pytest.approx(20 / (10 / 100e3 + 10 / 50e3) / 1e3, rel=1e-9)


def test_figures_fail_on_short_or_missing_data():
    clk = clock(100e3, 33e-6, 1e-3)
    with pytest.raises(mb.ModelError):
        mb.clock_figures(10e-6, clk[:60])
    with pytest.raises(mb.cm.MeasureError):
        mb.logic_figures(10e-6, clk, [], [clk[49]])
    with pytest.raises(mb.cm.MeasureError):
        mb.logic_figures(10e-6, clk, [clk[48]], [])
    with pytest.raises(mb.cm.MeasureError):
        mb.logic_figures(10e-6, clk, [20e-6], [clk[49]])


def test_icarus_events_read_and_refuse_garbage():
    text = "VCD info\nen 10000.000\nclk 33000.000\nclk 43000.000\nready 40000.000\nend 800000.000\n"
    events = mb.icarus_events(text)
    assert events["clk"] == pytest.approx([33e-6, 43e-6])
    assert events["en"] == pytest.approx([10e-6])
    with pytest.raises(mb.ModelError):
        mb.icarus_events("clk 33000\nend 1\n")
    with pytest.raises(mb.ModelError):
        mb.icarus_events("en 10000\nclk 3x3\nend 1\n")


def test_read_prints_wants_each_figure_once():
    log = "fit_f4_khz = 8.660600e+01\nfit_f8_khz = 1.002200e+02\n"
    assert mb.read_prints(log, ["fit_f8_khz"]) == {"fit_f8_khz": pytest.approx(100.22)}
    with pytest.raises(mb.ModelError):
        mb.read_prints(log, ["fit_f12_khz"])
    with pytest.raises(mb.ModelError):
        mb.read_prints(log + log, ["fit_f4_khz"])
    with pytest.raises(mb.ModelError):
        mb.read_prints("fit_f4_khz = nan(x)\n", ["fit_f4_khz"])


def test_drop_subckts_keeps_the_rest():
    lines = [".subckt core a b", "m1 a b", ".ends core", ".subckt top a", "xc a b core", ".ends top"]
    assert mb.drop_subckts(lines, {"core"}) == [".subckt top a", "xc a b core", ".ends top"]
