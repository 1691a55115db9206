"""Ring oscillator characterisation: tuning curves f[band][vctrl] from transient runs of cells/ring.

Imported by bench/ring_bench.py (the `ring` bench) and bench/loop_bench.py (the band choice).

Each band is one plain `ngspice -b` deck (one thread, trap integration, KLU); a deck may also hold any
list of (band, VCTRL) points ordered from the fastest ring to the slowest. Inside a band's deck the
control voltages run from the highest down. A run starts from the stopped ring (EN low in the operating
point, EN rising at 0.2 ns), leaves out the start-up (T_SETTLE after EN, then SKIP rising edges of
CKR) and averages NPER periods. The time step is at most a 50th of a period
(the first run of a deck from a generous guess, each later run from the period just measured).
The band decks of the ring bench and the model's fit, and the drift decks' curves, chain their
points (points_deck, chain): a band's first two points run so, and the transient of the second goes
on through the rest, VCTRL stepped after each point's last edge and the periods read from T_SEG
after the step, which leaves out the start-up that each point's own run would repeat.
A run stops just after the last edge it reads (room for a period longer than the one just measured:
ROOM for each 0.1 V down in a band, BAND_ROOM from one band to the next, FIRST_ROOM times the guess's
period in a deck's first run); when that edge is not there, the same run is made again at the length
of RUN_LEN. The time steps up to the last edge do not depend on where a run stops, so every figure
is that of the longer run, to the last digit.
Every measure has its own name, so a failed one can never leave a stale value: a frequency
that cannot be measured raises MeasureError. Nothing is cached or shared between runs.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

T_SETTLE = 15e-9  # edges before EN + T_SETTLE are left out: the ring's bias nodes settle with ~8 ns;
                  # against 30 ns, band 0 at tt moved by 0.06 % at 0.4 V and 0.02 % over 0.55 to
                  # 1.25 V, band 15 by 0.03 % (within its averaging's scatter), for 23 to 44 % less CPU
SKIP = 1          # and then the first rising edge after that
NPER = 8          # periods averaged
RUN_LEN = 1.3     # a run made again lasts (SKIP + NPER + 2) of the period just measured times this
                  # (the first run of a deck 5 of the guess's periods): the decks' whole length before
                  # the runs stopped at their last edge, kept for a run whose last edge came too late
ROOM = 1.08       # a run lasts SKIP + NPER + 1 periods of the one just measured times this, for each
                  # 0.1 V the control steps down in the same band: the ring bench and the model's fit
                  # measured 1.05 at most for 0.1 V at tt, ss_125C_1v71 and ff_m40C_1v89
BAND_ROOM = 1.15  # the same from one band to the next (1.12 at most in the drift decks)
FIRST_ROOM = 3.2  # a deck's first run: room for a ring 3.2 times slower than f_guess (f_guess over the
                  # committed fits' f at 1.4 V: 1.08 to 1.37 at ff, 1.64 to 1.99 at tt, 2.40 to 2.85 at ss)
IBN_RING = 20e-6  # bias current the bias block sources into IBN_RING
C_LOAD = 22.5e-15   # fbdiv + outdiv inputs on CKR (20 fF) and rcount's inverter with its 10 um (2.5 fF)
T_EN = 0.2e-9     # EN rises here
T_SEG = 5e-9      # chained points (points_deck, chain): periods are read from this long after the
                  # step of VCTRL. Band 5 at ss_125C_1v71 over 1.4 to 0.4 V, the chain against each
                  # point's own run from the stopped ring: within 0.009 % at 5 ns, 0.043 % at 2 ns
                  # (2026-12-27). The ring bench at tt (signoff sim, 2026-12-27, the two versions side
                  # by side): band decks 15.0 to 11.3 CPU minutes, the bench 23.1 to 18.6; slopes
                  # from 50 mV differences move most: slope_dev_pct 62.04 to 62.30, min_band_tune_pct
                  # 7.967 to 7.990, kvco_800 194.5 to 195.0 MHz/V, duty_800 50.71 to 50.64 %,
                  # max_step_pct 11.054 to 11.050, min_overlap_pct 58.33 to 58.34; the rest the same


class MeasureError(RuntimeError):
    """A ngspice run failed or a figure could not be measured."""


def _log(*a):
    print(*a, file=sys.stderr, flush=True)


def f_guess(band):
    """Generous frequency guess for the first run of a band deck (Hz): above any corner's."""
    return 2.4e9 / 1.09 ** band


