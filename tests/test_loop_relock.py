"""The loop bench's relock (bench/loop_bench.py, the settling run at its relock corner): the relock
time read as the model reads it, the gear sequence, the lock flag's return, REF's edge list with the
frequency step, and the whole reader on synthetic waveforms with known
answers. No simulation."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import loop_bench as lb  # noqa: E402
import loopmeas as lm  # noqa: E402

T = 20e-9
TP = T / 1.01


# ---------------------------------------------------------------- relock_time
def test_relock_time_known_answer():
    # step at edge 3; cycles 3.. : 20, 300, 250, 120, 99, 40 ... ps: the last at or over 100 ps is
    # edge 6, so the relock ends at edge 7, four new periods after edge 3
    ref = np.r_[np.arange(4) * T, 3 * T + np.arange(1, 12) * TP]
    e = np.r_[[20, 20, 20, 20, 300, 250, 120, 99], np.full(7, 40)] * 1e-12
    assert lm.relock_time(ref, e, 3, 100e-12, hold=4) == pytest.approx(4 * TP)


def test_relock_time_bound_is_inclusive_and_sign_free():
    ref = np.arange(10) * T
    e = np.r_[0, 0, -100, -60, 0, 0, 0, 0, 0, 0] * 1e-12
    assert lm.relock_time(ref, e, 1, 100e-12) == pytest.approx(2 * T)


def test_relock_time_counts_a_missing_cycle_as_over():
    ref = np.arange(10) * T
    e = np.r_[0, 0, 0, 0, np.nan, 0, 0, 0, 0, 0] * 1e-12
    assert lm.relock_time(ref, e, 0, 100e-12) == pytest.approx(5 * T)


def test_relock_time_never_settles():
    ref = np.arange(20) * T
    e = np.r_[np.zeros(5), np.full(15, 150e-12)]
    assert np.isnan(lm.relock_time(ref, e, 4, 100e-12))
    # under the bound at the end, but for fewer cycles than asked
    e[-3:] = 0
    assert np.isnan(lm.relock_time(ref, e, 4, 100e-12, hold=4))
    assert lm.relock_time(ref, e, 4, 100e-12, hold=3) == pytest.approx(13 * T)


def test_relock_time_settles_at_once():
    ref = np.arange(20) * T
    e = np.r_[np.full(5, 500e-12), np.full(15, 30e-12)]
    assert lm.relock_time(ref, e, 5, 100e-12, hold=10) == 0.0


def test_relock_time_needs_an_error_for_each_edge():
    with pytest.raises(ValueError):
        lm.relock_time(np.arange(5) * T, np.zeros(4), 0)
    with pytest.raises(ValueError):
        lm.relock_time(np.arange(5) * T, np.zeros(5), 5)


# ---------------------------------------------------------------- gear_runs, flag_return
def test_gear_runs():
    g1 = np.r_[1, 1, 0, 0, 0, 0, 0, 1, 1] > 0
    g2 = np.r_[0, 0, 0, 0, 0, 1, 1, 0, 0] > 0
    g3 = np.r_[0, 0, 1, 1, 1, 0, 1, 0, 0] > 0
    assert lm.gear_runs(g1, g2, g3) == [(1, 0, 2), (3, 2, 3), (2, 5, 1), (0, 6, 1), (1, 7, 2)]


def test_flag_return():
    t = np.arange(0, 100.5, 1.0)
    v = np.where((t > 20) & (t < 60.5), 0.0, 1.8)
    assert lm.flag_return(t, v, 0.9, 10) == pytest.approx(60.5)
    assert np.isnan(lm.flag_return(t, v, 0.9, 70))       # never dropped after 70
    v[-5:] = 0
    assert np.isnan(lm.flag_return(t, v, 0.9, 10))       # low at the end


# ---------------------------------------------------------------- the deck's REF
def pwl_points(src):
    vals = [float(x) for x in src[src.index("(") + 1:src.index(")")].split()]
    return np.array(vals[0::2]), np.array(vals[1::2])


def test_ref_step_edges():
    t, v = pwl_points(lb.ref_step_pwl(1.8, 8e-9, 150, 5, 0.01))
    up = lm.crossings(t, v, 0.9)
    assert len(up) == 156
    per = np.diff(up)
    assert per[:150] == pytest.approx(np.full(150, T), abs=1e-15)
    assert per[150:] == pytest.approx(np.full(5, TP), abs=1e-15)
    # the edges up to the step are the pulse source's: rising at 8 ns + k T, high T / 2
    assert up[150] == pytest.approx(8e-9 + 150 * T + 25e-12, abs=1e-15)
    down = lm.crossings(t, v, 0.9, rising=False)
    assert down[150] - up[150] == pytest.approx(T / 2, abs=1e-15)
    assert down[151] - up[151] == pytest.approx(TP / 2, abs=1e-15)


def test_relock_deck_ends_after_its_last_edge():
    last = lb.B_REF0 + lb.SETTLE_CYCLES * T + lb.RELOCK_CYCLES * T / (1 + lb.RELOCK_STEP)
    assert lb.relock_end() == pytest.approx(last + T / (1 + lb.RELOCK_STEP) / 2 + 1e-9)
    assert lb.SETTLE_END < last


# ---------------------------------------------------------------- the reader on synthetic waves
def wave(t, rises, high, vdd=1.8, ramp=50e-12):
    """A logic wave rising (mid-ramp) at each time of rises and staying high for high (s)."""
    pts_t, pts_v = [0.0], [0.0]
    for r, h in zip(rises, high):
        pts_t += [r - ramp / 2, r + ramp / 2, r + h - ramp / 2, r + h + ramp / 2]
        pts_v += [0, vdd, vdd, 0]
    return np.interp(t, pts_t, pts_v)


def level(t, switches, start, vdd=1.8, ramp=50e-12):
    """A level that starts at start (0/1) and toggles at each time of switches."""
    pts_t, pts_v, v = [0.0], [start * vdd], start
    for s in switches:
        pts_t += [s - ramp / 2, s + ramp / 2]
        pts_v += [v * vdd, (1 - v) * vdd]
        v = 1 - v
    return np.interp(t, pts_t, pts_v)


def synthetic_run(errors, gear_at, lock_from, lock_drop, lock_back):
    """A settling run with its relock: REF's edges as the deck's, FB errors[k] after REF edge k, the
    gear gear_at(k) (1, 2, 3) in cycle k (set at the falling edge of REF before it), RLOCK high
    from edge lock_from, low from edge lock_drop, high again from edge lock_back (None: not
    again), each 1 ns after the edge."""
    n = lb.SETTLE_CYCLES + lb.RELOCK_CYCLES + 1
    i0 = lb.SETTLE_CYCLES
    ref = np.array([lb.B_REF0 + k * T if k <= i0 else lb.B_REF0 + i0 * T + (k - i0) * TP
                    for k in range(n)]) + 25e-12
    t = np.arange(0, lb.relock_end(), 10e-12)
    hi = [T / 2 if k <= i0 else TP / 2 for k in range(n)]
    d = {"time": t, "v(ref)": wave(t, ref, hi), "v(fb)": wave(t, ref + errors, [6 * T / 16] * n)}
    sw = [ref[lock_from] + 1e-9, ref[lock_drop] + 1e-9]
    if lock_back is not None:
        sw.append(ref[lock_back] + 1e-9)
    d["v(rlock)"] = level(t, sw, 0)
    d["v(rlol)"] = level(t, [ref[lock_drop] + 1e-9] + ([ref[lock_back] + 1e-9] if lock_back else []), 0)
    gears = [gear_at(k) for k in range(n)]
    for g in (1, 2, 3):
        on = [gr == g for gr in gears]
        sw = [ref[k - 1] + hi[k - 1] for k in range(1, n) if on[k] != on[k - 1]]
        d[f"v(gear{g - 1})"] = level(t, sw, int(on[0]))
    return d, ref


def relock_case(tmp_path, lock_back):
    i0 = lb.SETTLE_CYCLES
    n = i0 + lb.RELOCK_CYCLES + 1
    e = np.full(n, 25e-12)
    e[0] = 1.05e-9
    after = [25, 220, 410, 590, 750, 900, 1030, 1140, 1240, 1320, 1300, 1200, 1000, 800, 600, 400,
             250, 150, 101, 60, 30]
    e[i0:i0 + len(after)] = np.array(after) * 1e-12
    e[i0 + len(after):] = -20e-12

    def gear_at(k):
        j = k - i0
        return 1 if j < 9 else 3 if j < 50 else 2 if j < 58 else 1

    d, ref = synthetic_run(e, gear_at, 80, i0 + 4, lock_back)
    return lb.relock_figures(d, 1.8, str(tmp_path)), ref


def test_relock_figures_known_answer(tmp_path):
    r, ref = relock_case(tmp_path, lb.SETTLE_CYCLES + 75)
    # the last cycle at or over 100 ps is 18 after the step: 19 new periods
    assert r["relock_s"] == pytest.approx(19 * TP, abs=1e-13)
    assert r["peak_s"] == pytest.approx(1320e-12, abs=1e-13)
    assert r["peak_cycle"] == 9
    assert r["gears"] == [(1, 0, 9), (3, 9, 41), (2, 50, 8), (1, 58, lb.RELOCK_CYCLES + 1 - 58)]
    assert r["lol_cycle"] == 4
    assert r["lock_flag_s"] == pytest.approx(75 * TP + 1e-9, abs=1e-12)
    assert (tmp_path / "relock_error.csv").exists()


def test_relock_figures_flag_not_back(tmp_path):
    r, _ = relock_case(tmp_path, None)
    assert np.isnan(r["lock_flag_s"])
    assert r["relock_s"] == pytest.approx(19 * TP, abs=1e-13)


def test_relock_figures_fail_when_not_locked_at_the_step(tmp_path):
    i0 = lb.SETTLE_CYCLES
    n = i0 + lb.RELOCK_CYCLES + 1
    d, _ = synthetic_run(np.full(n, 20e-12), lambda k: 1, i0 - 10, i0 + 4, None)
    with pytest.raises(RuntimeError, match="RLOCK"):
        lb.relock_figures(d, 1.8, str(tmp_path))


def test_relock_figures_fail_when_the_error_never_settles(tmp_path):
    i0 = lb.SETTLE_CYCLES
    n = i0 + lb.RELOCK_CYCLES + 1
    e = np.full(n, 20e-12)
    e[i0 + 1:] = 150e-12
    d, _ = synthetic_run(e, lambda k: 1, 80, i0 + 4, None)
    with pytest.raises(RuntimeError, match="no relock"):
        lb.relock_figures(d, 1.8, str(tmp_path))


def test_settling_figures_ignore_the_relock(tmp_path):
    """The settling run's figures read the run up to SETTLE_END alone: a relock after it leaves
    them as they were."""
    i0 = lb.SETTLE_CYCLES
    n = i0 + lb.RELOCK_CYCLES + 1
    e = np.full(n, 25e-12)
    e[0] = 1.05e-9
    d, _ = synthetic_run(e, lambda k: 1, 80, i0 + 4, None)
    cut = {k: v[d["time"] <= lb.SETTLE_END + 1e-12] for k, v in d.items()}
    e2 = e.copy()
    e2[i0 + 1:] = 900e-12
    d2, _ = synthetic_run(e2, lambda k: 3 if k > i0 + 4 else 1, 80, i0 + 4, None)
    f_cut, _, _ = lb.settle_figures(cut, 1.8)
    f_all, ref, e_all = lb.settle_figures(d2, 1.8)
    assert f_all == f_cut
    assert len(ref) == i0 + 1 and e_all[-1] == pytest.approx(25e-12, abs=1e-15)
    assert f_all["lock_us"] == pytest.approx((lb.B_REF0 + 80 * T + 25e-12 - lb.B_CLOSE) * 1e6, abs=1e-6)
