"""Known answers of the loop model: L(z) at the plan's design point, the trim's counts and arithmetic (R6, G3),
the step comparison (R8), the bench's worst-case picks, and inputs that must fail."""
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import pllmodel as pm
from model import sweep

ROOT = Path(__file__).resolve().parent.parent
V = np.round(np.arange(0.4, 1.401, 0.1), 3)


def plan_fit(kvco_pct=0.33, i_scale=1.0):
    """A fit with the plan's numbers: 44 uA at code 35 (1.25 uA a code), R 10/7.1/5.8 kOhm,
    C1 53 pF, C2 3.4 pF, bands 10 % apart with a straight tuning line of kvco_pct per volt."""
    f = np.array([800e6 * 1.1 ** (3 - b) * (1 + kvco_pct * (V - 0.9)) for b in range(16)])
    codes = np.array([1.0, 35.0, 63.0])
    i = codes * 1.25e-6 * i_scale
    return pm.Fit(corner="plan", vdd=1.8, vctrl=V, f_ring=f, codes=codes, i1x_up=i, i1x_dn=i,
                  leg_ratio=np.array([1.0, 2.0, 3.0]), shape_v=V, up_shape=np.ones(11),
                  dn_shape=np.ones(11), leak=0.0, pfd_e=np.array([-200e-12, 0.0, 200e-12]),
                  pfd_q=np.array([-200e-12, 0.0, 200e-12]) * 43.75e-6, pfd_code=35, pfd_i=43.75e-6,
                  r=np.array([10e3, 7.1e3, 5.8e3]), c1=53e-12, c2=3.4e-12,
                  taps=np.array([0.5, 0.9, 1.3]), cal_tau=36e-9, tau_w=200e-12, w=5.3e-9,
                  fb_delay=300e-12)


# ---------------------------------------------------------------- L(z)
def test_design_point_bandwidth_and_margin():
    # architecture.md, loop design point: 44 uA, Kvco/N 12.5 MHz/V -> 1.29 MHz, 61 deg
    p = pm.design_point(44e-6, 12.5e6, 10e3, 53e-12, 3.4e-12)
    assert pm.closed_loop_bw(p) == pytest.approx(1.29e6, abs=0.01e6)
    assert pm.phase_margin(p)[0] == pytest.approx(61, abs=0.5)


def test_lz_against_python_control():
    import control
    p = pm.design_point(44e-6, 12.5e6, 10e3, 53e-12, 3.4e-12)
    _, pm_c, _, wp = control.margin(pm.lz_tf(p))
    pm_own, fu = pm.phase_margin(p)
    assert pm_c == pytest.approx(pm_own, abs=0.05)
    assert wp / (2 * math.pi) == pytest.approx(fu, rel=1e-3)


def test_lz_is_the_sampled_impulse_response():
    # the VCTRL response to a charge Q, integrated by the ring, sampled every T: mT + D (1 - a^m)
    p = pm.design_point(44e-6, 12.5e6, 10e3, 53e-12, 3.4e-12)
    num, den = pm.lz_coeffs(p)
    _, h = signal.dimpulse((num, den, p["t"]), n=6)
    ct = p["c1"] + p["c2"]
    tp = p["r"] * p["c1"] * p["c2"] / ct
    d = p["r"] * p["c1"] - tp
    a = math.exp(-p["t"] / tp)
    g = p["i"] * p["t"] * p["kvco_n"] / ct
    want = [0.0] + [g * (m * p["t"] + d * (1 - a ** m)) for m in range(1, 6)]
    assert np.allclose(np.squeeze(h), want, rtol=1e-9, atol=1e-15)


def test_gear_resistors_hold_the_margin():
    # R / sqrt(k) with k times the current: the same damping in 2x and 3x (F11)
    fit = plan_fit()
    band = pm.best_band(fit, 16)
    pms = [pm.phase_margin(pm.loop_params(fit, band, 27, 16, g))[0] for g in (1, 2, 3)]
    assert max(pms) - min(pms) < 2.0
    bws = [pm.closed_loop_bw(pm.loop_params(fit, band, 27, 16, g)) for g in (1, 2, 3)]
    assert bws[0] < bws[1] < bws[2]


def test_garbled_design_point_fails():
    with pytest.raises(ValueError):
        pm.closed_loop_bw(pm.design_point(0.0, 12.5e6, 10e3, 53e-12, 3.4e-12))


# ---------------------------------------------------------------- R6: the trim's counts
def test_count_single_window_known():
    # the search's FB count: 800 MHz, N = 16: 128 FB periods in 128 REF cycles, two edges each
    assert sweep.fb_edge_count(800e6, 16, 128, 1e-9) == 256


