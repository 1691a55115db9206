"""Known answers of the jitter estimate's math (model/noise.py): the integration of a spectrum, the
ISF's phase shift read from edges, the split of a device's noise into white and flicker parts, and
the loop's shaping; and the jitter decks' detector mode (bench/jitter.py, bench/edgenoise.py): its
kick plan, the stages' delays and delayed ISFs, the lines in one transient and the estimate without
outdiv and obuf."""
import math
import os
import sys

import numpy as np
import pytest

from model import noise as nz
from model import pllmodel as pm


# ---------------------------------------------------------------- integration
def test_integral_of_a_power_law():
    # S = c / f^2 from 10 kHz to 25 MHz: c (1/f1 - 1/f2)
    f = nz.band_grid()
    c = 1e-18
    assert nz.integrate(f, c / f ** 2) == pytest.approx(c * (1 / 10e3 - 1 / 25e6), rel=1e-5, abs=0)


def test_integral_of_a_flat_spectrum_and_white_edges():
    # independent edges of sigma at rate r spread 2 sigma^2 / r flat to r/2: all of it over 0..r/2
    sigma, rate = 1e-12, 50e6
    f = nz.band_grid(1.0, rate / 2)
    s = nz.white_edges(sigma, rate, f)
    assert nz.rms_jitter(f, s) == pytest.approx(sigma, rel=1e-6, abs=0)
    # the 10 kHz to 25 MHz band of edges at 800 MHz holds (25 MHz - 10 kHz) / 400 MHz of it
    f = nz.band_grid()
    got = nz.rms_jitter(f, nz.white_edges(sigma, 800e6, f))
    assert got == pytest.approx(sigma * math.sqrt((25e6 - 10e3) / 400e6), rel=1e-6, abs=0)


def test_phase_noise_of_a_known_jitter():
    # -100 dBc/Hz flat over the band at 800 MHz: rms phase sqrt(2 * 1e-10 * B)
    f = nz.band_grid()
    s_t = 2 * 1e-10 / (2 * np.pi * 800e6) ** 2 * np.ones_like(f)
    assert nz.dbc(s_t)[0] == pytest.approx(-100.0, abs=1e-9)
    phi = math.sqrt(2e-10 * (25e6 - 10e3))
    assert nz.rms_jitter(f, s_t) == pytest.approx(phi / (2 * np.pi * 800e6), rel=1e-6, abs=0)


def test_integration_refuses_bad_input():
    f = nz.band_grid()
    with pytest.raises(ValueError):
        nz.integrate(f, -np.ones_like(f))
    with pytest.raises(ValueError):
        nz.integrate(f[::-1], np.ones_like(f))
    with pytest.raises(ValueError):
        nz.integrate(f, np.full_like(f, np.nan))


# ---------------------------------------------------------------- the ISF from edges
def kicked_sine(period, kicks, shifts, t_end, dt):
    """A sine whose phase steps at each kick time so that every later edge comes `shift` later."""
    t = np.arange(0.0, t_end, dt)
    delay = np.zeros_like(t)
    for tk, d in zip(kicks, shifts):
        delay += np.where(t >= tk, d, 0.0)
    return t, np.sin(2 * np.pi * (t - delay) / period)


def test_kick_shifts_read_a_known_phase_step():
    period = 1.25e-9
    kicks = np.array([10.3, 15.55, 20.8, 26.1]) * period
    shifts = np.array([1.5e-12, -0.7e-12, 0.2e-12, -1.1e-12])
    t, v = kicked_sine(period, kicks, shifts, 32 * period, period / 200)
    edges = nz.edge_times(t, v, 0.0)
    d, per, res = nz.kick_shifts(edges, kicks, skip=1)
    assert d == pytest.approx(shifts, abs=2e-15)
    assert per == pytest.approx(period, rel=1e-7)
    # a later edge is a phase lost: h = -2 pi d / T / q
    q = np.full(4, 1e-15)
    assert nz.isf(d, q, per)[0] == pytest.approx(-2 * np.pi * 1.5e-12 / period / 1e-15, rel=1e-3)
    # each phase from the edge before it, which the earlier kicks have moved
    th = nz.kick_phases(edges, kicks, per)
    before = np.concatenate(([0.0], np.cumsum(shifts)[:-1])) / period
    assert th == pytest.approx(np.array([0.3, 0.55, 0.8, 0.1]) - before, abs=1e-5)


