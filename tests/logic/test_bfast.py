"""BFAST, the ring's reference-filter bypass (rtl/seq.sv), through pll_ctrl: it rises with EN, stays
high through the bias and the park's first 10 cycles (60 REF cycles from EN) and is low 14 cycles
before the band search's first count reads FB (74 from EN); a restart, a loss of lock, a rate
change or the manual start never raise it again; only a new enable does (after a disable, or after
a reset of the logic).

FB is driven at REF's rate on the 0.9 V tap and 10 % slower and faster on the 0.5 and 1.3 V taps,
and rcount's count grows at N times that rate while RGATE is high, so the band search and the trim
complete; seqdet's flags are driven as the cases ask."""
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

T_REF_PS = 20000
BFAST_CYCLES = 60          # the bias's 50 REF cycles and the park's first 10: 1.2 us
BFAST_TO_COUNT = 14        # BFAST's fall to the first count's FB window: the park's last 5
                           # cycles, the search's start and its 10-cycle settle, less fcount's
                           # two synchroniser flops
SYNC = 2                   # fcount's flops: a count entered at cycle k reads FB from cycle k - 2
A_CTRL, A_N = 0, 1
CTRL_ENABLE, CTRL_RESTART, CTRL_MANUAL = 1, 2, 4
(S_OFF, S_BIAS, S_PARK, S_SEARCH, S_TRIM, S_REPARK, S_RUN, S_WDCOUNT, S_FAIL,
 S_QUIET) = range(10)
BS_COUNT = 2               # band_search's first count window (COUNT_T)
FLAGS = {"L": (1, 0, 0), "S": (0, 1, 0), "K": (0, 0, 1), "-": (0, 0, 0)}
FB_RATE = {0: 0.9, 1: 1.0, 2: 1.1}   # FB over REF on each PSEL tap


class Bench:
    """pll_ctrl on a 50 MHz REF; one record a cycle, sampled 1 ns after REF rises."""

    def __init__(self, dut):
        self.dut = dut
        self.rec = []
        self.flags = "-"
        self.rc_phase = 0.0    # rcount: ring cycles counted while RGATE was high

    async def fb_driver(self):
        d, level = self.dut, 0
        while True:
            p = d.psel.value
            rate = FB_RATE.get(int(p), 1.0) if p.is_resolvable else 1.0
            level ^= 1
            d.fb.value = level
            await Timer(round(T_REF_PS / 2 / rate), unit="ps")

    async def rc_driver(self):
        """rcount: each REF cycle with RGATE high adds N ring cycles at the tap's rate."""
        d = self.dut
        while True:
            await RisingEdge(d.clk_ref)
            await Timer(1, unit="ns")
            g, p, n = d.rgate.value, d.psel.value, d.n.value
            if g.is_resolvable and int(g):
                self.rc_phase += (int(n) if n.is_resolvable else 16) * (
                    FB_RATE.get(int(p), 1.0) if p.is_resolvable else 1.0)
            d.rc.value = int(math.floor(self.rc_phase)) % 4096

    async def start(self):
        d = self.dut
        d.rst_n.value = 0
        d.fb.value = 0
        d.rc.value = 0
        d.large_v.value = d.small_v.value = d.lock_v.value = 0
        d.addr.value, d.wdata.value, d.we.value = 0, 0, 0
        Clock(d.clk_ref, T_REF_PS, unit="ps").start()
        cocotb.start_soon(self.fb_driver())
        cocotb.start_soon(self.rc_driver())
        await self.run(3)
        d.rst_n.value = 1

    async def cycle(self):
        d = self.dut
        await RisingEdge(d.clk_ref)
        await Timer(1, unit="ns")
        for name in ("en", "bfast", "lock"):
            assert getattr(d, name).value.is_resolvable, f"{name} = {getattr(d, name).value}"
        r = dict(k=len(self.rec), en=int(d.en.value), bfast=int(d.bfast.value),
                 lock=int(d.lock.value), st=int(d.u_seq.st.value), bs=int(d.u_band.st.value))
        d.large_v.value, d.small_v.value, d.lock_v.value = FLAGS[self.flags]
        self.rec.append(r)
        return r

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def until(self, pred, limit, what):
        for _ in range(limit):
            r = await self.cycle()
            if pred(r):
                return r
        raise AssertionError(f"{what}: not within {limit} REF cycles (cycle {len(self.rec)})")

    async def write(self, addr, value):
        """The bus is set 1 ns after a REF edge and sampled at the next one."""
        d = self.dut
        d.addr.value, d.wdata.value, d.we.value = addr, value, 1
        r = await self.cycle()
        d.we.value = 0
        return r

    async def to_lock(self, what):
        """From wherever the sequence is, to RUN and then LOCK, the detector saying LOCK."""
        self.flags = "-"
        self.rc_phase = 0.0    # rcount: ring cycles counted while RGATE was high
        await self.until(lambda r: r["st"] == S_RUN, 1500, f"{what}: RUN")
        self.flags = "K"
        await self.until(lambda r: r["lock"], 200, f"{what}: LOCK")


