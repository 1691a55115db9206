"""Jitter cross-check (`make jittercheck`, once, outside CI; design review H4): the free-running ring
in a transient with seeded white noise currents, against the prediction of its impulse sensitivity
function (ISF). python3 bench/jittercheck.py OUTDIR DOC

The ring is bench/jitter.py's (ring_lines, deck_settle) at tt, band BAND, VCTRL, on a netlist that
this script writes into OUTDIR: cells/*.spice concatenated, nested subcircuits moved to the top
level (the sign-off netlist is flat), and a tt header of the kit.

Each stage node gets two noise currents, its pull-up side p and its pull-down side n, sized from
bench/jitter.py's stage-local .noise at the same point: the white part A of each side at the N_BIAS
bias points, times a power scale S. A side's current is g(theta) w(t): w is unit white noise,
independent N(0, 1) samples every DT, linear between (numpy, fixed seeds, one stream a source), whose
one-sided spectrum is 2 DT sinc^4(f DT); g follows the cycle through a table of the stage's own
(input, output) voltages. Their pseudo-angle

    x = v(in) - vdd/2,  y = v(out) - vdd/2,  a = 1 - x/(|x| + |y|) for y >= 0, 3 + x/(|x| + |y|) else

runs once round 0..4 in a cycle (checked on the settled waveform), so g(a) = sqrt(S A(theta(a)) /
(2 DT)) reproduces A over the cycle with no clock of its own.

For white noise d(phi)/dt has the one-sided spectrum c = sum over sources of mean(h^2 A) (model/
noise.py sphi_isf's c_w), with h the ISF in rad/C from bench/jitter.py's kick decks. Then

    sigma_phi(tau)^2 = c tau / 2,   sigma_t(k)^2 = c k T / 2 / (2 pi f0)^2

The prediction for the transient takes A as injected (the table read along the settled waveform)
and the samples' roll-off at the harmonics (sum over m of |Gamma_m|^2 2 DT sinc^4(m DT / T), Gamma =
h g). The transient's edges (n1 rising through vdd/2) give sigma_t(k), k = 1..K_MAX, over all
overlapping spans, and c_meas = 2 b (2 pi f0)^2 / T from the accumulating part b of the period
variance; the fit sigma_t^2 = a + b k over k checks that it accumulates as white noise does. Three
transients: S = 0 (the simulation's own edge-time scatter, the same deck), and two scales with seeds
of their own, whose rescaled figures must agree (the ring linear in the noise).
"""
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
from model import noise as nz  # noqa: E402
import jitter as jt  # noqa: E402

VDD = 1.8
BAND = 5
VCTRL = 0.80          # near 800 MHz at tt, band 5
F_GUESS = 780e6       # for the settling run's step and length only
SCALES = (16.0, 64.0) # power scales on the .noise white level (amplitude 4 and 8)
N_CYC = 1500          # cycles measured in each noise run
N_CYC_SCATTER = 300   # cycles measured in the run without noise (deviations() needs 4 K_MAX)
SKIP_CYC = 8          # cycles after jt.T_SETTLE left out
K_MAX = 64
K_SHOW = (1, 16, 64)
N_TABLE = 64          # phases of the gain table
N_BLOCKS = 8          # blocks of a run for b's standard error
N_WALKS = 200         # random walks for the standard errors of sigma_t(k) and the fit
SEED = 20261225
CHUNK = 10000         # noise samples a B source: ngspice's parse of a pwl() grows as its length
                      # squared (a whole run's, 220000 samples, crashed ngspice 45), and every B
                      # source costs time at every step (with 252 of 5000 samples a step of the
                      # ring took 1.6 ms CPU, against 1.15 ms in the kick decks)
SIDES = ("p", "n")    # injected; the rest of the node ("o": bank, EN pull-up) is not
GRID = jt.GRID
AGREE = 0.10          # the ISF and the transient agree when the pooled c_meas / (S c_pred) is within
                      # this of 1 (or within two standard errors, if those are wider)


class CheckError(RuntimeError):
    """A deck failed or a figure could not be measured."""