def test_kick_shifts_refuse_kicks_too_close():
    period = 1e-9
    edges = np.arange(40) * period
    with pytest.raises(ValueError):
        nz.kick_shifts(edges, np.array([10.5, 11.5]) * period, skip=1)


# ---------------------------------------------------------------- device noise and the ISF's means
def test_white_flicker_split():
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    a, b, alpha = 3e-23, 2e-17, 0.85
    a2, b2, al2 = nz.white_flicker(f, a + b / f ** alpha)
    assert a2 == pytest.approx(a, rel=1e-3, abs=0)
    assert b2 == pytest.approx(b, rel=1e-3, abs=0)
    assert al2 == pytest.approx(alpha, rel=1e-3)
    a3, b3, _ = nz.white_flicker(f, np.full(7, a))
    assert (a3, b3) == (pytest.approx(a, rel=1e-12, abs=0), 0.0)


def test_isf_means():
    # constant h and A: mean(h^2 A); h = +-1 half a cycle each under constant flicker: no 1/f^3
    g = np.linspace(0, 1, 1000, endpoint=False)
    f = np.array([1e6])
    h = np.full_like(g, 2e12)
    s, c_w, c_f = nz.sphi_isf(f, h, np.full_like(g, 1e-23), np.full_like(g, 1e-16), 1.0)
    assert c_w == pytest.approx(4e24 * 1e-23)
    assert c_f == pytest.approx((2e12 * 1e-8) ** 2)
    h2 = np.where(g < 0.5, 2e12, -2e12)
    _, _, c_f2 = nz.sphi_isf(f, h2, np.full_like(g, 1e-23), np.full_like(g, 1e-16), 1.0)
    assert c_f2 == pytest.approx(0.0, abs=1e-12 * c_f)


def test_sensitivity_spectrum():
    # 1 kHz/V on a 1 uV/rtHz line: S_phi = (1e3 / f)^2 1e-12
    got = nz.sphi_sensitivity(np.array([1e4]), 1e3, 1e-12)[0]
    assert got == pytest.approx(1e-14, rel=1e-12, abs=0)


def test_filter_resistor_noise_at_dc_and_far_out():
    r, c1, c2 = 10e3, 53e-12, 3.4e-12
    kt4r = 4 * nz.KB * 300.0 * r
    low = nz.sv_filter_r(np.array([1.0]), r, c1, c2, 300.0 - 273.15)[0]
    assert low == pytest.approx(kt4r * (c1 / (c1 + c2)) ** 2, rel=1e-6, abs=0)
    far = nz.sv_filter_r(np.array([1e9]), r, c1, c2, 300.0 - 273.15)[0]
    assert far < 1e-3 * low


def test_reference_profile_points():
    assert 10 * math.log10(nz.ref_sphi(np.array([1e3]))[0] / 2) == pytest.approx(-130)
    assert 10 * math.log10(nz.ref_sphi(np.array([1e6]))[0] / 2) == pytest.approx(-150)


# ---------------------------------------------------------------- the loop's shaping
def test_shaping_passes_the_input_low_and_the_ring_high():
    p = pm.design_point(44e-6, 12.5e6, 10e3, 53e-12, 3.4e-12)
    h2, e2 = nz.shaping(p, np.array([1e3, 20e6]))
    assert h2[0] == pytest.approx(1.0, abs=1e-3)
    assert e2[0] < 1e-4
    assert e2[1] == pytest.approx(1.0, abs=0.1)


# ---------------------------------------------------------------- the error at the detector
def first_order_l(k, f, fr):
    """L(z) = K z^-1 / (1 - z^-1): e(n) = e(n-1) (1 - K) + input, a first-order sampled loop."""
    z = np.exp(2j * np.pi * np.asarray(f) / fr)
    return k / z / (1 - 1 / z)


def test_fold_of_white_fm_matches_the_image_sum():
    fr = 50e6
    f = nz.band_grid(1e3, fr / 2, 501)
    a = 1e-30
    got = nz.fold_white_fm(f, a / f ** 2, fr)
    for x, g in zip(f[::100], got[::100]):
        m = np.arange(1, 200001)
        want = a / x ** 2 + a * np.sum(1 / (m * fr - x) ** 2 + 1 / (m * fr + x) ** 2)
        assert g == pytest.approx(want, rel=1e-5, abs=0)
    with pytest.raises(ValueError):
        nz.fold_white_fm(nz.band_grid(1e3, fr), np.ones(4001), fr)


