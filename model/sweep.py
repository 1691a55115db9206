"""The model bench's figures from a fit: bandwidth and margin over N after trim (R6), the gears'
acquisition against 1x alone (F11), the count error of the trim (R6) and the step comparison (R8)."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import pllmodel as pm

ROOT = Path(__file__).resolve().parent.parent
COUNT_SWEEP = (-1, 0, 1)         # error of each of the trim's three ring counts (R6)
TRIM_SWEEP = (-1, 0, 1)          # DAC LSB


def rtl_k_reset():
    """BW_K's reset value as the RTL holds it (rtl/regs.sv)."""
    text = (ROOT / "rtl" / "regs.sv").read_text()
    m = re.search(r"bw_k\s*<=\s*12'd(\d+)", text)
    if not m:
        raise ValueError("rtl/regs.sv: no reset value of bw_k")
    return int(m.group(1))


def trim_code(k_reg, counts, n):
    """bw_trim's code from its three counts (pllmodel.trim_quad); raises where the trim fails."""
    q = pm.trim_quad(*counts, n=n, k=k_reg)
    if not q["ok"]:
        raise ValueError(f"counts {tuple(counts)} at N = {n}: no lock point in the control range")
    return q["code"]


# ---------------------------------------------------------------- R6: bandwidth and margin
@dataclass
class Point:
    n: int
    band: int
    code: int
    gear: int
    bw: float
    pm: float


def worst(points, key, mode):
    """The point with the least (mode "min") or greatest ("max") value of key."""
    if not points:
        raise ValueError("no points")
    vals = [getattr(p, key) for p in points]
    if any(not math.isfinite(v) for v in vals):
        raise ValueError(f"{key}: a value is not finite")
    k = int(np.argmin(vals) if mode == "min" else np.argmax(vals))
    return points[k]


def bw_sweep(fit, rows, k_reg, fref=pm.FREF):
    """rows: [{n, band, trim, counts}] (the RTL's codes and its three counts). Every N at its trim
    code, and at the codes that each count +-1 would give, each +-1 LSB, in 1x (bw, pm) and 3x
    (bw)."""
    pts1, pts3 = [], []
    for r in rows:
        n, band, c = int(r["n"]), int(r["band"]), [int(x) for x in r["counts"]]
        codes = {int(r["trim"]) + t for t in TRIM_SWEEP}
        for d0 in COUNT_SWEEP:
            for d1 in COUNT_SWEEP:
                for d2 in COUNT_SWEEP:
                    q = pm.trim_quad(c[0] + d0, c[1] + d1, c[2] + d2, n, k_reg)
                    if q["ok"]:
                        codes |= {q["code"] + t for t in TRIM_SWEEP}
        for code in sorted(c for c in codes if 1 <= c <= 63):
            p1 = pm.loop_params(fit, band, code, n, 1, fref)
            pts1.append(Point(n, band, code, 1, pm.closed_loop_bw(p1), pm.phase_margin(p1)[0]))
            p3 = pm.loop_params(fit, band, code, n, 3, fref)
            pts3.append(Point(n, band, code, 3, pm.closed_loop_bw(p3), pm.phase_margin(p3)[0]))
    return dict(bw_min=worst(pts1, "bw", "min"), bw_max=worst(pts1, "bw", "max"),
                pm_min=worst(pts1, "pm", "min"), bw3x_max=worst(pts3, "bw", "max"),
                points=pts1 + pts3)


def mirrored_rows(fit, k_reg, ns=range(8, 17), fref=pm.FREF):
    """The RTL's band and trim mirrored in Python: the band nearest the middle tap, the three ring
    counts at window phase 0, the code from the quadratic's local slope (pllmodel.trim_quad)."""
    rows = []
    for n in ns:
        band = pm.best_band(fit, n, fref)
        if band is None:
            raise ValueError(f"N = {n} lies in no band")
        c = pm.ring_counts(fit, band, fref)
        q = pm.trim_quad(*c, n=n, k=k_reg)
        rows.append(dict(n=n, band=band, counts=list(c), s2=q["s2"], trim=trim_code(k_reg, c, n)))
    return rows


# ---------------------------------------------------------------- R6: the count error
def fb_edge_count(f_ring, n, m, t0, fref=pm.FREF, high=6):
    """Both FB edges in a window of m REF cycles; FB rises at t0 + k N / f_ring (any k) and falls
    high ring cycles after each rise."""
    if not (f_ring > 0 and n > 0 and m > 0 and math.isfinite(t0)):
        raise ValueError("count: frequency, N and M must be positive, t0 finite")
    tfb, win = n / f_ring, m / fref
    k = np.arange(math.floor(-t0 / tfb) - 2, math.ceil((win - t0) / tfb) + 2)
    edges = np.concatenate([t0 + k * tfb, t0 + k * tfb + high / f_ring])
    return int(np.count_nonzero((edges >= 0) & (edges < win)))


