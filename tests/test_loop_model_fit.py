"""The loop bench's model fit (bench/loop_bench.py, model_fit): VCTRL's capacitance besides the
filter's (the pump's port and the ring's input) goes into the model's C2. Synthetic blocks, no
simulation."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import loop_bench as lb  # noqa: E402


def blocks():
    v = np.round(np.arange(0.4, 1.4001, 0.1), 3).tolist()
    pump = dict(codes=[35], i1x_up_a=[44e-6], i1x_dn_a=[44e-6], leg_ratio=[1.0, 2.0, 3.0],
                shape_vctrl_v=v, up_shape=[1.0] * len(v), dn_shape=[1.0] * len(v), leak_a=0.0,
                taps_v=[0.5, 0.9, 1.3])
    e = [-50e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 50e-12]
    pfd = dict(e_s=e, q_c=[44e-6 * x for x in e], code=35, i_a=44e-6)
    lpf = [(10e3, 53e-12, 3.4e-12), (7e3, 53e-12, 3.4e-12), (5.7e3, 53e-12, 3.4e-12)]
    return pump, lpf, pfd


FIT = {"vlock": 0.84, "curve": (800e6, 193e6, -130e6), "ckr_fb_s": 360e-12, "cin": 14e-15}


def test_c2_carries_the_rest_of_vctrl():
    m = lb.model_fit(FIT, blocks(), 1.8, 0.9e-12 + FIT["cin"])
    assert m.c2 == pytest.approx(3.4e-12 + 0.9e-12 + 14e-15)
    assert m.c1 == pytest.approx(53e-12)
    assert list(m.r) == [10e3, 7e3, 5.7e3]


def test_filter_alone_without_the_port():
    assert lb.model_fit(FIT, blocks(), 1.8).c2 == pytest.approx(3.4e-12)


def test_more_c2_slows_the_first_cycles_of_the_step():
    """The C2 bump's decay (R C1 C2 / Ct) takes longer: less of the step is corrected in the
    first cycle."""
    r0 = lb.model_step_run(lb.model_fit(FIT, blocks(), 1.8), lb.TRIM_RESET, FIT["vlock"])
    r1 = lb.model_step_run(lb.model_fit(FIT, blocks(), 1.8, 1e-12), lb.TRIM_RESET, FIT["vlock"])
    n = lb.STEP_BEFORE
    assert (r1[n + 1] - r1[n]) < (r0[n + 1] - r0[n])