def room(p, q):
    """Room for the period of point q = (band, VCTRL) over that of the point p run just before it."""
    if q[0] != p[0]:
        return BAND_ROOM
    return ROOM ** max(1.0, (p[1] - q[1]) / 0.1)


def points_deck(header, netlist, points, vdd, power=True, title="ring tuning curve", temp=None,
                vsup=None, chain=False):
    """Text of one deck: the (band, VCTRL) points in the order given, which must run from the
    fastest ring to the slowest (each run's step and length follow the period just measured).
    temp (C) and vsup (V) replace the header's temperature and supply (the same process models);
    with vsup, vdd must equal it. chain: the points of a band after its first two run on in one
    transient (chain_lines)."""
    vh = vdd / 2
    band0, v0 = points[0]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
    ]
    if temp is not None:
        lines.append(f".temp {temp:g}")     # a later .temp replaces the header's
    lines += [
        "VDD VDD 0 {vdd}" if vsup is None else f"VDD VDD 0 {vsup:.6g}",
        f"IBN VDD IBN_RING {IBN_RING:g}",
        f"VC VCTRL 0 {v0:.6g}",
    ]
    for k in range(4):
        lines.append(f"VB{k} BAND{k} 0 {((band0 >> k) & 1) * vdd:.6g}")
    lines += [
        f"VEN EN 0 PWL(0 0 {T_EN:.4g} 0 {T_EN + 50e-12:.4g} {vdd:.6g})",
        "VBF BFAST 0 0 $ the filtered IBN_RING line settles in the operating point",
        "XR VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD 0 ring",
        f"CL CKR 0 {C_LOAD:g}",
        ".options method=trap",
        ".options klu",
        ".control",
        "set num_threads=1",
    ]
    fg = f_guess(band0)
    td = T_EN + T_SETTLE
    tb_meas = f"WHEN v(ckr)={vh:.6g} TD={td:.6g} RISE={SKIP + 1 + NPER}"
    lines += ["save ckr vdd#branch",
              # first run: step for the fastest plausible ring, length for one FIRST_ROOM times
              # slower (tsl: 5 times slower, the run made again when the last edge is missing)
              f"set tmx = {1 / (50 * fg):.6g}",
              f"set tst = {td + (SKIP + NPER + 1) * FIRST_ROOM / fg:.6g}",
              f"set tsl = {td + (SKIP + NPER + 2) * 5.0 / fg:.6g}"]
    i = 0
    while i < len(points):
        band, v = points[i]
        lines += [f"alter vb{k} dc = {((band >> k) & 1) * vdd:.6g}" for k in range(4)]
        lines += [
            f"alter vc dc = {v:.6g}",
            "tran $tmx $tst 0 $tmx",
            f"let tb{i} = 0",                     # stays 0 when the last edge is not there
            f"meas tran tb{i} {tb_meas}",
            f"if tb{i} <= 0",
            f"echo RERUN {i}",
            "tran $tmx $tsl 0 $tmx",
            f"let tb{i} = 0",                     # 0 again fails the point (per < 0)
            f"meas tran tb{i} {tb_meas}",
            "end",
        ]
        lines += result_lines(i, vh, f"{td:.6g}", power)
        if i + 1 < len(points):
            n_run = min((SKIP + NPER + 1) * room(points[i], points[i + 1]), (SKIP + NPER + 2) * RUN_LEN)
            lines += [  # next run (slower): step from this period, length to its last edge
                f"let tmxv = per{i} / 50",
                f"let tstv = {td:.4g} + {n_run:.4g} * per{i}",
                f"let tslv = {td:.4g} + {SKIP + NPER + 2} * {RUN_LEN:g} * per{i}",
                'set tmx = "$&tmxv"',
                'set tst = "$&tstv"',
                'set tsl = "$&tslv"']
        lines.append("destroy all")
        n = 0                                 # points of this band that follow point i
        while chain and i + 1 + n < len(points) and points[i + 1 + n][0] == band:
            n += 1
        if n >= 2:
            lines += chain_lines(points, i + 1, n - 1, vh, td, power)
            i += 1 + n
        else:
            i += 1
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def result_lines(i, vh, td, power):
    """Control lines that read point i once its last edge (tb{i}) is measured: the first rising
    and falling edges after td, the mean period, the mean supply current with power, and its
    RESULT line (run_points)."""
    out = [f"meas tran ta{i} WHEN v(ckr)={vh:.6g} TD={td} RISE={SKIP + 1}",
           f"meas tran tf{i} WHEN v(ckr)={vh:.6g} TD={td} FALL={SKIP + 1}",
           f"let per{i} = (tb{i} - ta{i}) / {NPER}"]
    if power:
        out.append(f"meas tran ia{i} AVG i(vdd) FROM=$&ta{i} TO=$&tb{i}")
    return out + [f"echo RESULT {i} $&per{i} $&ta{i} $&tf{i}" + (f" $&ia{i}" if power else "")]


