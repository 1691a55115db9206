"""Band coverage, overlap and edge margin of the ring bench on synthetic tuning curves."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import ringchar  # noqa: E402

V = [0.4, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.25, 1.3, 1.4]


def linear_bank(f_at_09, slope_per_v, ratio, nbands=16):
    """Bands f_b(v) = f_at_09 / ratio**b * (1 + slope_per_v * (v - 0.9)), exactly linear."""
    v = np.asarray(V)
    return np.array([f_at_09 / ratio ** b * (1 + slope_per_v * (v - 0.9)) for b in range(nbands)])


def test_overlap_of_a_known_bank():
    # each band spans 0.75..1.25 of its centre c; the next is c/1.1: the overlap
    # 1.25 c/1.1 - 0.75 c over the narrower (lower) band's span 0.5 c/1.1 is 85 %
    f = linear_bank(1.0e9, 0.5, 1.1)
    fig = ringchar.figures(f, V)
    assert fig["min_overlap_pct"] == pytest.approx(85.0, rel=1e-9)
    assert fig["max_step_pct"] == pytest.approx(10.0, rel=1e-9)


def test_coverage_counts_the_missing_n():
    # two bands, 800 MHz and 792 MHz at 0.9 V, +-10 % over 0.4..1.4 V: together 713..880 MHz,
    # which holds 750 and 800 MHz only: N = 8..14 are uncovered
    f = linear_bank(800e6, 0.2, 1.01, nbands=2)
    fig = ringchar.figures(f, V)
    assert fig["uncovered_n"] == 7
    assert fig["edge_margin_pct"] < 0


def test_edge_margin_of_the_worst_n():
    # a dense bank: every N lies inside; the margin is the distance to the nearer band edge
    f = linear_bank(1.2e9, 0.5, 1.1, nbands=16)
    fig = ringchar.figures(f, V)
    assert fig["uncovered_n"] == 0
    # brute force over the same definition
    lo, hi = f[:, 0], f[:, -1]
    worst = min(max(min(t - l, h - t) / t for l, h in zip(lo, hi)) for t in np.arange(8, 17) * 50e6)
    assert fig["edge_margin_pct"] == pytest.approx(worst * 100, rel=1e-9)


def test_linear_bank_has_no_slope_deviation():
    fig = ringchar.figures(linear_bank(1.0e9, 0.3, 1.1), V)
    assert fig["max_slope_dev_pct"] == pytest.approx(0.0, abs=1e-9)