def check_rules(rec):
    """At every sample: BFAST only with EN, and never once the loop is searched, trimmed or run."""
    for r in rec:
        assert not (r["bfast"] and not r["en"]), f"BFAST high with EN low at cycle {r['k']}"
        assert not (r["bfast"] and r["st"] in (S_SEARCH, S_TRIM, S_REPARK, S_RUN, S_WDCOUNT, S_FAIL)), \
            f"BFAST high in state {r['st']} at cycle {r['k']}"


def check_start(rec, k0=0):
    """The first EN rise from k0: BFAST rises in the same cycle and stays high exactly 60 cycles,
    and the band search's first count after it reads FB from at least 14 cycles after BFAST falls.
    Returns (EN's cycle, BFAST's fall, the first cycle whose FB the count reads)."""
    k_en = next((r["k"] for r in rec[k0:] if r["en"] and (r["k"] == 0 or not rec[r["k"] - 1]["en"])),
                None)
    assert k_en is not None, f"EN never rose after cycle {k0}"
    assert rec[k_en]["bfast"], f"BFAST not high with EN at cycle {k_en}"
    assert not rec[k_en - 1]["bfast"], f"BFAST high before EN at cycle {k_en - 1}"
    k_fall = next((r["k"] for r in rec[k_en:] if not r["bfast"]), None)
    assert k_fall is not None, "BFAST never fell"
    assert k_fall - k_en == BFAST_CYCLES, f"BFAST high {k_fall - k_en} REF cycles, not {BFAST_CYCLES}"
    assert rec[k_fall]["st"] == S_PARK and rec[k_fall]["en"], "BFAST fell outside the park"
    k_count = next((r["k"] - SYNC for r in rec[k_fall:] if r["bs"] == BS_COUNT), None)
    if k_count is not None:
        assert k_count - k_fall >= BFAST_TO_COUNT, \
            f"the first count {k_count - k_fall} cycles after BFAST fell, under {BFAST_TO_COUNT}"
        assert not any(r["bfast"] for r in rec[k_fall:k_count + 1])
    return k_en, k_fall, k_count


def assert_low(rec, k0, what):
    high = [r["k"] for r in rec[k0:] if r["bfast"]]
    assert not high, f"BFAST high again {what}, at cycles {high[:5]}"


def parked(rec, k0):
    return any(r["st"] == S_PARK for r in rec[k0:])


@cocotb.test()
async def bfast_60_cycles_from_enable(dut):
    b = Bench(dut)
    await b.start()
    assert all(not r["bfast"] for r in b.rec), "BFAST high in reset"
    await b.to_lock("cold start")
    k_en, k_fall, k_count = check_start(b.rec)
    assert k_count is not None, "no band search count"
    dut._log.info(f"EN at cycle {k_en}, BFAST low {k_fall - k_en} cycles later, the first count "
                  f"reads FB from {k_count - k_en} cycles after EN")
    assert_low(b.rec, k_fall, "after the first park")
    check_rules(b.rec)


