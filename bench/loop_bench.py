#!/usr/bin/env python3
"""Loop bench (signoff command bench `loop`) at N = 16, D = 1 and a 50 MHz reference.

A whole transistor loop settling from a phase error costs hours a corner, so the loop's figures
come from two kinds of run (architecture, "Benches and sign-off"; review F1, F8 to F10): a
settling run and a step deck in which the ring and both dividers are one behavioural oscillator
fitted here at the corner while every other block is transistors, and ten reference cycles of the
whole transistor loop (cells/pll.spice), started in lock, at the pump code that the RTL's trim
sets, with REF leading and lagging 150 ps.
Benches share no results, so the bench fits the band, the trim's code, the tuning curve around
the lock point, the ring's control input and fbdiv's delay for itself, and builds the model's fit from the same runs.

The lock-voltage fit runs on the ring's side of cells/pll.spice (ring_side_subckt: the bias, the
ring, fbdiv, outdiv, obuf, and edgeshape and pfd_tri on FB), VCTRL forced and REF low. Against the
whole deck at tt (band 5, 0.8391 V, the CI run's netlist of 8102a22): 800.992242 against
800.992275 MHz, RST-to-FB and CKR-to-FB delays equal to 0.01 ps, 0.70 against 2.55 CPU minutes.

The step deck (review H3) starts at the lock point of the bench's own model fit at the reset code
(FB's error after REF, VCTRL and the filter's C1 plate from the model run M_PRE cycles from its
charge's zero) and runs STEP_PRE cycles before the 64 of the step's mean; the model steps from its
own settled loop. Both print their drift over those 64 cycles, and over DRIFT_MAX a cycle on
either side the match figures are not given; the loop's rms about the fitted line over the same
cycles prints beside its drift (review J3). The lock window (review H2): seqdet's LOCK window on
each side from the model's ramp deck (edgeshape + seqdet), the settled loop's margin to its edge
on the side where the loop sits (|static phase| plus the peak-to-peak of the last 32 cycles, and k
times the rms of the error's random part, review J1), and the lock points of pfd_pre + the 1x leg
and of pfd_tri + the 2x leg at the lock voltage.

The relock (at RELOCK_CORNER, tt, only): the settling run goes on past its SETTLE_CYCLES with
REF's period stepped from T to T / 1.01 after REF edge SETTLE_CYCLES (RLOCK high there, held since
about cycle 80), for RELOCK_CYCLES cycles more. REF is then an edge list, the pulse's own edges up to
the step, and the settling figures read the run up to SETTLE_END alone, as at the other corners. The
relock time is read as the model defines it (model/sweep.py, relock): from the step's edge to the
REF edge after the last cycle whose REF-to-FB error is 100 ps or more, on the raw file's REF and FB
edges, with RELOCK_HOLD cycles or more under 100 ps and the gear back at 1x closing the run. The
model's is that function on the bench's own fit at the settling run's pump code (TRIM_RESET), with
seqdet's window from the lock-window deck and W from the model's edgeshape deck (7 CPU seconds);
relock_match_pct is |loop - model| / model. The bench logs the gear sequence after the step, the
error's peak and RLOCK's return, a figure when it falls inside the run and a note when not. At tt
`CPU settle` is the settling run with its relock: the relock's 80 cycles added 8.75 CPU minutes in
the loop bench alone at tt (signoff sim, 2026-12-26, read at the end of the settling cycles; the
settling run's own 17.04 there, 17.87 in the CI run of 813a389), and 7.52 with the deck alone on the
netlists of that CI run (16.0). That run gave a relock of 0.752 us
against the model's 0.673 (11.8 %), the error's peak 1.38 ns, the gear 3x from cycle 9 to 52 and 2x
to 60, RLOCK not back in the 80 cycles (cycle 92 in a run of 100, the deck alone).

The random part (review J1): the jitter estimate's decks (bench/jitter.py, bench/edgenoise.py) in
their detector mode, which gives the error at the detector within 0.07 % of the full set at a third
of its CPU (bench/jitter.py, DET_KICKS), at
N = 16 on the band, lock voltage and RTL trim code of this run, each source through the same
sampled L as the estimate's, as the REF-to-FB error at the detector (model/noise.py,
detector_error); k for one false loss of lock a day (model/noise.py, lol_k). They run after the
loop's decks, so the bench never has more than two ngspice at once.
"""
import dataclasses
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeas as lm  # noqa: E402
import ringchar  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 50e6
T = 1 / FREF
NFB = 16
TRIM_RESET = 35           # the pump code out of reset: the settling run's and the step deck's
                          # (static phase is taken before any trim); the ten-cycle runs, started
                          # in lock, hold the code that the RTL's trim sets (rtl_trim)
FB_DUTY = 6 / 16          # fbdiv holds FB high 6 ring cycles of N (cells/fbdiv.spice)
TAPS = {"lo": (0.5 / 1.8, (0, 0)), "mid": (0.9 / 1.8, (1, 0)), "hi": (1.3 / 1.8, (0, 1))}
RAMP = 50e-12

# fit of the lock voltage in the loop's own context (the whole deck with REF low, VCTRL forced)
FIT_SPANS = [0.06, 0.004, 0.0015, 0.0015]  # V, half-span of each round closing in on 800 MHz; the
                          # first round's wide pair also gives the tuning curve its bend
FIT_RST = 34e-9           # RST release in the fit deck
FIT_T = 80e-9             # fit run length
FIT_FROM = 50e-9          # frequency from the CKR edges after this (the ring from its set state
                          # runs within 0.01 MHz of its final frequency from 50 ns at tt)
CURVE_DV = [-0.10, -0.06, -0.03, -0.015, 0.0, 0.015, 0.03, 0.06, 0.10]  # behavioural curve's points
PUMP_CAP_F = 100e6        # Hz: the pump's VCTRL port read here (pump_vctrl_cap), above its buffers'
                          # loops (the idle buffer crosses at 6 to 9 MHz), where each pulse's charge
                          # and the C2 bump's 30 to 55 ns decay act: 876 fF at ff, flat within 4 % from
                          # 40 MHz to 1 GHz; below 2 MHz the buffers follow VCTRL and leave 500 fF

# settling run and step deck (behavioural ring and dividers)
B_REF0 = 8e-9             # first REF rising edge
B_CLOSE = 5e-9            # RST falls (the RTL's reset with it)
SETTLE_START_S = 1.05e-9  # REF-to-FB error aimed at (FB late): F8's 1 ns and a margin for the
                          # behavioural FB path, whose first edge lands within 7 ps of the aim
SETTLE_CYCLES = 150       # fixed length: F8 measured 2.46 us to settle at ss from 1 ns
SETTLE_END = B_REF0 + SETTLE_CYCLES * T + T / 2 + 1e-9   # the settling run's end: its figures read
                          # REF edges 0 to SETTLE_CYCLES, the last half a period before it
# one relock on transistors: the settling run goes on at RELOCK_CORNER past its own end with REF's
# frequency stepped, the RTL's gear in the loop as before
RELOCK_CORNER = "tt"      # the relock row is the model's, held at every corner by the model bench;
                          # the transistor relock checks that model at one corner, the typical one:
                          # at all three its cycles would add 8 to 9 CPU minutes to each settling run
                          # of a bench that took 68.5 to 83.4 CPU minutes a corner in the CI run of
                          # 813a389, against CI's 120 minutes for the whole sign-off
RELOCK_STEP = 0.01        # REF's period goes from T to T / (1 + RELOCK_STEP) after REF edge
                          # SETTLE_CYCLES, the last that the settling figures read (RLOCK high there)
RELOCK_CYCLES = 80        # REF cycles after the step. The deck alone at tt on the netlists of the CI
                          # run of 813a389, 100 cycles after the step: the error under 100 ps from
                          # cycle 38 (the model 34), 2x from cycle 53 and 1x from 61 (the model 51
                          # and 59), RLOCK back at cycle 92; its CPU read every 20 cycles: 2.47, 4.39,
                          # 6.08, 7.52 and 9.29 minutes. 80 hold the relock twice over and 20 cycles
                          # of 1x past the 2x to 1x change, for 8.75 CPU minutes in the loop bench
                          # alone at tt (signoff sim, 2026-12-26; its settling run's own 17.04, the
                          # CI run of 813a389's 17.87); the flag's 92 would pass the 10 allowed
RELOCK_E = 100e-12        # s: the relock's bound on |e(n)| (the specification's relock row)
RELOCK_HOLD = 16          # cycles under RELOCK_E, at least, that close the run (the relock is seen
                          # to stay), the last of them in 1x
STEP_BEFORE = 64          # cycles before the 200 ps step (R8's mean)
STEP_AFTER = 41           # cycles from the step on: the 40-cycle figure is the last
STEP_PRE = 32             # cycles of the step deck before those 64: it starts at the lock point
                          # of the bench's own model fit (review H3), and what is left of the walk
                          # to the loop's own lock point is spent here
DRIFT_MAX = 0.2e-12       # s a cycle: the walk over the 64 cycles before the step that fails the
                          # match figures (review H3)
FB_PATH_S = 7.4e-12       # the behavioural FB's first edge lands this much after its aim: dac_bridge's
                          # 50 ps edge through RFB into CFB (the step decks' first errors, 7.4 ps at
                          # tt and ss in the CI run of 8102a22, aimed at 0); the step deck aims less
M_PRE = 400               # the model's cycles before its 64: from its zero-charge point to its
                          # own lock point, by the same walk
STEP_S = 200e-12          # REF delayed: e(n) falls by 200 ps at the step
K40 = 40

