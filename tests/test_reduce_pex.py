"""layout/reduce_pex.py: small couplings move to ground, each net keeps its total."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from reduce_pex import MERGE_UM, merge_chains, reduce  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "pex_small.spice")


def caps(lines):
    out = {}
    for ln in lines:
        t = ln.split()
        if t and t[0][0] == "C":
            key = tuple(sorted(t[1:3]))
            out[key] = out.get(key, 0) + float(t[3])
    return out


def test_known_answer():
    lines, kept, moved = reduce(open(CASE).readlines(), 1e-15)
    c = caps(lines)
    assert kept == 1 and moved == 3
    assert c[("a", "b")] == pytest.approx(2e-15)            # at the threshold: kept
    assert c[("a", "vss")] == pytest.approx(3e-16 + 5e-16)  # 0.3 fF coupling + 0.5 fF to ground
    assert c[("b", "vss")] == pytest.approx(3e-16 + 4e-15)
    assert any(l.startswith("X0 a b vss") for l in lines)    # devices untouched


def test_totals_per_net_kept():
    before, after = caps(open(CASE).readlines()), caps(reduce(open(CASE).readlines(), 1e-14)[0])
    for net in ("a", "b"):
        tot = lambda c: sum(v for k, v in c.items() if net in k)
        assert tot(after) == pytest.approx(tot(before))
    assert ("a", "b") not in after                           # everything under 10 fF lumped


def test_threshold_zero_keeps_couplings():
    c = caps(reduce(open(CASE).readlines(), 0.0)[0])
    assert c[("a", "b")] == pytest.approx(2.3e-15)


def test_garbled_or_missing_input_fails():
    with pytest.raises(ValueError):
        reduce([".subckt cell a vss\n", "C0 a vss\n", ".ends\n"])
    with pytest.raises(ValueError):
        reduce([".subckt cell a b\n", "C0 a b 1e-16\n", ".ends\n"])   # no ground port
    with pytest.raises(ValueError):
        reduce([])
    with pytest.raises(ValueError):
        reduce([".subckt cell a vss\n", "C0 a vss 1e-16\n"])           # no .ends


CHAIN = os.path.join(os.path.dirname(__file__), "cases", "pex_chain.spice")


def devices(lines):
    return {t[0]: t[1:] for t in (ln.split() for ln in lines) if t and t[0][0] == "X"}


def test_serpentine_merged_to_one_device():
    lines, removed = merge_chains(open(CHAIN).readlines())
    dev = devices(lines)
    assert removed == 2
    assert "X1" not in dev and "X2" not in dev
    a, b = dev["X0"][:2]
    assert {a, b} == {"a", "d"}
    assert dev["X0"][-1] == "l=150"                             # the schematic's length: the sum
    c = caps(lines)
    assert c[("a", "vss")] == pytest.approx(1e-15 + 3e-15)       # half of the inner nodes' 6 fF
    assert c[("d", "vss")] == pytest.approx(3e-15)
    assert ("m1", "vss") not in c and ("m2", "vss") not in c


def test_string_and_tapped_pair_kept():
    dev = devices(merge_chains(open(CHAIN).readlines())[0])
    assert {"X3", "X4", "X5", "X6", "X7"} <= set(dev)          # w = 1 string, and t1 has a transistor
    assert dev["X3"][-1] == "l=50"


def test_merged_device_loses_one_overhead_a_column():
    # a column is 717.7 ohm of head plus 996.9 ohm/um over l + 0.247 um: two columns of 60 um
    # against one of 120 um differ by one column's overhead, MERGE_UM of body
    column = lambda l: 717.7 + 996.9 * (l + 0.247)
    assert 2 * column(60) - column(120) == pytest.approx(996.9 * MERGE_UM, rel=1e-6)


def test_garbled_resistor_fails():
    with pytest.raises(ValueError):
        merge_chains([".subckt c a b vss\n", "X0 a b vss sky130_fd_pr__res_high_po_0p35\n", ".ends\n"])