@cocotb.test()
async def bfast_never_again_restart_loss_rate(dut):
    b = Bench(dut)
    await b.start()
    await b.to_lock("cold start")
    _, k_fall, _ = check_start(b.rec)

    # a restart (CTRL.restart): the quiet cycles, the park, the search and the trim again
    k0 = len(b.rec)
    await b.write(A_CTRL, CTRL_ENABLE | CTRL_RESTART)
    await b.to_lock("restart")
    assert parked(b.rec, k0) and not any(r["st"] == S_BIAS for r in b.rec[k0:]), \
        "the restart did not park, or biased again"

    # a loss of lock in 3x (LARGE twice): a new band search at once
    b.flags = "L"
    await b.until(lambda r: r["st"] == S_PARK, 50, "loss of lock in 3x: the park")
    await b.to_lock("loss of lock in 3x")

    # a loss of lock not regained within 8 us (SMALL held): the watchdog's new search
    k1 = len(b.rec)
    b.flags = "S"
    await b.until(lambda r: r["st"] == S_PARK, 600, "loss of lock, SMALL held: the park")
    assert len(b.rec) - k1 >= 400, "the new search came before the 8 us watch"
    await b.to_lock("loss of lock, SMALL held")

    # a rate change (a write of N): a restart
    k2 = len(b.rec)
    await b.write(A_N, 12)
    await b.to_lock("rate change")
    assert parked(b.rec, k2), "the write of N did not restart the sequence"
    assert int(dut.n.value) == 12

    assert_low(b.rec, k_fall, "over a restart, two losses of lock and a rate change")
    k_en = next(r["k"] for r in b.rec if r["en"])
    assert all(r["en"] for r in b.rec[k_en:]), "EN fell"
    check_rules(b.rec)


@cocotb.test()
async def bfast_restart_in_bias_and_first_park(dut):
    b = Bench(dut)
    await b.start()
    # a restart 20 cycles into the bias: the bias starts again with BFAST held high
    r = await b.until(lambda r: r["st"] == S_BIAS, 10, "the bias")
    k_en = r["k"]
    await b.run(19)
    await b.write(A_CTRL, CTRL_ENABLE | CTRL_RESTART)
    k_park = (await b.until(lambda r: r["st"] == S_PARK, 100, "the park after the new bias"))["k"]
    assert any(r["st"] == S_QUIET for r in b.rec[k_en:k_park]), "the restart did not reach the quiet"
    assert all(r["bfast"] and r["en"] for r in b.rec[k_en:k_park]), "BFAST or EN fell before the park"
    bias = sum(1 for r in b.rec[k_en:k_park] if r["st"] == S_BIAS)
    assert bias >= 50 + 20, f"{bias} cycles of bias, not a new full bias after the restart"
    k_fall = (await b.until(lambda r: not r["bfast"], 20, "BFAST's fall"))["k"]
    assert k_fall - k_park == 10, f"BFAST fell {k_fall - k_park} cycles into the park, not 10"

    # a restart in the park's last cycles, BFAST already low: it stays low
    await b.run(2)
    await b.write(A_CTRL, CTRL_ENABLE | CTRL_RESTART)
    await b.to_lock("restart at the end of the first park")
    assert_low(b.rec, k_fall, "after a restart past BFAST's fall")

    # a reset of the logic, then a restart inside the park's first 10 cycles, BFAST still high:
    # it falls at once and never rises again
    b2 = Bench(dut)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert int(dut.bfast.value) == 0 and int(dut.en.value) == 0, "reset left BFAST or EN high"
    await b2.run(2)
    dut.rst_n.value = 1
    await b2.until(lambda r: r["st"] == S_PARK, 100, "the first park")
    await b2.run(2)
    assert b2.rec[-1]["bfast"]
    kw = (await b2.write(A_CTRL, CTRL_ENABLE | CTRL_RESTART))["k"]
    await b2.run(2)
    assert not b2.rec[kw + 2]["bfast"], "BFAST not dropped by a restart in the park"
    k_drop = next(r["k"] for r in b2.rec[kw:] if not r["bfast"])
    assert k_drop - kw <= 2, f"BFAST dropped {k_drop - kw} cycles after the restart's write"
    await b2.to_lock("restart in the first park")
    assert not any(r["st"] == S_BIAS for r in b2.rec[kw:]), "a restart past the bias biased again"
    assert_low(b2.rec, k_drop, "after a restart in the first park")
    check_rules(b.rec)
    check_rules(b2.rec)


