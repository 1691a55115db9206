"""pll_ctrl closed around the sampled loop model (model/pllmodel.py), for bench/logic_run.py.

The ring's filtered IBN_RING line (cells/ring.spice: 264 kOhm and 21.2 pF, 5.6 us) follows EN and
BFAST: with EN low the bias is off and the line is taken as wholly unsettled; with BFAST high it is
bypassed and settles at once (about 60 ns, three REF cycles, well inside the bias's 50); with BFAST
open it relaxes towards its settled value on the filter's 5.6 us. When BFAST opens on a settled
line the model keeps the ring's frequency as it is: the switch's own step is judged by the ring
bench's row ring_startup_bfast_step. Any REF cycle in which the ring is counted or the loop is
closed with the line further than LINE_TOL from settled is a failure, as is BFAST high there or
rising again after its fall without a new enable."""
import json
import math
import os
import traceback

import cocotb
from cocotb.triggers import Timer

from model.pllmodel import Loop, load_fit

FLAGS = {"LARGE": (1, 0, 0), "SMALL": (0, 1, 0), "LOCK": (0, 0, 1)}
GEAR_OF = {0: 0, 1: 1, 2: 2, 4: 3}   # 0: no leg (the loop open)
A_CTRL, A_N, A_D, A_GEAR, A_STATUS = 0, 1, 2, 6, 7
CTRL_ENABLE, CTRL_RESTART, CTRL_OE_HOLD = 1, 2, 8
ST_LOST_REF = 1 << 12          # STATUS's sticky REF_LOST
ST_PARK, ST_SEARCH, ST_REPARK, ST_RUN, ST_WDCOUNT = 2, 3, 5, 6, 7   # seq's states
ST_TRIM, ST_FAIL = 4, 8
ST_RING_USED = (ST_SEARCH, ST_TRIM, ST_REPARK, ST_RUN, ST_WDCOUNT)   # the ring counted or closed
LINE_TAU_S = 264e3 * 21.2e-12   # the ring's IBN_RING filter with BFAST open, 5.6 us
LINE_TOL = 1e-3             # the line's largest relative error where the ring is counted or the
                            # loop closed: the ring bench's row ring_startup_line (0.1 %)
E_RELOCK = 100e-12          # the relock row's phase error
COLD_LIMIT_US = 20.0        # cold start to LOCK (specification)
FLAG_LIMIT_CYCLES = 1250    # LOCK or BAND_FAIL within 25 us of a 50 MHz reference (review R4);
                            # a rate beyond the bank's low end needs a slower reference, and the
                            # logic counts REF cycles, so the guard is held in cycles
RELOCK_LIMIT_US = 4.0       # after a 1 % reference step (review R3)
RATE_LIMIT_US = 3.0         # a write of N to LOCK on the table's codes
REF_LOST_FB_CYCLES = 19     # REF_LOST within this many FB cycles of REF's last edge (rtl/ref_watch.sv:
                            # 16 without a new count, two synchroniser flops and the compare's)
V_RANGE = (0.4, 1.4)        # the control range


class Unresolved(Exception):
    """An RTL output read X or Z."""


def val(sig, name):
    v = sig.value
    if not v.is_resolvable:
        raise Unresolved(f"{name} = {v}")
    return int(v)