def test_detector_error_of_a_first_order_loop():
    # a random walk of the FB edges (white FM A / f^2, per-cycle variance 2 pi^2 A T) through
    # 1 / (1 + L) = (1 - z^-1) / (1 - a z^-1), a = 1 - K: e(n) = a e(n-1) + d(n), variance
    # sigma_T^2 / (1 - a^2); white edges of sigma on the inputs: 1 + K^2 / (1 - a^2) times sigma^2;
    # white edges inside the detector through L / (1 + L): K^2 / (1 - a^2) times sigma^2
    fr, k = 50e6, 0.3
    a = 1 - k
    f = nz.band_grid(1.0, fr / 2, 20001)
    l_ = first_order_l(k, f, fr)
    amp, sig = 1e-30, 1e-12
    zero = np.zeros_like(f)
    walk = nz.integrate(f, nz.detector_error(f, l_, amp / f ** 2, zero, zero, fr))
    assert walk == pytest.approx(2 * np.pi ** 2 * amp / fr / (1 - a ** 2), rel=2e-3, abs=0)
    w = nz.white_edges(sig, fr, f)
    seen = nz.integrate(f, nz.detector_error(f, l_, zero, w, zero, fr))
    assert seen == pytest.approx(sig ** 2 * (1 + k ** 2 / (1 - a ** 2)), rel=2e-3, abs=0)
    inside = nz.integrate(f, nz.detector_error(f, l_, zero, zero, w, fr))
    assert inside == pytest.approx(sig ** 2 * k ** 2 / (1 - a ** 2), rel=2e-3, abs=0)


def test_lol_k_of_a_known_tail():
    # Q(7) = erfc(7 / sqrt 2) / 2 = 1.28e-12: one a day at k = 7 needs 1 / Q(7) trials a day,
    # n_c = 86400 f_ref Q(7) cycles, f_bw = f_ref / (2 pi n_c)
    fr = 50e6
    q7 = math.erfc(7 / math.sqrt(2)) / 2
    n_c = 86400 * fr * q7
    assert n_c > 4
    assert nz.lol_k(fr / (2 * math.pi * n_c), fr) == pytest.approx(7.0, abs=1e-6)
    # two cycles of correlation: four verdicts in a row are two independent excursions
    n_c = 2.0
    trials = 86400 * fr / n_c
    q = math.erfc(5 / math.sqrt(2)) / 2
    assert nz.lol_k(fr / (2 * math.pi * n_c), fr, per_day=trials * q ** 2) == pytest.approx(5.0, abs=1e-6)
    # the design's loop: about 7 at 1.3 MHz
    assert nz.lol_k(1.3e6) == pytest.approx(6.99, abs=0.01)


# ---------------------------------------------------------------- the decks' detector mode
# bench/jitter.py and bench/edgenoise.py, mode "detector": the decks that the loop bench's rms
# error at the detector reads, at less cost (n1's ISF delayed for n2 and n3, the lines in one
# transient, no outdiv and obuf)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import edgenoise  # noqa: E402
import jitter  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_detector_kick_plan_puts_each_phase_once_with_signs_alternating():
    per = 1.25e-9
    t, q = jitter.kick_plan(per, kicks=jitter.DET_KICKS, stride=jitter.DET_KICK_STRIDE)
    n = jitter.DET_KICKS
    assert len(t) == n and np.all(np.diff(t) > 0)
    ph = np.mod((t - jitter.T_SETTLE) / per, 1.0)
    assert sorted(np.round(ph * n - 0.5).astype(int)) == list(range(n))
    assert np.all(q[0::2] > 0) and np.all(q[1::2] < 0)
    # the + and - kicks sit on alternate phases, so each half spans the cycle
    assert set(np.round(ph[0::2] * n - 0.5).astype(int) % 2) == {0}
    assert np.diff(t) == pytest.approx(jitter.KICK_GAP * per + np.diff(ph) * per, rel=1e-9)
    # the full plan is today's: 48 kicks, stride 29
    t48, _ = jitter.kick_plan(per)
    assert len(t48) == jitter.K_KICKS == 48
    for bad in (4, 6):          # even, or not prime to the kicks: phases repeat
        with pytest.raises(jitter.JitterError):
            jitter.kick_plan(per, kicks=24, stride=bad)