# ---------------------------------------------------------------- F11: gears against 1x alone
class GearPolicy:
    """rtl/gear.sv mirrored: flags through seqdet's register and two flops (the verdict of cycle k
    acts on gear at cycle k + 4, after the REF falling edge that moves GEAR). A loss of lock starts
    a relock (lol) in 3x, which leaves 3x after RELOCK_3X LOCK verdicts in a row and 2x after
    RELOCK_2X; the first acquisition leaves 3x after QUIET_3X cycles without LARGE and 2x after
    LOCKS_2X. gears=False: 1x throughout, as the comparison's 1x alone."""
    QUIET_3X, LOCKS_2X, LOCKS_ON, SMALLS_LOST = 4, 4, 32, 4
    RELOCK_3X, RELOCK_2X = 16, 8
    LATENCY = 4

    def __init__(self, gears=True, locked=False):
        self.gears = gears
        self.g = 1 if (locked or not gears) else 3
        self.lock = locked
        self.lol = False
        self.quiet = self.locks = self.smalls = 0
        self.large_hist = [False] * 3
        self.pending = [self.g] * self.LATENCY

    def update(self, verdict):
        """One verdict; returns the gear the pump uses in the next cycle."""
        lg, sm, lk = verdict == "LARGE", verdict == "SMALL", verdict == "LOCK"
        top = 3 if self.gears else 1
        twice = lg and any(self.large_hist)
        self.large_hist = self.large_hist[1:] + [lg]
        locks = min(self.locks + 1, self.LOCKS_ON) if lk else 0
        smalls, quiet = 0, 0
        if self.lock:
            if twice or (sm and self.smalls == self.SMALLS_LOST - 1):
                self.lock, self.lol, locks = False, True, 0
                self.g = top
            elif sm:
                smalls = self.smalls + 1
        elif lg:
            self.g, locks = top, 0
        elif self.g == 3:
            if self.lol:
                if lk and self.locks == self.RELOCK_3X - 1:
                    self.g, locks = 2, 0
            elif self.quiet == self.QUIET_3X - 1:
                self.g, locks = 2, 0
            else:
                quiet, locks = self.quiet + 1, 0
        elif self.g == 2:
            if lk and self.locks == (self.RELOCK_2X if self.lol else self.LOCKS_2X) - 1:
                self.g, locks = 1, 0
        elif lk and self.locks == self.LOCKS_ON - 1:
            self.lock, self.lol = True, False
        self.locks, self.smalls, self.quiet = locks, smalls, quiet
        self.pending.append(self.g)
        return self.pending.pop(0)


def acquire(fit, n, band, code, start_pct, gears=True, fref=pm.FREF, max_cycles=2000):
    """Time (s) from loop closure to the LOCK flag, the plates started where the ring runs
    start_pct off N fref (or at the control range's end, if the band stops short of it) and the
    first FB edge on a REF edge."""
    f0 = n * fref * (1 + start_pct / 100)
    v0 = fit.vlock(band, f0)
    if v0 is None:            # beyond the band: from the end of the control range on that side
        v0 = float(fit.vctrl[0] if start_pct < 0 else fit.vctrl[-1])
    loop = pm.Loop(fit, n=n, fref=fref, v_start=v0)
    loop.start_locked(band, code, 3 if gears else 1, e0=0.0)
    loop.v1 = loop.v2 = v0
    pol = GearPolicy(gears)
    g = pol.g
    for k in range(max_cycles):
        cyc = loop.step(band, code, g)
        g = pol.update(cyc.verdict)
        if pol.lock:
            return (k + 1 + 2) / fref          # the flag leaves the two flops' delay later
    return math.inf


def relock(fit, n, band, code, step=0.01, gears=True, fref=pm.FREF, settle=150, max_cycles=400,
           e_lock=100e-12):
    """Time (s) from a reference frequency step of `step` (a fraction) to the REF edge after the
    last cycle whose REF-to-FB error is e_lock or more, the loop locked in 1x with LOCK high for
    `settle` cycles before it; the gear policy's relock, or 1x throughout (gears=False)."""
    loop = pm.Loop(fit, n=n, fref=fref)
    loop.start_locked(band, code, 1, e0=0.0)
    pol = GearPolicy(gears, locked=True)
    g = 1
    for _ in range(settle):
        g = pol.update(loop.step(band, code, g).verdict)
    if not pol.lock:
        raise ValueError(f"N = {n}, band {band}, code {code}: LOCK not held before the step")
    t0 = loop.t
    loop.fref *= 1 + step
    last = None
    for k in range(max_cycles):
        cyc = loop.step(band, code, g)
        g = pol.update(cyc.verdict)
        if not (math.isfinite(cyc.e_s) and abs(cyc.e_s) < e_lock):
            last = loop.t - t0
    if last is not None and last > (max_cycles - 50) / loop.fref:
        return math.inf
    return 0.0 if last is None else last


# ---------------------------------------------------------------- R8: the step comparison
def step_figures(e, k_step, n_before=64, at=40):
    """Undershoot past zero and error `at` cycles after a phase step at cycle k_step, each on
    e(n) minus its mean over the n_before cycles before the step."""
    e = np.asarray(e, float)
    if k_step < n_before or len(e) <= k_step + at or not np.all(np.isfinite(e)):
        raise ValueError("step: need n_before finite cycles before and `at` after the step")
    d = e - e[k_step - n_before:k_step].mean()
    first = d[k_step]
    after = d[k_step:]
    past = after[np.sign(after) == -np.sign(first)]
    peak = past[np.argmax(np.abs(past))] if len(past) else 0.0
    return float(peak), float(d[k_step + at])


def step_match(e_model, e_loop, k_step, n_before=64, at=40):
    """|model - loop| / |loop| in %, for the undershoot and for the error `at` cycles after."""
    pm_, am = step_figures(e_model, k_step, n_before, at)
    pl, al = step_figures(e_loop, k_step, n_before, at)
    if pl == 0 or al == 0:
        raise ValueError("step: the loop's figure is zero")
    return abs(pm_ - pl) / abs(pl) * 100, abs(am - al) / abs(al) * 100
