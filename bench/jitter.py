"""The jitter estimate's decks (the model bench's part, review H4), at one corner, on the blocks that
$SIGNOFF_HEADER and $SIGNOFF_NETLIST give, the ring at the band and lock voltage of 800 MHz:

- settle: the free-running ring after its bias has settled: its period, its stage nodes at
  N_BIAS phases of one cycle (the bias points) and its two bias lines;
- kick_n1..n3: K_KICKS charge kicks of +-Q_KICK on one stage node in one transient (trap, 200 steps
  a cycle), one every KICK_GAP cycles, at phases spread over the cycle: the ISF;
- stage_noise: .noise (default solver) of each stage's pull-up side, pull-down side and the rest of
  its node (bank, EN pull-up), each stage node and the lines forced at a bias point;
- lines: stepped runs of the ring with the starve lines moved apart from their diodes (df/dV of
  each line); cm_noise: .noise of the lines' combination K_nbn v(nbn) + K_dsum v(dsum), with an
  ideal IBN_RING (the V-to-I chain and the lines' own devices) and with the bias cell (the chain
  and IBN_RING's source): the ring's common-mode sources;
- pump_noise: .noise of the pump's net output current (the bias cell, the trim DAC, the 1x leg with
  both switches on) into VCTRL at the lock voltage; pulse: edgeshape + pfd_pre at zero error, the
  width of UP1 and DN1 (the share of each cycle in which the 1x leg conducts).

At most two ngspice at once; .noise decks use the default sparse solver, transient decks KLU.

measure(mode="detector") gives the loop bench's rms REF-to-FB error at the detector (review J1;
the loop bench's lock_sigma) the same figures at less cost; the model bench keeps the full set
(mode "full", the decks above unchanged). The three stages are equal and equally loaded
(cells/ring.spice: the dummy buffers on n1 and n3), so each node's ISF is n1's delayed by that
node's delay behind n1, which the settle deck measures: one kick deck, on n1, of DET_KICKS kicks
gives all three. The lines deck's five settings run one after another in one transient
(deck_lines_one). The figures beside DET_KICKS give what each cut moves.
"""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
from model import fit as fitter  # noqa: E402
from model import noise as nz  # noqa: E402
import ringchar  # noqa: E402

IBN_RING = ringchar.IBN_RING   # the ring bench's bias current and CKR load
C_LOAD = ringchar.C_LOAD
T_EN = ringchar.T_EN
T_SETTLE = 40e-9      # the ring's bias lines settle with about 4 ns: at tt, band 5, the period moved
                      # 0.03 ps over 26 to 80 ns and 2.1 ps over 15 to 30 ns
STEPS = 200           # time steps a ring cycle (tool notes: 200 for jitter)
K_KICKS = 48          # kicks a node, alternate signs, phases k*29/48 of the cycle (each once)
KICK_STRIDE = 29
KICK_GAP = 4          # cycles from one kick to the next; the first edge after a kick is left out
Q_KICK = 1e-15        # 1 fC against about 90 fC of a stage node's swing (C about 50 fF at 1.8 V)
T_KICK = 5e-12        # half-width of the kick's triangle
N_BIAS = 16           # bias points of the cycle for .noise
NZ_F = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)   # .noise points of a bias point (dec 1)
DV_LINE = 5e-3        # line step for df/dV, V (both signs)
LINE_PERIODS = 14     # ring periods over which each line setting's frequency is read
MODES = ("full", "detector")
# The detector mode against the full set, through the loop bench's lock_sigma pipeline (measure,
# edgenoise.edge_jitter, estimate, detector_sigma) on each corner's committed fit and the header
# and netlist of the model bench's run there (signoff sim signoff/dangearclock.toml model,
# 2026-12-26; the loop bench itself, whose fit is its own run's, was not run), the error at the
# detector in ps (ring / inputs / detector and pump) and the decks' CPU minutes, detector mode
# (runs of 18:02, 18:04 and 18:00 UTC) against the full set (17:32, 17:45 and 17:52 UTC):
#   tt, band 5, code 31, 0.8427 V:     9.540 (9.504 / 0.745 / 0.361) against 9.533 (9.497 /
#                                      0.745 / 0.361), +0.07 %; 1.73 against 4.92
#   ss_125C_1v71, band 2, code 62:     8.094 (8.052 / 0.757 / 0.306) against 8.093 (8.052 /
#                                      0.757 / 0.306), +0.00 %; 1.64 against 5.31
#   ff_m40C_1v89, band 9, code 31:     8.212 (8.174 / 0.746 / 0.251) against 8.216 (8.178 /
#                                      0.746 / 0.251), -0.05 %; 1.91 against 5.53
# 24 kicks (stride 5) gave -0.22, -0.28 and -1.08 % for 0.61 to 0.80 CPU minutes of kicks against
# 0.69 to 0.78 for 32 (the machine shared; the deck is 21 % longer): at ff the ISF's points
# scatter 2.7 % rms about a smooth curve (0.6 to 0.8 % at tt and ss) and 24 phases lose its
# peaks. Apart, on the full decks: n2's and n3's ISFs lie within 0.6 and 1.2 % rms of n1's
# delayed at tt (0.6 and 0.6 % at ss, 4.3 and 2.8 % at ff), and one node's ISF delayed in place
# of the others' moves the error -0.08 to +0.04 % at tt, -0.08 to +0.11 % at ss, -0.18 to
# +0.21 % at ff. The lines in one transient: K_nbn and K_dsum within 0.035 % of the five runs',
# each setting's drift at most 0.5 % of its step's shift (DET_LINE_DRIFT allows 10 %).
DET_KICKS = 32        # the detector mode's kicks on n1, phases k*DET_KICK_STRIDE/32 (each once),
DET_KICK_STRIDE = 19  # KICK_GAP cycles apart as in the full set
DET_DELAY_TOL = 0.005  # n2 and n3 within this share of the cycle of 2/3 and 1/3 behind n1, as
                       # equal stages put them (0.6663 to 0.6664 and 0.3331 to 0.3332 at tt, ss,
                       # ff), or the delayed ISF is not taken
DET_LINE_GAP = 4      # periods after each step of the lines before its edges are read
DET_LINE_DRIFT = 0.1  # a setting's frequency drift over its read window (second half of its edges
                      # less the first) at most this share of the shift that DV_LINE makes
JOBS = 2
STAGES = ("n1", "n2", "n3")
SIDES = ("p", "n", "o")  # pull-up path (XP, XPS), pull-down path (XN, XNE, XNS), the rest of OUT


class JitterError(RuntimeError):
    """A jitter deck failed or a figure could not be read."""


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def run(workdir, name, text):
    try:
        return fitter.run_deck(workdir, name, text)
    except fitter.FitError as ex:
        raise JitterError(str(ex)) from ex


def subckt_text(netlist, cell):
    """The .subckt block of a cell in the netlist (continuation lines joined)."""
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\s+{cell}\b[^\n]*", text, re.M | re.I | re.S)
    if not m:
        raise JitterError(f"no .subckt {cell} in {netlist}")
    return m.group(0)


def band_bits(band, vdd):
    return [f"VB{k} BAND{k} 0 {((band >> k) & 1) * vdd:.6g}" for k in range(4)]


