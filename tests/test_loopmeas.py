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