def chain_lines(points, j, more, vh, td, power):
    """Control lines for points j .. j + more of one band, the run before having measured point
    j - 1 and set tmx, tst and tsl from its period: point j runs from the stopped ring exactly as
    its own run would (the same step, start and length), and the transient then goes on, pausing
    after each point's last edge to step VCTRL to the next point, whose periods are read from
    T_SEG after the step. The step stays point j - 1's period over 50, finer for the slower points
    that follow. A point whose last edge has not come is run on to the length of RUN_LEN."""
    out = [f"alter vc dc = {points[j][1]:.6g}", "let tdv = " + f"{td:.6g}",
           "stop when time > $tst", "tran $tmx 1e-5 0 $tmx"]
    for i in range(j, j + more + 1):
        first = "$&tdv"                       # the point's reading starts here
        out += [
            f"let tb{i} = 0",
            f"meas tran tb{i} WHEN v(ckr)={vh:.6g} TD={first} RISE={SKIP + 1 + NPER}",
            "delete all",
            f"if tb{i} <= 0",
            f"echo RERUN {i}",
            # point j: its own run's length made again; a later point: RUN_LEN of the last period
            "let tnv = $tsl" if i == j else f"let tnv = tdv + {SKIP + NPER + 2} * {RUN_LEN:g} * tprev",
        ]
        out += [
            'set tn = "$&tnv"',
            "stop when time > $tn",
            "resume",
            "delete all",
            f"let tb{i} = 0",
            f"meas tran tb{i} WHEN v(ckr)={vh:.6g} TD={first} RISE={SKIP + 1 + NPER}",
            "end",
        ]
        out += result_lines(i, vh, first, power)
        if i < j + more:
            n_run = (SKIP + NPER + 1) * room(points[i], points[i + 1])
            out += [f"alter vc dc = {points[i + 1][1]:.6g}",
                    "let tnow = time[length(time) - 1]",
                    f"let tdv = tnow + {T_SEG:g}",
                    f"let tprev = per{i}",
                    f"let tnv = tdv + {n_run:.4g} * per{i}",
                    'set tn = "$&tnv"',
                    "stop when time > $tn",
                    "resume"]
    # the next deck's run (a new band) starts from its own guess of step and length
    last = j + more
    out += [f"let tmxv = per{last} / 50", f"let tstv = {td:.4g} + {(SKIP + NPER + 1) * BAND_ROOM:.4g} * per{last}",
            f"let tslv = {td:.4g} + {SKIP + NPER + 2} * {RUN_LEN:g} * per{last}",
            'set tmx = "$&tmxv"', 'set tst = "$&tstv"', 'set tsl = "$&tslv"', "destroy all"]
    return out