# ten-cycle runs (whole transistor loop)
T_REF0 = 5e-9             # first REF rising edge before the alignment delay
N_ALIGN = 3               # the first FB edge meets REF edge N_ALIGN: 65 ns
T_ALIGN = T_REF0 + N_ALIGN * T
T_OE = 30e-9              # outdiv loads D while stopped (R5), then runs before the loop closes
TEN = 10
LEADLAG_S = 150e-12
LOCK_CYCLES = 32
MAX_STEP = "25p"          # the full deck's proven step limit (tool notes: a looser one moved edges)
B_MAX_STEP = "200p"       # the behavioural decks': their ring is a d_osc, whose edges are breakpoints.
                          # At tt, 100p against 25p: every edge within 0.65 ps, lock time and static
                          # phase (0.01 ps) unchanged, undershoot 0.26 ps less, for 36 to 42 % less CPU.
                          # At ss_125C_1v71, 200p against 100p (the decks of one loop bench run, alone
                          # and side by side with it, 2026-12-27): settling run 23.8 against 32.8 CPU
                          # minutes, every error within 0.54 ps (0.26 over the last 32 cycles), lock
                          # time the same, static phase 39.40 against 39.17 ps; step deck 18.4 against
                          # 26.6, every error within 0.39 ps, undershoot 42.78 against 43.20 ps, walk
                          # 0.012 against 0.021 ps a cycle. xtrtol=7 there (the analog error control
                          # that XSPICE holds at trtol 1) took 16 and 12 CPU minutes but moved the
                          # undershoot to 37.28 ps and the settled error by 2.1 ps: not taken

# the lock window's random margin (review J1): where each source of the jitter estimate
# (bench/jitter.py, estimate) enters the REF-to-FB error at the detector (model/noise.py,
# detector_error). outdiv and obuf act after the loop and never reach the detector.
SIGMA_RING = ("ring_white", "ring_flicker", "ring_lines", "bias_ibn_ring", "filter_r")
SIGMA_SEEN = ("reference", "edgeshape_ref", "edgeshape_fb", "fbdiv")
SIGMA_INSIDE = ("pfd_pre", "pump")
SIGMA_AFTER = ("outdiv_obuf",)
LOL_PER_DAY = 1.0         # false losses of lock a day of continuous lock that k allows


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + ")"


def control_bits(band, trim):
    dc = {}
    for k, v in enumerate(bits(band, 4)):
        dc[f"BAND{k}"] = v
    for k, v in enumerate(bits(NFB, 5)):
        dc[f"N{k}"] = v
    for k, v in enumerate(bits(trim, 6)):
        dc[f"TRIM{k}"] = v
    dc["D0"] = dc["D1"] = 0
    return dc


def run_ngspice(deck, folder, name):
    """ngspice on one deck: (raw contents, CPU minutes of that ngspice). Raises on a failed run."""
    with open(os.path.join(folder, f"{name}.log"), "w") as lf:
        p = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=lf, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    cpu = (ru.ru_utime + ru.ru_stime) / 60
    raw = os.path.join(folder, f"{name}.raw")
    if p.returncode != 0 or not os.path.exists(raw):
        raise RuntimeError(f"ngspice failed on {name} (exit {p.returncode}); see {folder}/{name}.log")
    return lm.read_raw(raw), cpu


def write_deck(path, title, lines, tran, raw):
    """A deck's lines, then trap integration, KLU, the transient, one thread and the raw file."""
    text = [f"* {title}, written by bench/loop_bench.py"] + lines + [
        ".options method=trap klu", f".tran {tran}", ".control", "set num_threads=1", "run",
        f"write {raw}", "rusage time", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n")


# ------------------------------------------------------------------ fits at the corner
def choose_band(header, netlist, workdir, vdd):
    """Band whose frequency at the middle tap (ring bench conditions) lies nearest 800 MHz, and a
    first estimate of its 800 MHz control voltage from the plan's slope (~31 %/V)."""
    os.makedirs(workdir, exist_ok=True)
    vmid = TAPS["mid"][0] * vdd
    bands = list(range(16))
    f = np.asarray(ringchar.run_points(header, netlist, workdir, "bandpick",
                                       [(b, vmid) for b in bands], vdd, power=False)[0])
    target = NFB * FREF
    b = int(np.argmin(np.abs(np.log(f / target))))
    return b, float(vmid + np.log(target / f[b]) / 0.31)


def rtl_trim(header, netlist, workdir, vdd, band):
    """The pump code that the RTL's trim sets in this band at N = 16, mirrored as in the model
    bench (model/sweep.py): the ring's cycles counted over M_COUNT REF cycles at the LO, MID and HI
    taps (the ring under the ring bench's conditions, the taps at their nominal share of VDD), the
    code from the quadratic's local slope at its lock point (pllmodel.trim_quad) with BW_K at its
    reset. Returns (code, S2)."""
    sys.path.insert(0, ROOT)
    from model import pllmodel as pm, sweep
    vs = [TAPS[t][0] * vdd for t in ("lo", "mid", "hi")]
    f = ringchar.run_points(header, netlist, workdir, "trimtaps", [(band, v) for v in vs], vdd, power=False)[0]
    c = [int(np.floor(pm.M_COUNT * fx / FREF)) for fx in f]
    q = pm.trim_quad(*c, n=NFB, k=sweep.rtl_k_reset())
    return sweep.trim_code(sweep.rtl_k_reset(), c, NFB), q["s2"]


def fit_freq(args):
    """(ring frequency, RST-to-first-FB delay, CKR-to-FB delay, CPU minutes) at one VCTRL."""
    header, netlist, folder, vdd, band, trim, v = args
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "fit.sp")
    full_deck(deck, header, netlist, vdd, band, trim, v, FIT_RST, None, FIT_T, "fit.raw")
    d, cpu = run_ngspice(deck, folder, "fit")
    ckr = lm.crossings(d["time"], d["v(xpll.ckr)"], vdd / 2)
    fb = lm.crossings(d["time"], d["v(xpll.fb)"], vdd / 2)
    fb = fb[fb > FIT_RST]
    late = fb[fb > FIT_FROM]
    if len(fb) == 0 or len(late) == 0:
        raise RuntimeError(f"no FB edge after RST in {folder}")
    prior = ckr[np.searchsorted(ckr, late) - 1]
    return lm.frequency(ckr[ckr > FIT_FROM]), fb[0] - FIT_RST, float(np.mean(late - prior)), cpu


def fit_lock(header, netlist, workdir, vdd, band, trim, v0):
    """Lock voltage of 800 MHz in the loop's context: rounds of two points either side of the
    estimate, the span shrinking (FIT_SPANS), until the estimate lies inside a round's pair.
    Returns (lock voltage, [(V, f)], RST-to-FB delay, CKR-to-FB delay, CPU minutes)."""
    target = NFB * FREF
    vl, pts, runs, cpu = v0, [], [], 0.0

    def pair(tag, vs):
        nonlocal cpu
        args = [(header, netlist, os.path.join(workdir, f"fit{tag}_{k}"), vdd, band, trim, v)
                for k, v in enumerate(vs)]
        with ThreadPoolExecutor(2) as pool:
            res = list(pool.map(fit_freq, args))
        cpu += sum(r[3] for r in res)
        pts.extend((v, r[0]) for v, r in zip(vs, res))
        runs.extend(res)
        return res

    for rnd, span in enumerate(FIT_SPANS):
        vs = [vl - span, vl + span]
        (fa, _, _, _), (fb, _, _, _) = pair(rnd, vs)
        vl = vs[0] + (target - fa) * (vs[1] - vs[0]) / (fb - fa)
        log(f"fit round {rnd}: {vs[0]:.4f} V {fa/1e6:.3f} MHz, {vs[1]:.4f} V {fb/1e6:.3f} MHz -> {vl:.4f} V")
        if rnd > 0 and vs[0] <= vl <= vs[1]:
            return vl, pts, float(np.mean([r[1] for r in runs])), float(np.mean([r[2] for r in runs])), cpu
    raise RuntimeError(f"lock-voltage fit did not close in on 800 MHz (last estimate {vl:.4f} V)")


def tuning_curve(pts, vlock):
    """Quadratic through the fit's points in (V - vlock), its constant set to 800 MHz at the lock
    voltage the rounds closed in on: coefficients (f0, slope, bend), Hz, Hz/V, Hz/V^2."""
    v = np.array([p[0] for p in pts]) - vlock
    f = np.array([p[1] for p in pts])
    c2, c1, _ = np.polyfit(v, f, 2)
    return NFB * FREF, float(c1), float(c2)


def curve_table(curve, vlock):
    f0, c1, c2 = curve
    dv = np.array(CURVE_DV)
    return vlock + dv, f0 + c1 * dv + c2 * dv ** 2


def small_deck(folder, name, title, lines):
    """Writes folder/name.sp (a title line, then lines) and runs it in one ngspice; returns (exit
    code, its log's text)."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(f"* {title}, written by bench/loop_bench.py\n" + "\n".join(lines) + "\n")
    with open(os.path.join(folder, f"{name}.log"), "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=lf, stderr=subprocess.STDOUT).returncode
    return rc, open(os.path.join(folder, f"{name}.log")).read()


def vctrl_cap(header, netlist, folder, vdd, band, vlock):
    """The ring's VCTRL input capacitance (F): the imaginary part of the control input's current
    at 1 MHz about the ring's operating point at the lock voltage, 20 uA into IBN_RING."""
    os.makedirs(folder, exist_ok=True)
    lines = [f".include {header}", f".include {netlist}", "VDD VDD 0 {vdd}",
             f"IBN VDD IBN_RING {ringchar.IBN_RING:g}", f"VC VCTRL 0 DC {vlock:.6f} AC 1",
             f"VEN EN 0 {vdd:.6g}"]
    lines += [f"VB{k} BAND{k} 0 {b * vdd:.6g}" for k, b in enumerate(bits(band, 4))]
    lines += ["VBF BFAST 0 0", "XR VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD 0 ring",
              f"CL CKR 0 {ringchar.C_LOAD:g}",
              ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
              "let cin = -imag(i(vc)) / (2 * pi * 1e6)", "print cin", ".endc", ".end"]
    rc, text = small_deck(folder, "cin", "ring control input", lines)
    m = re.search(r"^cin\s*=\s*(\S+)", text, re.M)
    if rc != 0 or not m:
        raise RuntimeError(f"ring input capacitance not measured; see {folder}/cin.log")
    c = float(m.group(1))
    if not 1e-15 < c < 10e-12:
        raise RuntimeError(f"ring input capacitance {c:g} F is not plausible")
    return c