def test_ring_counts_known():
    # the plan's straight line at band 3: 800 MHz x (1 + 0.33 (v - 0.9)) over 64 REF cycles
    fit = plan_fit()
    c = pm.ring_counts(fit, 3)
    assert c == (math.floor(800e6 * (1 - 0.132) * 64 / 50e6), 1024,
                 math.floor(800e6 * (1 + 0.132) * 64 / 50e6))
    # 888.8 cycles at the LO tap: a window that starts 0.2 of a cycle after an edge takes one more
    assert pm.ring_counts(fit, 3, phase=(0.2, 0.0, 0.0))[0] == c[0] + 1


def test_trim_quad_known_quadratic():
    # C(x) = 800 + 60 x - 10 x^2 at x = -1, 0, +1: B = 120, A = -20. N = 13: T = 832, E = 32;
    # 10 x^2 - 60 x + 32 = 0 gives x_L = 0.5917, where the slope is 60 - 20 x_L = 48.17 a step:
    # S2 = isqrt(14400 - 5120) = 96, and code = floor((765 x 13 + 96) / 192) = 52
    q = pm.trim_quad(730, 800, 850, 13, 765)
    assert (q["b"], q["a"], q["e"], q["d"], q["s2"]) == (120, -20, 32, 9280, 96)
    assert q["ok"] and q["code"] == 52 and q["lock_hi"]
    assert q["x_lock"] == pytest.approx(0.5917, abs=0.003)
    # a straight line: S2 is B itself, and the lock point E / (B / 2)
    q = pm.trim_quad(700, 800, 900, 13, 765)
    assert q["s2"] == 200 and q["x_lock"] == pytest.approx(0.32)
    assert q["code"] == (765 * 13 + 200) // 400
    # below the middle tap: lock_hi low
    assert not pm.trim_quad(700, 800, 900, 12, 765)["lock_hi"]


def test_trim_quad_containment():
    # a straight line of 100 a step around 800, N = 13 - j: E = 32 - 64 j. x_L = -1.2 passes
    # (10 x 120 <= 3 x 200), -1.28 fails; above, x_L = 1.25 passes, 1.28 fails
    line = lambda c1: (c1 - 100, c1, c1 + 100)   # noqa: E731
    assert pm.trim_quad(*line(888), 12, 765)["ok"]          # E = -120: x_L = -1.2
    assert not pm.trim_quad(*line(896), 12, 765)["ok"]      # E = -128: x_L = -1.28
    assert pm.trim_quad(*line(707), 13, 765)["ok"]          # E = 125: x_L = 1.25
    assert not pm.trim_quad(*line(704), 13, 765)["ok"]      # E = 128: x_L = 1.28
    # no rising root: a curve that peaks below the target
    assert not pm.trim_quad(700, 800, 700, 13, 765)["ok"]


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        sweep.fb_edge_count(-800e6, 16, 128, 0.0)
    with pytest.raises(ValueError):
        pm.trim_quad(-1, 800, 900, 13, 765)
    with pytest.raises(ValueError):
        pm.trim_quad(700, 800, 4096, 13, 765)
    with pytest.raises(ValueError):
        sweep.trim_code(765, (700, 800, 700), 13)   # no lock point: the trim fails


def test_trim_code_held_to_the_dac():
    assert sweep.trim_code(4095, (820, 830, 840), 13) == 63
    assert sweep.trim_code(1, (100, 800, 1500), 13) == 1


def test_trim_slope_is_the_local_slope():
    # a bent tuning curve (a quadratic in VCTRL): the trim's slope at its lock point is the local
    # one, to within the counts' quantisation
    fit = plan_fit()
    fit.f_ring = np.array([800e6 * 1.1 ** (3 - b) * (1 + 0.33 * (V - 0.9) - 0.25 * (V - 0.9) ** 2)
                           for b in range(16)])
    fit.__post_init__()
    for n in (8, 12, 16):
        band = pm.best_band(fit, n)
        assert abs(pm.slope_error(fit, band, n)) < 0.02


def step_run(fit, k_step=64, after=48, e_offset=0.0):
    loop = pm.Loop(fit, n=16)
    band = pm.best_band(fit, 16)
    loop.start_locked(band, trim=35)
    e = []
    for k in range(k_step + after):
        if k == k_step - 1:
            loop.phase_step(200e-12)       # the REF edge of cycle k_step comes 200 ps late
        e.append(loop.step(band, 35, 1).e_s + e_offset)
    return np.array(e)