def run_points(header, netlist, workdir, name, points, vdd, power=True, temp=None, vsup=None,
               chain=False):
    """Runs the points (fastest first) in one deck; returns lists f (Hz), power (W) and CKR duty
    (fraction) in the points' order. Raises MeasureError for a failed run or an unmeasured point.
    temp, vsup and chain as in points_deck (then vdd is vsup)."""
    deck = os.path.join(workdir, f"{name}.sp")
    logf = os.path.join(workdir, f"{name}.log")
    if vsup is not None:
        vdd = vsup
    with open(deck, "w") as fh:
        fh.write(points_deck(header, netlist, points, vdd, power, title=f"ring points, {name}",
                             temp=temp, vsup=vsup, chain=chain))
    with open(logf, "w") as lf:
        pr = subprocess.Popen(["ngspice", "-b", deck], stdout=lf, stderr=subprocess.STDOUT, cwd=workdir)
        _, status, ru = os.wait4(pr.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    text = open(logf).read()
    rerun = len(re.findall(r"^RERUN \d+", text, re.M))
    _log(f"  {name}: {ru.ru_utime + ru.ru_stime:.1f} s CPU"
         + (f", {rerun} run(s) made again at full length" if rerun else ""))
    if rc != 0:
        raise MeasureError(f"ngspice failed on {name} (rc {rc}), see {logf}")
    res = {}
    for m in re.finditer(r"^RESULT (\d+) (\S+) (\S+) (\S+)(?: (\S+))?\s*$", text, re.M):
        try:
            vals = [float(x) for x in m.groups()[1:] if x is not None]
        except ValueError:
            continue
        res[int(m.group(1))] = vals
    f, p, d = [], [], []
    for i, (band, v) in enumerate(points):
        if i not in res or not res[i][0] > 0:
            raise MeasureError(f"band {band}, VCTRL {v:.3g} V: frequency not measured, see {logf}")
        per, ta, tf = res[i][:3]
        f.append(1.0 / per)
        d.append(((tf - ta) % per) / per)
        p.append(-res[i][3] * vdd if power else None)
    return f, p, d


def _run_band(args):
    """One band's deck, control voltages from the highest down; results in vctrl's order."""
    header, netlist, workdir, band, vctrl, vdd, power = args
    order = sorted(range(len(vctrl)), key=lambda k: -vctrl[k])
    fo, po, do = run_points(header, netlist, workdir, f"ring_band{band}",
                            [(band, vctrl[k]) for k in order], vdd, power, chain=True)
    f, p, d = [None] * len(vctrl), [None] * len(vctrl), [None] * len(vctrl)
    for i, k in enumerate(order):
        f[k], p[k], d[k] = fo[i], po[i], do[i]
    return f, p, d


def measure_all(header, netlist, workdir, bands, vctrl_list, vdd, jobs=None, power=True):
    """f, power and CKR duty [len(bands)][len(vctrl_list)] (Hz, W, fraction); raises MeasureError."""
    if jobs is None:
        jobs = 2                  # at most two ngspice at once: signoff runs benches side by side
    jobs = max(1, min(int(jobs), 2))
    os.makedirs(workdir, exist_ok=True)
    vl = [float(v) for v in vctrl_list]
    tasks = [(header, netlist, workdir, int(b), vl, float(vdd), power) for b in bands]
    with ThreadPoolExecutor(max_workers=jobs) as ex:   # each worker runs one ngspice process
        out = list(ex.map(_run_band, tasks))
    f = np.array([o[0] for o in out], dtype=float)
    p = np.array([o[1] for o in out], dtype=float) if power else None
    d = np.array([o[2] for o in out], dtype=float)
    return f, p, d


def measure_curves(header, netlist, workdir, bands, vctrl_list, vdd, jobs=None):
    """f[i][j] in Hz for bands[i] at vctrl_list[j]."""
    return measure_all(header, netlist, workdir, bands, vctrl_list, vdd, jobs, power=False)[0]


# ---------------------------------------------------------------- figures of the plan
NS = range(8, 17)
FREF = 50e6


def _at(f, vlist, v):
    """f (per band) at control voltage v from the measured grid (exact grid point or interpolation)."""
    vl = np.asarray(vlist, float)
    k = np.argsort(vl)
    return np.array([np.interp(v, vl[k], fb[k]) for fb in f])


def band_ranges(f, vlist, vlo, vhi):
    lo = _at(f, vlist, vlo)
    hi = _at(f, vlist, vhi)
    return np.minimum(lo, hi), np.maximum(lo, hi)


def figures(f, vctrl_list, power=None, duty=None, vdd=None):
    """The ring bench's figures from f[band 0..15][vctrl]; dict name -> value."""
    f = np.asarray(f, float)
    vl = np.asarray(vctrl_list, float)
    nb = f.shape[0]
    lo, hi = band_ranges(f, vl, 0.4, 1.4)
    ilo, ihi = band_ranges(f, vl, 0.55, 1.25)
    out = {}
    # coverage over 0.4..1.4 V and the margin of the worst N in its best band
    unc, margins, best = 0, [], {}
    for n in NS:
        t = n * FREF
        m = np.minimum(t - lo, hi - t) / t * 100   # negative when outside
        b = int(np.argmax(m))
        best[n] = b
        margins.append(m[b])
        if m[b] < 0:
            unc += 1
    out["uncovered_n"] = unc
    out["edge_margin_pct"] = float(min(margins))
    # overlap of adjacent bands as a share of the narrower band's range
    ov = []
    for b in range(nb - 1):
        o = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        ov.append(o / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1]) * 100)
    out["min_overlap_pct"] = float(min(ov))
    # project checks of the plan
    unc_in = 0
    for n in NS:
        t = n * FREF
        if not np.any((ilo <= 0.99 * t) & (1.01 * t <= ihi)):
            unc_in += 1
    out["uncovered_inner_n"] = unc_in
    tune = (ihi - ilo) / (ihi + ilo) * 100
    out["min_band_tune_pct"] = float(tune.min())
    out["min_band_tune_full_pct"] = float(((hi - lo) / (hi + lo) * 100).min())
    grid = vl[(vl >= 0.4 - 1e-9) & (vl <= 1.4 + 1e-9)]
    g = np.sort(np.unique(grid))
    fg = np.array([_at(f, vl, v) for v in g]).T          # [band][sorted grid]
    step = fg[:-1] / fg[1:] - 1
    out["max_step_pct"] = float(step.max() * 100)
    out["min_step_pct"] = float(step.min() * 100)
    # local slope against the 0.5..1.3 V secant, over 0.55..1.25 V
    sec = (_at(f, vl, 1.3) - _at(f, vl, 0.5)) / 0.8
    slope = np.gradient(fg, g, axis=1)
    inner = (g >= 0.55 - 1e-9) & (g <= 1.25 + 1e-9)
    dev = slope[:, inner] / sec[:, None] - 1
    out["max_slope_dev_pct"] = float(np.abs(dev).max() * 100)
    sd = slope_dev(f, vl)
    if sd is not None:
        out["slope_dev_pct"] = float(np.abs(sd[1]).max() * 100)
    if vdd is not None and any(abs(v - vdd) < 1e-6 for v in vl):
        out["fmax_vdd_mhz"] = float(_at(f[:1], vl, vdd)[0] / 1e6)
        out["f_max_mhz"] = out["fmax_vdd_mhz"]
    # 800 MHz (N = 16) in its best band: control voltage, local gain, power, duty
    t = 16 * FREF
    b = best[16]
    if lo[b] <= t <= hi[b]:
        fb = fg[b]
        v800 = float(np.interp(t, fb, g))
        out["band_800"] = b
        out["vctrl_800_v"] = v800
        out["kvco_800_mhz_per_v"] = float(np.interp(v800, g, slope[b]) / 1e6)
        out["kvco_800_pct_per_v"] = float(out["kvco_800_mhz_per_v"] * 1e6 / t * 100)
        if power is not None:
            pg = np.array([_at(np.asarray(power, float)[b:b + 1], vl, v)[0] for v in g])
            out["power_800_mw"] = float(np.interp(v800, g, pg) * 1e3)
        if duty is not None:
            dg = np.array([_at(np.asarray(duty, float)[b:b + 1], vl, v)[0] for v in g])
            out["duty_800_pct"] = float(np.interp(v800, g, dg) * 100)
    out["_best_band"] = best
    return out