def pump_vctrl_cap(header, netlist, folder, vdd, vlock, code):
    """The pump's VCTRL port capacitance (F) between pulses in the 1x gear: the imaginary part of
    the port's AC current at PUMP_CAP_F about its operating point at the lock voltage (the bias as in
    the pump deck, the DAC at `code`, no pulse). The filter deck measures the filter alone, and VCTRL
    also carries the pump's port (its wiring, switch junctions and the inputs of the replica and idle
    buffers) and the ring's input, which the step deck and the loop charge with the filter's C2.
    Returns (capacitance at PUMP_CAP_F, {frequency Hz: capacitance F} of the sweep, for the log)."""
    os.makedirs(folder, exist_ok=True)
    dc = {"EN": 1, "UP1": 0, "DN1": 0, "UP": 0, "DN": 0, "GEAR0": 1, "GEAR1": 0, "GEAR2": 0}
    dc.update({f"TRIM{k}": b for k, b in enumerate(bits(code, 6))})
    lines = [f".include {header}", f".include {netlist}", "VDD VDD 0 {vdd}",
             "VIR IBN_RING 0 0.6 $ the ring's side of the bias held, as in the pump deck",
             "Xbias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD 0 bias",
             f"VC VCTRL 0 DC {vlock:.6f} AC 1"]
    lines += [f"V{k} {k} 0 {v * vdd:.6g}" for k, v in dc.items()]
    lines += ["Xcp UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD 0 pump",
              ".control", "set num_threads=1", "ac dec 5 100k 1g", "let fr = real(frequency)",
              "let cp = -imag(i(vc)) / (2 * pi * fr)", "let gp = -real(i(vc))",
              "echo CPF $&fr", "echo CPC $&cp", "echo CPG $&gp", "rusage time", ".endc", ".end"]
    rc, text = small_deck(folder, "cpump", "pump's VCTRL port", lines)
    rows = {}
    for tag in ("CPF", "CPC", "CPG"):
        m = re.search(rf"^{tag} (.*)$", text, re.M)
        rows[tag] = np.array([float(x) for x in m.group(1).split()]) if m else np.array([])
    f, c = rows["CPF"], rows["CPC"]
    if rc != 0 or len(f) < 2 or len(c) != len(f) or not f[0] <= PUMP_CAP_F <= f[-1]:
        raise RuntimeError(f"the pump's VCTRL port not measured; see {folder}/cpump.log")
    cp = float(np.interp(np.log(PUMP_CAP_F), np.log(f), c))
    if not 1e-15 < cp < 10e-12:
        raise RuntimeError(f"the pump's VCTRL port capacitance {cp:g} F is not plausible")
    return cp, dict(zip(f.tolist(), c.tolist()))


# ------------------------------------------------------------------ decks
def core_lines(header, netlist, vdd, band, vstart, t_close, ref_src, gear_src, fit, xstart=None):
    """Every block transistors but the ring and the two dividers, which are one behavioural
    oscillator at f(VCTRL)/N from the fitted curve (d_osc; FB high FB_DUTY of its period), delayed
    by fbdiv's CKR-to-FB delay; the ring's VCTRL input capacitance; outdiv and obuf off the path.
    VCTRL starts at vstart and the filter's C1 plate (X) at xstart (vstart when None)."""
    xstart = vstart if xstart is None else xstart
    dc = control_bits(band, fit["trim"])
    dc["PSEL0"], dc["PSEL1"] = TAPS["mid"][1]
    dc["EN"], dc["CAL"], dc["BFAST"] = 1, 0, 0
    vt, ft = curve_table(fit["curve"], fit["vlock"])
    f0 = fit["curve"][0] / NFB
    # FB's first edge SETTLE_START (or 0) after REF's: d_osc rises when its phase reaches 1 - duty
    t_fb = B_REF0 + fit["start_s"] - fit["ckr_fb_s"]
    phase = (1 - FB_DUTY) - t_fb * f0
    if not 0 <= phase < 1:
        raise RuntimeError("first FB edge outside the oscillator's first period")
    lines = [f".include {header}", f".include {netlist}", "VDD VDD 0 {vdd}", f"VREF REF 0 {ref_src}"]
    lines += [f"V{k} {k} 0 {v * vdd:.6g}" for k, v in dc.items() if not k.startswith(("BAND", "N", "D"))]
    lines += [
        f"VRST RST 0 {pwl([(0, 1), (t_close, 1), (t_close + RAMP, 0)], vdd)}",
        "Xbias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD 0 bias",
        "XMRD IBN_RING IBN_RING 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58"
        " $ the ring's reference diode: the bias's load",
        "Xes REF FB REFP FBP VDD 0 edgeshape",
        "Xpre REFP FBP EN UP1 DN1 VDD 0 pfd_pre",
        "CWUP1 UP1 0 10f", "CWDN1 DN1 0 10f", "CWREFP REFP 0 2f", "CWFBP FBP 0 2f",  # cells/pll.spice's top-level routes
        "Xtri REF FB RST GEAR0 UP DN VDD 0 pfd_tri",
        "Xsd REFP FBP RST LARGE SMALL LOCK VDD 0 seqdet",
        "Xcp UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD 0 pump",
        "Xlpf VCTRL CAL PSEL0 PSEL1 GEAR0 GEAR1 GEAR2 VP_LO VP_MID VP_HI VDD 0 lpf",
        f"CVC VCTRL 0 {fit['cin']:.4g} $ the ring's control input, measured at this corner",
        "AOSC VCTRL fbd fb_osc",
        ".model fb_osc d_osc(cntl_array=[" + " ".join(f"{v:.6f}" for v in vt) + "]",
        "+ freq_array=[" + " ".join(f"{f / NFB:.6f}" for f in ft) + "]",
        f"+ duty_cycle={FB_DUTY:.6f} init_phase={phase * 360:.6f} rise_delay=1p fall_delay=1p)",
        "AFBL fbd fbl fb_delay",
        f".model fb_delay d_buffer(rise_delay={fit['ckr_fb_s']:.4g} fall_delay={fit['ckr_fb_s']:.4g})",
        "AFBB [fbl] [fbo] fb_dac",
        f".model fb_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=50p t_fall=50p)",
        "RFB fbo FB 300 $ fbdiv's output stage",
        "CFB FB 0 20f $ the two detector inputs and the FB route",
        f".ic v(VCTRL)={vstart:.6f} v(xlpf.x)={xstart:.6f}",
    ]
    return lines + gear_src


def gear_rtl_lines(vdd, t_close, vvp):
    """The gear from rtl/gear.sv through d_cosim on Icarus (bench/gear_cosim.sv), 1 ps bridges."""
    return [
        f"VRSTN RSTN 0 {pwl([(0, 0), (t_close, 0), (t_close + RAMP, 1)], vdd)}",
        f"VRUN RUN 0 {vdd:.6g}",
        "AGI [REF RSTN LARGE SMALL LOCK RUN] [dref drstn dlarge dsmall dlock drun] gear_in",
        f".model gear_in adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1p fall_delay=1p)",
        "AGR [dref drstn dlarge dsmall dlock drun] [dg2 dg1 dg0 dlk dlol] gear_rtl",
        f'.model gear_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "AGO [dg2 dg1 dg0 dlk dlol] [GEAR2 GEAR1 GEAR0 RLOCK RLOL] gear_out",
        f".model gear_out dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=50p t_fall=50p)",
    ]


def gear_1x_lines(vdd):
    return [f"VG0 GEAR0 0 {vdd:.6g}", "VG1 GEAR1 0 0", "VG2 GEAR2 0 0"]


def ref_pulse(vdd, t0):
    return f"PULSE(0 {vdd:.6g} {t0:.6g} {RAMP:g} {RAMP:g} {T / 2 - RAMP:.6g} {T:.6g})"


def ref_edges_pwl(vdd, t0, cycles, shift_from, shift):
    """REF as a list of edges; edges from cycle shift_from on are delayed by shift."""
    pts = [(0.0, 0.0)]
    for k in range(cycles):
        t = t0 + k * T + (shift if k >= shift_from else 0.0)
        pts += [(t, 0), (t + RAMP, 1), (t + T / 2, 1), (t + T / 2 + RAMP, 0)]
    return pwl(pts, vdd)


def ref_step_pwl(vdd, t0, n_old, n_new, step):
    """REF as a list of edges, rising at t0 + k T for k = 0 .. n_old, then n_new edges more at the
    period T / (1 + step): a frequency step after edge n_old, which keeps its T / 2 high. Times to
    12 digits (pwl's 6 would move edges by up to 2 ps at 3 us)."""
    tp = T / (1 + step)
    pts = [(0.0, 0.0)]
    for k in range(n_old + n_new + 1):
        t = t0 + k * T if k <= n_old else t0 + n_old * T + (k - n_old) * tp
        high = T / 2 if k <= n_old else tp / 2
        pts += [(t, 0), (t + RAMP, 1), (t + high, 1), (t + high + RAMP, 0)]
    return "PWL(" + " ".join(f"{t:.12g} {v * vdd:.6g}" for t, v in pts) + ")"


def relock_end():
    """End of the settling run with its relock: half a period and 1 ns after the last REF edge."""
    tp = T / (1 + RELOCK_STEP)
    return B_REF0 + SETTLE_CYCLES * T + RELOCK_CYCLES * tp + tp / 2 + 1e-9


def settle_deck(path, header, netlist, vdd, band, fit, vvp, relock=False):
    """The settling run: SETTLE_CYCLES REF cycles from SETTLE_START_S of error, the RTL's gear in the
    loop. relock: the run goes on past SETTLE_END with REF's frequency stepped by RELOCK_STEP after
    REF edge SETTLE_CYCLES, for RELOCK_CYCLES cycles; REF is then an edge list (the same edges up to
    the step as the pulse source's)."""
    fit = dict(fit, start_s=SETTLE_START_S)
    ref = (ref_step_pwl(vdd, B_REF0, SETTLE_CYCLES, RELOCK_CYCLES, RELOCK_STEP) if relock else
           ref_pulse(vdd, B_REF0))
    lines = core_lines(header, netlist, vdd, band, fit["vlock"], B_CLOSE, ref,
                       gear_rtl_lines(vdd, B_CLOSE, vvp), fit)
    lines.append(".save v(REF) v(FB) v(VCTRL) v(xlpf.x) v(LARGE) v(SMALL) v(LOCK) v(GEAR0) v(GEAR1)"
                 " v(GEAR2) v(RLOCK) v(RLOL)")
    if relock:
        write_deck(path, "settling run and its relock", lines, f"10p {relock_end():.12g} 0 {B_MAX_STEP}",
                   "settle.raw")
    else:
        write_deck(path, "settling run", lines, f"10p {SETTLE_END:.6g} 0 {B_MAX_STEP}", "settle.raw")


