"""Known answers of the jitter cross-check's math (bench/jittercheck.py): accumulated jitter and the
periods' accumulating part, the stage's pseudo-angle over a cycle, its gain table, the flattener.
`make jittercheck` runs them before its decks; like the check, they are outside CI."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import jittercheck as jc  # noqa: E402


def test_random_walk_accumulates_as_k():
    # edges of a random walk of step variance b: sigma(k)^2 = b k
    b = 4.0
    x = np.cumsum(math.sqrt(b) * np.random.default_rng(1).standard_normal(40000))
    var = jc.accumulated(x, 16)
    assert var / (b * np.arange(1, 17)) == pytest.approx(np.ones(16), rel=0.05)
    assert jc.slope(var)[1] == pytest.approx(b, rel=0.05)


def test_period_b_leaves_out_edge_noise():
    # a random walk of step variance b plus edge noise of variance e on each edge: the periods'
    # variance is b + 2 e, their lag-one covariance -e; period_b gives b, the fit's a is 2 e
    rng = np.random.default_rng(2)
    b, e = 1.0, 3.0
    x = np.cumsum(rng.standard_normal(200000)) + math.sqrt(e) * rng.standard_normal(200000)
    assert jc.period_b(x) == pytest.approx(b, rel=0.05)
    a, bf = jc.slope(jc.accumulated(x, 64))
    assert bf == pytest.approx(b, rel=0.1)
    assert a == pytest.approx(2 * e, rel=0.1)


def test_pseudo_angle_turns_once_round_on_a_ring_cycle():
    # three stages 120 degrees apart, each output lagging its input: one turn a cycle, one way
    th = np.arange(64) / 64
    v = {st: 0.9 + 0.8 * np.cos(2 * np.pi * (th - i / 3)) for i, st in enumerate(("n1", "n2", "n3"))}
    for st in ("n1", "n2", "n3"):
        a = jc.angle_of_cycle(v, st)
        assert np.all((a >= 0) & (a <= 4))
    # an output that only follows its input back and forth never turns round
    v["n1"] = v["n3"].copy()
    with pytest.raises(jc.CheckError):
        jc.angle_of_cycle(v, "n1")


def test_gain_table_is_periodic_and_reads_back():
    a = np.array([3.5, 2.5, 1.5, 0.5])
    amp2 = np.array([4.0, 9.0, 16.0, 25.0])
    table = jc.gain_table(a, amp2)
    assert np.all(np.diff(table[0]) > 0)
    assert jc.table_gain(table, a) == pytest.approx(np.sqrt(amp2))
    # across the 0/4 seam: halfway between 3.5 (gain 2) and 4.5 = 0.5 (gain 5)
    assert jc.table_gain(table, np.array([4.0, 0.0])) == pytest.approx([3.5, 3.5])


def test_flatten_moves_nested_subcircuits_out():
    text = (".subckt top A B\n.subckt inner X Y\nR1 X Y 1k\n.ends inner\nX1 A B inner\n.ends top\n"
            ".subckt other C\n.subckt inner X Y\nR1 X Y 1k\n.ends inner\nX2 C 0 inner\n.ends other\n")
    flat = jc.flatten(text)
    assert flat.count(".subckt inner") == 1
    assert flat.index(".ends inner") < flat.index(".subckt top")
    with pytest.raises(jc.CheckError):
        jc.flatten(text.replace("R1 X Y 1k\n.ends inner\nX2", "R1 X Y 2k\n.ends inner\nX2"))