# ---------------------------------------------------------------- tuning slope (R6, F2)
SLOPE_DV = 0.05           # central difference over +-50 mV
SLOPE_LO, SLOPE_HI = 0.55, 1.25
SECANT = (0.5, 1.3)       # the pair of control voltages the trim counts


def slope_dev(f, vlist):
    """Local slope (f(v+50 mV) - f(v-50 mV)) / 100 mV at v = 0.55..1.25 V in 50 mV steps, against
    the secant (f(1.3) - f(0.5)) / 0.8 V of the same band. Returns (v, deviation[band][v]) as
    fractions, or None when the grid lacks a point it needs (measured points only, no
    interpolation)."""
    f = np.asarray(f, float)
    vl = [round(float(v), 4) for v in vlist]
    idx = {v: i for i, v in enumerate(vl)}
    vs = np.round(np.arange(SLOPE_LO, SLOPE_HI + 1e-9, SLOPE_DV), 4)
    need = set(np.round(np.concatenate([vs - SLOPE_DV, vs + SLOPE_DV]), 4)) | set(SECANT)
    if any(round(float(v), 4) not in idx for v in need):
        return None
    sec = (f[:, idx[SECANT[1]]] - f[:, idx[SECANT[0]]]) / (SECANT[1] - SECANT[0])
    loc = np.array([(f[:, idx[round(v + SLOPE_DV, 4)]] - f[:, idx[round(v - SLOPE_DV, 4)]])
                    / (2 * SLOPE_DV) for v in vs]).T
    return vs, loc / sec[:, None] - 1


