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


def test_slope_dev_of_a_quadratic_band():
    # f = 1 + c (v - 0.9)^2 on top of a unit slope: the secant over 0.5..1.3 V is the slope 1
    # (symmetric about 0.9 V); the central difference at v is 1 + 2 c (v - 0.9), exact for a quadratic
    v = [0.4] + [round(0.5 + 0.05 * k, 3) for k in range(17)] + [1.4]
    c = 0.1
    f = np.array([[s * 1e9 * (1 + (x - 0.9) + c * (x - 0.9) ** 2) for x in v] for s in (1, 1 / 1.1)])
    vs, dev = ringchar.slope_dev(f, v)
    secant = 1e9 * 1.0
    assert dev[0] == pytest.approx(1e9 * (1 + 2 * c * (vs - 0.9)) / secant - 1, abs=1e-9)
    assert ringchar.figures(f, v)["slope_dev_pct"] == pytest.approx(2 * c * 0.35 * 100, rel=1e-9)


def test_slope_dev_needs_its_points():
    assert ringchar.slope_dev(np.ones((1, len(V))), V) is None


def test_drift_share_in_both_directions():
    # locked at 1.0 V: 0.4 V of range above, 0.6 V below
    assert ringchar.drift_share(1.0, 1.2) == pytest.approx(50.0)
    assert ringchar.drift_share(1.0, 0.7) == pytest.approx(50.0)
    assert ringchar.drift_share(1.0, 1.5) > 100


def test_drift_cases_follow_the_band_picked_at_lock():
    # cold: every band 10 % faster than hot at any voltage; bands 10 % apart, 25 %/V
    v = np.asarray(ringchar.DRIFT_V)
    base = [1.2e9 / 1.1 ** b for b in range(16)]
    def curve_of(scale, b):
        return base[b] * scale * (1 + 0.25 * (v - 0.9))
    pick = {"cold": [x * 1.1 for x in base], "hot": list(base)}
    curve = {(c, b): curve_of(1.1 if c == "cold" else 1.0, b) for c in ("cold", "hot") for b in range(16)}
    cases = ringchar.drift_cases(pick, curve)
    assert len(cases) == 4
    for case in cases:
        t = case["n"] * 50e6
        b = case["band"]
        s_lock = 1.1 if case["lock"] == "cold" else 1.0
        s_new = 1.0 if case["lock"] == "cold" else 1.1
        assert case["v_lock"] == pytest.approx(0.9 + (t / (base[b] * s_lock) - 1) / 0.25, abs=1e-9)
        assert case["v_new"] == pytest.approx(0.9 + (t / (base[b] * s_new) - 1) / 0.25, abs=1e-9)


def test_room_for_the_next_period():
    # within a band, ROOM for each 0.1 V the control steps down (a faster ring needs no more);
    # from one band to the next, BAND_ROOM
    assert ringchar.room((0, 0.5), (0, 0.4)) == pytest.approx(ringchar.ROOM)
    assert ringchar.room((0, 1.3), (0, 1.25)) == pytest.approx(ringchar.ROOM)
    assert ringchar.room((0, 0.9), (0, 0.7)) == pytest.approx(ringchar.ROOM ** 2)
    assert ringchar.room((0, 0.5), (0, 1.3)) == pytest.approx(ringchar.ROOM)
    assert ringchar.room((3, 0.9), (4, 0.9)) == pytest.approx(ringchar.BAND_ROOM)


def test_every_run_is_made_again_at_full_length_when_its_last_edge_is_missing():
    points = [(0, 1.4), (0, 1.3), (0, 0.5), (0, 0.4), (1, 0.4)]
    lines = ringchar.points_deck("h.spice", "n.spice", points, 1.8).splitlines()
    short = [k for k, x in enumerate(lines) if x == "tran $tmx $tst 0 $tmx"]
    full = [k for k, x in enumerate(lines) if x == "tran $tmx $tsl 0 $tmx"]
    assert len(short) == len(full) == len(points)
    last = f"RISE={ringchar.SKIP + 1 + ringchar.NPER}"
    for i, (a, b) in enumerate(zip(short, full)):
        # the short run, its last edge read, and the full run only when that edge is not there
        assert lines[a + 1] == f"let tb{i} = 0" and last in lines[a + 2]
        assert lines[a + 3] == f"if tb{i} <= 0" and a + 3 < b
        assert lines[b + 1] == f"let tb{i} = 0" and last in lines[b + 2] and lines[b + 3] == "end"
    # lengths in periods of the one just measured: never past the full run's
    td = f"{ringchar.T_EN + ringchar.T_SETTLE:.4g}"
    n_short = [float(x.split(" + ")[1].split(" * ")[0]) for x in lines if x.startswith("let tstv")]
    n_full = [x for x in lines if x.startswith("let tslv")]
    periods = ringchar.SKIP + ringchar.NPER + 1
    assert n_short == pytest.approx([periods * ringchar.ROOM,
                                     (periods + 1) * ringchar.RUN_LEN,     # 0.8 V down: capped
                                     periods * ringchar.ROOM,
                                     periods * ringchar.BAND_ROOM], rel=1e-3)
    assert all(x.startswith(f"let tslv = {td} + {periods + 1} * {ringchar.RUN_LEN:g} * per")
               for x in n_full)
    # the first run: FIRST_ROOM of the guess's periods, and 5 in the full run
    fg = ringchar.f_guess(0)
    tst = float([x for x in lines if x.startswith("set tst = ")][0].split()[-1])
    tsl = float([x for x in lines if x.startswith("set tsl = ")][0].split()[-1])
    assert tst == pytest.approx(float(td) + periods * ringchar.FIRST_ROOM / fg, rel=1e-5)
    assert tsl == pytest.approx(float(td) + (periods + 1) * 5.0 / fg, rel=1e-5)