def test_stage_delays_of_a_ring_of_equal_stages():
    # three nodes, n2 and n3 n1's waveform 2/3 and 1/3 of a cycle later
    per, vdd = 1.25e-9, 1.8
    t = np.arange(0, 30 * per, per / 200)
    waves = [vdd / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * (t / per - d))))
             for d in (0, 2 / 3, 1 / 3)]
    e1 = nz.edge_times(t, waves[0], vdd / 2)
    d = jitter.stage_delays(t, waves, e1, per, vdd)
    assert d["n1"] == pytest.approx(0.0, abs=1e-6) or d["n1"] == pytest.approx(1.0, abs=1e-6)
    assert d["n2"] == pytest.approx(2 / 3, abs=1e-5)
    assert d["n3"] == pytest.approx(1 / 3, abs=1e-5)


def test_unequal_stages_refuse_the_delayed_isf():
    jitter.check_equal_stages({"n1": 0.0, "n2": 0.6663, "n3": 0.3332})
    for n2, n3 in ((0.6763, 0.3332), (0.6663, 0.32), (1 / 3, 2 / 3), (float("nan"), 1 / 3)):
        bad = {"n1": 0.0, "n2": n2, "n3": n3}
        with pytest.raises(jitter.JitterError):
            jitter.check_equal_stages(bad)


def test_a_delayed_isf_is_n1s_shifted_in_phase():
    th = (np.arange(24) * 5 % 24 + 0.5) / 24
    h = np.sin(2 * np.pi * th) + 0.3 * np.cos(4 * np.pi * th)
    k = dict(theta=th, h=h, period=1.25e-9, resid=1e-15, shift=np.zeros(24))
    k2 = jitter.isf_delayed(k, 2 / 3)
    assert k2["theta"] == pytest.approx(np.mod(th + 2 / 3, 1.0))
    assert np.array_equal(k2["h"], h) and k2["delayed_from"] == "n1"
    # on the grid: n1's ISF read 2/3 of a cycle earlier
    g = np.linspace(0, 1, 240, endpoint=False)
    assert nz.periodic_interp(k2["theta"], k2["h"], g) == pytest.approx(
        nz.periodic_interp(th, h, np.mod(g - 2 / 3, 1.0)), abs=1e-12)
    for bad in (-0.1, 1.0, float("nan")):
        with pytest.raises(jitter.JitterError):
            jitter.isf_delayed(k, bad)


def test_isf_linearity_with_the_detector_modes_kicks():
    # 12 kicks a half: 5 harmonics; halves on the same smooth ISF agree
    th = (np.arange(24) * 5 % 24 + 0.5) / 24
    h = 1e12 * (np.sin(2 * np.pi * th) + 0.2 * np.sin(6 * np.pi * th + 0.3))
    assert jitter.isf_linearity(th, h) < 1e-6
    h2 = h.copy()
    h2[1::2] *= 1.1                       # the - kicks read 10 % more: about 10 % apart
    assert 5 < jitter.isf_linearity(th, h2) < 15


def test_lines_plan_reads_each_setting_after_its_step():
    per = 1.25e-9
    runs, win = jitter.lines_plan(per)
    assert runs == [(0, 0), (jitter.DV_LINE, 0), (-jitter.DV_LINE, 0), (0, jitter.DV_LINE),
                    (0, -jitter.DV_LINE)]
    assert win[0] == pytest.approx((0.0, jitter.T_SETTLE, jitter.T_SETTLE + 14 * per))
    for a, b in zip(win, win[1:]):
        assert b[0] == pytest.approx(a[2])               # each step where the last read ends
        assert b[1] - b[0] == pytest.approx(jitter.DET_LINE_GAP * per)
        assert b[2] - b[1] == pytest.approx(jitter.LINE_PERIODS * per)


def lines_wave(path, per, f_set, drift=None):
    """n1 of deck_lines_one: a wave whose frequency is f_set[i] in setting i of lines_plan (and
    moves by drift[i] Hz over that setting's read window), wrdata's two columns."""
    _, win = jitter.lines_plan(per)
    dt = per / 100
    t = np.arange(0, win[-1][2] + per, dt)
    f = np.empty_like(t)
    for i, (start, a, b) in enumerate(win):
        sel = t >= start
        ramp = np.clip((t[sel] - a) / (b - a), 0, 1)
        f[sel] = f_set[i] + (0 if drift is None else drift[i] * ramp)
    ph = np.cumsum(f) * dt
    np.savetxt(path, np.column_stack([t, 0.9 + 0.9 * np.sin(2 * np.pi * ph)]))