def linear_step(gain, n=48):
    """e(n) after a 200 ps REF delay from L(z): -200 ps x the step response of 1 / (1 + L)."""
    p = pm.design_point(44e-6 * gain, 0.33 * 800e6 / 16, 10e3, 53e-12, 3.4e-12)
    num, den = pm.lz_coeffs(p)
    _, s = signal.dstep((den, np.polyadd(den, num), p["t"]), n=n)
    return -200e-12 * np.squeeze(s)


def test_step_comparison_gain_and_offset():
    e_a = step_run(plan_fit())
    e_b = step_run(plan_fit(i_scale=1.1), e_offset=20e-12)   # +10 % gain, +20 ps static offset
    got_peak, got_40 = sweep.step_match(e_b, e_a, 64)
    la, lb = linear_step(1.0), linear_step(1.1)
    ua, ub = la[la > 0].max(), lb[lb > 0].max()
    want_peak = abs(ub - ua) / ua * 100
    want_40 = abs(lb[40] - la[40]) / abs(la[40]) * 100
    assert got_peak == pytest.approx(want_peak, abs=1.0)
    assert got_40 == pytest.approx(want_40, abs=1.5)
    assert 2 < got_peak < 15 and got_40 > 2          # the comparison sees a 10 % gain change


def test_step_comparison_offset_alone_is_zero():
    e_a = step_run(plan_fit())
    peak, at40 = sweep.step_match(e_a + 20e-12, e_a, 64)
    assert peak == pytest.approx(0, abs=1e-6) and at40 == pytest.approx(0, abs=1e-6)


def test_step_matches_the_linearisation():
    e = step_run(plan_fit())
    lin = linear_step(1.0)
    assert np.max(np.abs(e[64:112] - lin)) < 4e-12


def test_garbled_step_fails():
    e = step_run(plan_fit())
    with pytest.raises(ValueError):
        sweep.step_match(e[:80], e[:80], 64)       # nothing 40 cycles after
    bad = e.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        sweep.step_match(bad, e, 64)


# ---------------------------------------------------------------- the bench's worst picks
def test_bw_sweep_picks_worst_in_both_orders():
    fit = plan_fit()
    rows = [dict(n=16, band=pm.best_band(fit, 16), trim=20, counts=pm.ring_counts(fit, pm.best_band(fit, 16))),
            dict(n=8, band=pm.best_band(fit, 8), trim=50, counts=pm.ring_counts(fit, pm.best_band(fit, 8)))]
    for order in (rows, rows[::-1]):
        r = sweep.bw_sweep(fit, order, 765)
        assert r["bw_min"].n == 16 and r["bw_max"].n == 8
        assert r["bw_max"].bw > r["bw_min"].bw
        assert r["bw3x_max"].gear == 3 and r["bw3x_max"].n == 8


def test_worst_rejects_a_nan():
    pts = [sweep.Point(8, 0, 30, 1, 1.2e6, 60.0), sweep.Point(9, 0, 30, 1, math.nan, 61.0)]
    with pytest.raises(ValueError):
        sweep.worst(pts, "bw", "min")


# ---------------------------------------------------------------- the sampled loop
def test_loop_holds_lock_and_verdicts():
    fit = plan_fit()
    band = pm.best_band(fit, 12)
    loop = pm.Loop(fit, n=12)
    loop.start_locked(band, 35, e0=100e-12)
    first = loop.step(band, 35, 1)
    assert first.e_s == pytest.approx(100e-12, abs=1e-15)
    assert first.verdict == "LOCK"
    rises = [t for t, lv in first.fb_edges if lv == 1]
    assert rises and rises[0] == pytest.approx(100e-12, abs=1e-15)
    for _ in range(100):
        c = loop.step(band, 35, 1)
    assert abs(c.e_s) < 5e-12 and c.verdict == "LOCK"
    assert sum(1 for _, lv in c.fb_edges if lv in (0, 1)) == 2


def test_loop_flags_small_and_large():
    fit = plan_fit()
    band = pm.best_band(fit, 16)
    for e0, want in ((-1e-9, "SMALL"), (1e-9, "SMALL"), (6e-9, "LARGE"), (-6e-9, "LARGE")):
        loop = pm.Loop(fit, n=16)
        loop.start_locked(band, 35, e0=e0)
        assert loop.step(band, 35, 1).verdict == want


def test_gears_acquire_faster_than_1x():
    fit = plan_fit()
    band = pm.best_band(fit, 16)
    code = sweep.trim_code(765, pm.ring_counts(fit, band), 16)
    t_g = sweep.acquire(fit, 16, band, code, -10, gears=True)
    t_1 = sweep.acquire(fit, 16, band, code, -10, gears=False)
    assert math.isfinite(t_g) and math.isfinite(t_1) and t_1 > t_g


