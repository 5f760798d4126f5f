"""layout/reduce_pex.py: small couplings move to ground, each net keeps its total."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from reduce_pex import reduce  # noqa: E402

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
