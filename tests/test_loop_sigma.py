"""The lock window's margin with the error's random part (review J1) in the loop bench
(bench/loop_bench.py): the margin formula, and the rms REF-to-FB error at the detector taken from a
jitter estimate's output spectra, against the impulse responses of the sampled loop."""
import os
import sys

import numpy as np
import pytest
from scipy.signal import lfilter

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loop_bench as lb  # noqa: E402
from model import noise as nz  # noqa: E402
from model import pllmodel as pm  # noqa: E402

PS = 1e-12


# ---------------------------------------------------------------- the margin
def test_margin_takes_k_sigma_on_the_loops_side():
    # late side: static 30 ps, peak-to-peak 2 ps, k sigma 7 x 5 ps against 200 ps
    e = (30 + np.array([-1.0, 1.0, 0.0, 0.5])) * PS
    assert lb.lock_margin_pct(e, 200 * PS, 150 * PS) == pytest.approx(100 * (200 - 30.125 - 2) / 200)
    assert lb.lock_margin_pct(e, 200 * PS, 150 * PS, 7 * 5 * PS) == pytest.approx(
        100 * (200 - 30.125 - 2 - 35) / 200)
    # early side: the early window, |static|
    assert lb.lock_margin_pct(-e, 200 * PS, 150 * PS, 35 * PS) == pytest.approx(
        100 * (150 - 30.125 - 2 - 35) / 150)
    # a random part past the window's edge gives a negative margin, not a clipped one
    assert lb.lock_margin_pct(e, 200 * PS, 150 * PS, 190 * PS) < 0


def test_margin_refuses_a_random_part_that_is_not_a_length():
    e = np.full(4, 30 * PS)
    for bad in (-1 * PS, float("nan")):
        with pytest.raises(ValueError):
            lb.lock_margin_pct(e, 200 * PS, 150 * PS, bad)


# ---------------------------------------------------------------- the error at the detector
def loop():
    return pm.design_point(44e-6, 12.5e6, 10e3, 53e-12, 3.4e-12)


def impulse_power(p, inside):
    """sum of h[n]^2 of 1 / (1 + L) (inside False) or L / (1 + L) on the sampled L: the variance
    that white samples of unit variance give through it (Parseval)."""
    num, den = pm.lz_coeffs(p)
    num = np.concatenate(([0.0], num))            # both of degree 3 in z: taps in z^-1
    x = np.zeros(200000)
    x[0] = 1.0
    h = lfilter(num if inside else den, den + num, x)
    return float(np.sum(h ** 2))


def estimate_of(p, f, open_loop):
    """A jitter estimate's shape (bench/jitter.py, estimate): each source's output spectrum, the
    ring's through |1 / (1 + L)|^2, the rest through |L / (1 + L)|^2, outdiv and obuf through none."""
    h2, e2 = nz.shaping(p, f)
    src = {}
    for k in lb.SIGMA_RING + lb.SIGMA_SEEN + lb.SIGMA_INSIDE + lb.SIGMA_AFTER:
        s = open_loop.get(k, np.zeros_like(f))
        src[k] = s * (e2 if k in lb.SIGMA_RING else 1.0 if k in lb.SIGMA_AFTER else h2)
    return dict(f=f, sources=src, info=dict(loop=p))


def test_white_edges_reach_the_detector_as_the_loops_impulse_power():
    p, f = loop(), nz.band_grid()
    fr = 1 / p["t"]
    a, b = 1.2 * PS, 0.7 * PS
    est = estimate_of(p, f, {"fbdiv": nz.white_edges(a, fr, f), "pump": nz.white_edges(b, fr, f),
                             "outdiv_obuf": nz.white_edges(5 * PS, 800e6, f)})
    sigma, bw, parts, s_e = lb.detector_sigma(est)
    want_seen = a ** 2 * impulse_power(p, False)
    # the grid starts at 10 kHz: under it L / (1 + L) = 1 passes the white 2 b^2 / f_ref, left out
    f0 = f[0]
    want_inside = b ** 2 * (impulse_power(p, True) - 2 * f0 / fr)
    assert parts["seen"] ** 2 == pytest.approx(want_seen, rel=1e-4, abs=0)
    assert parts["inside"] ** 2 == pytest.approx(want_inside, rel=1e-4, abs=0)
    assert parts["ring"] == 0.0
    assert parts["under_grid"] ** 2 == pytest.approx(2 * b ** 2 * f0 / fr, rel=1e-3, abs=0)
    # outdiv and obuf do not reach the detector
    assert sigma ** 2 == pytest.approx(want_seen + want_inside, rel=1e-4, abs=0)
    assert bw == pytest.approx(pm.closed_loop_bw(p), rel=1e-12, abs=0)
    assert s_e.shape == f.shape


def test_the_rings_part_is_folded_at_fbs_edges():
    p, f = loop(), nz.band_grid()
    fr = 1 / p["t"]
    amp = 1e-30                         # white FM at the ring: a random walk of FB's edges
    est = estimate_of(p, f, {"ring_white": amp / f ** 2})
    _, _, parts, s_e = lb.detector_sigma(est)
    want = nz.detector_error(f, pm.lz(p, f), amp / f ** 2, 0 * f, 0 * f, fr)
    assert s_e == pytest.approx(want, rel=1e-9, abs=0)
    # the walk's steps (variance 2 pi^2 A T a cycle) through 1 / ((1 - z^-1) (1 + L)) =
    # z (z - 1) (z - a) / (den + num): their impulse power
    num, den = pm.lz_coeffs(p)
    q, r = np.polydiv(den, [1.0, -1.0])
    assert np.max(np.abs(r)) < 1e-12
    x = np.zeros(200000)
    x[0] = 1.0
    h = lfilter(np.concatenate((q, [0.0])), den + np.concatenate(([0.0], num)), x)
    assert parts["ring"] ** 2 == pytest.approx(2 * np.pi ** 2 * amp / fr * np.sum(h ** 2), rel=1e-4,
                                               abs=0)


def test_detector_sigma_refuses_an_estimate_it_cannot_sort():
    p, f = loop(), nz.band_grid()
    est = estimate_of(p, f, {})
    est["sources"]["supply"] = np.zeros_like(f)
    with pytest.raises(RuntimeError):
        lb.detector_sigma(est)
    est = estimate_of(p, f, {})
    del est["sources"]["pump"]
    with pytest.raises(RuntimeError):
        lb.detector_sigma(est)
    # a grid that stops short of f_ref / 2
    with pytest.raises(RuntimeError):
        lb.detector_sigma(estimate_of(p, nz.band_grid(10e3, 20e6), {}))


def test_k_counts_the_rtls_small_verdicts():
    assert lb.rtl_smalls_lost() == 4