@cocotb.test()
async def bfast_again_only_on_a_new_enable(dut):
    b = Bench(dut)
    await b.start()
    await b.to_lock("cold start")
    check_start(b.rec)

    # disable while locked: the quiet, S_OFF, EN low; BFAST stays low
    k0 = len(b.rec)
    await b.write(A_CTRL, 0)
    await b.until(lambda r: r["st"] == S_OFF and not r["en"], 10, "S_OFF with EN low")
    await b.run(10)
    assert_low(b.rec, k0, "on a disable")
    # a new enable: BFAST with EN for 60 cycles again, then lock
    k1 = len(b.rec)
    await b.write(A_CTRL, CTRL_ENABLE)
    await b.to_lock("enable after a disable")
    _, k_fall, _ = check_start(b.rec, k1)
    assert_low(b.rec, k_fall, "after the park of the new enable")

    # a disable 20 cycles into the bias: BFAST falls with EN, never before or after it
    await b.write(A_CTRL, 0)
    await b.until(lambda r: not r["en"], 10, "EN's fall")
    await b.write(A_CTRL, CTRL_ENABLE)
    await b.until(lambda r: r["st"] == S_BIAS, 10, "the bias")
    await b.run(19)
    kd = (await b.write(A_CTRL, 0))["k"]
    k_en_off = (await b.until(lambda r: not r["en"], 10, "EN's fall in the bias"))["k"]
    assert all(r["bfast"] for r in b.rec[kd:k_en_off]), "BFAST fell before EN"
    assert not b.rec[k_en_off]["bfast"], "BFAST still high with EN low"
    await b.run(5)
    assert all(r["st"] == S_OFF and not r["bfast"] for r in b.rec[k_en_off:]), "BFAST high in S_OFF"
    k4 = len(b.rec)
    await b.write(A_CTRL, CTRL_ENABLE)
    await b.to_lock("enable after a disable in the bias")
    _, k_fall, _ = check_start(b.rec, k4)

    # a disable in the first park while BFAST is high: BFAST falls at once, EN after the quiet
    await b.write(A_CTRL, 0)
    await b.until(lambda r: not r["en"], 10, "EN's fall")
    await b.write(A_CTRL, CTRL_ENABLE)
    await b.until(lambda r: r["st"] == S_PARK, 100, "the park")
    await b.run(3)
    kd = (await b.write(A_CTRL, 0))["k"]
    await b.until(lambda r: not r["en"], 10, "EN's fall in the park")
    k_drop = next(r["k"] for r in b.rec[kd:] if not r["bfast"])
    k_en_off = next(r["k"] for r in b.rec[kd:] if not r["en"])
    assert k_drop - kd <= 2 and k_drop < k_en_off, "BFAST not dropped at once by a disable in the park"
    await b.run(5)
    assert_low(b.rec, k_drop, "after a disable in the park")
    check_rules(b.rec)


@cocotb.test()
async def bfast_manual_start(dut):
    b = Bench(dut)
    await b.start()
    await b.run(3)
    await b.write(A_CTRL, CTRL_ENABLE | CTRL_MANUAL)
    await b.to_lock("manual start")
    _, k_fall, k_count = check_start(b.rec)
    assert k_count is None, "the manual start counted"
    assert any(r["st"] == S_REPARK for r in b.rec[k_fall:]), "the manual start did not re-park"
    # a manual restart: the park and the re-park, BFAST low
    await b.write(A_CTRL, CTRL_ENABLE | CTRL_MANUAL | CTRL_RESTART)
    k0 = len(b.rec)
    await b.to_lock("manual restart")
    assert parked(b.rec, k0 - 1)
    assert_low(b.rec, k_fall, "in manual mode after the first park")
    check_rules(b.rec)
