"""Known answers of the jitter estimate's math (model/noise.py): the integration of a spectrum, the
ISF's phase shift read from edges, the split of a device's noise into white and flicker parts, and
the loop's shaping."""
import math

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