def step_deck(path, header, netlist, vdd, band, fit, start):
    """The step deck started at a lock point start = (FB's error after REF, VCTRL, X): STEP_PRE
    cycles, the STEP_BEFORE cycles of the step's mean, then REF delayed by STEP_S."""
    e0, v0, x0 = start
    fit = dict(fit, start_s=e0 - FB_PATH_S)
    n = STEP_PRE + STEP_BEFORE + STEP_AFTER
    ref = ref_edges_pwl(vdd, B_REF0, n + 1, STEP_PRE + STEP_BEFORE, STEP_S)
    lines = core_lines(header, netlist, vdd, band, v0, B_CLOSE, ref, gear_1x_lines(vdd), fit, x0)
    lines.append(".save v(REF) v(FB) v(VCTRL) v(xlpf.x)")
    t_stop = B_REF0 + n * T + STEP_S + 2e-9
    write_deck(path, "step deck", lines, f"10p {t_stop:.6g} 0 {B_MAX_STEP}", "step.raw")


RING_SIDE = ("Xbias", "Xes", "Xtri", "Xring", "Xfb", "Xrc", "Xod", "Xob")


def ring_side_subckt():
    """cells/pll.spice with only the blocks on the ring's side of VCTRL: the bias, the ring, fbdiv,
    outdiv and obuf, and edgeshape and pfd_tri as FB's loads, with every wire load on their nets;
    pfd_pre, seqdet, the pump and the filter go, the pump's input diode stays on IBN_PUMP. The same
    ports and instance names as pll, so the fit's nets are the loop's (xpll.ckr, xpll.fb). The fit
    holds REF low and forces VCTRL: the dropped blocks carry no signal there, and the pump's
    extraction and the 50 MHz side cost most of a whole-deck step (tool notes, simulation cost)."""
    text = open(os.path.join(ROOT, "cells", "pll.spice")).read().replace("\n+", " ")
    keep, nets, caps = [], set(), []
    for ln in text.splitlines():
        w = ln.split("$")[0].split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower().startswith(".subckt") or w[0].lower().startswith(".ends"):
            keep.append(ln)
        elif w[0] in RING_SIDE:
            keep.append(ln)
            nets.update(w[1:-1])
        elif w[0][0] in "Cc":
            caps.append(ln)
    found = {ln.split()[0] for ln in keep if ln.split()[0] in RING_SIDE}
    if found != set(RING_SIDE):
        raise RuntimeError(f"cells/pll.spice lacks {sorted(set(RING_SIDE) - found)}")
    keep[-1:-1] = [c for c in caps if c.split()[1] in nets] + [
        "XMPD IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58"
        " ps=32.58 $ the pump's input diode (cells/pump.spice: 8 units of w=2 l=4)"]
    return keep


def full_deck(path, header, netlist, vdd, band, trim, vstart, t_close, t_ref0, t_stop, raw, xstart=None):
    """The whole transistor loop (cells/pll.spice) with the gear held at 1x. REF's first edge is
    edge N_ALIGN of a reference starting at t_ref0: an earlier one would hold the 1x leg's UP on
    until the first FB edge. With t_ref0 None the loop is open: REF stays low and VCTRL is forced
    to vstart (the fit of the ring with its loads, on the ring's side of cells/pll.spice). The
    filter's C1 plate starts at xstart (vstart when None)."""
    xstart = vstart if xstart is None else xstart
    dc = control_bits(band, trim)
    dc["PSEL0"], dc["PSEL1"] = TAPS["mid"][1]
    # BFAST low, as after the start-up: the operating point settles the ring's filtered line
    dc["EN"], dc["CAL"], dc["BFAST"] = 1, 0, 0
    top = (ring_side_subckt() if t_ref0 is None else
           [f".include {os.path.join(ROOT, 'cells', 'pll.spice')}"])
    lines = [f".include {header}", f".include {netlist}"] + top + ["VDD VDD 0 {vdd}",
             "VREF REF 0 " + ("0" if t_ref0 is None else ref_pulse(vdd, t_ref0 + N_ALIGN * T))]
    lines += [f"V{k} {k} 0 {v * vdd:.6g}" for k, v in dc.items()]
    lines += [f"VRST RST 0 {pwl([(0, 1), (t_close, 1), (t_close + RAMP, 0)], vdd)}",
              f"VOE OE 0 {pwl([(0, 0), (T_OE, 0), (T_OE + RAMP, 1)], vdd)}"]
    lines += gear_1x_lines(vdd)
    # both filter plates at the fitted lock voltage; the ring from one set state (stage 1 low,
    # 2 high, 3 low), so its phase does not follow the first steps' sizes
    lines += [f"VCTF xpll.vctrl 0 {vstart:.6f}" if t_ref0 is None else
              f".ic v(xpll.vctrl)={vstart:.6f} v(xpll.xlpf.x)={xstart:.6f}",
              f".ic v(xpll.xring.n1)=0 v(xpll.xring.n2)={vdd:.6g} v(xpll.xring.n3)=0",
              "Xpll REF EN BFAST RST CAL PSEL0 PSEL1 BAND0 BAND1 BAND2 BAND3 N0 N1 N2 N3 N4 D0 D1 OE",
              "+ GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK_ADC LARGE SMALL LOCK",
              "+ RGATE RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 VDD 0 pll",
              "VRGATE RGATE 0 0 $ rcount's gate closed, as in lock",
              "CADC CLK_ADC 0 150f $ the ADC's clock input",
              ".save v(REF) v(xpll.fb) v(xpll.ckr) v(CLK_ADC) v(xpll.vctrl) i(VDD)"]
    write_deck(path, "whole transistor loop", lines, f"10p {t_stop:.6g} 0 {MAX_STEP}", raw)


def align_run(header, netlist, folder, vdd, band, trim, vlock, t_close):
    """The start in lock of the whole-loop runs (the ten-cycle runs, bench/stepcheck.py): the loop
    from RST at t_close to its first FB edge. Returns the start t_ref0 of a reference whose edge
    N_ALIGN meets that FB edge, and the run's CPU minutes."""
    deck = os.path.join(folder, "align.sp")
    full_deck(deck, header, netlist, vdd, band, trim, vlock, t_close, T_REF0, T_ALIGN + 3e-9, "align.raw")
    d, cpu = run_ngspice(deck, folder, "align")
    fbe = edges(d, "v(xpll.fb)", vdd, t_close)
    if len(fbe) == 0:
        raise RuntimeError("no FB edge after RST")
    return T_REF0 + (fbe[0] - T_ALIGN) - RAMP / 2, cpu


# ------------------------------------------------------------------ measurements
def edges(d, name, vdd, after):
    e = lm.crossings(d["time"], d[name], vdd / 2)
    return e[e > after]


def settle_figures(d, vdd):
    """The settling run's figures, over its own SETTLE_CYCLES + 1 REF edges: the run up to
    SETTLE_END, also where it goes on to a relock."""
    d = {k: v[d["time"] <= SETTLE_END + 1e-12] for k, v in d.items()}
    t = d["time"]
    ref = edges(d, "v(ref)", vdd, B_CLOSE)
    fb = edges(d, "v(fb)", vdd, B_CLOSE)
    ref = ref[ref + T / 2 <= t[-1]]   # a cycle counts when its reading lies inside the run
    if len(ref) < SETTLE_CYCLES:
        raise RuntimeError(f"the settling run holds {len(ref)} REF edges, not {SETTLE_CYCLES}")
    e = lm.phase_error(ref, fb)
    lock = lm.sample_at(t, d["v(rlock)"], ref + T / 2)
    g1 = lm.sample_at(t, d["v(gear0)"], ref + T / 2)
    held = lm.lock_held(lock, vdd / 2, LOCK_CYCLES) and bool(np.all(g1[-LOCK_CYCLES:] > vdd / 2))
    fbl = fb[fb >= ref[-LOCK_CYCLES - 1] - T / 2]
    # the behavioural output is N times FB: FB's frequency over the last 32 cycles stands for it
    ok, ppm = lm.freq_ok(fbl, FREF, 1, fbl[0], fbl[-1])
    # loop_locks counts only a run that starts at least 1 ns from lock
    started = abs(float(e[0])) >= 1e-9
    fig = {"locked": int(held and ok and started), "settle_freq_err_ppm": ppm,
           "static_phase_ps": lm.static_phase(e, LOCK_CYCLES) * 1e12,
           "settle_start_error_ps": float(e[0]) * 1e12}
    tl = lm.lock_time(ref, lock, vdd / 2, LOCK_CYCLES)
    fig["lock_us"] = (tl - B_CLOSE) * 1e6 if np.isfinite(tl) else float("nan")
    k = lm.settle_index(e, 10e-12)
    fig["settle_10ps_us"] = (ref[k] - B_CLOSE) * 1e6 if k < len(ref) else float("nan")
    return fig, ref, e