def test_lines_in_one_transient_read_the_lines_slopes(tmp_path):
    per, f0, kn, kp = 1.25e-9, 800e6, 469e6, -723e6
    dv = jitter.DV_LINE
    f_set = [f0, f0 + kn * dv, f0 - kn * dv, f0 + kp * dv, f0 - kp * dv]
    runs, win = jitter.lines_plan(per)
    lines_wave(tmp_path / "lines.txt", per, f_set)
    r = jitter.parse_lines_one(str(tmp_path / "lines.txt"), 1.8, runs, win)
    assert r["k_nbn"] == pytest.approx(kn, rel=2e-3)
    assert r["k_dsum"] == pytest.approx(kp, rel=2e-3)
    assert r["f0"] == pytest.approx(f0, rel=1e-5)
    # a setting still moving by half the step's shift over its window is refused
    lines_wave(tmp_path / "drift.txt", per, f_set, drift=[0, 0, 0.5 * kn * dv, 0, 0])
    with pytest.raises(jitter.JitterError):
        jitter.parse_lines_one(str(tmp_path / "drift.txt"), 1.8, runs, win)


def estimate_inputs():
    """A measure() result and edges of a plausible ring, pump and edges (no deck run)."""
    th = (np.arange(48) * 29 % 48 + 0.5) / 48
    h = 8e12 * np.sin(2 * np.pi * th) + 1e12
    kicks = {st: dict(theta=np.mod(th + d, 1.0), h=h)
             for st, d in zip(jitter.STAGES, (0, 2 / 3, 1 / 3))}
    nb = jitter.N_BIAS
    stage = {(st, side): (np.full(nb, 1e-23), np.full(nb, 1e-16), np.full(nb, 1.0))
             for st in jitter.STAGES for side in jitter.SIDES}
    fq = np.logspace(3, 9, 61)
    m = dict(settle=dict(period=1.25e-9), kicks=kicks, stage=stage,
             cm=dict(a=(fq, 1e6 / fq + 1.0), b=(fq, 1.2e6 / fq + 1.0)),
             pump=(fq, np.full_like(fq, 1e-22)), pulse=dict(w_up=0.23e-9, w_dn=0.23e-9))
    edges = {k: dict(sigma_s=20e-15) for k in ("edgeshape_ref", "edgeshape_fb", "fbdiv",
                                               "outdiv_obuf")}
    edges["pfd_pre"] = dict(sigma_s=7e-15, sigma_edges_s=dict(up1=7e-15, dn1=7e-15))
    return m, edges


def test_estimate_without_outdiv_and_obuf_keeps_every_source_inside_the_loop():
    fit = pm.load_fit(os.path.join(ROOT, "model", "fits", "tt.toml"))
    m, edges = estimate_inputs()
    full = jitter.estimate(m, edges, fit, 5, 31, 27.0)
    det = jitter.estimate(m, {k: v for k, v in edges.items() if k != "outdiv_obuf"}, fit, 5, 31,
                          27.0)
    assert set(det["sources"]) == set(full["sources"])
    for k, s in full["sources"].items():
        if k == "outdiv_obuf":
            assert np.all(np.isnan(det["sources"][k]))
        else:
            assert np.array_equal(det["sources"][k], s), k
            assert det["each"][k] == full["each"][k]
    # the output's jitter needs outdiv and obuf: not given
    assert math.isnan(det["rms"]) and np.all(np.isnan(det["total"]))
    assert math.isfinite(full["rms"]) and "not_given" not in full["info"]
    assert "rms" in det["info"]["not_given"]


def test_an_unknown_mode_is_refused_before_any_deck(tmp_path):
    with pytest.raises(ValueError):
        jitter.measure("h", "n", str(tmp_path / "j"), 1.8, 5, 0.84, 31, 800e6, mode="fast")
    with pytest.raises(ValueError):
        edgenoise.edge_jitter("h", "n", str(tmp_path / "e"), 1.8, 27.0, mode="fast")
    assert not os.path.exists(tmp_path / "j") and not os.path.exists(tmp_path / "e")
    assert jitter.MODES == edgenoise.MODES == ("full", "detector")
