"""The trim's arithmetic in rtl/bw_trim.sv against known answers (review G3): rcount is played by a
count that grows while GATE is high, at the rate that gives each tap its count over the window;
the code, S2 and the containment must be those of model/pllmodel.py's trim_quad, worked by hand in
the comments."""
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from model.pllmodel import trim_quad

WINDOW = 64
TAP_OF = {0: 0, 1: 1, 2: 2}   # bw_trim's tap: 0 = 0.5 V, 1 = 0.9 V, 2 = 1.3 V


async def trim(dut, counts, n, k, start=0.0, limit=400):
    """One trim with counts (LO, MID, HI); returns (done cycles, trim, dc, fail, lock_hi, gated
    cycles at each tap)."""
    dut.n.value, dut.k.value = n, k
    phase = start
    dut.rc.value = int(math.floor(phase)) % 4096
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.start.value = 1
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.start.value = 0
    gated = {0: 0, 1: 0, 2: 0}
    sync = [int(math.floor(phase)) % 4096] * 2     # pll_ctrl's two flops on rc
    for cyc in range(limit):
        gate, tap = int(dut.gate.value), int(dut.tap.value)
        if gate:
            gated[tap] += 1
            phase += counts[TAP_OF[tap]] / WINDOW
        sync = [int(math.floor(phase)) % 4096, sync[0]]
        dut.rc.value = sync[1]
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        if int(dut.done.value):
            return (cyc, int(dut.trim.value), int(dut.dc.value), int(dut.fail.value),
                    int(dut.lock_hi.value), gated)
    raise AssertionError("no done from the trim")


async def reset(dut):
    Clock(dut.clk_ref, 20, unit="ns").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.rc.value = 0
    dut.n.value = 16
    dut.k.value = 765
    await Timer(50, unit="ns")
    dut.rst_n.value = 1


@cocotb.test()
async def known_quadratic(dut):
    """C(x) = 800 + 60 x - 10 x^2: counts 730, 800, 850; N = 13, T = 832, E = 32, D = 14400 - 5120
    = 9280, S2 = 96 (the slope 48.17 a step at x_L = 0.59), code = floor((765 x 13 + 96) / 192) = 52."""
    await reset(dut)
    cyc, code, dc, fail, hi, gated = await trim(dut, (730, 800, 850), 13, 765, start=0.25)
    assert (code, dc, fail, hi) == (52, 96, 0, 1), (code, dc, fail, hi)
    assert gated == {0: WINDOW, 1: WINDOW, 2: WINDOW}, gated
    q = trim_quad(730, 800, 850, 13, 765)
    assert (q["code"], q["s2"]) == (code, dc)


@cocotb.test()
async def straight_line_and_wrap(dut):
    """A straight line 700, 800, 900 read across rcount's wrap at 4096: S2 = B = 200, N = 12 puts
    the lock point below the middle (lock_hi low), code = floor((765 x 12 + 200) / 400) = 23."""
    await reset(dut)
    _, code, dc, fail, hi, _ = await trim(dut, (700, 800, 900), 12, 765, start=3900.5)
    assert (code, dc, fail, hi) == (23, 200, 0, 0), (code, dc, fail, hi)


@cocotb.test()
async def containment(dut):
    """Lock points at -1.2 tap steps (counts 788, 888, 988 at N = 12, E = -120) pass; at -1.28
    (796, 896, 996) and above +1.25 (604, 704, 804 at N = 13, E = 128) fail; a curve that peaks
    under the target (700, 800, 700 at N = 13) fails."""
    await reset(dut)
    for counts, n, want_fail in (((788, 888, 988), 12, 0), ((796, 896, 996), 12, 1),
                                 ((604, 704, 804), 13, 1), ((700, 800, 700), 13, 1)):
        _, code, dc, fail, _, _ = await trim(dut, counts, n, 765)
        assert fail == want_fail, (counts, n, fail)
        assert trim_quad(*counts, n, 765)["ok"] == (not want_fail)


@cocotb.test()
async def held_to_the_dac(dut):
    """K = 4095 on a shallow curve (820, 830, 840 at N = 13: S2 = 20) asks for 1331: held at 63."""
    await reset(dut)
    _, code, dc, fail, _, _ = await trim(dut, (820, 830, 840), 13, 4095)
    assert (code, dc, fail) == (63, 20, 0), (code, dc, fail)