def relock_figures(d, vdd, folder):
    """The relock after the settling run (settle_deck with relock): REF's period T up to REF edge
    SETTLE_CYCLES (i0), T / (1 + RELOCK_STEP) after it, checked on the raw file's edges. e(n) from
    the REF and FB edges (lm.phase_error), the relock time as the model's (lm.relock_time: from edge
    i0 to the REF edge after the last cycle with |e| >= RELOCK_E, at least RELOCK_HOLD cycles under
    it closing the run, the gear back at 1x in the last), the gear a quarter period after each REF
    edge, RLOCK's return (lm.flag_return). Raises where the relock is not measured: RLOCK not held
    over the LOCK_CYCLES cycles up to the step, the step not in the edges, no settling in the run.
    Returns {relock_s, lock_flag_s (nan: not back), peak_s, peak_cycle, gears [(gear, first cycle,
    cycles)], lol_cycle (None: LOL never rose)}; writes relock_error.csv in folder."""
    t = d["time"]
    i0, n = SETTLE_CYCLES, SETTLE_CYCLES + RELOCK_CYCLES + 1
    ref = edges(d, "v(ref)", vdd, B_CLOSE)
    ref = ref[ref + T / 2 <= t[-1]][:n]
    if len(ref) < n:
        raise RuntimeError(f"the relock run holds {len(ref)} REF edges, not {n}")
    per = np.diff(ref)
    if not (np.allclose(per[:i0], T, rtol=0, atol=1e-12) and
            np.allclose(per[i0:], T / (1 + RELOCK_STEP), rtol=0, atol=1e-12)):
        raise RuntimeError("REF's periods in the raw file are not the step's")
    e = lm.phase_error(ref, edges(d, "v(fb)", vdd, B_CLOSE))
    lock = lm.sample_at(t, d["v(rlock)"], ref + T / 2)
    if not lm.lock_held(lock[:i0 + 1], vdd / 2, LOCK_CYCLES):
        raise RuntimeError(f"RLOCK not high over the {LOCK_CYCLES} cycles up to the step")
    g = [lm.sample_at(t, d[f"v(gear{k})"], ref[i0:] + T / 4) > vdd / 2 for k in range(3)]
    gears = lm.gear_runs(*g)
    after = np.abs(e[i0:])
    k_pk = int(np.nanargmax(after))
    lol = lm.sample_at(t, d["v(rlol)"], ref[i0:] + T / 4) > vdd / 2
    out = dict(peak_s=float(e[i0 + k_pk]), peak_cycle=k_pk, gears=gears,
               lol_cycle=int(np.argmax(lol)) if lol.any() else None,
               lock_flag_s=lm.flag_return(t, d["v(rlock)"], vdd / 2, ref[i0]) - ref[i0])
    gear_n = np.array([gr for gr, _, c in gears for _ in range(c)])
    np.savetxt(os.path.join(folder, "relock_error.csv"),
               np.column_stack([ref[i0:] - ref[i0], e[i0:], gear_n, lock[i0:] > vdd / 2]), delimiter=",",
               header="time_from_step_s,error_s,gear,rlock")
    out["relock_s"] = lm.relock_time(ref, e, i0, RELOCK_E, RELOCK_HOLD)
    if not np.isfinite(out["relock_s"]):
        raise RuntimeError(f"|e| not under {RELOCK_E * 1e12:.0f} ps over the run's last {RELOCK_HOLD} "
                           f"cycles: no relock in {RELOCK_CYCLES} cycles")
    if gears[-1][0] != 1:
        raise RuntimeError(f"the gear is not back at 1x at the run's end (gear {gears[-1][0]}): the "
                           "relock is not seen to stay through the 2x to 1x change")
    return out


def step_run_error(d, vdd):
    """e(n) of the step deck from its first cycle, the STEP_PRE settling cycles included."""
    ref = edges(d, "v(ref)", vdd, B_CLOSE)
    fb = edges(d, "v(fb)", vdd, B_CLOSE)
    n = STEP_PRE + STEP_BEFORE + STEP_AFTER
    if len(ref) < n:
        raise RuntimeError(f"the step deck holds {len(ref)} REF edges, not {n}")
    return lm.phase_error(ref[:n], fb)


def ten_cycle_error(d, vdd, t_close):
    ref = edges(d, "v(ref)", vdd, t_close)
    fb = edges(d, "v(xpll.fb)", vdd, t_close)
    if len(ref) < TEN + 1:
        raise RuntimeError(f"the ten-cycle run holds {len(ref)} REF edges")
    ref = ref[:TEN + 1]
    return ref, lm.phase_error(ref, fb)


# ------------------------------------------------------------------ model
def block_decks(header, netlist):
    """The model's block decks (model/fit.py) at this corner that need no code or voltage of the
    loop: the filter's R, C1 and C2, and seqdet's lock window. Returns {name: deck text}."""
    sys.path.insert(0, ROOT)
    from model import fit as mf
    return {"fit_lpf": mf.deck_lpf(header, netlist), "fit_tau_w": mf.deck_tau_w(header, netlist)}


def pump_deck(header, netlist, codes):
    """The model's pump deck at the codes the bench's runs use (the reset code and the RTL's
    trim code): the legs, the DAC at those codes, the leakage and the taps."""
    sys.path.insert(0, ROOT)
    from model import fit as mf
    return mf.deck_pump(header, netlist, codes)


def pfd_deck(header, netlist, vlock):
    """The model's pfd_pre + 1x charge deck with VCTRL held at the loop's lock voltage vlock.
    Returns (deck text, its errors)."""
    sys.path.insert(0, ROOT)
    from model import fit as mf
    return mf.deck_pfd(header, netlist, vctrl=round(vlock, 4))


def pfd_tri_deck(header, netlist, vlock):
    """pfd_tri + 2x charge deck (model/fit.py) with VCTRL at the loop's lock voltage."""
    sys.path.insert(0, ROOT)
    from model import fit as mf
    return mf.deck_pfd_tri(header, netlist, vctrl=round(vlock, 4))


def lock_points(out_pre, errs_pre, out_tri, errs_tri):
    """H2: the lock point (zero net charge, s) of pfd_pre + the 1x leg and of pfd_tri + the 2x
    leg, at the lock voltage, and the detector's LOCK window on its late and early sides (s)."""
    sys.path.insert(0, ROOT)
    from model import fit as mf
    pre = mf.parse_pfd(out_pre, errs_pre, 1.0)
    tri = mf.parse_pfd(out_tri, errs_tri, 1.0)
    return dict(e1x=mf.charge_zero(pre["e_s"], pre["q_c"]), e2x=mf.charge_zero(tri["e_s"], tri["q_c"]))


def lock_window(out_tau, vdd):
    sys.path.insert(0, ROOT)
    from model import fit as mf
    _, (late, early) = mf.parse_tau_w(out_tau, vdd)
    return late, early


def lock_margin_pct(e_last, tau_late, tau_early, k_sigma=0.0):
    """H2 and J1: the margin from the settled loop's phase error to the edge of the LOCK window on
    the side the loop sits, as % of that side's window: (tau - |static| - peak-to-peak - k sigma)
    / tau, the static phase and the peak-to-peak over the last cycles e_last (the noiseless
    settling run), k_sigma (s) the error's random part that the window must also hold (k times
    its rms; 0 gives the margin without it)."""
    st = float(np.mean(e_last))
    tau = tau_late if st >= 0 else tau_early
    if not k_sigma >= 0:
        raise ValueError(f"k sigma {k_sigma!r} is not a length of the error")
    return 100 * (tau - abs(st) - float(np.ptp(e_last)) - k_sigma) / tau


def rtl_smalls_lost():
    """SMALL verdicts in a row that raise LOL in the RTL (rtl/gear.sv, SMALLS_LOST)."""
    text = open(os.path.join(ROOT, "rtl", "gear.sv")).read()
    m = re.search(r"localparam\s+int\s+unsigned\s+SMALLS_LOST\s*=\s*(\d+)\s*;", text)
    if not m:
        raise RuntimeError("rtl/gear.sv: SMALLS_LOST not found")
    return int(m.group(1))


def detector_sigma(est):
    """J1: the rms REF-to-FB error at the detector's inputs from a jitter estimate (bench/jitter.py,
    estimate). The estimate gives each source's output spectrum through its loop transfer (the
    ring's through |1 / (1 + L)|^2, the rest through |L / (1 + L)|^2, outdiv and obuf through
    none); each is taken back to its open-loop spectrum through the same transfer (nz.shaping on
    the estimate's own sampled L), sorted as SIGMA_RING (folded at FB's edges), SIGMA_SEEN and
    SIGMA_INSIDE into model/noise.py's detector_error on that L, and integrated over the
    estimate's grid, which must end at f_ref / 2: above it the ring's part is folded onto it (white
    FM), and the edges' and the pump's spectra are those of samples at f_ref, flat to f_ref / 2.
    Under the grid's bottom f0 (10 kHz) 1 / (1 + L) has taken the ring and the inputs away and
    L / (1 + L) passes the sources inside: "under_grid" is the rms that the error's spectrum at f0
    held flat down to 0 Hz would add, for the log. Returns (sigma s, the loop's closed-loop
    bandwidth Hz, {"ring", "seen", "inside": rms s of each alone, "under_grid"}, the error's
    spectrum s^2/Hz)."""
    sys.path.insert(0, ROOT)
    from model import noise as nz
    from model import pllmodel as pm
    src, p = est["sources"], est["info"]["loop"]
    f = np.asarray(est["f"], float)
    fr = 1.0 / p["t"]
    known = SIGMA_RING + SIGMA_SEEN + SIGMA_INSIDE + SIGMA_AFTER
    if set(src) != set(known):
        raise RuntimeError("the estimate's sources are not those the detector's error sorts: "
                           f"{sorted(set(src) ^ set(known))}")
    if abs(f[-1] / (fr / 2) - 1) > 1e-9:
        raise RuntimeError(f"the estimate's grid ends at {f[-1] / 1e6:.3f} MHz, not at f_ref / 2 = "
                           f"{fr / 2e6:.3f} MHz")
    h2, e2 = nz.shaping(p, f)
    if not (np.all(h2 > 0) and np.all(e2 > 0)):
        raise RuntimeError("a loop transfer is zero on the grid: the sources cannot be taken back")
    l_ = pm.lz(p, f)
    ring = sum(np.asarray(src[k], float) for k in SIGMA_RING) / e2
    seen = sum(np.asarray(src[k], float) for k in SIGMA_SEEN) / h2
    inside = sum(np.asarray(src[k], float) for k in SIGMA_INSIDE) / h2
    zero = np.zeros_like(f)
    s_e = nz.detector_error(f, l_, ring, seen, inside, fr)
    parts = {"ring": nz.detector_error(f, l_, ring, zero, zero, fr),
             "seen": nz.detector_error(f, l_, zero, seen, zero, fr),
             "inside": nz.detector_error(f, l_, zero, zero, inside, fr)}
    rms = {k: nz.rms_jitter(f, x) for k, x in parts.items()}
    rms["under_grid"] = float(np.sqrt(f[0] * s_e[0]))
    return nz.rms_jitter(f, s_e), pm.closed_loop_bw(p), rms, s_e