def ring_lines(vdd, band, vctrl, en_pwl=True):
    return (["VDD VDD 0 {vdd}", f"IBN VDD IBN_RING {IBN_RING:g}", f"VC VCTRL 0 {vctrl:.6g}"]
            + band_bits(band, vdd)
            + [f"VEN EN 0 PWL(0 0 {T_EN:.4g} 0 {T_EN + 50e-12:.4g} {vdd:.6g})" if en_pwl
               else f"VEN EN 0 {vdd:.6g}",
               "VBF BFAST 0 0", "XR VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD 0 ring",
               f"CL CKR 0 {C_LOAD:g}"])


def read_wrdata(path, n):
    """ngspice wrdata of n vectors: time and the n values."""
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as ex:
        raise JitterError(f"cannot read {path}: {ex}") from ex
    if d.ndim != 2 or d.shape[1] != 2 * n or len(d) < 100:
        raise JitterError(f"{path}: {d.shape} is not {n} vectors")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(n)]


# ---------------------------------------------------------------- the free-running ring
def deck_settle(hdr, net, vdd, band, vctrl, period, path):
    tstop = T_SETTLE + 6 * period
    step = period / STEPS
    return "\n".join([f"* the free-running ring at band {band}, VCTRL {vctrl:.4f} V",
                      f".include {hdr}", f".include {net}"] + ring_lines(vdd, band, vctrl) + [
        ".options method=trap klu", ".control", "set num_threads=1",
        "save xr.n1 xr.n2 xr.n3 xr.nbn xr.dsum",
        f"tran {step:.5g} {tstop:.6g} 0 {step:.5g}",
        f"wrdata {path} v(xr.n1) v(xr.n2) v(xr.n3) v(xr.nbn) v(xr.dsum)",
        "rusage time", ".endc", ".end", ""])


def parse_settle(path, vdd):
    t, (v1, v2, v3, vn, vp) = read_wrdata(path, 5)
    e = nz.edge_times(t, v1, vdd / 2)
    e = e[e > T_SETTLE]
    if len(e) < 4:
        raise JitterError(f"{path}: the ring gave {len(e)} edges after {T_SETTLE * 1e9:.0f} ns")
    per = float(np.mean(np.diff(e)))
    t0 = e[-2]
    tb = t0 + per * np.arange(N_BIAS) / N_BIAS
    bias = np.array([np.interp(tb, t, v) for v in (v1, v2, v3)])     # [stage][point]
    sel = t >= e[0]
    lines = dict(nbn=float(np.mean(vn[sel])), dsum=float(np.mean(vp[sel])))
    return dict(period=per, bias=bias, lines=lines, edge0=float(e[-1]))


def settle_delays(path, vdd, period):
    """stage_delays of the settle deck's run."""
    t, (v1, v2, v3, _, _) = read_wrdata(path, 5)
    e = nz.edge_times(t, v1, vdd / 2)
    return stage_delays(t, (v1, v2, v3), e[e > T_SETTLE], period, vdd)


def stage_delays(t, waves, e1, per, vdd):
    """Each stage node's delay behind n1 as a share of the cycle (0..1): the circular mean over the
    settled cycles of its rising edge after each rising edge e1 of n1. A ring of equal stages has
    node k's waveform n1's delayed by this much, so its ISF is n1's delayed by it."""
    out = {}
    for st, v in zip(STAGES, waves):
        ek = nz.edge_times(t, v, vdd / 2)
        ek = ek[ek >= e1[0]]
        j = np.searchsorted(ek, e1[:-1])
        ok = j < len(ek)
        if np.sum(ok) < 3:
            raise JitterError(f"settle: {st} gave too few rising edges after n1's")
        ph = 2 * np.pi * (ek[j[ok]] - e1[:-1][ok]) / per
        out[st] = float(np.mod(np.angle(np.mean(np.exp(1j * ph))) / (2 * np.pi), 1.0))
    return out


def kick_plan(period, node_offset=0.0, kicks=K_KICKS, stride=KICK_STRIDE, gap=KICK_GAP):
    """Kick times (from T_SETTLE) and charges: `kicks` kicks `gap` cycles apart at phases
    k * stride / kicks, signs alternating (stride odd and prime to kicks: each phase once, the
    + and - kicks on alternate phases)."""
    if math.gcd(stride, kicks) != 1 or stride % 2 == 0 or kicks % 2:
        raise JitterError(f"kick plan: stride {stride} does not spread {kicks} kicks")
    t, q = [], []
    for k in range(kicks):
        ph = ((k * stride) % kicks + 0.5) / kicks
        t.append(T_SETTLE + (gap * k + 6 + ph + node_offset) * period)
        q.append(Q_KICK * (1 if k % 2 == 0 else -1))
    return np.array(t), np.array(q)


def deck_kicks(hdr, net, vdd, band, vctrl, period, node, path, kicks=K_KICKS, stride=KICK_STRIDE,
               gap=KICK_GAP):
    t, q = kick_plan(period, kicks=kicks, stride=stride, gap=gap)
    pwl = ["0 0"]
    for tk, qk in zip(t, q):
        ip = qk / T_KICK
        pwl.append(f"{tk - T_KICK:.6e} 0 {tk:.6e} {ip:.6g} {tk + T_KICK:.6e} 0")
    tstop = t[-1] + (gap + 1) * period
    step = period / STEPS
    return "\n".join([f"* ISF of {node}: {kicks} kicks of +-{Q_KICK * 1e15:g} fC",
                      f".include {hdr}", f".include {net}"] + ring_lines(vdd, band, vctrl) + [
        f"IK 0 xr.{node} PWL({' '.join(pwl)})",
        ".options method=trap klu", ".control", "set num_threads=1",
        "save xr.n1",
        f"tran {step:.5g} {tstop:.6g} 0 {step:.5g}",
        f"wrdata {path} v(xr.n1)",
        "rusage time", ".endc", ".end", ""]), t, q


def parse_kicks(path, vdd, t_kicks, q):
    t, (v1,) = read_wrdata(path, 1)
    e = nz.edge_times(t, v1, vdd / 2)
    e = e[e > T_SETTLE]
    d, per, res = nz.kick_shifts(e, t_kicks, skip=1)
    th = nz.kick_phases(e, t_kicks, per)
    h = nz.isf(d, q, per)
    return dict(theta=th, h=h, period=per, resid=res, shift=d)


def check_equal_stages(delays, tol=DET_DELAY_TOL):
    """Raises unless n2 and n3 sit 2/3 and 1/3 of the cycle behind n1 (within tol), as three equal
    stages put them: the detector mode's delayed ISF stands on it."""
    for st, want in (("n2", 2 / 3), ("n3", 1 / 3)):
        d = delays[st]
        if not abs(d - want) <= tol:
            raise JitterError(f"settle: {st} sits {d:.4f} of the cycle behind n1, not {want:.4f}: "
                              "the stages are not equal, and n1's ISF delayed does not stand for "
                              "theirs")


def isf_delayed(k, delay):
    """A stage node's ISF as n1's (parse_kicks' k) delayed by `delay` of the cycle: the node's
    waveform is n1's that much later, so a kick on it at phase theta + delay acts as one on n1 at
    theta."""
    if not 0.0 <= delay < 1.0:
        raise JitterError(f"a stage delay of {delay!r} of the cycle")
    return dict(k, theta=np.mod(np.asarray(k["theta"]) + delay, 1.0), delayed_from="n1",
                delay=delay)