class Harness:
    """The RTL and one Loop, stepped together; every cycle's record and the case's failures."""

    def __init__(self, dut, fit, fref, n_model):
        self.dut, self.fit = dut, fit
        self.loop = Loop(fit, n=n_model, fref=fref)
        self.verdict = None
        self.bus = (0, 0, 0)
        self.rec = []             # per cycle: dict
        self.failures = []
        self.t_release = 0.0
        self.seen_lock = False
        self.gear_held = True
        self.cal_gear_cycles = 0  # REF cycles with a gear bit set while CAL is high (review H1)
        self._cal_gear = False
        self.force = None         # a verdict that overrides the model's (a detector held)
        self.line_err = 1.0       # the ring's filtered IBN_RING line: relative error from settled
        self.line_err_used = 0.0  # its largest value in a cycle where the ring is counted or closed
        self.bfast_runs = []      # the length of each BFAST pulse, REF cycles
        self._bfast_run = 0
        self._bfast_spent = False # BFAST has fallen since EN rose: it must not rise again
        self.rc_total = 0.0       # rcount: the ring's cycles while RGATE was high since RST fell
        self.rc_phase = 0.37      # the ring's phase at RST's fall, a cycle's fraction (fixed)
        self.oe_hold = 0          # CTRL.oe_hold as last written
        self._rst_prev = 1        # RST at the last REF edge
        self._prev = None         # the last sample's N, D and OE (D and N move only with OE low)

    def fail(self, text):
        if text not in self.failures:
            self.failures.append(text)

    def outputs(self):
        d = self.dut
        g = val(d.gear, "gear")
        if g not in GEAR_OF:
            raise Unresolved(f"gear neither one-hot nor 0: {g:03b}")
        return dict(band=val(d.band, "band"), trim=val(d.trim, "trim"), gear=GEAR_OF[g],
                    cal=val(d.cal, "cal"), psel=val(d.psel, "psel"), n=val(d.n, "n"),
                    d=val(d.d, "d"), rst=val(d.rst_loop, "rst_loop"), oe=val(d.oe, "oe"),
                    lock=val(d.lock, "lock"), lol=val(d.lol, "lol"), ref_lost=val(d.ref_lost, "ref_lost"),
                    band_fail=val(d.band_fail, "band_fail"), rdata=val(d.rdata, "rdata"),
                    en=val(d.en, "en"), bfast=val(d.bfast, "bfast"), rgate=val(d.rgate, "rgate"),
                    state=int(d.u_seq.st.value), dc=val(d.u_trim.dc, "dc"))

    def watch(self, o):
        """The guards that hold at every sample: 1x whenever LOCK (R3), OE only with LOCK (R5), no
        leg while CAL clamps the filter (H1: counted, a cycle once)."""
        if o["cal"] and o["gear"]:
            self._cal_gear = True
        if o["lock"]:
            self.seen_lock = True
            if o["gear"] != 1:
                self.gear_held = False
                self.fail("gear left 1x while LOCK was high")
        if o["oe"] and not o["lock"] and not (self.oe_hold and o["state"] == ST_RUN):
            self.fail("OE high without LOCK, and not held by CTRL.oe_hold in the closed loop")
        if o["ref_lost"] and (o["oe"] or o["gear"]):
            self.fail("OE or a pump leg on while REF_LOST is high")
        if self._prev is not None:
            pn, pd, poe = self._prev
            if (o["n"] != pn or o["d"] != pd) and (o["oe"] or poe):
                self.fail("N or D changed while OE was high")
        self._prev = (o["n"], o["d"], o["oe"])
        if o["bfast"] and (not o["en"] or o["state"] in ST_RING_USED + (ST_FAIL,)):
            self.fail("BFAST high with EN low, or after the park (the ring counted, the loop "
                      "closed or failed)")

    def ring_line(self, o):
        """The ring's filtered reference line over this REF cycle (the codes just after REF rose)."""
        if o["bfast"] and self._bfast_spent:
            self.fail("BFAST rose again after its fall, with no new enable")
        if o["bfast"]:
            self._bfast_run += 1
        elif self._bfast_run:
            self.bfast_runs.append(self._bfast_run)
            self._bfast_run = 0
            self._bfast_spent = True
        if not o["en"]:
            self.line_err = 1.0
            self._bfast_spent = False
        elif o["bfast"]:
            self.line_err = 0.0
        else:
            self.line_err *= math.exp(-1.0 / (self.loop.fref * LINE_TAU_S))
        if o["state"] in ST_RING_USED:
            self.line_err_used = max(self.line_err_used, self.line_err)
            if self.line_err > LINE_TOL:   # once a case; line_err_used holds the largest
                self.fail(f"the ring counted or closed with its reference line over "
                          f"{LINE_TOL * 100:g} % from settled (BFAST)")

    async def cycle(self):
        """One REF cycle. The RTL's codes, read just after REF rises, go to Loop.step; FB toggles
        at the model's edge times; the verdict reaches the flag inputs 1 ns after the next REF
        edge, where seqdet registers it (R1). While RST is high, FB and the flags stay low."""
        d, lp = self.dut, self.loop
        period_ps = round(1e12 / lp.fref)
        d.clk_ref.value = 1
        self._cal_gear = False
        await Timer(1, unit="ps")
        o = self.outputs()
        self.watch(o)
        self.ring_line(o)
        n = min(max(o["n"], 8), 16)
        if self._rst_prev and not o["rst"]:
            lp.divider_reset()        # RST fell just after this edge: FB starts from 0
        self._rst_prev = o["rst"]
        cyc = lp.step(band=o["band"], trim=o["trim"], gear=o["gear"], cal=o["cal"], psel=o["psel"], n=n)
        held = o["rst"] == 1
        events = []
        if not held:
            for t_s, level in cyc.fb_edges:
                events.append((max(2, round(t_s * 1e12)), "fb", level))
        events.append((1000, "flags", None))
        events.append((period_ps // 2, "clk", 0))
        events.sort(key=lambda e: e[0])
        now = 1
        for t_ps, what, level in events:
            t_ps = min(t_ps, period_ps - 1)
            if t_ps > now:
                await Timer(t_ps - now, unit="ps")
                now = t_ps
            if what == "fb":
                d.fb.value = level
            elif what == "clk":
                d.clk_ref.value = 0
                await Timer(1, unit="ps")
                now += 1
                o2 = self.outputs()
                self.watch(o2)
            else:
                flags = (0, 0, 0) if (held or self.verdict is None) else FLAGS[self.force or self.verdict]
                d.large_v.value, d.small_v.value, d.lock_v.value = flags
                d.addr.value, d.wdata.value, d.we.value = self.bus
        self.verdict = None if held else cyc.verdict
        # rcount: cleared while RST is high, counts the ring's rising edges while RGATE is high;
        # its Q reaches the logic's flops, which sample it at the next REF edge
        if held:
            self.rc_total = 0.0
        elif o["rgate"]:
            self.rc_total += cyc.ring_cycles
        d.rc.value = (int(math.floor(self.rc_total + self.rc_phase)) - int(math.floor(self.rc_phase))) % 4096
        self.cal_gear_cycles += int(self._cal_gear)
        if period_ps > now:
            await Timer(period_ps - now, unit="ps")
        o.update(t_us=(cyc.t_ref - self.t_release) * 1e6, e_s=cyc.e_s, verdict=cyc.verdict,
                 vctrl=cyc.vctrl)
        self.rec.append(o)
        return o

    async def reset(self, cycles=3):
        d = self.dut
        d.rst_n.value = 0
        d.fb.value = 0
        d.rc.value = 0
        d.large_v.value = d.small_v.value = d.lock_v.value = 0
        self.bus = (0, 0, 0)
        d.addr.value, d.wdata.value, d.we.value = self.bus
        for _ in range(cycles):
            await self.cycle()
        d.rst_n.value = 1
        self.t_release = self.loop.t

    async def write(self, addr, value):
        if addr == A_CTRL:
            self.oe_hold = int(bool(value & CTRL_OE_HOLD))
        self.bus = (addr, value, 1)
        await self.cycle()        # the bus is set in this cycle, sampled at the next REF edge
        self.bus = (0, 0, 0)
        await self.cycle()

    async def read(self, addr):
        """A register read: the address for one cycle, RDATA after the next REF edge."""
        self.bus = (addr, 0, 0)
        await self.cycle()
        o = await self.cycle()
        self.bus = (0, 0, 0)
        return o["rdata"]

    async def ref_stop(self, t_s, chunk_s=4e-9):
        """REF held low for t_s from the next REF edge on (the RTL's REF domain frozen); the ring
        runs on with the model's FB edges driving fb, through the RTL's gear (REF_LOST gates it).
        Returns per chunk: (time from the stop, s; ref_lost; oe; gear). REF then returns with its
        next rising edge at the stop's end."""
        d, lp = self.dut, self.loop
        t0 = lp.t
        trace = []
        t_abs = t0
        rises = 0
        # up to the would-be REF edge the model has already run (Loop.step ran to it)
        while t_abs < t0 + t_s - 1e-15:
            o = self.outputs()
            if o["ref_lost"] and (o["oe"] or o["gear"]):
                self.fail("OE or a pump leg on while REF_LOST is high")
            t_next = min(t_abs + chunk_s, t0 + t_s)
            edges = lp.coast(t_next, o["gear"])
            now = t_abs
            for t_e, level in edges:
                if t_e > now:
                    await Timer(max(1, round((t_e - now) * 1e12)), unit="ps")
                    now = t_e
                d.fb.value = level
                rises += level
            if t_next > now:
                await Timer(max(1, round((t_next - now) * 1e12)), unit="ps")
            t_abs = t_next
            trace.append((t_abs - t0, o["ref_lost"], o["oe"], o["gear"], lp.v2, rises))
        lp.ref_returns(t_abs)
        return trace

    async def run(self, cycles, until=None):
        """Up to `cycles` REF cycles, or until until(record) holds; returns the cycles run."""
        for k in range(cycles):
            o = await self.cycle()
            if until is not None and until(o):
                return k + 1
        return cycles

    async def hold_after_lock(self, cycles):
        """Runs `cycles` more and checks that LOCK held through them."""
        k0 = len(self.rec)
        await self.run(cycles)
        return all(r["lock"] for r in self.rec[k0:])


# ------------------------------------------------------------------ the cases
def rise_time(rec, key, k0=0):
    for r in rec[k0:]:
        if r[key]:
            return r["t_us"]
    return None


def cycles_to(rec, key):
    for k, r in enumerate(rec):
        if r[key]:
            return k
    return None


async def cold_start(h, n, d=1, limit_us=COLD_LIMIT_US, max_cycles=1500, writes=()):
    """Reset, optional register writes, start-up to LOCK; the time to LOCK or None."""
    await h.reset()
    await h.run(4)                      # the reset's release passes two flops on REF
    for addr, value in writes:
        await h.write(addr, value)
    await h.run(max_cycles, until=lambda o: o["lock"] == 1 or o["band_fail"] == 1)
    t = rise_time(h.rec, "lock")
    if t is None:
        h.fail(f"no LOCK within {max_cycles} cycles at N = {n}")
        return None
    if limit_us is not None and t > limit_us:
        h.fail(f"LOCK at {t:.2f} us, over {limit_us} us")
    k = cycles_to(h.rec, "lock")
    if k > FLAG_LIMIT_CYCLES:
        h.fail(f"LOCK after {k} REF cycles, over {FLAG_LIMIT_CYCLES}")
    return t


def trim_counts(h):
    """bw_trim's three ring counts (0.5, 0.9, 1.3 V taps) of its last trim."""
    t = h.dut.u_trim
    return [val(t.c_lo, "c_lo"), val(t.c_mid, "c_mid"), val(t.c_hi, "c_hi")]


def summary(h, case, n, d, **extra):
    last = h.rec[-1] if h.rec else {}
    out = dict(case=case, n=n, d=d, locked=int(bool(last.get("lock"))),
               lock_us=rise_time(h.rec, "lock"), relock_us=None, band=last.get("band"),
               trim=last.get("trim"), s2=last.get("dc"), counts=trim_counts(h),
               gear_1x_held=int(h.gear_held),
               cal_gear_cycles=h.cal_gear_cycles, bfast_cycles=h.bfast_runs,
               line_err_used=h.line_err_used,
               band_fail=int(bool(last.get("band_fail"))), failures=h.failures,
               fref_hz=h.loop.fref, cycles=len(h.rec))
    out.update(extra)
    return out


async def case_coldstart(h, p):
    n = p["n"]
    writes = [] if n == 16 else [(A_N, n)]
    await cold_start(h, n, writes=writes)
    if h.rec[-1]["lock"] and not await h.hold_after_lock(64):
        h.fail("LOCK dropped within 64 cycles of the cold start")
    if h.rec[-1]["n"] != n:
        h.fail(f"N output {h.rec[-1]['n']}, not {n}")
    return summary(h, "coldstart", n, 1)


async def case_divider(h, p):
    dv = p["d"]
    await cold_start(h, 16, writes=[(A_D, dv)])
    if h.rec[-1]["lock"] and not await h.hold_after_lock(32):
        h.fail("LOCK dropped after the start")
    if 1 << h.rec[-1]["d"] != dv:
        h.fail(f"D output {1 << h.rec[-1]['d']}, not {dv}")
    if not any(r["oe"] for r in h.rec[-16:]):
        h.fail("OE never rose after LOCK")
    return summary(h, "divider", 16, dv)


async def case_beyond(h, p):
    """A rate outside every band: BAND_FAIL, never LOCK, within 25 us (R4)."""
    n = p["n"]
    await h.reset()
    await h.run(4)
    if n != 16:
        await h.write(A_N, n)
    await h.run(p["max_cycles"], until=lambda o: o["band_fail"] == 1)
    t_fail = rise_time(h.rec, "band_fail")
    k_fail = cycles_to(h.rec, "band_fail")
    if h.seen_lock:
        h.fail("LOCK at a rate outside every band")
    if t_fail is None:
        h.fail("no BAND_FAIL at a rate outside every band")
    elif k_fail > FLAG_LIMIT_CYCLES:
        h.fail(f"BAND_FAIL after {k_fail} REF cycles, over {FLAG_LIMIT_CYCLES}")
    else:
        await h.run(32)
        if h.seen_lock or not h.rec[-1]["band_fail"]:
            h.fail("BAND_FAIL not held, or LOCK after it")
    return summary(h, p["case"], n, 1, rate_hz=p["rate_hz"], band_fail_us=t_fail,
                   band_fail_cycles=k_fail)


async def case_boundary(h, p):
    """A rate next to the boundary of two bands at the park voltage: LOCK in one of them (R4)."""
    n = p["n"]
    await cold_start(h, n, limit_us=None, writes=[] if n == 16 else [(A_N, n)])
    if h.rec[-1]["band_fail"]:
        h.fail("BAND_FAIL at a rate inside the bands")
    band = h.rec[-1]["band"]
    if h.rec[-1]["lock"] and band not in p["bands"]:
        h.fail(f"locked in band {band}, not in {p['bands']}")
    return summary(h, p["case"], n, 1, rate_hz=p["rate_hz"], boundary=p["bands"],
                   lock_cycles=cycles_to(h.rec, "lock"))


async def case_step(h, p):
    """Locked, then the reference steps by 1 %: LOL set, 1x whenever LOCK, relock under 4 us (R3)."""
    n, step = p["n"], p["step"]
    await cold_start(h, n, writes=[] if n == 16 else [(A_N, n)])
    if not h.rec[-1]["lock"]:
        return summary(h, p["case"], n, 1)
    await h.run(64)
    await h.read(A_STATUS)            # clears LOL before the step
    k0 = len(h.rec)
    h.loop.fref *= 1 + step
    t_step = (h.loop.t - h.t_release) * 1e6     # the first REF edge of the new period
    relock_flag = None
    lost = False
    for _ in range(int(p["max_cycles"])):
        o = await h.cycle()
        lost = lost or not o["lock"]
        if lost and o["lock"] and relock_flag is None:
            relock_flag = o["t_us"] - t_step
        if relock_flag is not None and len(h.rec) - k0 >= 300:
            break
    after = h.rec[k0:]
    relock = None
    for k in range(len(after) - 1, -1, -1):
        e = after[k]["e_s"]
        if not (isinstance(e, float) and math.isfinite(e) and abs(e) < E_RELOCK):
            relock = after[k + 1]["t_us"] - t_step if k + 1 < len(after) else None
            break
    else:
        relock = 0.0
    status = await h.read(A_STATUS)
    lol_seen = int(bool(status & 2) or any(r["lol"] for r in after))
    if not lost:
        h.fail("LOCK held through a 1 % reference step")
    if not lol_seen:
        h.fail("LOL not set by the step")
    if relock is None:
        h.fail("the phase error never settled under 100 ps after the step")
    elif relock > RELOCK_LIMIT_US:
        h.fail(f"relock {relock:.2f} us, over {RELOCK_LIMIT_US} us")
    if relock_flag is None:
        h.fail("LOCK not regained after the step")
    return summary(h, p["case"], n, 1, relock_us=relock, relock_flag_us=relock_flag,
                   lol_seen=lol_seen, step=step)


async def case_tuneshift(h, p):
    """Locked, then the tuning curve falls by 15 %: LOL, LOCK again inside the control range, and a
    new search when the band no longer holds the rate within it (R4). Where no band holds the
    shifted rate, the new search must end in BAND_FAIL with no LOCK."""
    n = p["n"]
    await cold_start(h, n, writes=[] if n == 16 else [(A_N, n)])
    if not h.rec[-1]["lock"]:
        return summary(h, p["case"], n, 1)
    await h.run(32)
    await h.read(A_STATUS)
    k0 = len(h.rec)
    h.loop.tuning_scale = p["scale"]
    old_band = h.rec[-1]["band"]
    must_search = h.fit.vlock(old_band, n * h.loop.fref / p["scale"]) is None
    held = [b for b in range(h.fit.nbands) if h.fit.vlock(b, n * h.loop.fref / p["scale"]) is not None]
    lost, relocked_at = False, None
    for _ in range(int(p["max_cycles"])):
        o = await h.cycle()
        lost = lost or not o["lock"]
        if (lost and o["lock"]) or o["band_fail"]:
            relocked_at = o["t_us"] if o["lock"] else None
            break
    after = h.rec[k0:]
    status = await h.read(A_STATUS)
    searched = int(any(r["state"] == ST_SEARCH for r in after))
    if not (status & 2 or any(r["lol"] for r in after)):
        h.fail("LOL not set by the tuning shift")
    if not held:
        if relocked_at is not None or h.rec[-1]["lock"]:
            h.fail("LOCK after the shift, with no band holding the rate")
        if not searched or not h.rec[-1]["band_fail"]:
            h.fail("no new search ending in BAND_FAIL, with no band holding the shifted rate")
    elif relocked_at is None:
        h.fail("LOCK not regained after the tuning shift")
    else:
        await h.run(32)
        v = h.rec[-1]["vctrl"]
        if must_search and not searched:
            h.fail(f"LOCK regained without a new band search, in band {old_band}, which no longer "
                   f"holds the rate (VCTRL {v:.3f} V)")
        if not V_RANGE[0] <= v <= V_RANGE[1]:
            h.fail(f"LOCK regained at VCTRL {v:.3f} V, outside {V_RANGE[0]}..{V_RANGE[1]} V")
    return summary(h, p["case"], n, 1, new_search=searched, search_needed=int(must_search),
                   bands_holding=held,
                   vctrl=h.rec[-1]["vctrl"],
                   relock_flag_us=None if relocked_at is None else relocked_at - after[0]["t_us"])


async def case_midwrite(h, p):
    """Writes of N during the search and of D during the trim restart the sequence; then LOCK."""
    await h.reset()
    await h.run(150)                    # inside the band search
    await h.write(A_N, 12)
    await h.run(330)                    # inside the trim
    await h.write(A_D, 4)
    k0 = len(h.rec)
    await h.run(1500, until=lambda o: o["lock"] == 1)
    o = h.rec[-1]
    if not o["lock"]:
        h.fail("no LOCK after writes of N and D")
    if o["n"] != 12 or o["d"] != 2:
        h.fail(f"N, log2 D = {o['n']}, {o['d']}, not 12, 2")
    if not any(r["state"] == ST_SEARCH for r in h.rec[k0:]):
        h.fail("the write of D did not restart the sequence")
    return summary(h, "midwrite", 12, 4)


async def case_midreset(h, p):
    """A reset during the trim: the sequence starts again and locks."""
    await h.reset()
    await h.run(400)
    await h.reset()
    await h.run(1500, until=lambda o: o["lock"] == 1)
    if not h.rec[-1]["lock"]:
        h.fail("no LOCK after a reset during the trim")
    return summary(h, "midreset", 16, 1)


async def case_refused(h, p):
    """Values outside N 8..16, D 1/2/4/8 and a one-hot gear are refused and flagged; LOCK holds."""
    await cold_start(h, 16)
    if not h.rec[-1]["lock"]:
        return summary(h, "refused", 16, 1)
    await h.read(A_STATUS)
    for addr, value in [(A_N, 7), (A_N, 17), (A_N, 0), (A_D, 3), (A_D, 16), (A_D, 0), (A_GEAR, 3)]:
        await h.write(addr, value)
        status = await h.read(A_STATUS)
        if not status & 0x80:
            h.fail(f"value {value} at address {addr} not flagged")
    o = h.rec[-1]
    if not o["lock"] or o["n"] != 16 or o["d"] != 0:
        h.fail("a refused value changed N or D, or dropped LOCK")
    if (await h.read(A_N)) != 16 or (await h.read(A_D)) != 1:
        h.fail("a refused value reached the N or D register")
    return summary(h, "refused", 16, 1)


async def case_watchdog(h, p):
    """The detector never says LOCK after the loop closes: the watchdog counts, moves one band and
    closes again (R4). With the detector released there the loop locks in the neighbour band;
    held, the second watch ends in BAND_FAIL with the loop parked."""
    await h.reset()
    await h.run(1500, until=lambda o: o["state"] == ST_RUN)
    band0 = h.rec[-1]["band"]
    h.force = "SMALL"
    k0 = len(h.rec)
    if p["release"]:
        await h.run(1000, until=lambda o: o["state"] == ST_REPARK and o["band"] != band0)
        h.force = None
        await h.run(600, until=lambda o: o["lock"] == 1)
        o = h.rec[-1]
        if not o["lock"]:
            h.fail("no LOCK in the neighbour band after the watchdog")
        if o["band"] not in (band0 - 1, band0 + 1):
            h.fail(f"watchdog moved from band {band0} to {o['band']}, not to a neighbour")
        t = o["t_us"] - h.rec[k0]["t_us"]
        if o["lock"] and t < 8.0:
            h.fail(f"neighbour band tried {t:.2f} us after closing, before the 8 us watch")
    else:
        await h.run(1200, until=lambda o: o["band_fail"] == 1)
        await h.run(16)
        o = h.rec[-1]
        if not o["band_fail"] or not o["cal"]:
            h.fail("no BAND_FAIL with the loop parked after two watches without LOCK")
        if h.seen_lock:
            h.fail("LOCK with the detector held off")
        searches = sum(1 for a, b in zip(h.rec[k0:], h.rec[k0 + 1:]) if b["state"] == ST_WDCOUNT != a["state"])
        if searches != 1:
            h.fail(f"{searches} watchdog counts, not one neighbour band")
    return summary(h, p["case"], 16, 1, band_start=band0)


async def case_lostlock(h, p):
    """LOCK lost and not regained within 8 us (the detector held at SMALL): a new band search,
    then LOCK again once the detector is released (second review, case 2)."""
    await cold_start(h, 16)
    if not h.rec[-1]["lock"]:
        return summary(h, "lostlock", 16, 1)
    await h.run(32)
    await h.read(A_STATUS)
    h.force = "SMALL"
    k0 = len(h.rec)
    await h.run(600, until=lambda o: o["state"] == ST_SEARCH)
    t_lol = rise_time(h.rec, "lol", k0)
    t_park = next((r["t_us"] for r in h.rec[k0:] if r["state"] == ST_PARK), None)
    t_search = None if t_lol is None or t_park is None else t_park - t_lol
    h.force = None
    await h.run(1500, until=lambda o: o["lock"] == 1)
    after = h.rec[k0:]
    if not any(r["lol"] for r in after):
        h.fail("LOL not set when LOCK was lost")
    if h.rec[-1]["state"] != ST_RUN or not h.rec[-1]["lock"]:
        h.fail("no LOCK after the new search")
    if t_search is None or not any(r["state"] == ST_SEARCH for r in after):
        h.fail("no new band search 8 us after the loss")
    elif not 7.95 <= t_search <= 8.1:
        h.fail(f"new search {t_search:.2f} us after the loss, not 8 us")
    return summary(h, "lostlock", 16, 1, search_after_us=t_search)


async def lock_after_write(h, addr, value, max_cycles=1500):
    """A register write, then REF cycles until LOCK (or BAND_FAIL); (time from the REF edge that
    took the write to LOCK's rise in us or None, the records since that edge)."""
    k0 = len(h.rec)
    await h.write(addr, value)
    k_w = k0 + 1                       # the write is sampled at the edge that opens this record
    t_w = h.rec[k_w]["t_us"]
    fell = [not r["lock"] for r in h.rec[k_w:]]

    def done(o):
        fell.append(not o["lock"])
        return (o["lock"] == 1 and any(fell)) or o["band_fail"] == 1

    if not h.rec[-1]["band_fail"] and not (h.rec[-1]["lock"] and any(fell)):
        await h.run(max_cycles, until=done)
    after = h.rec[k_w:]
    k_fall = next((k for k, r in enumerate(after) if not r["lock"]), None)
    t = None if k_fall is None else next((r["t_us"] for r in after[k_fall:] if r["lock"]), None)
    return (None if t is None else t - t_w), after


def searched(records):
    return any(r["state"] == ST_SEARCH for r in records)


async def case_ratechange(h, p):
    """N's codes kept in the table: with the entry of N = b filled by its own first lock, a write
    of b parks on its band and code and reaches LOCK in 3 us without a search; a first use of N = a
    searches. Started at b, then a (a search), then b again."""
    a, b = p["a"], p["b"]
    await cold_start(h, b, writes=[] if b == 16 else [(A_N, b)])
    if not h.rec[-1]["lock"]:
        return summary(h, p["case"], b, 1)
    await h.run(16)
    t_first, rec_a = await lock_after_write(h, A_N, a)
    if t_first is None:
        h.fail(f"no LOCK after the first write of N = {a}")
        return summary(h, p["case"], a, 1)
    if not searched(rec_a):
        h.fail(f"the first use of N = {a} locked without a band search")
    await h.run(16)
    t_rate, rec_b = await lock_after_write(h, A_N, b)
    o = h.rec[-1]
    if t_rate is None:
        h.fail(f"no LOCK after the write of N = {b} on the table's codes")
    elif t_rate > RATE_LIMIT_US:
        h.fail(f"rate change {a} -> {b} reached LOCK in {t_rate:.2f} us, over {RATE_LIMIT_US} us")
    if searched(rec_b):
        h.fail(f"the write of N = {b} searched, with its entry in the table")
    if o["n"] != b:
        h.fail(f"N output {o['n']}, not {b}")
    if o["lock"] and not V_RANGE[0] <= o["vctrl"] <= V_RANGE[1]:
        h.fail(f"LOCK at VCTRL {o['vctrl']:.3f} V, outside {V_RANGE[0]}..{V_RANGE[1]} V")
    return summary(h, p["case"], b, 1, rate_from=a, rate_us=t_rate, first_use_us=t_first)


def euler_pairs(ns):
    """A walk over ns that takes every ordered pair (a, b), a != b, once (Hierholzer's circuit on
    the complete directed graph), from ns[0]."""
    out = {a: [b for b in ns if b != a] for a in ns}
    stack, walk = [ns[0]], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


async def case_ratepairs(h, p):
    """Every ordered pair of N = 8..16 as a rate change on the table's codes: a cold start at 8,
    each other N's first use (a search) in turn, then a walk that takes each pair once. The figure
    is the worst pair's time from the write to LOCK; a pair that searched or did not lock fails."""
    ns = list(range(8, 17))
    await cold_start(h, ns[0], writes=[(A_N, ns[0])])
    if not h.rec[-1]["lock"]:
        return summary(h, p["case"], ns[0], 1)
    first = {}
    for n in ns[1:]:
        await h.run(8)
        t, rec = await lock_after_write(h, A_N, n)
        first[n] = t
        if t is None:
            h.fail(f"no LOCK on the first use of N = {n}")
            return summary(h, p["case"], n, 1, first_use_us=first)
    walk = euler_pairs(ns)
    if walk[0] != h.rec[-1]["n"]:
        await h.run(8)
        await lock_after_write(h, A_N, walk[0])
    times = {}
    for a, b in zip(walk, walk[1:]):
        await h.run(8)
        t, rec = await lock_after_write(h, A_N, b)
        times[f"{a}-{b}"] = t
        if t is None:
            h.fail(f"no LOCK on the rate change {a} -> {b}")
            break
        if searched(rec):
            h.fail(f"the rate change {a} -> {b} searched, with its entry in the table")
    good = [t for t in times.values() if t is not None]
    worst = max(times, key=lambda k: times[k] if times[k] is not None else math.inf) if times else None
    return summary(h, p["case"], 16, 1, pairs=len(times), rate_us=max(good) if good else None,
                   rate_worst_pair=worst, rate_us_by_pair=times, first_use_us=first)


async def case_stale(h, p):
    """The table's entry no longer holds its N's rate (the tuning curve shifted after it was kept):
    the write of N parks on it, the acquisition fails, and the logic searches and locks."""
    b, a = 16, 12
    await cold_start(h, b)
    if not h.rec[-1]["lock"]:
        return summary(h, p["case"], b, 1)
    band_b = h.rec[-1]["band"]
    await h.run(16)
    t, _ = await lock_after_write(h, A_N, a)
    if t is None:
        h.fail(f"no LOCK on the first use of N = {a}")
        return summary(h, p["case"], a, 1)
    await h.run(16)
    h.loop.tuning_scale = p["scale"]
    # N = 12 loses lock and relocks or searches on its own; then the write of 16
    await h.run(1500, until=lambda o: o["lock"] == 1 and o["state"] == ST_RUN and not o["lol"])
    stale = h.fit.vlock(band_b, b * h.loop.fref / p["scale"]) is None
    if not stale:
        h.fail(f"the shift left band {band_b} holding N = {b}: the case tests no stale entry")
    await h.run(16)
    k0 = len(h.rec)
    t_rate, after = await lock_after_write(h, A_N, b, max_cycles=2000)
    tabled = any(r["state"] == ST_RUN for r in after[:40]) and not searched(after[:40])
    if not tabled:
        h.fail("the write did not first close on the table's codes")
    if not searched(after):
        h.fail("no band search after the stale entry failed")
    o = h.rec[-1]
    if t_rate is None or not o["lock"]:
        h.fail("no LOCK after the stale entry's search")
    elif not V_RANGE[0] <= o["vctrl"] <= V_RANGE[1]:
        h.fail(f"LOCK at VCTRL {o['vctrl']:.3f} V, outside {V_RANGE[0]}..{V_RANGE[1]} V")
    return summary(h, p["case"], b, 1, stale_band=band_b, rate_us=t_rate, searched=int(searched(after)))


async def case_oehold(h, p):
    """CTRL.oe_hold at 0 and at 1 through a 1 % reference step in lock: with 0, OE falls with LOCK
    and returns with it (the gap in CLK_ADC); with 1 it stays high through the relock while STATUS
    shows LOL. Then a write of D with oe_hold at 1: OE falls before D moves (R5)."""
    hold = p["hold"]
    await cold_start(h, 16)
    if not h.rec[-1]["lock"]:
        return summary(h, p["case"], 16, 1)
    await h.write(A_CTRL, CTRL_ENABLE | (CTRL_OE_HOLD if hold else 0))
    await h.run(64)
    await h.read(A_STATUS)
    k0 = len(h.rec)
    h.loop.fref *= 1.01
    await h.run(600, until=lambda o: o["lock"] == 1 and any(not r["lock"] for r in h.rec[k0:]))
    after = h.rec[k0:]
    status = await h.read(A_STATUS)
    lost = any(not r["lock"] for r in after)
    gap = sum(1 for r in after if not r["oe"])
    if not lost:
        h.fail("LOCK held through the 1 % step")
    if not (status & 2 or any(r["lol"] for r in after)):
        h.fail("LOL not shown by the step")
    if not h.rec[-1]["lock"]:
        h.fail("LOCK not regained after the step")
    if hold and gap:
        h.fail(f"OE fell for {gap} cycles with CTRL.oe_hold set")
    if not hold and lost and not gap:
        h.fail("OE stayed high through the loss with CTRL.oe_hold clear")
    if not hold and any(r["oe"] and not r["lock"] for r in after):
        h.fail("OE high without LOCK with CTRL.oe_hold clear")
    await h.run(16)
    k1 = len(h.rec)
    await h.write(A_D, 4)
    await h.run(1500, until=lambda o: o["lock"] == 1 and o["d"] == 2)
    if h.rec[-1]["d"] != 2 or not h.rec[-1]["lock"]:
        h.fail("no LOCK with D = 4 after the write of D")
    return summary(h, p["case"], 16, 4, oe_hold=hold, oe_gap_cycles=gap,
                   oe_gap_us=gap / h.loop.fref * 1e6,
                   d_relock_us=next((r["t_us"] for r in h.rec[k1:] if r["lock"] and r["d"] == 2), math.nan)
                   - h.rec[k1]["t_us"])


async def case_refstop(h, p):
    """REF stops for 10 us in lock and returns: REF_LOST within 19 FB cycles of REF's last edge,
    OE and every pump leg off while it is high, STATUS's REF_LOST after the return, and LOCK again
    (a relock in the gears, or a search where the band no longer holds the rate)."""
    await cold_start(h, 16)
    if not h.rec[-1]["lock"]:
        return summary(h, p["case"], 16, 1)
    await h.run(64)
    await h.read(A_STATUS)
    v_before = h.rec[-1]["vctrl"]
    f_fb = 16 * h.loop.fref
    trace = await h.ref_stop(p["stop_s"])
    # the chunk whose start shows the flag: FB's rising edges from REF's last edge (one period
    # before the stop's start, where FB rose with it in lock) to that chunk's start
    k_flag = next((k for k, x in enumerate(trace) if x[1]), None)
    t_flag = None if k_flag is None else (trace[k_flag - 1][0] if k_flag else 0.0)
    fb_cycles = None if k_flag is None else 1 + (trace[k_flag - 1][5] if k_flag else 0)
    if t_flag is None:
        h.fail("no REF_LOST while REF was stopped")
    elif fb_cycles > REF_LOST_FB_CYCLES:
        h.fail(f"REF_LOST {fb_cycles} FB cycles after REF's last edge, over {REF_LOST_FB_CYCLES}")
    if any(oe for t, lost, oe, *_ in trace if t_flag is not None and t > t_flag):
        h.fail("OE high after REF_LOST")
    v_after = trace[-1][4]
    k0 = len(h.rec)
    await h.run(1500, until=lambda o: o["lock"] == 1 and o["state"] == ST_RUN
                and any(not r["lock"] for r in h.rec[k0:]))
    after = h.rec[k0:]
    if any(r["ref_lost"] for r in after[8:]):
        h.fail("REF_LOST still high 8 REF cycles after REF returned")
    status = await h.read(A_STATUS)
    if not status & ST_LOST_REF:
        h.fail("STATUS's REF_LOST not set after REF returned")
    k_fall = next((k for k, r in enumerate(after) if not r["lock"]), None)
    t_back = None if k_fall is None else next((r["t_us"] for r in after[k_fall:] if r["lock"]), None)
    relocked = t_back is not None
    if not relocked:
        h.fail("LOCK not regained after REF returned")
    o = h.rec[-1]
    if relocked and not V_RANGE[0] <= o["vctrl"] <= V_RANGE[1]:
        h.fail(f"LOCK at VCTRL {o['vctrl']:.3f} V, outside {V_RANGE[0]}..{V_RANGE[1]} V")
    return summary(h, p["case"], 16, 1, ref_lost_fb_cycles=fb_cycles, stop_us=p["stop_s"] * 1e6,
                   vctrl_drift_v=v_after - v_before, searched=int(searched(after)),
                   relock_after_ref_us=None if t_back is None else t_back - after[0]["t_us"])


CASES = dict(coldstart=case_coldstart, divider=case_divider, beyond=case_beyond,
             boundary=case_boundary, step=case_step, tuneshift=case_tuneshift,
             midwrite=case_midwrite, midreset=case_midreset, refused=case_refused,
             watchdog=case_watchdog, lostlock=case_lostlock, ratechange=case_ratechange,
             ratepairs=case_ratepairs, stale=case_stale, oehold=case_oehold, refstop=case_refstop)


@cocotb.test()
async def closed_loop(dut):
    with open(os.environ["LOGIC_RUN_SPEC"]) as fh:
        spec = json.load(fh)
    fit = load_fit(spec["fit"])
    results = []
    for p in spec["cases"]:
        h = Harness(dut, fit, fref=p.get("fref", 50e6), n_model=p.get("n", 16))
        try:
            r = await CASES[p["kind"]](h, p)
        except Unresolved as e:
            h.fail(f"X or Z on an output: {e}")
            r = summary(h, p["case"], p.get("n"), p.get("d", 1))
        except Exception as e:   # a case that cannot complete is recorded as such
            dut._log.error(traceback.format_exc())
            r = summary(h, p["case"], p.get("n"), p.get("d", 1), crashed=1)
            r["failures"] = h.failures + [f"case crashed: {e!r}"]
        r["case"] = p["case"]
        if p.get("trace"):
            r["trace"] = {k: [float(x[k]) for x in h.rec]
                          for k in ("t_us", "vctrl", "gear", "lock", "band", "cal", "psel", "state")}
        results.append(r)
        dut._log.info(f"{p['case']} n={r['n']} d={r['d']}: locked={r['locked']} "
                      f"lock_us={r['lock_us']} band={r['band']} trim={r['trim']} "
                      f"failures={r['failures']}")
        with open(os.environ["LOGIC_RUN_OUT"], "w") as fh:
            json.dump({"cases": results}, fh, indent=1)