def lock_sigma(header, netlist, workdir, vdd, band, code, vctrl, mfit, fit_band):
    """J1: the rms REF-to-FB error at the detector and k for LOL_PER_DAY false losses of lock a day,
    at N = 16: the jitter estimate's decks in their detector mode (bench/jitter.py measure and
    bench/edgenoise.py edge_jitter with mode="detector", each at most two ngspice at once: n1
    alone kicked, n2's and n3's ISF n1's shifted by their measured delays, the lines in one run,
    no outdiv and obuf deck, whose edges never reach the detector) on the ring at `band` and
    `vctrl` and the pump at `code`, the estimate through the sampled loop of mfit (a pllmodel.Fit;
    fit_band is the band's index in it), then detector_sigma and model/noise.py's lol_k at that
    loop's closed-loop bandwidth with rtl/gear.sv's SMALL verdicts in a row. The detector mode
    gives no output jitter (that is the model bench's figure). Raises on a failed deck. Returns
    dict(sigma_s, k, f_bw_hz, parts, f_ring_hz, cpu_min, wall_min)."""
    sys.path.insert(0, ROOT)
    sys.path.insert(0, os.path.join(ROOT, "bench"))
    import edgenoise
    import jitter
    from model import noise as nz
    t0, r0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    temp = jitter.header_temp(header)
    m = jitter.measure(header, netlist, workdir, vdd, band, vctrl, code, NFB * FREF, mode="detector")
    edges = edgenoise.edge_jitter(header, netlist, os.path.join(workdir, "edges"), vdd, temp,
                                  mode="detector")
    est = jitter.estimate(m, edges, mfit, fit_band, code, temp, n=NFB)
    sigma, f_bw, parts, s_e = detector_sigma(est)
    k = nz.lol_k(f_bw, FREF, LOL_PER_DAY, rtl_smalls_lost())
    np.savetxt(os.path.join(workdir, "detector_error.csv"), np.column_stack([est["f"], s_e]),
               delimiter=",", header="f_hz,error_s2_per_hz")
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime) / 60
    out = dict(sigma_s=sigma, k=k, f_bw_hz=f_bw, parts=parts, f_ring_hz=est["info"]["f_ring"],
               cpu_min=cpu, wall_min=(time.time() - t0) / 60)
    log(f"lock sigma: band {band}, code {code}, VCTRL {vctrl:.4f} V (ring alone "
        f"{out['f_ring_hz'] / 1e6:.2f} MHz): error at the detector {sigma * 1e12:.2f} ps rms (ring "
        f"{parts['ring'] * 1e12:.2f}, inputs {parts['seen'] * 1e12:.2f}, detector and pump "
        f"{parts['inside'] * 1e12:.2f}; under the grid's 10 kHz, flat, "
        f"{parts['under_grid'] * 1e12:.3f}), loop {f_bw / 1e6:.3f} MHz, k {k:.3f}; "
        f"{cpu:.2f} CPU min, {out['wall_min']:.2f} min wall")
    return out


def run_block(folder, name, text):
    sys.path.insert(0, ROOT)
    from model import fit as mf
    os.makedirs(folder, exist_ok=True)
    return mf.run_deck(folder, name, text)


def parse_blocks(out, errs, netlist, codes=None):
    sys.path.insert(0, ROOT)
    from model import fit as mf
    pump = mf.parse_pump(out["fit_pump"], codes)
    lpf = mf.parse_lpf(out["fit_lpf"], len(mf.lpf_gear_ports(netlist)))
    pfd = mf.parse_pfd(out["fit_pfd"], errs, pump["i_ref_a"])
    return pump, lpf, pfd


def model_fit(fit, blocks, vdd, c_vctrl=None):
    """The model's Fit at this corner: the bench's own tuning curve around the lock point (as a
    one-band ring), fbdiv's CKR-to-FB delay, and the blocks above. The detector's window and W
    are left unmeasured (nan): the decks it is held to hold the gear at 1x, so the verdict never
    acts; the relock, where it does, sets both (model_relock). C2 is the
    filter's plus c_vctrl (F), the rest of VCTRL's capacitance (the pump's port, pump_vctrl_cap,
    and the ring's input, vctrl_cap), which the filter deck does not see; None: the filter's C2
    alone."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import pllmodel
    if blocks is None:
        raise RuntimeError("the model's block decks failed")
    pump, lpf, pfd = blocks
    vt, ft = curve_table(fit["curve"], fit["vlock"])
    return pllmodel.Fit(
        corner=os.environ.get("SIGNOFF_CORNER", ""), vdd=vdd, vctrl=np.asarray(vt), f_ring=np.array([ft]),
        codes=np.asarray(pump["codes"], float), i1x_up=np.asarray(pump["i1x_up_a"]),
        i1x_dn=np.asarray(pump["i1x_dn_a"]), leg_ratio=np.asarray(pump["leg_ratio"]),
        shape_v=np.asarray(pump["shape_vctrl_v"]), up_shape=np.asarray(pump["up_shape"]),
        dn_shape=np.asarray(pump["dn_shape"]), leak=float(pump["leak_a"]),
        pfd_e=np.asarray(pfd["e_s"]), pfd_q=np.asarray(pfd["q_c"]), pfd_code=int(pfd["code"]),
        pfd_i=float(pfd["i_a"]), r=np.array([x[0] for x in lpf] if len(lpf) == 3 else [lpf[0][0]] * 3),
        c1=float(np.mean([x[1] for x in lpf])),
        c2=float(np.mean([x[2] for x in lpf])) + (0.0 if c_vctrl is None else float(c_vctrl)),
        taps=np.asarray(pump["taps_v"]), cal_tau=float("nan"), tau_w=float("nan"), w=float("nan"),
        fb_delay=fit["ckr_fb_s"], fb_high=6, source="bench/loop_bench.py")


def model_lock_point(mfit, trim, vlock):
    """The model's lock point in the 1x gear at the pump code trim: started at its charge's zero
    (both plates at the lock voltage) and run M_PRE cycles. Returns (error, VCTRL, X) at its last
    REF edge, the error the mean of its last 32 cycles, and its drift over its last 64 (s a cycle)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import pllmodel
    loop = pllmodel.Loop(mfit, n=NFB, fref=FREF)
    loop.start_locked(0, trim=trim, gear=1, e0=mfit.pfd_offset(vlock))
    e = np.array([loop.step(0, trim, 1).e_s for _ in range(M_PRE)])
    return (lm.static_phase(e, LOCK_CYCLES), loop.v2, loop.v1), lm.drift_per_cycle(e, M_PRE, STEP_BEFORE)


def model_step_run(mfit, trim, vlock):
    """The model's step from its own settled loop: M_PRE cycles from its charge's zero, then
    STEP_BEFORE cycles and REF delayed by STEP_S, then STEP_AFTER; e(n) from the STEP_BEFORE on."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import pllmodel
    loop = pllmodel.Loop(mfit, n=NFB, fref=FREF)
    loop.start_locked(0, trim=trim, gear=1, e0=mfit.pfd_offset(vlock))
    e = []
    for k in range(M_PRE + STEP_BEFORE + STEP_AFTER):
        if k == M_PRE + STEP_BEFORE - 1:
            loop.phase_step(STEP_S)
        e.append(loop.step(0, trim, 1).e_s)
    return np.array(e[M_PRE:])


def model_run(mfit, trim, e0, cycles, step_at=None):
    """e(n) of the model started in lock (both plates at the lock voltage, FB e0 after REF), the
    gear at 1x and the pump at the trim's code; REF delayed by STEP_S from cycle step_at on."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import pllmodel
    loop = pllmodel.Loop(mfit, n=NFB, fref=FREF)
    loop.start_locked(0, trim=trim, gear=1, e0=e0)
    e = []
    for k in range(cycles):
        if step_at is not None and k == step_at - 1:
            loop.phase_step(STEP_S)     # delays the REF edge that ends this cycle
        e.append(loop.step(0, trim, 1).e_s)
    return np.array(e)


def edgeshape_w(header, netlist, folder):
    """W (s), the one-shots' width on REF, from the model's edgeshape deck (bench/edgeshape_tb.sp as
    model/fit.py runs it): the model's relock reads LARGE at |e| >= W."""
    sys.path.insert(0, ROOT)
    from model import fit as mf
    out = run_block(folder, "fit_edgeshape", mf.wrap(header, netlist, "bench/edgeshape_tb.sp"))
    return mf.need(mf.figures(out, "edgeshape"), "w_ref_ns", "edgeshape") * 1e-9


def model_relock(mfit, tau_w, w, code, gears=True):
    """The model's relock time (s) after a RELOCK_STEP reference step at N = 16 (model/sweep.py,
    relock: from the step to the REF edge after the last cycle with |e| >= 100 ps, the loop locked
    in 1x before it) on the bench's own fit, at the pump code `code`, with seqdet's window tau_w and
    W (s) given here: model_fit leaves them unmeasured, and the gear policy acts on the verdicts.
    gears=False: 1x throughout."""
    sys.path.insert(0, ROOT)
    from model import sweep
    return sweep.relock(dataclasses.replace(mfit, tau_w=tau_w, w=w), NFB, 0, code, RELOCK_STEP,
                        gears=gears)