# ---------------------------------------------------------------- stage-local noise
def stage_nz_subckt(net):
    """ring_stage with its pull-up path's drain on OUTP and its pull-down path's on OUTN."""
    text = subckt_text(net, "ring_stage")
    lines = text.splitlines()
    head = lines[0].split()
    if head[1].lower() != "ring_stage":
        raise JitterError("ring_stage: unexpected header")
    lines[0] = " ".join([head[0], "ring_stage_nz"] + head[2:] + ["OUTP", "OUTN"])
    done = set()
    for i, ln in enumerate(lines):
        w = ln.split()
        if w and w[0].upper() in ("XP", "XN") and w[1].upper() == "OUT":
            w[1] = "OUTP" if w[0].upper() == "XP" else "OUTN"
            lines[i] = " ".join(w)
            done.add(w[0].upper())
    if done != {"XP", "XN"}:
        raise JitterError("ring_stage: the switches XP and XN on OUT were not found")
    lines[-1] = ".ends ring_stage_nz"
    return "\n".join(lines)


def deck_stage_noise(hdr, net, vdd, band, s):
    """.noise of each stage's three sides at every bias point; echo lines 'NZ i stage side ...'."""
    tl = " ".join(f"T{k}" for k in range(1, 16))
    lines = [f"* stage-local noise of the ring at band {band}", f".include {hdr}", f".include {net}",
             stage_nz_subckt(net), "VDD VDD 0 {vdd}", f"VPB PB 0 {s['lines']['dsum']:.6g}",
             f"VNB NB 0 {s['lines']['nbn']:.6g}", "VEN EN 0 {vdd}"]
    for k in range(1, 16):
        lines.append(f"VT{k} T{k} 0 {vdd if band >= k else 0:.6g}")
    for i, st in enumerate(STAGES):
        prev = STAGES[i - 1]
        lines.append(f"XS{i + 1} {prev} {st} EN PB NB {tl} VDD 0 {st}p {st}n ring_stage_nz")
        for side, node in zip(SIDES, (f"{st}p", f"{st}n", st)):
            lines += [f"VF{side}{st} {node} 0 {s['bias'][i][0]:.6g}",
                      f"HZ{side}{st} hz{side}{st} 0 VF{side}{st} 1"]
    lines += ["VDUM dum 0 dc 0 ac 1", "RDUM dum 0 1k", ".control", "set num_threads=1"]
    for b in range(N_BIAS):
        for i, st in enumerate(STAGES):
            for side in SIDES:
                lines.append(f"alter VF{side}{st} dc = {s['bias'][i][b]:.6g}")
        for st in STAGES:
            for side in SIDES:
                lines += [f"noise v(hz{side}{st}) vdum dec 1 {NZ_F[0]:g} {NZ_F[-1]:g}",
                          "setplot noise1", "let s = onoise_spectrum",
                          f"echo NZ {b} {st} {side} $&s", "destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_stage_noise(out):
    """{(stage, side): (A[N_BIAS], B[N_BIAS], alpha[N_BIAS])} in A^2/Hz."""
    got = {}
    for m in re.finditer(r"^NZ (\d+) (n\d) ([pno]) (.*)$", out, re.M):
        try:
            v = np.array([float(x) for x in m.group(4).split()])
        except ValueError:
            continue
        if len(v) == len(NZ_F):
            got[(int(m.group(1)), m.group(2), m.group(3))] = v ** 2
    res = {}
    for st in STAGES:
        for side in SIDES:
            a, b, al = [], [], []
            for k in range(N_BIAS):
                if (k, st, side) not in got:
                    raise JitterError(f"stage_noise: no spectrum at point {k}, {st}, {side}")
                x = nz.white_flicker(NZ_F, got[(k, st, side)])
                a.append(x[0])
                b.append(x[1])
                al.append(x[2])
            res[(st, side)] = (np.array(a), np.array(b), np.array(al))
    return res


# ---------------------------------------------------------------- common-mode sources
def ring_cm_subckt(net):
    """The ring with its three stages' starve gates on ports NBS and DSS apart from the lines nbn
    and dsum of its diodes (ports NBN, DSUM)."""
    text = subckt_text(net, "ring")
    lines = text.splitlines()
    lines[0] = lines[0].replace("ring", "ring_cm", 1) + " NBN DSUM NBS DSS"
    n = 0
    for i, ln in enumerate(lines):
        w = ln.split()
        if w and re.fullmatch(r"XS[123]", w[0], re.I) and [x.lower() for x in w[4:6]] == ["dsum", "nbn"]:
            w[4:6] = ["DSS", "NBS"]
            lines[i] = " ".join(w)
            n += 1
    if n != 3:
        raise JitterError(f"ring: {n} of the three stages found with gates on dsum and nbn")
    lines[-1] = ".ends ring_cm"
    return "\n".join(lines)


def deck_lines(hdr, net, vdd, band, vctrl, period, path):
    """The ring with its lines stepped +-DV_LINE at the stage gates: 5 runs, wrdata each."""
    tstop = T_SETTLE + 14 * period
    step = period / 100
    base = [f"* df/dV of the ring's starve lines at band {band}", f".include {hdr}",
            f".include {net}", ring_cm_subckt(net), "VDD VDD 0 {vdd}",
            f"IBN VDD IBN_RING {IBN_RING:g}", f"VC VCTRL 0 {vctrl:.6g}"] + band_bits(band, vdd) + [
        f"VEN EN 0 PWL(0 0 {T_EN:.4g} 0 {T_EN + 50e-12:.4g} {vdd:.6g})",
        "VBF BFAST 0 0",
        "XR VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD 0 NBN DSUM NBS DSS ring_cm",
        f"CL CKR 0 {C_LOAD:g}", "VLN NBS NBN dc 0", "VLP DSS DSUM dc 0",
        ".options method=trap klu", ".control", "set num_threads=1", "save xr.n1"]
    runs = [(0, 0), (DV_LINE, 0), (-DV_LINE, 0), (0, DV_LINE), (0, -DV_LINE)]
    for i, (dn, dp) in enumerate(runs):
        base += [f"alter VLN dc = {dn:g}", f"alter VLP dc = {dp:g}",
                 f"tran {step:.5g} {tstop:.6g} 0 {step:.5g}",
                 f"wrdata {path}.{i} v(xr.n1)", "destroy all"]
    base += ["rusage time", ".endc", ".end", ""]
    return "\n".join(base), runs


def lines_plan(period):
    """deck_lines' five settings (VLN, VLP) in one transient: (start, read from, read to) of each,
    s; the first from 0, read after T_SETTLE, each later one stepped at its start and read after
    DET_LINE_GAP periods, each read over LINE_PERIODS periods."""
    runs = [(0, 0), (DV_LINE, 0), (-DV_LINE, 0), (0, DV_LINE), (0, -DV_LINE)]
    win, t = [], T_SETTLE
    for i in range(len(runs)):
        start = 0.0 if i == 0 else t
        t0 = T_SETTLE if i == 0 else t + DET_LINE_GAP * period
        win.append((start, t0, t0 + LINE_PERIODS * period))
        t = t0 + LINE_PERIODS * period
    return runs, win


def deck_lines_one(hdr, net, vdd, band, vctrl, period, path):
    """The ring with its lines stepped +-DV_LINE at the stage gates, deck_lines' five settings one
    after another in one transient (lines_plan; steps of 20 ps), one wrdata."""
    runs, win = lines_plan(period)
    step = period / 100
    src = {}
    for key, col in (("VLN", 0), ("VLP", 1)):
        pts = [(0.0, 0.0)]
        for (start, _, _), r in zip(win[1:], runs[1:]):
            pts += [(start, pts[-1][1]), (start + 20e-12, r[col])]
        src[key] = " ".join(f"{a:.6e} {b:.6g}" for a, b in pts)
    tstop = win[-1][2] + period
    lines = [f"* df/dV of the ring's starve lines at band {band}, in one transient",
             f".include {hdr}", f".include {net}", ring_cm_subckt(net), "VDD VDD 0 {vdd}",
             f"IBN VDD IBN_RING {IBN_RING:g}", f"VC VCTRL 0 {vctrl:.6g}"] + band_bits(band, vdd) + [
        f"VEN EN 0 PWL(0 0 {T_EN:.4g} 0 {T_EN + 50e-12:.4g} {vdd:.6g})",
        "VBF BFAST 0 0",
        "XR VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD 0 NBN DSUM NBS DSS ring_cm",
        f"CL CKR 0 {C_LOAD:g}", f"VLN NBS NBN PWL({src['VLN']})",
        f"VLP DSS DSUM PWL({src['VLP']})",
        ".options method=trap klu", ".control", "set num_threads=1", "save xr.n1",
        f"tran {step:.5g} {tstop:.6g} 0 {step:.5g}",
        f"wrdata {path} v(xr.n1)", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines), runs, win


def parse_lines_one(path, vdd, runs, win):
    """parse_lines' figures from deck_lines_one's run; each setting's frequency from its edges in
    its read window. Raises when a setting has not settled (DET_LINE_DRIFT)."""
    t, (v,) = read_wrdata(path, 1)
    e = nz.edge_times(t, v, vdd / 2)
    f, drift = [], []
    for i, (_, a, b) in enumerate(win):
        x = e[(e > a) & (e <= b)]
        if len(x) < 8:
            raise JitterError(f"{path}: {len(x)} edges in the read window of setting {i}")
        h = len(x) // 2
        f.append(1.0 / np.polyfit(np.arange(len(x)), x, 1)[0])
        drift.append(1.0 / np.polyfit(np.arange(len(x) - h), x[h:], 1)[0]
                     - 1.0 / np.polyfit(np.arange(h), x[:h], 1)[0])
    k_n = (f[1] - f[2]) / (2 * DV_LINE)
    k_p = (f[3] - f[4]) / (2 * DV_LINE)
    for i, d in enumerate(drift):
        shift = min(abs(k_n), abs(k_p)) * DV_LINE
        if not abs(d) <= DET_LINE_DRIFT * shift:
            raise JitterError(f"lines: setting {i} drifts {d / 1e3:.1f} kHz over its window "
                              f"against {shift / 1e3:.1f} kHz for {DV_LINE * 1e3:g} mV: "
                              "not settled")
    return dict(f0=f[0], k_nbn=k_n, k_dsum=k_p, f_runs=f, drift=drift)


def parse_lines(path, vdd, runs):
    f = []
    for i in range(len(runs)):
        t, (v,) = read_wrdata(f"{path}.{i}", 1)
        e = nz.edge_times(t, v, vdd / 2)
        e = e[e > T_SETTLE]
        if len(e) < 8:
            raise JitterError(f"{path}.{i}: {len(e)} edges after the settling")
        f.append(1.0 / np.polyfit(np.arange(len(e)), e, 1)[0])
    k_n = (f[1] - f[2]) / (2 * DV_LINE)
    k_p = (f[3] - f[4]) / (2 * DV_LINE)
    return dict(f0=f[0], k_nbn=k_n, k_dsum=k_p, f_runs=f)


def deck_cm_noise(hdr, net, vdd, band, vctrl, s, k):
    """.noise of K_nbn v(nbn) + K_dsum v(dsum) (Hz/sqrt(Hz)), the stage nodes forced at the cycle's
    mean: XA with an ideal IBN_RING, XB with the bias cell's."""
    vm = [float(np.mean(s["bias"][i])) for i in range(3)]
    lines = [f"* the ring's common-mode noise at band {band}", f".include {hdr}", f".include {net}",
             ring_cm_subckt(net), "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VBF BFAST 0 0",
             f"VC VCTRL 0 {vctrl:.6g}"
             ] + band_bits(band, vdd)
    for x in ("a", "b"):
        lines += [f"XR{x} VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST ibn{x} ckr{x} VDD 0 nbn{x} dsum{x} "
                  f"nbs{x} dss{x} ring_cm",
                  f"VLN{x} nbs{x} nbn{x} dc 0", f"VLP{x} dss{x} dsum{x} dc 0",
                  f"CL{x} ckr{x} 0 {C_LOAD:g}",
                  f"EKN{x} kn{x} 0 nbn{x} 0 {k['k_nbn']:.6g}",
                  f"EKP{x} cm{x} kn{x} dsum{x} 0 {k['k_dsum']:.6g}"]
        for i, st in enumerate(STAGES):
            lines.append(f"VF{x}{st} xr{x}.{st} 0 {vm[i]:.6g}")
    lines += [f"IBN VDD ibna {IBN_RING:g}",
              fitter.inst(net, "BI", "bias", {"IBN_RING": "ibnb", "IBN_PUMP": "ibnp"}),
              "VIP ibnp 0 0.6",
              "VDUM dum 0 dc 0 ac 1", "RDUM dum 0 1k", ".control", "set num_threads=1",
              "op", "echo OP ibn_a $&v(ibna) ibn_b $&v(ibnb) nbn $&v(nbna) dsum $&v(dsuma)",
              "destroy all"]
    for x in ("a", "b"):
        lines += ["noise v(cm%s) vdum dec 10 1e3 1e9" % x, "setplot noise1",
                  "let s = onoise_spectrum", "let f = frequency",
                  f"echo CMF {x} $&f", f"echo CM {x} $&s", "destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_spectra(out, tag):
    """{key: (f, S)} from 'TAGF key f...' and 'TAG key s...' lines (S squared)."""
    fs, ss = {}, {}
    for m in re.finditer(rf"^{tag}F (\w+) (.*)$", out, re.M):
        fs[m.group(1)] = np.array([float(x) for x in m.group(2).split()])
    for m in re.finditer(rf"^{tag} (\w+) (.*)$", out, re.M):
        ss[m.group(1)] = np.array([float(x) for x in m.group(2).split()]) ** 2
    res = {}
    for key in ss:
        if key not in fs or len(fs[key]) != len(ss[key]) or len(fs[key]) < 10:
            raise JitterError(f"{tag} {key}: frequencies and spectrum do not match")
        res[key] = (fs[key], ss[key])
    return res


# ---------------------------------------------------------------- the pump
def deck_pump_noise(hdr, net, vdd, vctrl, code):
    """.noise of the pump's net current into VCTRL at the lock voltage, the 1x leg's up and down
    switches both on (as in the overlap of each cycle at lock), at this trim code."""
    lines = [f"* the pump's noise at code {code}, VCTRL {vctrl:.4f} V", f".include {hdr}",
             f".include {net}", "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VIR IBN_RING 0 0.6",
             fitter.inst(net, "B", "bias"), f"VC VCTRL 0 {vctrl:.6g}", "HZ hz 0 VC 1",
             "VU1 UP1 0 {vdd}", "VD1 DN1 0 {vdd}", "VUP UP 0 0", "VDN DN 0 0",
             "VG0 GEAR0 0 {vdd}", "VG1 GEAR1 0 0", "VG2 GEAR2 0 0"]
    for k in range(6):
        lines.append(f"VT{k} TRIM{k} 0 {'{vdd}' if (code >> k) & 1 else 0}")
    lines += [fitter.inst(net, "P", "pump"), "VDUM dum 0 dc 0 ac 1", "RDUM dum 0 1k",
              ".control", "set num_threads=1", "op", "echo PUMPOP i_vc $&i(vc)",
              "noise v(hz) vdum dec 10 1e3 1e9", "setplot noise1",
              "let s = onoise_spectrum", "let f = frequency",
              "echo PNF pump $&f", "echo PN pump $&s", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_pulse(hdr, net, vdd):
    """edgeshape + pfd_pre at zero error, UP1 and DN1 loaded as in cells/pll.spice plus the pump's
    input gates (10 fF each, the pump bench's load): the width of each pulse."""
    tp, t0 = 20e-9, 5e-9
    pwl = ["0 0"]
    for k in range(4):
        tr = t0 + k * tp
        pwl.append(f"{tr - 25e-12:.6g} 0 {tr + 25e-12:.6g} {{vdd}} {tr + 10e-9:.6g} {{vdd}} "
                   f"{tr + 10.05e-9:.6g} 0")
    lines = ["* pfd_pre's pulse widths at zero error", f".include {hdr}", f".include {net}",
             "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", f"VREF REF 0 PWL({' '.join(pwl)})",
             f"VFB FB 0 PWL({' '.join(pwl)})", fitter.inst(net, "E", "edgeshape"),
             fitter.inst(net, "PP", "pfd_pre"), "CWUP1 UP1 0 20f", "CWDN1 DN1 0 20f",
             "CWREFP REFP 0 2f", "CWFBP FBP 0 2f", ".options method=trap klu", ".control",
             "set num_threads=1", f"tran 2p {t0 + 4 * tp:.6g} 0 5p"]
    for k in (2, 3):
        a = t0 + k * tp - 1e-9
        lines += [f"meas tran ur{k} WHEN v(up1)={vdd / 2:.6g} TD={a:.6g} RISE=1",
                  f"meas tran uf{k} WHEN v(up1)={vdd / 2:.6g} TD={a:.6g} FALL=1",
                  f"meas tran dr{k} WHEN v(dn1)={vdd / 2:.6g} TD={a:.6g} RISE=1",
                  f"meas tran df{k} WHEN v(dn1)={vdd / 2:.6g} TD={a:.6g} FALL=1",
                  f"let wu{k} = uf{k} - ur{k}", f"let wd{k} = df{k} - dr{k}",
                  f"echo PULSE {k} $&wu{k} $&wd{k}"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_pulse(out):
    w = []
    for m in re.finditer(r"^PULSE (\d) (\S+) (\S+)\s*$", out, re.M):
        try:
            w.append((float(m.group(2)), float(m.group(3))))
        except ValueError:
            continue
    if len(w) != 2 or not all(0 < x < 5e-9 for p in w for x in p):
        raise JitterError(f"pulse: widths not measured ({w})")
    return dict(w_up=float(np.mean([p[0] for p in w])), w_dn=float(np.mean([p[1] for p in w])))


# ---------------------------------------------------------------- all decks of a corner
def measure(hdr, net, workdir, vdd, band, vctrl, code, f_guess, mode="full"):
    """Every deck at this corner; returns the raw figures the estimate needs. mode "full": every
    stage node kicked, the lines in five runs (the model bench's estimate); "detector": n1 alone
    kicked (DET_KICKS), n2's and n3's ISF n1's delayed by their measured delays, and the lines in
    one transient (the loop bench's error at the detector)."""
    if mode not in MODES:
        raise ValueError(f"jitter.measure: mode {mode!r} is not one of {MODES}")
    full = mode == "full"
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    p_guess = 1.0 / f_guess
    sp = os.path.join(workdir, "settle.txt")
    run(workdir, "jit_settle", deck_settle(hdr, net, vdd, band, vctrl, p_guess, sp))
    s = parse_settle(sp, vdd)
    per = s["period"]
    log(f"  ring at band {band}, {vctrl:.4f} V: {1e-6 / per:.3f} MHz, lines nbn "
        f"{s['lines']['nbn']:.4f} V, dsum {s['lines']['dsum']:.4f} V")
    kick_decks = {}
    kicked = STAGES if full else STAGES[:1]
    plan = {} if full else dict(kicks=DET_KICKS, stride=DET_KICK_STRIDE)
    for st in kicked:
        path = os.path.join(workdir, f"kick_{st}.txt")
        text, tk, qk = deck_kicks(hdr, net, vdd, band, vctrl, per, st, path, **plan)
        kick_decks[st] = (text, tk, qk, path)
    lp = os.path.join(workdir, "lines.txt")
    if full:
        lines_text, runs = deck_lines(hdr, net, vdd, band, vctrl, per, lp)
    else:
        lines_text, runs, win = deck_lines_one(hdr, net, vdd, band, vctrl, per, lp)
    tasks = [("kick", st) for st in kicked] + [("lines", None), ("stage", None), ("pump", None),
                                               ("pulse", None)]

    def work(task):
        kind, key = task
        if kind == "kick":
            return run(workdir, f"jit_kick_{key}", kick_decks[key][0])
        if kind == "lines":
            return run(workdir, "jit_lines", lines_text)
        if kind == "stage":
            return run(workdir, "jit_stage_noise", deck_stage_noise(hdr, net, vdd, band, s))
        if kind == "pump":
            return run(workdir, "jit_pump_noise", deck_pump_noise(hdr, net, vdd, vctrl, code))
        return run(workdir, "jit_pulse", deck_pulse(hdr, net, vdd))

    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        out = dict(zip(tasks, ex.map(work, tasks)))
    kicks = {}
    for st in kicked:
        _, tk, qk, path = kick_decks[st]
        kicks[st] = parse_kicks(path, vdd, tk, qk)
        log(f"  ISF {st}: period {kicks[st]['period'] * 1e12:.3f} ps, fit residual "
            f"{kicks[st]['resid'] * 1e15:.1f} fs, |h| max {np.max(np.abs(kicks[st]['h'])):.4g} rad/C")
    if not full:
        s["delays"] = settle_delays(sp, vdd, per)
        check_equal_stages(s["delays"])
    for st in STAGES:
        if st not in kicks:
            kicks[st] = isf_delayed(kicks[STAGES[0]], s["delays"][st])
            log(f"  ISF {st}: n1's delayed by {s['delays'][st]:.4f} of the cycle")
    stage = parse_stage_noise(out[("stage", None)])
    k = parse_lines(lp, vdd, runs) if full else parse_lines_one(lp, vdd, runs, win)
    log(f"  lines: K_nbn {k['k_nbn'] / 1e6:.1f} MHz/V, K_dsum {k['k_dsum'] / 1e6:.1f} MHz/V")
    cm_out = run(workdir, "jit_cm_noise", deck_cm_noise(hdr, net, vdd, band, vctrl, s, k))
    cm = parse_spectra(cm_out, "CM")
    if set(cm) != {"a", "b"}:
        raise JitterError("cm_noise: both spectra are needed")
    pump = parse_spectra(out[("pump", None)], "PN")
    if "pump" not in pump:
        raise JitterError("pump_noise: no spectrum")
    pulse = parse_pulse(out[("pulse", None)])
    log(f"  pfd_pre at zero error: UP1 {pulse['w_up'] * 1e12:.0f} ps, DN1 "
        f"{pulse['w_dn'] * 1e12:.0f} ps; jitter decks {time.time() - t0:.0f} s wall")
    return dict(settle=s, kicks=kicks, stage=stage, lines=k, cm=cm, pump=pump["pump"],
                pulse=pulse, mode=mode)


# ---------------------------------------------------------------- the estimate
GRID = 2048           # phase points of the cycle for the ISF's means
F_HF = (50e6, 1e9)    # where the pump's white level is read (the cycle's harmonics)


def header_temp(hdr):
    """The corner's temperature from the header's .temp line, C."""
    m = re.findall(r"^\.temp\s+([-+0-9.eE]+)", open(hdr).read(), re.M | re.I)
    if not m:
        raise JitterError(f"{hdr}: no .temp line")
    return float(m[-1])


def log_interp(f_new, f, s):
    """A spectrum on new frequencies, linear in log f and log S (held beyond its ends)."""
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(s, 1e-300))))


def isf_linearity(th, h):
    """rms difference of the Fourier fits (6 harmonics, fewer where a half has fewer than 13
    kicks) of the +kick and -kick halves over the rms ISF, %: a phase shift not linear in the kick
    shows as their difference."""
    th, h = np.asarray(th), np.asarray(h)
    g = np.linspace(0, 1, GRID, endpoint=False)
    m = min(6, (len(h) // 2 - 1) // 2)
    a = nz.fourier_fit(th[0::2], h[0::2], m)(g)
    b = nz.fourier_fit(th[1::2], h[1::2], m)(g)
    return float(np.sqrt(np.mean((a - b) ** 2)) / np.sqrt(np.mean(h ** 2)) * 100)


def estimate(m, edges, fit, band, code, temp_c, f_out=nz.F_OUT, n=16):
    """Every source's output timing spectrum over the integration band, through the sampled loop
    at this band and pump code. m: measure()'s figures; edges: bench/edgenoise.py's."""
    from model import pllmodel as pm
    f = nz.band_grid()
    p = pm.loop_params(fit, band, code, n, gear=1)
    h2, e2 = nz.shaping(p, f)
    fr = pm.FREF
    f_ring = 1.0 / m["settle"]["period"]
    src, info = {}, {}
    g = np.linspace(0, 1, GRID, endpoint=False)

    # the ring's stage-local sources through the ISF
    ring_w = ring_f = np.zeros_like(f)
    lin = []
    for st in STAGES:
        k = m["kicks"][st]
        h = nz.periodic_interp(k["theta"], k["h"], g)
        lin.append(isf_linearity(k["theta"], k["h"]))
        thb = np.arange(N_BIAS) / N_BIAS
        for side in SIDES:
            a, b, al = m["stage"][(st, side)]
            ag = nz.periodic_interp(thb, a, g)
            bg = nz.periodic_interp(thb, b, g)
            alpha = float(np.median(al[b > 0])) if np.any(b > 0) else 1.0
            _, c_w, c_f = nz.sphi_isf(f, h, ag, bg, alpha)
            ring_w = ring_w + c_w / (2 * np.pi * f) ** 2
            ring_f = ring_f + c_f / f ** alpha / (2 * np.pi * f) ** 2
            info[f"isf_{st}_{side}"] = dict(c_w=c_w, c_f=c_f, alpha=alpha)
    info["isf_lin_pct"] = max(lin)
    src["ring_white"] = nz.timing(ring_w, f_ring) * e2
    src["ring_flicker"] = nz.timing(ring_f, f_ring) * e2

    # the common-mode sources: the chain and lines (ideal IBN_RING), the bias cell's IBN_RING
    fa, sa = m["cm"]["a"]
    fb_, sb = m["cm"]["b"]
    s_chain = log_interp(f, fa, sa) / f ** 2
    s_both = log_interp(f, fb_, sb) / f ** 2
    src["ring_lines"] = nz.timing(s_chain, f_ring) * e2
    src["bias_ibn_ring"] = nz.timing(np.maximum(s_both - s_chain, 0.0), f_ring) * e2

    # the filter resistor on VCTRL
    kv = fit.kvco(band, p["vlock"])
    sv = nz.sv_filter_r(f, float(fit.r[0]), fit.c1, fit.c2, temp_c)
    src["filter_r"] = nz.timing(nz.sphi_sensitivity(f, kv, sv), f_ring) * e2

    # the pump: its net current's noise gated by the 1x leg's conduction, as a charge over its gain
    fp, spn = m["pump"]
    d = 0.5 * (m["pulse"]["w_up"] + m["pulse"]["w_dn"]) * fr
    hf = (fp >= F_HF[0]) & (fp <= F_HF[1])
    s_hf = float(np.mean(spn[hf]))
    s_avg = d ** 2 * log_interp(f, fp, spn) + (d - d ** 2) * s_hf
    src["pump"] = s_avg / (p["i"] * fr) ** 2 * h2
    info["pump_duty"] = d

    # the reference and the edges inside the loop, as timing at the detector's input
    src["reference"] = nz.timing(nz.ref_sphi(f), fr) * h2
    for key in ("edgeshape_ref", "edgeshape_fb", "fbdiv"):
        src[key] = nz.white_edges(edges[key]["sigma_s"], fr, f) * h2
    # the pump's charge follows UP1's edge less DN1's: both edges' jitter
    pe = edges["pfd_pre"].get("sigma_edges_s")
    if not pe or set(pe) != {"up1", "dn1"}:
        raise JitterError("edgenoise: pfd_pre's UP1 and DN1 edges are both needed")
    src["pfd_pre"] = nz.white_edges(math.hypot(pe["up1"], pe["dn1"]), fr, f) * h2
    # outdiv and obuf into 150 fF, outside the loop; where edgenoise's detector mode left their
    # deck out, their spectrum and the output's jitter are not given (nan)
    if "outdiv_obuf" in edges:
        src["outdiv_obuf"] = nz.white_edges(edges["outdiv_obuf"]["sigma_s"], f_out, f)
        tot, each, rms = nz.budget(f, src)
    else:
        _, each, _ = nz.budget(f, src)
        src["outdiv_obuf"] = np.full_like(f, np.nan)
        each["outdiv_obuf"] = rms = float("nan")
        tot = np.full_like(f, np.nan)
        info["not_given"] = ["outdiv_obuf", "total", "rms"]
    info.update(loop=p, kvco=kv, f_ring=f_ring)
    return dict(f=f, sources=src, total=tot, each=each, rms=rms, info=info)


# ---------------------------------------------------------------- the supply (review J4)
# VDD reaches the ring's frequency by two paths: the ring's own devices (the stages' swing, the
# mirrors' and the follower's drains), seen alone with an ideal IBN_RING (K_ideal), and the bias
# cell's IBN_RING, which moves with VDD and reaches the stages only through the 28 kHz line nbf.
# Stepped runs give both at DC (K_bias with the bias cell); an .ac of nbf against VDD gives the
# second path's shape H(f), so that
#
#     K(f) = K_ideal + (K_bias - K_ideal) H(f) / H(0),    S_f(f) = |K(f)|^2 S_vdd(f)  (Hz^2/Hz)
#
# and the ring's phase noise S_f / f^2 reaches the output through 1 / (1 + L), as the ring's other
# common-mode sources. The supply's path through the pump, the dividers and the buffers is not in
# it.
DV_SUPPLY = 5e-3          # VDD step for df/dVDD, V (both signs)
SUPPLY_PERIODS = 22       # ring periods a run after T_SETTLE: about 20 edges for the frequency
SUPPLY_RMS = 1e-3         # the stated supply noise: 1 mV rms, white from 10 kHz to 25 MHz
SUPPLY_BAND = (10e3, 25e6)
SUPPLY_SETTLED = 0.1      # a run's frequency drift (second half of its edges less the first) at
                          # most this share of the shift that DV_SUPPLY makes
SUPPLY_AC = (1.0, 1e8, 10)  # the .ac of nbf against VDD: from, to (Hz), points a decade
SUPPLY_AC_AGREE = (0.1, 1e-3)  # the .ac's d(nbf)/dVDD at its lowest frequency against the stepped
                               # runs': within this share of the stepped value plus this many V/V


def deck_supply(hdr, net, vdd, band, vctrl, period, path):
    """The ring's supply pushing: two rings at this band and VCTRL (held against ground), XA with an
    ideal IBN_RING, XB fed by the bias cell on the same VDD, as on the chip; runs at VDD, VDD +
    DV_SUPPLY and VDD - DV_SUPPLY (each from its own operating point, so the 5.6 us filter on the
    ring's reference line starts settled), one wrdata each. The band bits and both EN follow VDD."""
    tstop = T_SETTLE + SUPPLY_PERIODS * period
    step = period / 100
    bits = [f"VB{k} BAND{k} {'VDD' if (band >> k) & 1 else '0'} 0" for k in range(4)]
    lines = [f"* the ring's supply pushing at band {band}, VCTRL {vctrl:.4f} V", f".include {hdr}",
             f".include {net}", f"VDD VDD 0 {vdd:.6g}", f"VC VCTRL 0 {vctrl:.6g}"] + bits + [
        f"VENR enr 0 PWL(0 0 {T_EN:.4g} 0 {T_EN + 50e-12:.4g} 1)", "BEN EN 0 V = v(VDD) * v(enr)",
        "VBF BFAST 0 0",
        "XRA VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST ibna ckra VDD 0 ring",
        f"CLA ckra 0 {C_LOAD:g}", f"IBNA VDD ibna {IBN_RING:g}",
        "XRB VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST ibnb ckrb VDD 0 ring",
        f"CLB ckrb 0 {C_LOAD:g}",
        "VBE ben VDD 0", "VIP ibnp 0 0.6",
        fitter.inst(net, "BI", "bias", {"EN": "ben", "IBN_RING": "ibnb", "IBN_PUMP": "ibnp"}),
        ".options method=trap klu", ".control", "set num_threads=1",
        "save xra.n1 xrb.n1 xrb.nbf"]
    runs = [vdd, vdd + DV_SUPPLY, vdd - DV_SUPPLY]
    for i, v in enumerate(runs):
        lines += [f"alter VDD dc = {v:.6g}", f"tran {step:.5g} {tstop:.6g} 0 {step:.5g}",
                  f"wrdata {path}.{i} v(xra.n1) v(xrb.n1) v(xrb.nbf)", "destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines), runs


def deck_supply_ac(hdr, net, vdd, band, vctrl):
    """.ac of the bias cell's path: v(nbf) of ring XB (fed by the bias cell, as in deck_supply) for
    1 V of VDD, SUPPLY_AC's frequencies; the ring stopped (EN low: nbf carries nothing from the
    stages, only the gates of XMPRE and XMFB), the default solver."""
    f1, f2, per_dec = SUPPLY_AC
    bits = [f"VB{k} BAND{k} {'VDD' if (band >> k) & 1 else '0'} 0" for k in range(4)]
    return "\n".join([
        f"* the supply's path through the bias cell to the ring's line nbf, band {band}",
        f".include {hdr}", f".include {net}", f"VDD VDD 0 dc {vdd:.6g} ac 1",
        f"VC VCTRL 0 {vctrl:.6g}"] + bits + [
        "VEN EN 0 0", "VBF BFAST 0 0",
        "XRB VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST ibnb ckrb VDD 0 ring",
        f"CLB ckrb 0 {C_LOAD:g}", "VBE ben VDD 0", "VIP ibnp 0 0.6",
        fitter.inst(net, "BI", "bias", {"EN": "ben", "IBN_RING": "ibnb", "IBN_PUMP": "ibnp"}),
        ".control", "set num_threads=1",
        "op", "let nbf0 = v(xrb.nbf)", "echo SOP $&nbf0", "destroy all",
        f"ac dec {per_dec:d} {f1:g} {f2:g}",
        "let fq = real(frequency)", "let hr = real(v(xrb.nbf))", "let hi = imag(v(xrb.nbf))",
        "echo SACF $&fq", "echo SACR $&hr", "echo SACI $&hi",
        "rusage time", ".endc", ".end", ""])


def edge_frequency(e):
    """The frequency of a run of edges (least squares over all of them), Hz."""
    return 1.0 / np.polyfit(np.arange(len(e)), e, 1)[0]


def parse_supply(path, runs):
    """df/dVDD with the bias cell (k_bias) and with an ideal IBN_RING (k_ideal), Hz/V; each run's
    frequency, its drift (the second half of its edges less the first), the filtered reference
    line nbf's mean and its drift over the read window, and d(nbf)/dVDD (V/V). Raises when a run
    has not settled."""
    f = {"a": [], "b": []}
    drift = {"a": [], "b": []}
    nbf, nbf_drift = [], []
    for i, v in enumerate(runs):
        t, (va, vb, vn) = read_wrdata(f"{path}.{i}", 3)
        for key, x in (("a", va), ("b", vb)):
            e = nz.edge_times(t, x, v / 2)
            e = e[e > T_SETTLE]
            if len(e) < 16:
                raise JitterError(f"{path}.{i}: ring {key} gave {len(e)} edges after the settling")
            h = len(e) // 2
            f[key].append(edge_frequency(e))
            drift[key].append(edge_frequency(e[h:]) - edge_frequency(e[:h]))
        sel = t > T_SETTLE
        nbf.append(float(np.mean(vn[sel])))
        nbf_drift.append(float(vn[sel][-1] - vn[sel][0]))
    k = {key: (f[key][1] - f[key][2]) / (2 * DV_SUPPLY) for key in f}
    for key in f:
        shift = abs(k[key]) * DV_SUPPLY
        worst = max(abs(d) for d in drift[key])
        if not shift > 0 or not worst <= SUPPLY_SETTLED * shift:
            raise JitterError(f"supply: ring {key} drifts {worst / 1e3:.1f} kHz within a run "
                              f"against {shift / 1e3:.1f} kHz for {DV_SUPPLY * 1e3:g} mV: "
                              "not settled")
    return dict(k_bias=k["b"], k_ideal=k["a"], f_bias=f["b"], f_ideal=f["a"],
                drift_bias=drift["b"], drift_ideal=drift["a"], nbf=nbf, nbf_drift=nbf_drift,
                dnbf_dvdd=(nbf[1] - nbf[2]) / (2 * DV_SUPPLY),
                curvature=(f["b"][1] + f["b"][2] - 2 * f["b"][0]) / DV_SUPPLY ** 2)


def parse_supply_ac(out):
    """The .ac's frequencies (Hz), v(nbf) per volt of VDD (complex), nbf's operating point (V)."""
    got = {}
    for tag in ("SOP", "SACF", "SACR", "SACI"):
        m = re.findall(rf"^{tag} (.*)$", out, re.M)
        try:
            got[tag] = np.array([float(x) for x in m[-1].split()]) if m else np.array([])
        except ValueError:
            got[tag] = np.array([])
    f, hr, hi = got["SACF"], got["SACR"], got["SACI"]
    if len(got["SOP"]) != 1 or len(f) < 10 or len(hr) != len(f) or len(hi) != len(f):
        raise JitterError("supply ac: nbf's operating point or its transfer was not read")
    h = hr + 1j * hi
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)) or not abs(h[0]) > 0:
        raise JitterError("supply ac: the transfer is not finite, or nothing reaches nbf at DC")
    return dict(f=f, h=h, nbf_op=float(got["SOP"][0]))


def corner_3db(f, h):
    """The first frequency (Hz) where |h| falls below |h(f[0])| / sqrt(2), log-interpolated; None
    when it stays above."""
    a = np.abs(np.asarray(h)) / abs(h[0])
    k = np.nonzero(a < 1 / math.sqrt(2))[0]
    if len(k) == 0 or k[0] == 0:
        return None
    i = k[0]
    x = np.interp(1 / math.sqrt(2), [a[i], a[i - 1]], [math.log(f[i]), math.log(f[i - 1])])
    return float(math.exp(x))


def supply_k(f, k_ideal, k_bias, f_ac, h_ac):
    """K(f) = K_ideal + (K_bias - K_ideal) H(f) / H(0), Hz/V, complex, on f: H interpolated in log
    f (real and imaginary parts) from the .ac's points, H(0) its lowest frequency's value."""
    x = np.log(np.asarray(f, float))
    xa = np.log(np.asarray(f_ac, float))
    h = np.asarray(h_ac, complex)
    if x[0] < xa[0] or x[-1] > xa[-1]:
        raise JitterError("supply: the .ac does not span the integration band")
    hn = (np.interp(x, xa, h.real) + 1j * np.interp(x, xa, h.imag)) / h[0]
    return k_ideal + (k_bias - k_ideal) * hn


def measure_supply(hdr, net, workdir, vdd, band, vctrl, period):
    """The supply decks at this corner: parse_supply's figures, the .ac (f_ac, h_ac, nbf_op), the
    bias path's -3 dB frequency and the decks' CPU time (s)."""
    import resource
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, "supply.txt")
    text, runs = deck_supply(hdr, net, vdd, band, vctrl, period, path)

    def cpu():
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime

    c0 = cpu()
    run(workdir, "jit_supply", text)
    c1 = cpu()
    out = run(workdir, "jit_supply_ac", deck_supply_ac(hdr, net, vdd, band, vctrl))
    c2 = cpu()
    s = parse_supply(path, runs)
    ac = parse_supply_ac(out)
    rel, floor = SUPPLY_AC_AGREE
    if not abs(ac["h"][0].real - s["dnbf_dvdd"]) <= rel * abs(s["dnbf_dvdd"]) + floor:
        raise JitterError(f"supply: d(nbf)/dVDD {ac['h'][0].real:.4g} V/V in the .ac against "
                          f"{s['dnbf_dvdd']:.4g} V/V from the stepped runs: the bias path's split "
                          "does not hold")
    s.update(f_ac=ac["f"], h_ac=ac["h"], nbf_op=ac["nbf_op"],
             f3db_bias=corner_3db(ac["f"], ac["h"]),
             cpu_s=c2 - c0, cpu_tran_s=c1 - c0, cpu_ac_s=c2 - c1)
    f3 = "none below {:g} Hz".format(SUPPLY_AC[1]) if s["f3db_bias"] is None else \
        f"{s['f3db_bias'] / 1e3:.1f} kHz"
    log(f"  supply: df/dVDD {s['k_bias'] / 1e6:.1f} MHz/V with the bias cell, "
        f"{s['k_ideal'] / 1e6:.1f} MHz/V with an ideal IBN_RING (+-{DV_SUPPLY * 1e3:g} mV about "
        f"{vdd:g} V; at {vdd:g} V {s['f_bias'][0] / 1e6:.3f} and {s['f_ideal'][0] / 1e6:.3f} MHz); "
        f"largest drift within a run {max(map(abs, s['drift_bias'] + s['drift_ideal'])) / 1e3:.1f} "
        f"kHz; d(nbf)/dVDD {s['dnbf_dvdd'] * 1e3:.2f} mV/V stepped, "
        f"{ac['h'][0].real * 1e3:.2f} mV/V in the .ac at {ac['f'][0]:g} Hz, its -3 dB {f3}; "
        f"decks {s['cpu_tran_s']:.1f} + {s['cpu_ac_s']:.1f} s CPU")
    return s


def s_vdd_white(v_rms=SUPPLY_RMS, band=SUPPLY_BAND):
    """One-sided density of white supply noise of v_rms over band, V^2/Hz."""
    return v_rms ** 2 / (band[1] - band[0])


def supply_jitter(f, e2, k_vdd, f_ring, s_vdd):
    """Supply noise s_vdd (V^2/Hz) as frequency noise |K_vdd|^2 s_vdd at the ring (K_vdd in Hz/V, a
    number or a complex K(f) on f), its phase S_f / f^2 through the ring's error transfer
    e2 = |1 / (1 + L)|^2 as the ring's other common-mode sources: its rms over f (s) and its output
    timing spectrum (s^2/Hz)."""
    f = np.asarray(f, float)
    s_f = np.abs(np.asarray(k_vdd)) ** 2 * np.asarray(s_vdd, float)
    s_t = nz.timing(s_f / f ** 2, f_ring) * np.asarray(e2, float)
    return nz.rms_jitter(f, s_t), s_t


def supply_estimate(s, f, e2, v_rms=SUPPLY_RMS, band=SUPPLY_BAND):
    """The jitter of v_rms of white supply noise over band through the loop's e2 on f, from
    measure_supply's figures s: with K(f) (the bias path through nbf's filter; the figure), with
    K_bias at every frequency (no credit for the filter: an upper bound) and with K_ideal alone
    (the bias path filtered away: a lower bound). rms in s; the figure's timing spectrum."""
    sv = s_vdd_white(v_rms, band)
    f_ring = s["f_bias"][0]
    k = supply_k(f, s["k_ideal"], s["k_bias"], s["f_ac"], s["h_ac"])
    rms, s_t = supply_jitter(f, e2, k, f_ring, sv)
    hi, _ = supply_jitter(f, e2, s["k_bias"], f_ring, sv)
    lo, _ = supply_jitter(f, e2, s["k_ideal"], f_ring, sv)
    return dict(rms=rms, s_t=s_t, rms_no_filter=hi, rms_ideal_ibn=lo)
