"""The pfd_pre + 1x charge deck (model/fit.py, deck_pfd and parse_pfd): each window's charge is
read off the running trapezoid integral of the source's current, never by meas integ, whose
Simpson weights do not cancel the current's point-to-point ringing under trap; the deck keeps that
current alone. The pump's DC deck skips the direct Newton try. Deck text and a synthetic log, no
simulation."""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit as mf  # noqa: E402

CELLS = """* ports only
.subckt bias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD VSS
.ends
.subckt edgeshape REF FB REFP FBP VDD VSS
.ends
.subckt pfd_pre REFP FBP EN UP1 DN1 VDD VSS
.ends
.subckt pfd_tri REF FB RST HOLD UP DN VDD VSS
.ends
.subckt pump UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD VSS
.ends
.subckt lpf VCTRL CAL PSEL0 PSEL1 GEAR0 GEAR1 GEAR2 VP_LO VP_MID VP_HI VDD VSS
.ends
"""


@pytest.fixture
def net(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(CELLS)
    return str(p)


def test_windows_read_the_trapezoid_integral(net):
    text, errs = mf.deck_pfd("header.spice", net, vctrl=0.98)
    assert "let qc = integ(i(vc))" in text
    assert not re.search(r"^meas tran \w+ integ ", text, re.M)
    finds = re.findall(r"^meas tran (q\d+|qidle)([ab]) find qc at=(\S+)$", text, re.M)
    assert len(finds) == 2 * (len(errs) + 1)
    for k in range(len(errs)):     # each window 20 ns, from 3 ns before its REF edge
        a, b = (float(t) for n, s, t in finds if n == f"q{k}")
        assert b - a == pytest.approx(20e-9)
        assert a == pytest.approx(5e-9 + k * 20e-9 - 3e-9)
    assert len(re.findall(r"^echo Q \d+ -?\d+ \$&q\d+$", text, re.M)) == len(errs)


def test_only_the_source_current_is_kept(net):
    """The windows read i(vc) alone; the 5 ps limit and trap stay (the step sets the charges)."""
    for text, _ in (mf.deck_pfd("header.spice", net, vctrl=0.98),
                    mf.deck_pfd_tri("header.spice", net, vctrl=0.98)):
        assert re.findall(r"^\.save .*$", text, re.M) == [".save i(vc)"]
        assert re.search(r"^tran 2p \S+ 0 5p$", text, re.M)
        assert ".options method=trap klu" in text


def test_pump_deck_skips_the_direct_newton(net):
    text = mf.deck_pump("header.spice", net)
    assert re.search(r"^\.options klu noopiter$", text, re.M)


def test_tri_deck_keeps_the_readout(net):
    text, errs = mf.deck_pfd_tri("header.spice", net, vctrl=0.98)
    assert "let qc = integ(i(vc))" in text
    assert len(re.findall(r"^echo Q ", text, re.M)) == len(errs)
    assert "XT " in text and "VUP UP 0 0" not in text


def test_parse_reads_the_echoed_charges(net):
    _, errs = mf.deck_pfd("header.spice", net, vctrl=0.98)
    i = 55e-6
    q = [i * (e * 1e-12 - 18e-12) for e in errs]          # a straight curve through +18 ps
    log = "\n".join([f"Q {k} {e} {x:.6E}" for k, (e, x) in enumerate(zip(errs, q))] +
                    ["qidle_c = 1.0E-18", ""])
    pfd = mf.parse_pfd(log, errs, i)
    assert len(pfd["e_s"]) == len(set(errs))
    assert np.all(np.diff(pfd["e_s"]) > 0)
    assert mf.charge_zero(pfd["e_s"], pfd["q_c"]) == pytest.approx(18e-12, abs=0.1e-12)
    slope = np.diff(pfd["q_c"]) / np.diff(pfd["e_s"]) / i
    assert slope == pytest.approx(1.0, rel=1e-3)


def test_a_missing_window_fails(net):
    _, errs = mf.deck_pfd("header.spice", net, vctrl=0.98)
    log = "\n".join([f"Q {k} {e} 1.0E-16" for k, e in enumerate(errs[:-1])] + ["qidle_c = 0", ""])
    with pytest.raises(mf.FitError):
        mf.parse_pfd(log, errs, 55e-6)
