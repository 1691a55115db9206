"""Known answers of the supply's part of the jitter estimate (bench/jitter.py, review J4): the
jitter of white supply noise through the ring's pushing and the loop's error transfer in closed
form, and the pushing read back from synthetic wrdata files of the supply deck."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import jitter  # noqa: E402
from model import noise as nz  # noqa: E402

F1, F2 = jitter.SUPPLY_BAND
F_RING = 800e6


def c_white(k):
    """K^2 S_v / (2 pi f_ring)^2: the timing spectrum of white frequency noise is this over f^2."""
    return k ** 2 * jitter.s_vdd_white() / (2 * math.pi * F_RING) ** 2


# ---------------------------------------------------------------- supply jitter in closed form
def test_white_supply_density():
    # 1 mV rms spread white over 10 kHz to 25 MHz
    assert jitter.s_vdd_white() == pytest.approx(1e-6 / (25e6 - 10e3), rel=1e-12)
    assert nz.integrate(nz.band_grid(), np.full(4001, jitter.s_vdd_white())) == \
        pytest.approx(1e-6, rel=1e-9)


def test_white_frequency_noise_through_unit_transfer():
    # S_t = K^2 S_v / ((2 pi f_r)^2 f^2), e2 = 1: jitter^2 = c (1/f1 - 1/f2)
    f = nz.band_grid()
    k = 400e6
    rms, s_t = jitter.supply_jitter(f, np.ones_like(f), k, F_RING, jitter.s_vdd_white())
    assert rms == pytest.approx(math.sqrt(c_white(k) * (1 / F1 - 1 / F2)), rel=1e-5)
    assert s_t[0] == pytest.approx(c_white(k) / F1 ** 2, rel=1e-12)
    # the sign of K does not matter; a complex K of the same magnitude gives the same
    assert jitter.supply_jitter(f, 1.0, -k, F_RING, jitter.s_vdd_white())[0] == pytest.approx(rms)
    kc = np.full(f.shape, k * np.exp(0.7j))
    assert jitter.supply_jitter(f, 1.0, kc, F_RING, jitter.s_vdd_white())[0] == pytest.approx(rms)


def test_first_order_error_transfer():
    # a first-order loop L = fc / (j f): e2 = f^2 / (f^2 + fc^2), jitter^2 = c / fc (atan(f2/fc) -
    # atan(f1/fc))
    f = nz.band_grid()
    k, fc = 800e6, 1.4e6
    e2 = f ** 2 / (f ** 2 + fc ** 2)
    l_ = fc / (1j * f)
    assert np.allclose(e2, np.abs(1 / (1 + l_)) ** 2)
    rms, _ = jitter.supply_jitter(f, e2, k, F_RING, jitter.s_vdd_white())
    want = c_white(k) / fc * (math.atan(F2 / fc) - math.atan(F1 / fc))
    assert rms == pytest.approx(math.sqrt(want), rel=1e-5)


def test_bias_path_through_a_first_order_filter():
    # K(f) = K_ideal + (K_bias - K_ideal) / (1 + j f / fp) from an .ac of a single pole; with
    # K_ideal = 0 and e2 = 1: jitter^2 = c [(1/f1 - 1/f2) - (atan(f2/fp) - atan(f1/fp)) / fp]
    fp, kb = 28e3, 400e6
    f_ac = np.logspace(0, 8, 81)
    h_ac = 0.32 / (1 + 1j * f_ac / fp)
    f = nz.band_grid()
    k = jitter.supply_k(f, 0.0, kb, f_ac, h_ac)
    assert np.allclose(np.abs(k), kb / np.abs(1 + 1j * f / fp), rtol=0.02)
    rms, _ = jitter.supply_jitter(f, 1.0, k, F_RING, jitter.s_vdd_white())
    want = c_white(kb) * ((1 / F1 - 1 / F2) - (math.atan(F2 / fp) - math.atan(F1 / fp)) / fp)
    assert rms == pytest.approx(math.sqrt(want), rel=0.01)
    assert jitter.corner_3db(f_ac, h_ac) == pytest.approx(fp, rel=0.02)
    # no bias path: K(f) = K_ideal at every frequency
    k0 = jitter.supply_k(f, 395e6, 395e6, f_ac, h_ac)
    assert np.allclose(k0, 395e6)
    # an .ac that does not span the band is refused
    with pytest.raises(jitter.JitterError):
        jitter.supply_k(f, 0.0, kb, f_ac[f_ac < 1e7], h_ac[f_ac < 1e7])


def test_supply_estimate_bounds():
    # the figure lies between the ideal IBN_RING's pushing and the DC pushing at every frequency
    f_ac = np.logspace(0, 8, 81)
    s = dict(k_bias=795e6, k_ideal=395e6, f_bias=[800e6], f_ac=f_ac,
             h_ac=0.32 / (1 + 1j * f_ac / 25e3))
    f = nz.band_grid()
    e2 = f ** 2 / (f ** 2 + 1.4e6 ** 2)
    r = jitter.supply_estimate(s, f, e2)
    assert r["rms_ideal_ibn"] < r["rms"] < r["rms_no_filter"]
    assert r["rms_no_filter"] / r["rms_ideal_ibn"] == pytest.approx(795 / 395, rel=1e-9)
    assert r["rms"] == pytest.approx(r["rms_ideal_ibn"], rel=0.02)   # the pole far below fc


# ---------------------------------------------------------------- the supply deck's files
def write_run(path, vdd, fa, fb, nbf, t_stop=75e-9, dt=2e-12, chirp=0.0):
    """A wrdata file of deck_supply: v(xra.n1), v(xrb.n1) as sines at fa and fb about vdd / 2
    (fb swept by chirp Hz/s when asked), v(xrb.nbf) flat at nbf."""
    t = np.arange(0.0, t_stop, dt)
    va = vdd / 2 * (1 + np.sin(2 * np.pi * fa * t))
    vb = vdd / 2 * (1 + np.sin(2 * np.pi * (fb * t + 0.5 * chirp * t ** 2)))
    vn = np.full_like(t, nbf)
    np.savetxt(path, np.column_stack([t, va, t, vb, t, vn]), fmt="%.12e")


def test_parse_supply_reads_back_the_pushing(tmp_path):
    vdd, dv = 1.8, jitter.DV_SUPPLY
    runs = [vdd, vdd + dv, vdd - dv]
    f0a, f0b, ka, kb, kn = 799e6, 800e6, 395e6, 795e6, 0.32
    base = str(tmp_path / "supply.txt")
    for i, v in enumerate(runs):
        write_run(f"{base}.{i}", v, f0a + ka * (v - vdd), f0b + kb * (v - vdd),
                  0.666 + kn * (v - vdd))
    s = jitter.parse_supply(base, runs)
    assert s["k_ideal"] == pytest.approx(ka, rel=2e-3)
    assert s["k_bias"] == pytest.approx(kb, rel=2e-3)
    assert s["f_bias"][0] == pytest.approx(f0b, rel=1e-6)
    assert s["f_ideal"][0] == pytest.approx(f0a, rel=1e-6)
    assert s["dnbf_dvdd"] == pytest.approx(kn, rel=1e-9)
    assert abs(s["curvature"]) < 1e-3 * kb / dv
    assert max(map(abs, s["drift_bias"] + s["drift_ideal"])) < jitter.SUPPLY_SETTLED * ka * dv


def test_parse_supply_refuses_a_run_that_drifts(tmp_path):
    vdd, dv = 1.8, jitter.DV_SUPPLY
    runs = [vdd, vdd + dv, vdd - dv]
    base = str(tmp_path / "supply.txt")
    for i, v in enumerate(runs):
        # ring b moves 2 MHz over the 35 ns read window: as much as its whole 5 mV shift
        write_run(f"{base}.{i}", v, 799e6 + 395e6 * (v - vdd), 800e6 + 400e6 * (v - vdd), 0.666,
                  chirp=2e6 / 35e-9 if i == 0 else 0.0)
    with pytest.raises(jitter.JitterError, match="not settled"):
        jitter.parse_supply(base, runs)


def test_parse_supply_refuses_a_missing_or_short_file(tmp_path):
    base = str(tmp_path / "supply.txt")
    runs = [1.8, 1.805, 1.795]
    with pytest.raises(jitter.JitterError):
        jitter.parse_supply(base, runs)
    for i, v in enumerate(runs):       # the rings stop before the read window
        write_run(f"{base}.{i}", v, 800e6, 800e6, 0.666, t_stop=jitter.T_SETTLE + 5e-9)
    with pytest.raises(jitter.JitterError, match="edges"):
        jitter.parse_supply(base, runs)


def test_parse_supply_ac():
    f = np.logspace(0, 8, 81)
    h = 0.32 / (1 + 1j * f / 28e3)
    out = "\n".join(["Circuit: x", "SOP 0.666494",
                     "SACF " + " ".join(f"{x:.6e}" for x in f),
                     "SACR " + " ".join(f"{x:.6e}" for x in h.real),
                     "SACI " + " ".join(f"{x:.6e}" for x in h.imag), ""])
    ac = jitter.parse_supply_ac(out)
    assert ac["nbf_op"] == pytest.approx(0.666494)
    assert np.allclose(ac["h"], h, rtol=1e-5)
    with pytest.raises(jitter.JitterError):
        jitter.parse_supply_ac(out.replace("SACI", "XACI"))
    with pytest.raises(jitter.JitterError):
        jitter.parse_supply_ac("SOP 0.6\n")