def log(*a):
    print(*a, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- the netlist and the header
HEADER_TT = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {lib}/continuous/parameters_fet_tt.spice
.include {lib}/continuous/parameters_res_nom.spice
.include {lib}/continuous/parameters_cap_nom.spice
.include {lib}/continuous/models_global.spice
.include {lib}/continuous/models_fet.spice
.include {lib}/continuous/models_bjt.spice
.include {lib}/continuous/models_diodes.spice
.include {lib}/continuous/models_resistors.spice
.include {lib}/continuous/models_capacitors.spice
.include {lib}/corners/tt.spice
.include {lib}/corners/tt/specialized_cells.spice
.include {lib}/rescap/res_typical__cap_typical.spice
.include {lib}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd={vdd}
"""


def write_header(path):
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined")
    text = HEADER_TT.format(lib=lib, vdd=VDD)
    for inc in re.findall(r"^\.include (\S+)", text, re.M):
        if not os.path.isfile(inc):
            raise CheckError(f"header: no kit file {inc}")
    with open(path, "w") as fh:
        fh.write(text)


def flatten(text):
    """Nested .subckt blocks moved out to the top level (continuation lines joined); a name defined
    twice must have the same body, which is then kept once."""
    out, stack, seen = [], [], {}
    for ln in text.replace("\n+", " ").splitlines():
        w = ln.split()
        key = w[0].lower() if w else ""
        if key == ".subckt":
            stack.append([ln])
            continue
        if key == ".ends":
            if not stack:
                raise CheckError(f"flatten: .ends without .subckt: {ln}")
            blk = stack.pop()
            blk.append(ln)
            name = blk[0].split()[1].lower()
            body = "\n".join(blk)
            if name in seen:
                if seen[name] != body:
                    raise CheckError(f"flatten: subcircuit {name} defined twice, differently")
                continue
            seen[name] = body
            out.append(body)
            continue
        (stack[-1] if stack else out).append(ln)
    if stack:
        raise CheckError("flatten: a .subckt without .ends")
    return "\n".join(out) + "\n"


def write_netlist(path):
    files = sorted(f for f in os.listdir(os.path.join(ROOT, "cells")) if f.endswith(".spice"))
    if "ring.spice" not in files:
        raise CheckError("cells/ring.spice is missing")
    text = "".join(open(os.path.join(ROOT, "cells", f)).read().rstrip("\n") + "\n" for f in files)
    flat = flatten(text)
    with open(path, "w") as fh:
        fh.write(flat)
    return hashlib.sha1(flat.encode()).hexdigest()[:12]


# ---------------------------------------------------------------- runs
def run_timed(workdir, name, text):
    """A deck as model/fit.py's run_deck runs it (same failure tests); returns (log, CPU s)."""
    deck = os.path.join(workdir, f"{name}.sp")
    logf = os.path.join(workdir, f"{name}.log")
    errf = os.path.join(workdir, f"{name}.err")
    with open(deck, "w") as fh:
        fh.write(text)
    t0 = time.time()
    with open(logf, "w") as lf, open(errf, "w") as ef:
        p = subprocess.Popen(["ngspice", "-b", deck], stdout=lf, stderr=ef, cwd=workdir)
        _, status, ru = os.wait4(p.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    out = open(logf).read()
    log(f"  {name}: {time.time() - t0:.1f} s wall, {cpu:.1f} s CPU")
    if rc != 0 or re.search(r"^Error|simulation\(s\) aborted|Transient solution failed",
                            out + open(errf).read(), re.M):
        raise CheckError(f"ngspice failed on {name}, see {logf}")
    return out, cpu


# ---------------------------------------------------------------- the cycle from the settled ring
def settled_cycle(path, period, theta):
    """v(n1), v(n2), v(n3) at phases theta of the last whole cycle of deck_settle's run (theta 0 at
    n1's rising edge, as parse_settle's bias points)."""
    t, (v1, v2, v3, _, _) = jt.read_wrdata(path, 5)
    e = nz.edge_times(t, v1, VDD / 2)
    e = e[e > jt.T_SETTLE]
    if len(e) < 4:
        raise CheckError(f"{path}: {len(e)} edges after the settling")
    tb = e[-2] + period * np.asarray(theta)
    return {st: np.interp(tb, t, v) for st, v in zip(jt.STAGES, (v1, v2, v3))}


def pseudo_angle(vin, vout):
    x, y = np.asarray(vin) - VDD / 2, np.asarray(vout) - VDD / 2
    s = x / (np.abs(x) + np.abs(y))
    return np.where(y >= 0, 1 - s, 3 + s)


def stage_input(st):
    return jt.STAGES[jt.STAGES.index(st) - 1]


def angle_of_cycle(cyc, st):
    """The stage's pseudo-angle over the cycle; it must turn once round, one way."""
    a = pseudo_angle(cyc[stage_input(st)], cyc[st])
    d = np.diff(np.concatenate((a, a[:1])))
    d = (d + 2) % 4 - 2                      # steps across the 0/4 seam
    if not (np.all(d < 0) or np.all(d > 0)) or abs(abs(d.sum()) - 4) > 1e-6:
        raise CheckError(f"stage {st}: its (input, output) pseudo-angle does not turn once round "
                         "one way in a cycle; the gain table cannot follow it")
    return a


def gain_table(a, amp2):
    """(angle, gain) rising in angle over 0..4 and a little beyond, periodic; amp2 = A / (2 DT)."""
    k = np.argsort(a)
    x, y = a[k], np.sqrt(np.maximum(amp2[k], 0.0))
    if np.any(np.diff(x) <= 0):
        raise CheckError("gain table: two phases at the same angle")
    return np.concatenate(([x[-1] - 4], x, [x[0] + 4])), np.concatenate(([y[-1]], y, [y[0]]))


def table_gain(table, a):
    return np.interp(a, table[0], table[1])


# ---------------------------------------------------------------- the noise decks
def write_unit_noise(path, t_end, dt, run):
    """Unit white noise, one stream a side and stage: independent N(0, 1) samples every dt from 0
    past t_end, linear between, numpy default_rng((SEED, run, stage, side)). Each stream is a node
    across 1 Ohm fed by B sources of time, CHUNK samples each (each holds its samples' whole hats,
    zero at the samples either side; two zero points at each end hold it at zero outside, as pwl()
    extends its end slopes). B sources of time set no breakpoints: a PWL voltage source's knots do,
    and ngspice cuts its step after each (with a knot every other step the ring took 500 steps and
    0.73 CPU s a cycle in place of about 200 and 0.25)."""
    n = int(math.ceil(t_end / dt)) + 2
    t = dt * np.arange(n)
    lines = [f"* unit white noise for bench/jittercheck.py, run {run}: N(0, 1) every {dt:.6g} s, "
             f"linear between, numpy default_rng(({SEED}, {run}, stage, side))"]
    for i, st in enumerate(jt.STAGES):
        for j, side in enumerate(SIDES):
            w = np.random.default_rng((SEED, run, i, j)).standard_normal(n)
            node = f"w{side}{st}"
            lines.append(f"RW{side}{st} {node} 0 1")
            for c, a in enumerate(range(0, n, CHUNK)):
                b = min(a + CHUNK, n)
                pts = [(t[a - 1] - dt, 0.0), (t[a - 1], 0.0)] if a > 0 else []
                pts += list(zip(t[a:b], w[a:b]))
                pts += [(t[b], 0.0), (t[b] + dt, 0.0)] if b < n else []
                body = ", ".join(f"{x:.10g}, {y:.6f}" for x, y in pts)
                lines.append(f"BW{side}{st}_{c} 0 {node} I = pwl(time, {body})")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def deck_noise(hdr, net, noise_inc, tables, scale, step, tstop, path):
    """The free-running ring with the stage nodes' noise currents at power scale `scale`."""
    vh = VDD / 2
    lines = [f"* the free-running ring at band {BAND}, VCTRL {VCTRL:.3f} V, white noise currents at "
             f"{scale:g} times the .noise level", f".include {hdr}", f".include {net}"] + \
        jt.ring_lines(VDD, BAND, VCTRL) + [f".include {noise_inc}",
                                           f".param jamp = {math.sqrt(scale):.8g}"]
    for st in jt.STAGES:
        x, y = f"(V(xr.{stage_input(st)}) - {vh:g})", f"(V(xr.{st}) - {vh:g})"
        r = f"(abs{x} + abs{y})"
        lines.append(f"BA{st} pa{st} 0 V = {y} >= 0 ? 1 - {x} / {r} : 3 + {x} / {r}")
        for side in SIDES:
            ax, gy = tables[(st, side)]
            pts = ", ".join(f"{u:.6f}, {g:.6g}" for u, g in zip(ax, gy))
            lines.append(f"B{side}{st} 0 xr.{st} I = {{jamp}} * pwl(V(pa{st}), {pts}) * V(w{side}{st})")
    lines += [".options method=trap klu", ".control", "set num_threads=1", "save xr.n1",
              f"tran {step:.6g} {tstop:.6g} 0 {step:.6g}", f"wrdata {path} v(xr.n1)",
              "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- edge statistics
def deviations(path):
    """n1's rising edges after the settling, less their straight-line fit: (x, period)."""
    t, (v1,) = jt.read_wrdata(path, 1)
    e = nz.edge_times(t, v1, VDD / 2)
    per0 = float(np.median(np.diff(e)))
    e = e[e > jt.T_SETTLE + SKIP_CYC * per0]
    if len(e) < 4 * K_MAX:
        raise CheckError(f"{path}: {len(e)} edges, too few for k up to {K_MAX}")
    j = np.arange(len(e))
    p = np.polyfit(j, e, 1)
    return e - np.polyval(p, j), float(p[0])


def accumulated(x, kmax=K_MAX):
    """sigma_t(k)^2, k = 1..kmax, over all overlapping spans of the deviations x."""
    return np.array([np.mean((x[k:] - x[:-k] - np.mean(x[k:] - x[:-k])) ** 2)
                     for k in range(1, kmax + 1)])


def slope(var):
    """a and b of var(k) = a + b k (weights k^-1.5: var(k)'s scatter grows as k^1.5)."""
    k = np.arange(1, len(var) + 1)
    b, a = np.polyfit(k, var, 1, w=k ** -1.5)
    return float(a), float(b)


def period_b(x):
    """b of var(k) = a + b k from the periods p alone: var(p) + 2 cov(p_j, p_j+1) (edge noise that
    does not accumulate, a / 2 an edge, shows as cov(p_j, p_j+1) = -a / 2)."""
    p = np.diff(x) - np.mean(np.diff(x))
    return float(np.mean(p ** 2) + 2 * np.mean(p[1:] * p[:-1]))


def walk_spread(n):
    """Relative standard deviations of accumulated()'s sigma_t(k)^2 and of slope()'s b for a pure
    random walk of n edges less its straight line (N_WALKS walks, numpy, seed (SEED, 0))."""
    rng = np.random.default_rng((SEED, 0))
    j = np.arange(n)
    v, b = [], []
    for _ in range(N_WALKS):
        x = np.cumsum(rng.standard_normal(n))
        vk = accumulated(x - np.polyval(np.polyfit(j, x, 1), j))
        v.append(vk)
        b.append(slope(vk)[1])
    return np.std(v, axis=0) / np.arange(1, K_MAX + 1), float(np.std(b))


def stats(x, scatter):
    """A noise run's sigma_t(k)^2 and b, each less the run without noise's (scatter: its var and b),
    with standard errors: b's from N_BLOCKS blocks, sigma_t(k)^2's and the fit's from walk_spread
    at this b."""
    var = accumulated(x) - scatter["var"]
    b = period_b(x) - scatter["b"]
    bb = [period_b(xb) - scatter["b"] for xb in np.array_split(x, N_BLOCKS)]
    a_fit, b_fit = slope(var)
    rel_v, rel_b = walk_spread(len(x))
    return dict(var=var, var_se=rel_v * b * np.arange(1, K_MAX + 1), b=b,
                b_se=float(np.std(bb, ddof=1) / math.sqrt(N_BLOCKS)), a_fit=a_fit, b_fit=b_fit,
                b_fit_se=rel_b * b, n_edges=len(x))


# ---------------------------------------------------------------- the prediction
def prediction(settle, kicks, stage, cyc_grid, tables, dt):
    """c from .noise's A (as the model bench's estimate), from A flat at its mean, as injected, and
    as injected with the samples' roll-off; each {(stage, side): c}, rad^2/s at power scale 1."""
    g = np.linspace(0, 1, GRID, endpoint=False)
    thb = np.arange(jt.N_BIAS) / jt.N_BIAS
    f_dummy = np.array([1e6])
    per = settle["period"]
    m = np.fft.fftfreq(GRID, 1.0 / GRID)
    roll = np.sinc(m * dt / per) ** 4
    res = dict(noise={}, flat={}, inj={}, inj_roll={})
    for st in jt.STAGES:
        h = nz.periodic_interp(kicks[st]["theta"], kicks[st]["h"], g)
        ang = pseudo_angle(cyc_grid[stage_input(st)], cyc_grid[st])
        for side in ("p", "n", "o"):
            a, b, _ = stage[(st, side)]
            ag = nz.periodic_interp(thb, a, g)
            res["noise"][(st, side)] = nz.sphi_isf(f_dummy, h, ag, np.zeros_like(ag), 1.0)[1]
            res["flat"][(st, side)] = float(np.mean(h ** 2) * np.mean(a))
            if side not in SIDES:
                continue
            gain = table_gain(tables[(st, side)], ang)      # A/V at scale 1
            a_inj = 2 * dt * gain ** 2
            res["inj"][(st, side)] = nz.sphi_isf(f_dummy, h, a_inj, np.zeros_like(a_inj), 1.0)[1]
            gm = np.fft.fft(h * gain) / GRID
            res["inj_roll"][(st, side)] = float(np.sum(np.abs(gm) ** 2 * roll) * 2 * dt)
    return res


def sigma_pred(c, period, k):
    return math.sqrt(c * k * period / 2) / (2 * math.pi / period)


# ---------------------------------------------------------------- the report
def git_run():
    try:
        rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, text=True,
                             capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        rev = "unknown"
    return rev


def write_doc(doc, r):
    ps = 1e12
    lines = [
        "<!-- Generated by bench/jittercheck.py (`make jittercheck`); do not edit. -->",
        f"<!-- Run of `make jittercheck` of {r['date']} at {r['rev']}, "
        f"flat netlist {r['net_sha1']}. -->",
        "# Jitter cross-check: the free-running ring with transient noise against its ISF",
        "",
        f"Generated from the run of `make jittercheck` of {r['date']} at `{r['rev']}` (its flat netlist "
        f"of cells/*.spice has SHA-1 {r['net_sha1']}), tt, band {BAND}, VCTRL {VCTRL:.2f} V; its decks "
        "and figures are in build/jittercheck. It runs outside CI (design review, H4).",
        "",
        "We run the ring alone (bench/jitter.py's ring and settling) with a seeded white noise current "
        "on each stage node's pull-up and pull-down side, sized from the stage-local .noise at the "
        "same point, modulated over the cycle by the stage's own node voltages and scaled up in power "
        "by S, and compare its edges' accumulated jitter with the ISF's prediction from the kick decks: "
        "sigma_t(k)^2 = S c k T / 2 / (2 pi f0)^2, c = sum over sources of mean(h^2 A).",
        "",
        "## Operating point and prediction",
        "",
        "| figure | value |",
        "|---|---|",
        f"| ring frequency (settling run) | {r['f0'] / 1e6:.2f} MHz |",
        f"| ring frequency (run without noise) | {r['f_scatter'] / 1e6:.2f} MHz |",
        f"| ISF fit residual, largest of n1..n3 | {r['isf_resid_fs']:.1f} fs |",
        f"| ISF +kick against -kick halves, largest | {r['isf_lin_pct']:.1f} % |",
        f"| c from .noise's A, p and n sides | {r['c_noise']:.4g} rad^2/s |",
        f"| c as injected (gain table along the settled cycle) | {r['c_inj']:.4g} rad^2/s |",
        f"| c as injected, with the samples' roll-off: the prediction c_pred | "
        f"{r['c_pred']:.4g} rad^2/s |",
        f"| c from .noise, the rest of the nodes (o, not injected) | {r['c_o']:.4g} rad^2/s |",
        f"| c if A were flat at its cycle mean, p and n | {r['c_flat']:.4g} rad^2/s |",
        f"| noise samples every DT | {r['dt'] * ps:.3f} ps (T / {r['period'] / r['dt']:.1f}) |",
        f"| seeds | numpy default_rng(({SEED}, run, stage, side)), run 1 for S = {SCALES[0]:g}, "
        f"2 for S = {SCALES[1]:g} |",
        "",
        "| source | c from .noise's A (rad^2/s) | c as injected, roll-off (rad^2/s) |",
        "|---|---|---|",
    ]
    for key in sorted(r["c_each_noise"]):
        inj = r["c_each_pred"].get(key)
        inj = "not injected" if inj is None else f"{inj:.4g}"
        lines.append(f"| {key} | {r['c_each_noise'][key]:.4g} | {inj} |")
    lines += ["", "## Measured against predicted",
              "",
              f"Each noise run holds {N_CYC} cycles, the run without noise (S = 0) {N_CYC_SCATTER}. "
              "sigma_t(k) is taken over all overlapping spans of k cycles of n1's rising edges, less a "
              "straight-line fit, with the run without noise's sigma_t(k)^2 taken off. c_meas = "
              "2 b (2 pi f0)^2 / T, with b the accumulating part of the period variance, var(p) + "
              "2 cov(p_j, p_j+1) (edge noise that does not accumulate, a / 2 an edge, gives cov = "
              f"-a / 2), its standard error from {N_BLOCKS} blocks; the fit sigma_t^2 = a + b k over "
              "k = 1..64 (weights k^-1.5) checks that sigma_t^2 grows as k, its standard error and "
              f"sigma_t(k)'s from {N_WALKS} random walks of the run's length (numpy, seed "
              f"({SEED}, 0)).",
              "",
              "| run | k | sigma_t measured (ps) | standard error (ps) | predicted (ps) "
              "| measured / predicted |",
              "|---|---|---|---|---|---|"]
    for run in r["runs"]:
        for k in K_SHOW:
            k = str(k)
            lines.append(f"| S = {run['scale']:g} | {k} | {run['sigma'][k] * ps:.4f} | "
                         f"{run['sigma_se'][k] * ps:.4f} | {run['sigma_pred'][k] * ps:.4f} | "
                         f"{run['sigma_ratio'][k]:.3f} |")
    for k in K_SHOW:
        lines.append(f"| S = 0 (the scatter) | {k} | {r['scatter'][str(k)] * ps:.5f} | | | |")
    lines += ["",
              "| run | c_meas / S (rad^2/s) | c_meas / (S c_pred) | standard error "
              "| fit over k: c / (S c_pred) | standard error | a / b of the fit (cycles) "
              "| frequency (MHz) |",
              "|---|---|---|---|---|---|---|---|"]
    for run in r["runs"]:
        lines.append(f"| S = {run['scale']:g} | {run['c_unit']:.4g} | {run['ratio']:.3f} | "
                     f"{run['ratio_se']:.3f} | {run['fit_ratio']:.3f} | {run['fit_se']:.3f} | "
                     f"{run['a_over_b']:.2f} | {1e-6 / run['period']:.2f} |")
    lines.append(f"| both, pooled | | {r['ratio']:.3f} | {r['ratio_se']:.3f} | | | | |")
    lines += ["",
              f"(The run without noise alone would give c = "
              f"{r['scatter_c']:.3g} rad^2/s.)",
              "",
              f"Linearity: c_meas / S at S = {SCALES[1]:g} over that at S = {SCALES[0]:g} is "
              f"{r['lin_ratio']:.3f} (standard error {r['lin_se']:.3f}).",
              "",
              f"**Verdict: {r['verdict']}.** The ISF and the transient agree when the pooled "
              f"c_meas / (S c_pred) is within {AGREE * 100:.0f} % of 1, or within two standard errors "
              "if those are wider; sigma_t^2 grows as k when the fit's b is within two standard errors "
              "of the periods' b; the ring counts as linear when the two scales' c_meas / S agree "
              "within two standard errors of their ratio.",
              "",
              "## Cost",
              "",
              "| deck | CPU s |", "|---|---|"]
    for name, cpu in r["cpu"].items():
        lines.append(f"| {name} | {cpu:.1f} |")
    lines += [f"| the three noise transients | {r['cpu_noise']:.1f} ({r['cpu_noise'] / 60:.1f} min) |",
              f"| every ngspice run of the check | {r['cpu_all']:.1f} ({r['cpu_all'] / 60:.1f} min) |",
              "",
              f"At most two ngspice of the check ran at once; the machine's load average was "
              f"{r['load'][0]:.1f} at the start and {r['load'][1]:.1f} at the end, on {r['load'][2]} "
              "cores (CPU time grows when the machine is busy).",
              ""]
    with open(doc, "w") as fh:
        fh.write("\n".join(lines))


# ---------------------------------------------------------------- the check
def main(outdir, doc):
    os.makedirs(outdir, exist_ok=True)
    outdir = os.path.abspath(outdir)
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    load0 = os.getloadavg()[0]
    hdr, net = os.path.join(outdir, "header_tt.spice"), os.path.join(outdir, "netlist_flat.spice")
    write_header(hdr)
    sha = write_netlist(net)
    cpu = {}

    # the settled ring and its bias points
    sp = os.path.join(outdir, "settle.txt")
    _, cpu["settle"] = run_timed(outdir, "settle",
                                 jt.deck_settle(hdr, net, VDD, BAND, VCTRL, 1 / F_GUESS, sp))
    settle = jt.parse_settle(sp, VDD)
    per = settle["period"]
    log(f"  ring at band {BAND}, {VCTRL:.3f} V: {1e-6 / per:.3f} MHz")

    # ISF and stage-local noise, two ngspice at once
    kick = {}
    for st in jt.STAGES:
        path = os.path.join(outdir, f"kick_{st}.txt")
        text, tk, qk = jt.deck_kicks(hdr, net, VDD, BAND, VCTRL, per, st, path)
        kick[st] = (text, tk, qk, path)
    tasks = [("stage_noise", jt.deck_stage_noise(hdr, net, VDD, BAND, settle))] + \
        [(f"kick_{st}", kick[st][0]) for st in jt.STAGES]
    with ThreadPoolExecutor(max_workers=2) as ex:
        outs = dict(zip([t[0] for t in tasks], ex.map(lambda t: run_timed(outdir, *t), tasks)))
    for name, (_, c) in outs.items():
        cpu[name] = c
    stage = jt.parse_stage_noise(outs["stage_noise"][0])
    kicks, lin = {}, []
    for st in jt.STAGES:
        _, tk, qk, path = kick[st]
        kicks[st] = jt.parse_kicks(path, VDD, tk, qk)
        lin.append(jt.isf_linearity(kicks[st]["theta"], kicks[st]["h"]))
        log(f"  ISF {st}: fit residual {kicks[st]['resid'] * 1e15:.1f} fs, +kick against -kick "
            f"{lin[-1]:.1f} %")

    # gain tables over the stages' pseudo-angles
    step = float(f"{per / jt.STEPS:.5g}")
    dt = 2 * step
    th_t = np.arange(N_TABLE) / N_TABLE
    cyc_t = settled_cycle(sp, per, th_t)
    cyc_g = settled_cycle(sp, per, np.linspace(0, 1, GRID, endpoint=False))
    thb = np.arange(jt.N_BIAS) / jt.N_BIAS
    tables = {}
    for st in jt.STAGES:
        ang = angle_of_cycle(cyc_t, st)
        angle_of_cycle(cyc_g, st)
        for side in SIDES:
            a = nz.periodic_interp(thb, stage[(st, side)][0], th_t)
            tables[(st, side)] = gain_table(ang, a / (2 * dt))
    pred = prediction(settle, kicks, stage, cyc_g, tables, dt)
    c_pred = sum(pred["inj_roll"].values())
    log(f"  c: .noise {sum(pred['noise'][k] for k in pred['inj']):.4g}, injected "
        f"{sum(pred['inj'].values()):.4g}, with roll-off {c_pred:.4g} rad^2/s")

    # the noise transients: the two scales and S = 0 (the scatter: run 1's deck, shorter), two at once
    t_end = jt.T_SETTLE + (SKIP_CYC + N_CYC + 4) * per
    runs = [(f"noise_s{s:g}", s, i + 1, t_end) for i, s in enumerate(SCALES)] + \
        [("noise_s0", 0.0, 1, jt.T_SETTLE + (SKIP_CYC + N_CYC_SCATTER + 4) * per)]
    texts = {}
    for name, s, i, tstop in runs:
        inc = os.path.join(outdir, f"unit_noise_{name}.spice")
        write_unit_noise(inc, tstop, dt, i)
        texts[name] = deck_noise(hdr, net, inc, tables, s, step, tstop,
                                 os.path.join(outdir, f"{name}.txt"))
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = dict(zip([r[0] for r in runs],
                       ex.map(lambda r: run_timed(outdir, r[0], texts[r[0]]), runs)))
    cpu_noise = 0.0
    for name, (_, c) in res.items():
        cpu[name] = c
        cpu_noise += c

    x0, per0 = deviations(os.path.join(outdir, "noise_s0.txt"))
    scatter = dict(var=accumulated(x0), b=period_b(x0))
    w0 = 2 * math.pi / per
    to_c = 2 * w0 ** 2 / per                      # c = to_c b
    result = dict(date=time.strftime("%Y-%m-%d"), rev=git_run(), net_sha1=sha, f0=1 / per,
                  period=per, f_scatter=1 / per0, dt=dt, c_pred=c_pred,
                  isf_resid_fs=max(kicks[st]["resid"] for st in jt.STAGES) * 1e15,
                  isf_lin_pct=max(lin),
                  c_inj=sum(pred["inj"].values()),
                  c_noise=sum(pred["noise"][k] for k in pred["inj"]),
                  c_o=sum(v for k, v in pred["noise"].items() if k[1] == "o"),
                  c_flat=sum(v for k, v in pred["flat"].items() if k[1] in SIDES),
                  c_each_noise={f"{k[0]} {k[1]}": v for k, v in pred["noise"].items()},
                  c_each_pred={f"{k[0]} {k[1]}": v for k, v in pred["inj_roll"].items()},
                  scatter={str(k): math.sqrt(max(scatter["var"][k - 1], 0.0)) for k in K_SHOW},
                  scatter_c=scatter["b"] * to_c, runs=[])
    for name, s, _, _ in runs[:2]:
        x, p_run = deviations(os.path.join(outdir, f"{name}.txt"))
        q = stats(x, scatter)
        sig = {str(k): math.sqrt(max(q["var"][k - 1], 0.0)) for k in K_SHOW}
        run = dict(scale=s, period=p_run, n_edges=q["n_edges"],
                   c_unit=q["b"] * to_c / s, c_se_unit=q["b_se"] * to_c / s,
                   ratio=q["b"] * to_c / (s * c_pred), ratio_se=q["b_se"] * to_c / (s * c_pred),
                   fit_ratio=q["b_fit"] * to_c / (s * c_pred),
                   fit_se=q["b_fit_se"] * to_c / (s * c_pred),
                   a_over_b=q["a_fit"] / q["b_fit"],
                   sigma=sig,
                   sigma_se={k: float(q["var_se"][int(k) - 1]) / 2 / max(sig[k], 1e-30) for k in sig},
                   sigma_pred={str(k): sigma_pred(s * c_pred, per, k) for k in K_SHOW})
        run["sigma_ratio"] = {k: run["sigma"][k] / run["sigma_pred"][k] for k in run["sigma"]}
        run["white"] = abs(run["fit_ratio"] - run["ratio"]) <= 2 * math.hypot(run["fit_se"],
                                                                            run["ratio_se"])
        result["runs"].append(run)
        log(f"  S = {s:g}: {1e-6 / p_run:.3f} MHz, c_meas / S {run['c_unit']:.4g}, ratio "
            f"{run['ratio']:.3f} +- {run['ratio_se']:.3f}, fit over k {run['fit_ratio']:.3f} +- "
            f"{run['fit_se']:.3f}")
    r1, r2 = result["runs"]
    w1, w2 = r1["ratio_se"] ** -2, r2["ratio_se"] ** -2
    result["ratio"] = (w1 * r1["ratio"] + w2 * r2["ratio"]) / (w1 + w2)
    result["ratio_se"] = (w1 + w2) ** -0.5
    result["lin_ratio"] = r2["c_unit"] / r1["c_unit"]
    result["lin_se"] = result["lin_ratio"] * math.hypot(r1["c_se_unit"] / r1["c_unit"],
                                                        r2["c_se_unit"] / r2["c_unit"])
    linear = abs(result["lin_ratio"] - 1) <= 2 * result["lin_se"]
    white = r1["white"] and r2["white"]
    agree = abs(result["ratio"] - 1) <= max(AGREE, 2 * result["ratio_se"])
    result["verdict"] = "; ".join([
        "the ISF's prediction and the transient " + ("agree" if agree else "disagree"),
        "sigma_t(k)^2 grows as k in both runs" if white else
        "sigma_t(k)^2 does not grow as k in every run (the fit over k departs from the periods' b)",
        "the two scales agree (the ring is linear in the noise)" if linear else
        "the two scales disagree (the ring is not linear in the noise)"])
    result["cpu"] = cpu
    result["cpu_noise"] = cpu_noise
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_all"] = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)
    result["load"] = (load0, os.getloadavg()[0], os.cpu_count())
    with open(os.path.join(outdir, "results.json"), "w") as fh:
        json.dump(result, fh, indent=1, default=float)
    write_doc(doc, result)
    log(f"jittercheck: {result['verdict']}; pooled ratio {result['ratio']:.3f} +- "
        f"{result['ratio_se']:.3f}; noise transients {cpu_noise / 60:.1f} CPU min, all decks "
        f"{result['cpu_all'] / 60:.1f} CPU min")
    return 0 if agree and white and linear else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 bench/jittercheck.py OUTDIR DOC")
    sys.exit(main(sys.argv[1], sys.argv[2]))