def test_gear_policy_relock_exits():
    """The mirror of rtl/gear.sv's relock (tests/logic/test_gear.py's relock_exits): in lock, four
    SMALL drop LOCK and the next gear is 3x; 3x is left after 16 LOCK verdicts in a row (a SMALL
    restarts the count), 2x after 8; LOCK after 32 in 1x; the gear seen lags by LATENCY."""
    pol = sweep.GearPolicy(True, locked=True)
    for v in ["SMALL"] * 3:
        pol.update(v)
    assert pol.lock and pol.g == 1
    pol.update("SMALL")
    assert not pol.lock and pol.lol and pol.g == 3
    seen = [pol.update(v) for v in ["LOCK"] * 10]
    assert seen[:pol.LATENCY - 1] == [1] * (pol.LATENCY - 1) and seen[pol.LATENCY - 1] == 3
    pol2 = sweep.GearPolicy(True, locked=True)
    for v in ["SMALL"] * 4:
        pol2.update(v)
    trace = []
    for v in ["LOCK"] * 10 + ["SMALL"] + ["LOCK"] * 60:
        pol2.update(v)
        trace.append((pol2.g, pol2.lock))
    i2 = next(i for i, (g, _) in enumerate(trace) if g == 2)
    i1 = next(i for i, (g, _) in enumerate(trace) if g == 1)
    il = next(i for i, (_, lk) in enumerate(trace) if lk)
    assert i2 == 10 + 16, trace           # 16 LOCK in a row after the SMALL at index 10
    assert i1 - i2 == 8 and il - i1 == 32
    assert not pol2.lol


def test_gear_policy_acquisition_unchanged():
    """The first acquisition keeps its exits: 3x after 4 cycles without LARGE, 2x after 4 LOCK."""
    pol = sweep.GearPolicy(True)
    trace = []
    for v in ["LARGE"] + ["LOCK"] * 50:
        pol.update(v)
        trace.append(pol.g)
    i2, i1 = trace.index(2), trace.index(1)
    assert i2 == 4 and i1 - i2 == 4


def test_relock_gears_faster_than_1x():
    """A 1 % step in lock: the gears' relock beats 1x alone on the plan's loop; a step of 0 is
    relocked at once."""
    fit = plan_fit()
    band = pm.best_band(fit, 16)
    code = sweep.trim_code(765, pm.ring_counts(fit, band), 16)
    t_g = sweep.relock(fit, 16, band, code, 0.01, gears=True)
    t_1 = sweep.relock(fit, 16, band, code, 0.01, gears=False)
    assert 0 < t_g < t_1 < 4e-6
    assert sweep.relock(fit, 16, band, code, 0.0, gears=True) == 0.0


def test_divider_reset_starts_fb_from_zero():
    """After divider_reset at a REF edge, that edge starts no UP pulse and FB's first rising edge
    comes N ring cycles (plus fbdiv's delay) later."""
    fit = plan_fit()
    band = pm.best_band(fit, 16)
    loop = pm.Loop(fit, n=16)
    loop.start_locked(band, 35, e0=3e-9)
    loop.step(band, 35, 0, cal=1)
    loop.divider_reset()
    f = float(fit.f(band, loop.v2))
    c = loop.step(band, 35, 0, cal=1)
    rises = [t for t, lv in c.fb_edges if lv == 1]
    assert not rises or rises[0] > 0.9 / pm.FREF
    c2 = loop.step(band, 35, 0, cal=1)
    rises = [t + 1 / pm.FREF for t, lv in c2.fb_edges if lv == 1] + \
        [t for t, lv in c.fb_edges if lv == 1]
    assert min(rises) == pytest.approx(16 / f + fit.fb_delay, rel=1e-3)


def test_coast_keeps_dn_on_without_ref():
    """With REF stopped, an FB edge starts DN and nothing ends it: VCTRL falls under a leg; with
    no leg (gear 0) the filter's charge holds (VCTRL settles back by the resistor's drop)."""
    fit = plan_fit()
    band = pm.best_band(fit, 16)
    loop = pm.Loop(fit, n=16)
    loop.start_locked(band, 35, e0=0.0)
    for _ in range(20):
        loop.step(band, 35, 1)
    v0 = loop.v2
    edges = loop.coast(loop.t + 200e-9, 1)
    assert sum(1 for _, lv in edges if lv == 1) >= 7 and loop.pfd == -1   # FB slows as DN pumps
    assert loop.v2 < v0 - 0.01
    q = fit.c1 * loop.v1 + fit.c2 * loop.v2     # the filter's charge: no leg, no leakage
    loop.coast(loop.t + 400e-9, 0)
    assert fit.c1 * loop.v1 + fit.c2 * loop.v2 == pytest.approx(q, rel=1e-9)