# ---------------------------------------------------------------- drift in a fixed band (second review, S2)
COLD = (-40.0, 1.89)      # temperature (C), supply (V): the conditions' fast end
HOT = (125.0, 1.71)       # and slow end
DRIFT_V = [1.4, 1.25, 1.1, 0.9, 0.7, 0.55]   # extrapolated below 0.55 V
DRIFT_N = (8, 16)
V_AIM = 0.9               # the band search aims every lock here
V_RANGE = (0.4, 1.4)      # the control range


def v_for(f_of_v, vlist, target):
    """Control voltage where a measured curve reaches target, linear between points and
    extrapolated from the end segments beyond them (a drift past the range stays a number)."""
    v = np.asarray(vlist, float)
    fv = np.asarray(f_of_v, float)
    k = np.argsort(v)
    v, fv = v[k], fv[k]
    if target <= fv[0]:
        return float(v[0] + (target - fv[0]) * (v[1] - v[0]) / (fv[1] - fv[0]))
    if target >= fv[-1]:
        return float(v[-1] + (target - fv[-1]) * (v[-1] - v[-2]) / (fv[-1] - fv[-2]))
    return float(np.interp(target, fv, v))


def drift_share(v_lock, v_new):
    """The control move v_new - v_lock as a share (%) of the range left in its direction."""
    left = (V_RANGE[1] - v_lock) if v_new >= v_lock else (v_lock - V_RANGE[0])
    if left <= 0:
        return float("inf")
    return abs(v_new - v_lock) / left * 100


def drift_cases(pick, curve):
    """pick[cond] = f of bands 0..15 at V_AIM (Hz); curve[(cond, band)] = f at DRIFT_V (Hz).
    For N in DRIFT_N and each direction (lock cold, then hot; lock hot, then cold): the band the
    search picks at the lock condition (nearest V_AIM), its lock voltage, and the voltage that
    holds the same rate in the same band at the other condition. Returns a list of dicts."""
    out = []
    for lock, other in (("cold", "hot"), ("hot", "cold")):
        for n in DRIFT_N:
            t = n * FREF
            b = int(np.argmin(np.abs(np.asarray(pick[lock]) - t)))
            v_lock = v_for(curve[(lock, b)], DRIFT_V, t)
            v_new = v_for(curve[(other, b)], DRIFT_V, t)
            out.append(dict(n=n, lock=lock, band=b, v_lock=v_lock, v_new=v_new,
                            share=drift_share(v_lock, v_new)))
    return out


def drift_bands(pick):
    """The bands drift_cases will need curves of."""
    return sorted({int(np.argmin(np.abs(np.asarray(pick[c]) - n * FREF)))
                   for c in ("cold", "hot") for n in DRIFT_N})


def measure_drift(header, netlist, workdir, jobs=2):
    """Runs the drift decks at the header's process: the 16 bands at V_AIM at both conditions,
    then the picked bands' curves at both. Returns (cases, pick, curve); raises MeasureError."""
    os.makedirs(workdir, exist_ok=True)
    cond = {"cold": COLD, "hot": HOT}

    def run_pick(c):
        temp, vs = cond[c]
        return c, run_points(header, netlist, workdir, f"drift_pick_{c}",
                             [(b, V_AIM) for b in range(16)], vs, power=False, temp=temp,
                             vsup=vs)[0]

    jobs = max(1, min(int(jobs), 2))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        pick = dict(ex.map(run_pick, ("cold", "hot")))
    bands = drift_bands(pick)

    def run_curve(cb):
        c, b = cb
        temp, vs = cond[c]
        return cb, run_points(header, netlist, workdir, f"drift_{c}_band{b}",
                              [(b, v) for v in DRIFT_V], vs, power=False, temp=temp,
                              vsup=vs, chain=True)[0]

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        curve = dict(ex.map(run_curve, [(c, b) for c in ("cold", "hot") for b in bands]))
    return drift_cases(pick, curve), pick, curve
