"""Lock detection, frequency from edges and REF-to-FB phase error on synthetic inputs."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loopmeas as lm  # noqa: E402


def square(t, f, phase_s=0.0, vdd=1.8):
    return np.where(np.mod((t - phase_s) * f, 1.0) < 0.5, vdd, 0.0)


def test_crossings_interpolate_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert lm.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert lm.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75])


def test_frequency_of_800mhz_edges():
    edges = np.arange(1000) / 800e6 + 3e-9
    assert lm.frequency(edges) == pytest.approx(800e6, rel=1e-12)


def test_frequency_from_sampled_square_wave():
    t = np.arange(0, 200e-9, 5e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 401e6 * t)
    f = lm.frequency(lm.crossings(t, v, 0.9))
    assert f == pytest.approx(401e6, rel=1e-5)


def test_frequency_needs_two_edges():
    with pytest.raises(ValueError):
        lm.frequency([1e-9])


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 20e-9
    fb = ref + 150e-12
    assert lm.phase_error(ref, fb) == pytest.approx(np.full(10, 150e-12))
    assert lm.phase_error(ref, ref - 40e-12) == pytest.approx(np.full(10, -40e-12))


def test_phase_error_missing_edge_is_nan():
    ref = np.arange(5) * 20e-9
    fb = np.delete(ref + 1e-9, 2)
    e = lm.phase_error(ref, fb)
    # the nearest FB edge to REF edge 2 is 19 ns away, more than half the 20 ns period
    assert np.isnan(e[2])
    assert e[0] == pytest.approx(1e-9)


def test_lock_held_needs_the_last_32():
    flags = np.r_[np.zeros(10), np.ones(32)] * 1.8
    assert lm.lock_held(flags, 0.9) == 1
    flags[-5] = 0.0
    assert lm.lock_held(flags, 0.9) == 0
    assert lm.lock_held(np.ones(20), 0.5) == 0


def test_freq_ok_within_100ppm():
    edges = np.arange(2000) / (800e6 * (1 + 50e-6))
    ok, err = lm.freq_ok(edges, 50e6, 16, 0.0, 2.4e-6)
    assert ok and err == pytest.approx(50.0, abs=0.5)
    edges = np.arange(2000) / (800e6 * (1 + 150e-6))
    ok, err = lm.freq_ok(edges, 50e6, 16, 0.0, 2.4e-6)
    assert not ok and err == pytest.approx(150.0, abs=0.5)


def test_lock_time_is_start_of_final_run():
    ref = np.arange(100) * 20e-9
    flags = np.zeros(100)
    flags[20:30] = 1
    flags[50:] = 1
    assert lm.lock_time(ref, flags, 0.5) == pytest.approx(50 * 20e-9)
    flags[-1] = 0
    assert np.isnan(lm.lock_time(ref, flags, 0.5))


def test_read_raw_binary(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    v = np.sin(t * 1e9)
    hdr = ("Title: x\nDate: y\nPlotname: Transient Analysis\nFlags: real\n"
           "No. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    p = tmp_path / "x.raw"
    p.write_bytes(hdr.encode() + np.stack([t, v], axis=1).astype("<f8").tobytes())
    d = lm.read_raw(str(p))
    assert d["time"] == pytest.approx(t)
    assert d["v(a)"] == pytest.approx(v)


# ---- settling, step, ten-cycle and spur measurements ----

def pm_edges(n_edges, fout, beta, fmod, offset_ppm=0.0, t0=1e-9):
    """Rising-edge times of an output at fout phase-modulated by beta*sin(2 pi fmod t) (radians)."""
    k = np.arange(n_edges)
    t = (t0 + k / fout) / (1 + offset_ppm * 1e-6)
    return t + beta / (2 * np.pi * fout) * np.sin(2 * np.pi * fmod * t)


@pytest.mark.parametrize("h,beta", [(1, 0.02), (2, 0.005), (3, 0.05)])
def test_spur_of_a_known_tone(h, beta):
    e = pm_edges(16 * 10, 800e6, beta, h * 50e6)
    assert lm.spur_dbc(e, 16) == pytest.approx(20 * np.log10(beta / 2), abs=0.2)


def test_spur_ignores_a_frequency_offset():
    e = pm_edges(16 * 8, 800e6, 0.01, 50e6, offset_ppm=80)
    assert lm.spur_dbc(e, 16) == pytest.approx(20 * np.log10(0.005), abs=0.2)
    clean = pm_edges(16 * 8, 800e6, 0.0, 50e6, offset_ppm=80)
    assert lm.spur_dbc(clean, 16) < -150


def test_spur_needs_whole_periods():
    e = pm_edges(16 * 8 + 3, 800e6, 0.01, 50e6)
    with pytest.raises(ValueError):
        lm.spur_dbc(e, 16)
    with pytest.raises(ValueError):
        lm.spur_dbc(e[::-1][:128], 16)


def test_whole_periods_picks_n_per_period():
    e = np.arange(200) / 800e6 + 0.3e-9
    w = lm.whole_periods(e, 20e-9, 8, 16, 20e-9)
    assert len(w) == 128 and w[0] == pytest.approx(20.3e-9)
    with pytest.raises(ValueError):
        lm.whole_periods(e, 200e-9, 8, 16, 20e-9)


def test_static_phase_over_last_32():
    e = np.r_[np.linspace(1e-9, 0, 40), np.full(32, 25e-12)]
    assert lm.static_phase(e) == pytest.approx(25e-12)
    e[-3] = np.nan
    assert np.isnan(lm.static_phase(e))


def test_settle_index():
    e = np.r_[np.full(10, 1e-9), np.full(40, 20e-12)]
    e[30] = 50e-12
    assert lm.settle_index(e, 10e-12) == 31


def test_fb_counts_and_a_missing_ring_edge():
    ckr = np.arange(16 * 12) * 1.25e-9 + 0.1e-9
    fb = ckr[::16] + 0.3e-9
    c = lm.fb_counts(ckr, fb)
    assert list(c) == [16] * 11 and lm.count_ok(c, 16) == 1
    c = lm.fb_counts(np.delete(ckr, 40), fb)
    assert 15 in c and lm.count_ok(c, 16) == 0
    assert lm.count_ok([], 16) == 0


def response(start, ratio, n=11):
    return start * ratio ** np.arange(n)


def test_lead_lag_removes_a_static_offset():
    r = response(150e-12, 0.85)
    d = lm.lead_lag(60e-12 + r, 60e-12 - r)
    assert d == pytest.approx(r)
    assert lm.correction_ok(d) == 1
    # either order of the two runs: the sign flips, the verdict does not
    assert lm.correction_ok(lm.lead_lag(60e-12 - r, 60e-12 + r)) == 1


def test_correction_fails_a_sign_error_or_a_dead_path():
    assert lm.correction_ok(response(150e-12, 1.05)) == 0
    assert lm.correction_ok(response(150e-12, 1.0)) == 0
    with pytest.raises(ValueError):
        lm.correction_ok(response(150e-12, 0.9, n=8))
    with pytest.raises(ValueError):
        lm.lead_lag(np.zeros(11), np.zeros(10))


def test_model_deviation():
    d = response(150e-12, 0.85)
    m = d.copy()
    m[4] += 12e-12
    assert lm.model_deviation_pct(d, m) == pytest.approx(8.0)
    assert lm.model_deviation_pct(m, d) == pytest.approx(8.0)
    assert lm.model_deviation_pct(d, d) == 0


def loop_step(gain, offset, n_before=64, n_after=48, step=-200e-12):
    """A sampled type-2 loop's phase error after a reference phase step (FB late positive):
    e(n) = offset + x(n), x driven by proportional and integral correction of strength gain."""
    x, integ, out = 0.0, 0.0, []
    for k in range(n_before + n_after):
        if k == n_before:
            x += step
        out.append(offset + x)
        integ += 0.02 * gain * x
        x -= 0.35 * gain * x + integ
    return np.array(out)


def test_step_comparison_on_the_loop_against_itself():
    # R8: a static offset changes neither figure; a gain change does
    a = lm.step_response(loop_step(1.0, 0.0), 64)
    b = lm.step_response(loop_step(1.0, 20e-12), 64)
    assert lm.match_pct(lm.undershoot(b), lm.undershoot(a)) == pytest.approx(0, abs=1e-9)
    assert lm.match_pct(b[40], a[40]) == pytest.approx(0, abs=1e-9)
    c = lm.step_response(loop_step(1.1, 20e-12), 64)
    assert a[0] == pytest.approx(-200e-12)
    assert lm.undershoot(a) > 0
    assert 1 < lm.match_pct(lm.undershoot(c), lm.undershoot(a)) < 30


def test_undershoot_needs_a_crossing():
    assert lm.undershoot(np.linspace(-200e-12, -1e-12, 20)) == 0.0
    assert lm.undershoot(np.array([-200e-12, -50e-12, 10e-12, 30e-12, 5e-12])) == pytest.approx(30e-12)
    assert lm.undershoot(np.array([200e-12, 50e-12, -10e-12, -30e-12, -5e-12])) == pytest.approx(-30e-12)
    with pytest.raises(ValueError):
        lm.step_response(np.zeros(50), 64)


def test_mean_power():
    t = np.linspace(0, 20e-9, 201)
    i = -np.full(201, 2e-3)
    assert lm.mean_power(t, i, 1.8, 0, 20e-9) == pytest.approx(3.6e-3)


def test_drift_reads_a_walk_and_ignores_an_offset():
    n = np.arange(100, dtype=float)
    walk = 40e-12 + 0.3e-12 * n                     # 0.3 ps a cycle
    assert lm.drift_per_cycle(walk, 80, 64) == pytest.approx(0.3e-12)
    assert lm.drift_per_cycle(np.full(100, 25e-12), 80, 64) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        lm.drift_per_cycle(walk, 40, 64)
    gap = walk.copy()
    gap[70] = np.nan
    with pytest.raises(ValueError):
        lm.drift_per_cycle(gap, 80, 64)


# ---------------------------------------------------------------- J3: the residual about the line
def limit_ps(row):
    """A row's max from the sign-off configuration, so the case tests the limit that is signed."""
    import tomllib
    path = os.path.join(os.path.dirname(__file__), "..", "signoff", "dangearclock.toml")
    with open(path, "rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r["name"] == row]
    assert len(rows) == 1, f"no row {row}"
    return rows[0]["max"] * 1e-12


def test_residual_of_a_line_plus_a_known_ring():
    n = np.arange(100, dtype=float)
    line = 25e-12 + 0.1e-12 * n
    # 3 whole periods over the 64 cycles before the step at 90, even about the window's middle:
    # orthogonal to the fitted line, so the residual is A / sqrt(2) and the slope stays 0.1 ps
    ring = 0.5e-12 * np.cos(2 * np.pi * 3 * (n - 26 - 31.5) / 64)
    assert lm.line_residual(line + ring, 90, 64) == pytest.approx(0.5e-12 / np.sqrt(2), rel=1e-9)
    assert lm.drift_per_cycle(line + ring, 90, 64) == pytest.approx(0.1e-12, rel=1e-9)
    assert lm.line_residual(line, 90, 64) == pytest.approx(0.0, abs=1e-20)
    with pytest.raises(ValueError):
        lm.line_residual(line, 40, 64)
    gap = line.copy()
    gap[70] = np.nan
    with pytest.raises(ValueError):
        lm.line_residual(gap, 90, 64)


def start_transient(offset, cycles):
    """e(n) of the 1x loop at the plan's design point (44 uA, Kvco/N 12.5 MHz/V, 10 kOhm, 53 pF,
    3.4 pF: 1.29 MHz, 61 degrees) started `offset` off its lock point: the error transfer
    1 / (1 + L(z)) driven by a step of that size."""
    from scipy import signal
    from model import pllmodel as pm
    p = pm.design_point(44e-6, 12.5e6, 10e3, 53e-12, 3.4e-12)
    num, den = pm.lz_coeffs(p)
    return signal.lfilter(den, np.polyadd(den, num), np.full(cycles, offset))


def test_a_ringing_loop_fails_the_residual_and_passes_the_walk():
    limit = limit_ps("model_match_residual")
    walk = limit_ps("model_match_settled")          # ps a cycle
    e = 24.5e-12 + start_transient(3.2e-12, 200)    # the step deck's start at tt, 3.2 ps off
    # still in the transient (the window from the start): its slope passes, its residual does not
    assert abs(lm.drift_per_cycle(e, 64, 64)) < walk
    assert lm.line_residual(e, 64, 64) > 2 * limit
    # after the deck's 32 settling cycles, with a scatter of 0.02 ps (the decks' own), it passes
    rng = np.random.default_rng(3)
    settled = e + rng.normal(0.0, 0.02e-12, len(e))
    assert lm.line_residual(settled, 96, 64) < limit / 2