def test_garbled_fit_fails(tmp_path):
    text = (ROOT / "model" / "fits" / "tt.toml").read_text()
    assert pm.load_fit(ROOT / "model" / "fits" / "tt.toml").nbands == 16
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace("tau_w_s", "tau_x_s"))
    with pytest.raises(KeyError):
        pm.load_fit(bad)
    # a fit without VCTRL's load apart from the filter (model/fit.py's deck_cvctrl) does not load
    bad.write_text(text.replace("c_vctrl_f", "c_vctrl_x"))
    with pytest.raises(KeyError):
        pm.load_fit(bad)


# ---------------------------------------------------------------- the fit's readers
def test_filter_fit_known_and_garbled():
    from model import fit as fitter
    f = np.logspace(3, 9, 61)
    s = 2j * np.pi * f
    z = 1 / (s * 3.4e-12 + 1 / (7.1e3 + 1 / (s * 53e-12)) + 1e-9)
    r, c1, c2 = fitter.fit_rc(f, z)
    assert (r, c1, c2) == pytest.approx((7.1e3, 53e-12, 3.4e-12), rel=1e-3)
    with pytest.raises(fitter.FitError):
        fitter.fit_rc(f, np.full_like(z, 1e4))            # a plain resistor is no loop filter


def test_tau_w_reader_known_and_garbled():
    from model import fit as fitter
    lines = []
    for side, turn in (("l", 17), ("e", 14)):
        for n in range(fitter.TW_N):
            lk, sm = (1.8, 0.0) if n < turn else (0.0, 1.8)
            lines.append(f"TW {side} {n} {lk} {sm} 0")
    tau, sides = fitter.parse_tau_w("\n".join(lines), 1.8)
    assert sides == pytest.approx([60e-12 + 170e-12 - 5e-12, 60e-12 + 140e-12 - 5e-12])
    assert tau == pytest.approx(np.mean(sides))
    with pytest.raises(fitter.FitError):
        fitter.parse_tau_w("\n".join(lines[:-1]), 1.8)     # a verdict missing


def test_pfd_slope_at_its_lock_point():
    # w(e) = 1.1 (e - 5 ps) near zero, with a cubic compression; the measured points carry the
    # 0.07 fC repeat noise of the charge deck in alternating signs
    e = np.array([-200, -150, -100, -50, -20, -10, 0, 10, 20, 50, 100, 150, 200]) * 1e-12
    w = 1.1 * (e - 5e-12) - 0.1 * e ** 3 / (200e-12) ** 2
    noise = np.array([1, -1] * 7)[:13] * 0.07e-15 / 44e-6
    fit = plan_fit()
    fit.pfd_e, fit.pfd_q, fit.pfd_i = e, (w + noise) * 44e-6, 44e-6
    fit.__post_init__()
    assert fit.pfd_offset() == pytest.approx(5e-12, abs=1.5e-12)
    assert fit.pfd_slope() == pytest.approx(1.1, abs=0.03)
    assert fit.w_pre(150e-12) == pytest.approx(w[11] + noise[11], rel=1e-9)


def test_pfd_curve_follows_vctrl():
    # three charge curves at the taps with slopes 1.0, 1.1 and 1.2 times I: the model takes the
    # slope at its own VCTRL, linearly between the taps and held beyond them
    e = np.array([-200, -150, -100, -50, -20, -10, 0, 10, 20, 50, 100, 150, 200]) * 1e-12
    fit = plan_fit()
    fit.pfd_e, fit.pfd_i = e, 44e-6
    fit.pfd_q = 1.1 * e * 44e-6
    fit.pfd_v = np.array([0.5, 0.9, 1.3])
    fit.pfd_iv = np.array([40e-6, 44e-6, 46e-6])
    fit.pfd_qv = np.array([g * e * i for g, i in zip((1.0, 1.1, 1.2), fit.pfd_iv)])
    fit.__post_init__()
    assert fit.pfd_slope() == pytest.approx(1.1, abs=1e-6)
    assert fit.pfd_slope(1.1) == pytest.approx(1.15, abs=1e-6)
    assert fit.pfd_slope(0.3) == pytest.approx(1.0, abs=1e-6)
    assert fit.w_pre(150e-12, 1.3) == pytest.approx(1.2 * 150e-12, rel=1e-6)