# ------------------------------------------------------------------ the bench
def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    t_start = time.time()
    cpu = {}
    relock_here = os.environ.get("SIGNOFF_CORNER", "") == RELOCK_CORNER

    vvp = os.path.join(work, "gear.vvp")
    rc = subprocess.run(["iverilog", "-g2012", "-s", "gear_cosim", "-o", vvp,
                         os.path.join(ROOT, "bench", "gear_cosim.sv"),
                         os.path.join(ROOT, "rtl", "gear.sv")]).returncode
    if rc != 0 or not os.path.exists(vvp):
        raise RuntimeError("rtl/gear.sv did not compile for d_cosim")

    # the band pick (one ngspice) beside the model's filter and lock-window decks (one at a time):
    # while they run the bench keeps one ngspice at work, which leaves the other benches of the
    # sign-off their share; the pump deck waits for the trim code and the pfd_pre + 1x charge deck
    # for the lock voltage (chain_b below)
    bdecks = block_decks(header, netlist)

    def band_and_trim():
        b, v = choose_band(header, netlist, os.path.join(work, "ringfit"), vdd)
        return (b, v) + rtl_trim(header, netlist, os.path.join(work, "ringfit"), vdd, b)

    def blocks_in_turn():
        folder = os.path.join(work, "blocks")
        return {k: run_block(folder, k, bdecks[k]) for k in bdecks}

    with ThreadPoolExecutor(2) as pool:
        f_band = pool.submit(band_and_trim)
        f_blocks = pool.submit(blocks_in_turn)
        band, v_ring, trim, dcount = f_band.result()
        try:
            block_out = f_blocks.result()
        except Exception as exc:     # the model's figures fail below; the loop's still print
            block_out = None
            log(f"model block decks failed: {exc}")
    vlock, pts, dfb, dcf, cpu["fit"] = fit_lock(header, netlist, work, vdd, band, trim, v_ring)
    curve = tuning_curve(pts, vlock)
    cin = vctrl_cap(header, netlist, os.path.join(work, "cin"), vdd, band, vlock)
    fit = {"vlock": vlock, "curve": curve, "cin": cin, "ckr_fb_s": dcf, "band": band, "trim": TRIM_RESET}
    log(f"band {band}, trim code {trim} (S2 {dcount}): lock voltage {vlock:.4f} V, slope {curve[1]/1e6:.1f} MHz/V, bend "
        f"{curve[2]/1e6:.1f} MHz/V^2, VCTRL input {cin*1e15:.1f} fF, CKR to FB {dcf*1e12:.0f} ps, "
        f"RST to first FB {dfb*1e9:.2f} ns")

    # the ten-cycle runs' start in lock: the align run finds the whole loop's first FB edge after
    # RST (the fit's RST-to-FB delay moves with the ring's phase at RST, by up to a CKR period)
    t_close = T_ALIGN - dfb
    res, errs = {}, []
    aligned = threading.Event()

    def job(name, fn):
        run_job(res, errs, name, fn)

    def ten_run(name, shift):
        aligned.wait()
        if res.get("align") is None:
            raise RuntimeError("the align run failed")
        deck = os.path.join(work, f"{name}.sp")
        full_deck(deck, header, netlist, vdd, band, trim, vlock, t_close, res["align"][0] + shift,
                  T_ALIGN + TEN * T + 3e-9, f"{name}.raw")
        return run_ngspice(deck, work, name)

    def model_setup():
        """The pump deck at the codes in use, the pfd_pre + 1x charge deck at the lock voltage, the
        model's fit from them and the block decks, and the model's lock point at the reset code
        (the step deck's start)."""
        if block_out is None:
            raise RuntimeError("the model's filter and lock-window decks failed")
        codes = [TRIM_RESET, trim]
        folder = os.path.join(work, "blocks")
        text, pfd_errs = pfd_deck(header, netlist, vlock)
        out = dict(block_out, fit_pump=run_block(folder, "fit_pump", pump_deck(header, netlist, codes)),
                   fit_pfd=run_block(folder, "fit_pfd", text))
        cpump, sweep = pump_vctrl_cap(header, netlist, os.path.join(work, "cpump"), vdd, vlock, TRIM_RESET)
        log(f"pump's VCTRL port at {vlock:.4f} V, code {TRIM_RESET}: {cpump*1e15:.0f} fF at "
            f"{PUMP_CAP_F/1e6:g} MHz (" + ", ".join(f"{c*1e15:.0f} fF at {f/1e6:g} MHz" for f, c in
                                                   sweep.items() if np.isclose(f, [1e5, 1e6, 1e8, 1e9]).any()) +
            f"); model C2 gets it and the ring's {fit['cin']*1e15:.1f} fF")
        mfit = model_fit(fit, parse_blocks(out, pfd_errs, netlist, codes), vdd, cpump + fit["cin"])
        start, mdrift = model_lock_point(mfit, TRIM_RESET, vlock)
        log(f"model lock point at code {TRIM_RESET}: {start[0]*1e12:.2f} ps, VCTRL {start[1]:.5f} V, "
            f"X {start[2]:.5f} V, drift {mdrift*1e12:.4f} ps a cycle")
        return dict(mfit=mfit, start=start, out_pfd=out["fit_pfd"], pfd_errs=pfd_errs)

    def tri_charge():
        """H2: pfd_tri + the 2x leg's charge against the error at the lock voltage."""
        text, errs_tri = pfd_tri_deck(header, netlist, vlock)
        return run_block(os.path.join(work, "blocks"), "fit_pfd_tri", text), errs_tri

    # the two ten-cycle runs and the pfd_tri charge deck go to whichever chain is free first, the
    # longest first: at tt the settling run with its relock is the longest deck (28.0 CPU minutes
    # against the step deck's 15.4 in the CI run of 3aeb74d), and a fixed share left chain_a 12
    # CPU minutes behind chain_b there
    rest = [("lead", lambda: ten_run("lead", -LEADLAG_S)), ("lag", lambda: ten_run("lag", LEADLAG_S)),
            ("tri", tri_charge)]
    rest_lock = threading.Lock()

    def take_rest():
        while True:
            with rest_lock:
                if not rest:
                    return
                name, fn = rest.pop(0)
            job(name, fn)

    def chain_a():
        job("align", lambda: align_run(header, netlist, work, vdd, band, trim, vlock, t_close))
        aligned.set()
        deck = os.path.join(work, "settle.sp")
        # ngspice lowercases a .model line, quoted paths too, and the corner folders carry
        # capitals: the deck runs in `work` and names the RTL's vvp relative to it
        settle_deck(deck, header, netlist, vdd, band, fit, os.path.basename(vvp), relock=relock_here)
        job("settle", lambda: run_ngspice(deck, work, "settle"))
        slog = open(os.path.join(work, "settle.log")).read()
        if "mismatched XSPICE/co-simulator" in slog or "Unable to open input file" in slog:
            errs.append("settle: d_cosim did not see gear_cosim's ports (the RTL is not in the loop)")
            res["settle"] = None
        take_rest()

    def chain_b():
        # the step deck waits for the model's lock point (H3): the charge deck goes first
        job("model", model_setup)
        if res["model"] is not None:
            deck = os.path.join(work, "step.sp")
            step_deck(deck, header, netlist, vdd, band, fit, res["model"]["start"])
            job("step", lambda: run_ngspice(deck, work, "step"))
        if relock_here:
            job("edgeshape_w", lambda: edgeshape_w(header, netlist, os.path.join(work, "blocks")))
        take_rest()

    ta = threading.Thread(target=chain_a)
    tb = threading.Thread(target=chain_b)
    ta.start(); tb.start(); ta.join(); tb.join()
    for name in ("settle", "align", "step", "lead", "lag"):
        if res.get(name) is not None:
            cpu[name] = res[name][1]

    def sigma_job():
        """J1: the jitter decks after the loop's two chains (each deck set runs two ngspice at once),
        through the loop bench's own model fit: it is the pllmodel.Fit that jitter.estimate takes
        (loop_params reads its tuning curve, the pump at the RTL's trim code, the charge curve at
        the lock voltage and the filter; the estimate reads the filter and Kvco) from this run's
        decks at this corner, on the loop's own tuning curve, where the committed fit is another
        run's, of the ring alone. It holds one band, the lock point's: index 0."""
        if res.get("model") is None:
            raise RuntimeError("needs the model's fit (the loop transfer), whose decks failed")
        return lock_sigma(header, netlist, os.path.join(work, "jitter"), vdd, band, trim, vlock,
                          res["model"]["mfit"], 0)

    job("sigma", sigma_job)
    if res["sigma"] is not None:
        cpu["sigma"] = res["sigma"]["cpu_min"]
    for k, v in cpu.items():
        log(f"CPU {k}: {v:.2f} min")
    fig = {"band": band, "trim_code": trim, "vlock_v": vlock, "kvco_n_mhz_per_v": curve[1] / NFB / 1e6,
           "vctrl_cin_ff": cin * 1e15, "ckr_fb_delay_ps": dcf * 1e12}
    keep = {}

    def part(name, need, fn):
        """One group of figures; a failure is reported and the other groups still print."""
        if any(res.get(k) is None for k in need):
            errs.append(f"{name}: its runs failed")
            return
        try:
            fn()
        except Exception as exc:
            errs.append(f"{name}: {exc}")

    def settle_part():
        sfig, ref_s, e_s = settle_figures(res["settle"][0], vdd)
        fig.update(sfig)
        np.savetxt(os.path.join(work, "settle_error.csv"), np.column_stack([ref_s, e_s]), delimiter=",",
                   header="ref_edge_s,error_s")
        keep["e_settled"] = e_s[-LOCK_CYCLES:]

    def window_part():
        """H2: the settled loop's phase error against seqdet's LOCK window (edgeshape + seqdet, the
        model's ramp deck), on the side where the loop sits; J1: less k times the error's rms at
        the detector (lock_sigma), without which the margin is not given."""
        if "e_settled" not in keep or block_out is None:
            raise RuntimeError("needs the settling run and the lock-window deck")
        late, early = lock_window(block_out["fit_tau_w"], vdd)
        e = keep["e_settled"]
        fig["tau_w_late_ps"], fig["tau_w_early_ps"] = late * 1e12, early * 1e12
        fig["settled_pp_ps"] = float(np.ptp(e)) * 1e12
        log(f"lock window: margin without k sigma {lock_margin_pct(e, late, early):.2f} %")
        sg = res.get("sigma")
        if sg is None:     # J1: never the margin without its random part
            raise RuntimeError("no rms error from the jitter decks: the margin is not given")
        fig["lock_margin_pct"] = lock_margin_pct(e, late, early, sg["k"] * sg["sigma_s"])
        log(f"lock window: k sigma {sg['k'] * sg['sigma_s'] * 1e12:.2f} ps, margin "
            f"{fig['lock_margin_pct']:.2f} %")

    def sigma_part():
        """J1: the error's rms at the detector and k, printed beside the margin."""
        sg = res["sigma"]
        print(f"note: lock_sigma_ps is the rms REF-to-FB error at the detector from the jitter "
              f"decks at band {band}, code {trim}, {vlock:.4f} V, through the loop bench's own "
              f"model fit at this corner (loop {sg['f_bw_hz'] / 1e6:.3f} MHz); lock_k for "
              f"{LOL_PER_DAY:g} false loss of lock a day", flush=True)
        fig["lock_sigma_ps"] = sg["sigma_s"] * 1e12
        fig["lock_k"] = sg["k"]

    def jump_part():
        """H2: the lock point's jump at 2x to 1x, each detector-plus-pump charge's zero."""
        pts = lock_points(res["model"]["out_pfd"], res["model"]["pfd_errs"], *res["tri"])
        fig["lock_point_1x_ps"] = pts["e1x"] * 1e12
        fig["lock_point_2x_ps"] = pts["e2x"] * 1e12
        fig["gear_jump_ps"] = (pts["e1x"] - pts["e2x"]) * 1e12

    def ten_part():
        _, e_lead = ten_cycle_error(res["lead"][0], vdd, t_close)
        _, e_lag = ten_cycle_error(res["lag"][0], vdd, t_close)
        fig["ten_start_lead_ps"], fig["ten_start_lag_ps"] = e_lead[0] * 1e12, e_lag[0] * 1e12
        d = lm.lead_lag(e_lead, e_lag)
        keep.update(e_lead=e_lead, e_lag=e_lag, d=d)
        fig["correction_ok"] = lm.correction_ok(d, TEN)
        fig["correction_ratio"] = float(d[TEN] / d[0])
        counts = []
        for r in ("lead", "lag"):
            dd = res[r][0]
            counts += list(lm.fb_counts(edges(dd, "v(xpll.ckr)", vdd, t_close), edges(dd, "v(xpll.fb)", vdd, t_close)))
        fig["count_ok"] = lm.count_ok(counts, NFB)
        # spur: the two runs' output edges averaged (their opposite corrections cancel), whole
        # reference periods from the first after the aligned edge
        t_win = res["align"][0] + N_ALIGN * T + T
        outs = [lm.whole_periods(edges(res[r][0], "v(clk_adc)", vdd, 0), t_win, TEN - 1, NFB, T)
                for r in ("lead", "lag")]
        fig["spur_dbc"] = lm.spur_dbc((outs[0] + outs[1]) / 2, NFB)
        fig["power_mw"] = 1e3 * np.mean([lm.mean_power(res[r][0]["time"], res[r][0]["i(vdd)"], vdd, t_win,
                                                       t_win + (TEN - 1) * T) for r in ("lead", "lag")])

    def step_part():
        """H3: the step from a settled loop on both sides; the match figures fail when either
        still walks more than DRIFT_MAX a cycle over the 64 cycles before the step. J3: the
        loop's rms about the fitted line over the same 64 cycles, beside its walk."""
        e_all = step_run_error(res["step"][0], vdd)
        n0 = STEP_PRE + STEP_BEFORE
        drift = lm.drift_per_cycle(e_all, n0, STEP_BEFORE)
        resid = lm.line_residual(e_all, n0, STEP_BEFORE)
        e_step = e_all[STEP_PRE:]
        r_loop = lm.step_response(e_step, STEP_BEFORE, STEP_BEFORE)
        fig["step_start_ps"] = float(e_all[0]) * 1e12
        fig["step_drift_ps"] = drift * 1e12
        fig["step_walk_ps"] = abs(drift) * 1e12
        fig["step_resid_ps"] = resid * 1e12   # J3: rms about the line whose slope is the walk
        fig["step_undershoot_ps"] = lm.undershoot(r_loop) * 1e12
        fig["step_e40_ps"] = float(r_loop[K40]) * 1e12
        mfit = res["model"]["mfit"]
        m_step = model_step_run(mfit, TRIM_RESET, vlock)
        mdrift = lm.drift_per_cycle(m_step, STEP_BEFORE, STEP_BEFORE)
        mresid = lm.line_residual(m_step, STEP_BEFORE, STEP_BEFORE)
        r_model = lm.step_response(m_step, STEP_BEFORE, STEP_BEFORE)
        fig["model_drift_ps"] = mdrift * 1e12
        fig["model_undershoot_ps"] = lm.undershoot(r_model) * 1e12
        fig["model_e40_ps"] = float(r_model[K40]) * 1e12
        np.savetxt(os.path.join(work, "step_error.csv"), np.column_stack([e_step, m_step]), delimiter=",",
                   header="loop_error_s,model_error_s")
        log(f"step deck: start {e_all[0]*1e12:.2f} ps, mean before the step {np.mean(e_step[:STEP_BEFORE])*1e12:.2f} ps, "
            f"drift {drift*1e12:.4f} ps a cycle, residual {resid*1e12:.3f} ps rms; model "
            f"{np.mean(m_step[:STEP_BEFORE])*1e12:.2f} ps, drift {mdrift*1e12:.4f} ps a cycle, residual "
            f"{mresid*1e12:.3f} ps rms")
        walk = [f"{side} {x*1e12:.3f} ps a cycle" for side, x in (("loop", drift), ("model", mdrift))
                if abs(x) > DRIFT_MAX]
        if walk:
            raise RuntimeError("not settled before the step: " + ", ".join(walk) +
                               f" (at most {DRIFT_MAX*1e12:.1f}); no match figures")
        fig["match_peak_pct"] = lm.match_pct(lm.undershoot(r_model), lm.undershoot(r_loop))
        fig["match_40_pct"] = lm.match_pct(r_model[K40], r_loop[K40])

    def deviation_part():
        if "d" not in keep:
            raise RuntimeError("needs the ten-cycle runs")
        mfit, e_lead, e_lag, d = res["model"]["mfit"], keep["e_lead"], keep["e_lag"], keep["d"]
        d_model = lm.lead_lag(model_run(mfit, trim, e_lead[0], TEN + 1), model_run(mfit, trim, e_lag[0], TEN + 1))
        fig["model_dev_pct"] = lm.model_deviation_pct(d, d_model, 1, TEN)
        np.savetxt(os.path.join(work, "ten_cycle.csv"), np.column_stack([e_lead, e_lag, d, d_model]),
                   delimiter=",", header="lead_error_s,lag_error_s,half_difference_s,model_half_difference_s")

    def relock_part():
        """One relock on transistors (relock_figures) against the model's on the bench's own fit at
        the settling run's pump code, seqdet's window from the lock-window deck and W from the
        edgeshape deck; |loop - model| / model. RLOCK's return is a figure when it falls inside
        the run, else a note."""
        if block_out is None:
            raise RuntimeError("needs seqdet's window from the lock-window deck")
        r = relock_figures(res["settle"][0], vdd, work)
        tau_w = float(np.mean(lock_window(block_out["fit_tau_w"], vdd)))
        w = res["edgeshape_w"]
        mfit = res["model"]["mfit"]
        m = model_relock(mfit, tau_w, w, TRIM_RESET)
        log(f"relock: {RELOCK_STEP * 100:g} % step after REF edge {SETTLE_CYCLES}; peak error "
            f"{r['peak_s'] * 1e12:.1f} ps at cycle {r['peak_cycle']}; LOL from cycle {r['lol_cycle']}; gear "
            + ", ".join(f"{g}x from {k} ({n})" for g, k, n in r["gears"]) +
            f"; {r['relock_s'] * 1e6:.3f} us to |e| < {RELOCK_E * 1e12:.0f} ps; RLOCK back "
            + (f"after {r['lock_flag_s'] * 1e6:.3f} us" if np.isfinite(r["lock_flag_s"]) else "not in the run"))
        log(f"model relock at code {TRIM_RESET} (tau_w {tau_w * 1e12:.0f} ps, W {w * 1e9:.2f} ns): "
            f"{m * 1e6:.3f} us; 1x alone {model_relock(mfit, tau_w, w, TRIM_RESET, False) * 1e6:.3f} us; "
            f"at the RTL's code {trim} {model_relock(mfit, tau_w, w, trim) * 1e6:.3f} us")
        if not (np.isfinite(m) and m > 0):
            raise RuntimeError(f"the model's relock time is {m} s: no match figure")
        fig["relock_us"] = r["relock_s"] * 1e6
        fig["relock_model_us"] = m * 1e6
        fig["relock_match_pct"] = abs(r["relock_s"] - m) / m * 100
        if np.isfinite(r["lock_flag_s"]):
            fig["relock_lock_flag_us"] = r["lock_flag_s"] * 1e6
        else:
            print(f"note: relock_lock_flag_us not given: RLOCK is not back within the run's "
                  f"{RELOCK_CYCLES} cycles after the step", flush=True)

    part("settling run", ["settle"], settle_part)
    if relock_here:
        part("relock", ["settle", "model", "edgeshape_w"], relock_part)
    part("lock window", ["settle"], window_part)
    part("lock sigma", ["sigma"], sigma_part)
    part("lock points", ["model", "tri"], jump_part)
    part("ten-cycle runs", ["align", "lead", "lag"], ten_part)
    part("step deck", ["step", "model"], step_part)
    part("model deviation", ["lead", "lag", "model"], deviation_part)
    return finish(fig, errs, t_start)


def run_job(res, errs, name, fn):
    """res[name] = fn(), or None with the failure kept in errs (reported at the end; the bench
    then exits non-zero)."""
    try:
        res[name] = fn()
    except Exception as exc:
        errs.append(f"{name}: {exc}")
        res[name] = None


def finish(fig, errs, t_start):
    """Prints the figures with the bench's CPU and wall minutes, logs what failed or was not
    measured, and returns the exit code: non-zero when anything failed or is missing."""
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    fig["cpu_min"] = sum(r.ru_utime + r.ru_stime for r in ru) / 60
    fig["wall_min"] = (time.time() - t_start) / 60
    bad = [k for k, v in fig.items() if not np.isfinite(v)]
    for k, v in fig.items():
        if np.isfinite(v):
            print(f"{k} = {v:.6g}")
    for e in errs:
        log("failed: " + e)
    if bad:
        log("not measured: " + ", ".join(bad))
    return 1 if errs or bad else 0


if __name__ == "__main__":
    sys.exit(main())
