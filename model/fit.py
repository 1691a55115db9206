"""Fits the loop model to the blocks at one corner: python3 -m model.fit --corner X --out F.toml

The blocks come through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (or --header, --netlist), and every
deck runs in --dir (default $SIGNOFF_DIR), at most two ngspice at once.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import ringchar  # noqa: E402

VRING = [round(0.4 + 0.1 * k, 3) for k in range(11)]
CODES = [8, 16, 24, 27, 32, 35, 40, 48, 56, 63]
CODE_REF = 35
PFD_E_PS = [10, -10, 20, -20, 50, -50, 100, -100, 150, -150, 200, -200]
CVCTRL_F = 100e6   # Hz: the pump's port read above its buffers' loops, where each pulse's charge and
                   # C2's 30 to 55 ns decay act (the port alone at ff, an .ac of 100 kHz to 1 GHz on
                   # 2026-12-26: 0.5 pF below 1 MHz, 0.85 to 0.95 pF above 6 MHz)
CRING_F = 1e6      # Hz: the ring's control input, read about its operating point, where its stages sit
                   # at mid-rail: higher, their gain shows in it (58 fF at 100 MHz against 13 at 1 MHz)
PFD_VCTRL = [0.5, 0.9, 1.3]   # the charge curve at the taps: every N locks between 0.55 and 1.25 V,
                              # and the model interpolates the curve at its VCTRL (review G1)
JOBS = 2


class FitError(RuntimeError):
    """A deck failed or a figure could not be read."""


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def ports(netlist, cell):
    """Port names of a subcircuit in the netlist (continuation lines included)."""
    text = open(netlist).read()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise FitError(f"no .subckt {cell} in {netlist}")
    words = m.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def inst(netlist, name, cell, nets=None):
    """An instance line; a port connects to the net of its own name unless nets says otherwise."""
    nets = nets or {}
    conn = [nets.get(p.upper(), "0" if p.upper() == "VSS" else p) for p in ports(netlist, cell)]
    return f"X{name} {' '.join(conn)} {cell}"


def run_deck(workdir, name, text):
    """Runs one deck; returns its log. A non-zero exit or a ngspice error fails."""
    deck = os.path.join(workdir, f"{name}.sp")
    logf = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as fh:
        fh.write(text)
    t0 = time.time()
    errf = os.path.join(workdir, f"{name}.err")
    with open(logf, "w") as lf, open(errf, "w") as ef:    # apart: stderr notes cut echo lines
        p = subprocess.Popen(["ngspice", "-b", deck], stdout=lf, stderr=ef, cwd=workdir)
        _, status, ru = os.wait4(p.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    out = open(logf).read()
    both = out + open(errf).read()
    log(f"  {name}: {time.time() - t0:.1f} s wall, {ru.ru_utime + ru.ru_stime:.1f} s CPU")
    if rc != 0 or re.search(r"^Error|simulation\(s\) aborted|Transient solution failed",
                                      both, re.M):
        raise FitError(f"ngspice failed on {name}, see {logf}")
    return out


def figures(out, name):
    """name = number lines of a log."""
    vals = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return vals


def need(vals, key, deck):
    if key not in vals or not math.isfinite(vals[key]):
        raise FitError(f"{deck}: figure {key} missing")
    return vals[key]


def head(hdr, net, title):
    return [f"* {title}", f".include {hdr}", f".include {net}"]


# ---------------------------------------------------------------- pump, leakage, taps (DC)
def deck_pump(hdr, net, codes=None):
    """The pump's 1x currents at the trim codes (CODES, or the codes given, which must hold
    CODE_REF) over VCTRL 0.4 to 1.4 V, the 2x and 3x legs, the leakage and the taps, at DC."""
    codes = CODES if codes is None else sorted(set(codes))
    if CODE_REF not in codes:
        raise FitError(f"pump deck: the codes must hold the reference code {CODE_REF}")
    gear_nets = {}
    lpf_ports = [p.upper() for p in ports(net, "lpf")]
    lines = head(hdr, net, "pump legs and DAC codes, leakage and taps at DC") + [
        "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VIR IBN_RING 0 0.6",
        inst(net, "B", "bias"),
        "VC VCTRL 0 0.9",
    ]
    for s in ["UP1", "DN1", "UP", "DN", "GEAR0", "GEAR1", "GEAR2"] + [f"TRIM{k}" for k in range(6)]:
        lines.append(f"V{s} {s} 0 0")
    # Every operating point here, and every point of each sweep, ends in gmin stepping: Newton from
    # the previous point does not converge in itl2's 50 iterations, nor directly in itl1's 100
    # (226 of 226 at tt and at ff). noopiter skips the direct try, which always failed: every figure
    # the deck echoes is the same to its last digit, in 20 % fewer iterations at tt (88 592 against
    # 111 418) and 12 % at ff_m40C_1v89 (168 689 against 191 515; the deck alone, 2026-12-26). A
    # longer itl1 and itl2 (1000) ran slower still.
    lines += [inst(net, "P", "pump"),
              inst(net, "L", "lpf", dict(CAL="0", PSEL0="0", PSEL1="0", **gear_nets)),
              ".options klu noopiter", ".control", "set num_threads=1"]
    del lpf_ports

    def code_bits(code):
        return [f"alter VTRIM{k} dc = {'$hi' if (code >> k) & 1 else 0}" for k in range(6)]

    lines += ["op", "let hv = v(vdd)", 'set hi = "$&hv"']
    lines += code_bits(CODE_REF) + ["alter VGEAR0 dc = $hi", "op",
                                    "let tl = v(vp_lo)", "let tm = v(vp_mid)", "let th = v(vp_hi)",
                                    "let lk = i(vc)", "echo tap_lo = $&tl", "echo tap_mid = $&tm",
                                    "echo tap_hi = $&th", "echo leak_a = $&lk"]
    for code in codes:
        lines += code_bits(code)
        for sw, tag in (("VUP1", "up"), ("VDN1", "dn")):
            lines += [f"alter {sw} dc = $hi", "dc VC 0.4 1.4 0.1",
                      f"let i{tag}{code} = {'' if tag == 'up' else '-'}i(vc)",
                      f"echo I{tag.upper()} {code} $&i{tag}{code}", f"alter {sw} dc = 0"]
    lines += code_bits(CODE_REF) + ["alter VGEAR0 dc = 0"]
    for g in (1, 2):
        lines += [f"alter VGEAR{g} dc = $hi"]
        for sw, tag, sg in (("VUP", "up", ""), ("VDN", "dn", "-")):
            lines += [f"alter {sw} dc = $hi", "op", f"let il = {sg}i(vc)",
                      f"echo i{g + 1}x_{tag}_a = $&il", f"alter {sw} dc = 0"]
        lines += [f"alter VGEAR{g} dc = 0"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_pump(out, codes=None):
    codes = CODES if codes is None else sorted(set(codes))
    vals = figures(out, "pump")
    cur = {}
    for m in re.finditer(r"^I(UP|DN) (\d+) (.*)$", out, re.M):
        cur[(m.group(1), int(m.group(2)))] = np.array([float(x) for x in m.group(3).split()])
    v = np.round(np.arange(0.4, 1.4001, 0.1), 3)
    for code in codes:
        for t in ("UP", "DN"):
            if (t, code) not in cur or len(cur[(t, code)]) != len(v):
                raise FitError(f"pump deck: {t} current at code {code} missing")
    k9 = int(np.argmin(abs(v - 0.9)))
    up = np.array([cur[("UP", c)][k9] for c in codes])
    dn = np.array([cur[("DN", c)][k9] for c in codes])
    kr = codes.index(CODE_REF)
    i1 = 0.5 * (up[kr] + dn[kr])
    ratio = [1.0] + [0.5 * (need(vals, f"i{g}x_up_a", "pump") + need(vals, f"i{g}x_dn_a", "pump")) / i1
                     for g in (2, 3)]
    return dict(codes=codes, i1x_up_a=up.tolist(), i1x_dn_a=dn.tolist(), leg_ratio=ratio,
                shape_vctrl_v=v.tolist(), up_shape=(cur[("UP", CODE_REF)] / up[kr]).tolist(),
                dn_shape=(cur[("DN", CODE_REF)] / dn[kr]).tolist(),
                leak_a=need(vals, "leak_a", "pump"), i_ref_a=i1,
                taps_v=[need(vals, f"tap_{t}", "pump") for t in ("lo", "mid", "hi")])


# ---------------------------------------------------------------- lpf (AC and CAL)
def lpf_gear_ports(net):
    return [p for p in ports(net, "lpf") if p.upper().startswith("GEAR")]


def deck_lpf(hdr, net):
    gp = lpf_gear_ports(net)
    nets = dict(CAL="CAL", PSEL0="0", PSEL1="0")
    lines = head(hdr, net, "filter impedance per gear and the plates under CAL") + [
        "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VIR IBN_RING 0 0.6", "VIP IBN_PUMP 0 0.6",
        inst(net, "B", "bias"), "VCAL CAL 0 0", "VPS0 PS0 0 0",
        "IAC 0 VCTRL DC 0 AC 1", "RDC VCTRL VB 1G", "VB VB 0 0.9"]
    for p in gp:
        lines.append(f"V{p} {p} 0 0")
    nets["PSEL0"] = "PS0"
    lines += [inst(net, "L", "lpf", nets), ".control", "set num_threads=1",
              "op", "let hv = v(vdd)", 'set hi = "$&hv"']
    gears = [None] if not gp else gp
    for k, g in enumerate(gears):
        if g:
            lines.append(f"alter V{g} dc = $hi")
        lines += ["ac dec 10 1k 1g", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
                  f"echo ZF {k} $&frequency", f"echo ZR {k} $&zr", f"echo ZI {k} $&zi"]
        if g:
            lines.append(f"alter V{g} dc = 0")
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_cal(hdr, net):
    gp = lpf_gear_ports(net)
    lines = head(hdr, net, "filter plates under CAL, from 0.4 V to the middle tap") + [
        "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VIR IBN_RING 0 0.6", "VIP IBN_PUMP 0 0.6",
        inst(net, "B", "bias"), "VCAL CAL 0 PWL(0 0 1n 0 1.05n {vdd})"]
    for k, p in enumerate(gp):
        lines.append(f"V{p} {p} 0 {'{vdd}' if k == 0 else 0}")
    lines += [inst(net, "L", "lpf", dict(CAL="CAL", PSEL0="VDD", PSEL1="0")),
              ".ic v(vctrl)=0.4 v(xl.x)=0.4", ".options method=trap klu",
              ".control", "set num_threads=1", "tran 0.1n 600n uic",
              "let vt = v(vp_mid)", "meas tran vtap find vt at=590n",
              "let vs = 0.4 + 0.63212 * (vtap - 0.4)",
              'set vss = "$&vs"',
              "meas tran t63 when v(xl.x)=$vss rise=1",
              "echo cal_tap = $&vtap", "let tau = t63 - 1.05e-9", "echo cal_tau_s = $&tau",
              "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_cvctrl(hdr, net):
    """VCTRL's capacitance apart from the filter, at CVCTRL_F about the 0.9 V operating point: the
    pump's port in the 1x gear at CODE_REF with no pulse (its wiring, switch junctions and the
    inputs of its replica and idle buffers) and the ring's control input (band 8, 20 uA into
    IBN_RING; at CRING_F, as the loop bench reads it), each on its own VCTRL source. The loop
    charges them with the filter's C2."""
    bits = [f"TRIM{k}" for k in range(6)]
    lines = head(hdr, net, "VCTRL's load apart from the filter: the pump's port and the ring's input") + [
        "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VIR IBN_RING 0 0.6", inst(net, "B", "bias"),
        "VCP VCP 0 DC 0.9 AC 1", "VCR VCR 0 DC 0.9 AC 1", "VBF BFAST 0 0",
        f"IRG VDD IRB {ringchar.IBN_RING:g}", "VG0 GEAR0 0 {vdd}", "VG1 GEAR1 0 0", "VG2 GEAR2 0 0"]
    for s in ("UP1", "DN1", "UP", "DN"):
        lines.append(f"V{s} {s} 0 0")
    lines += [f"V{b} {b} 0 {'{vdd}' if (CODE_REF >> k) & 1 else 0}" for k, b in enumerate(bits)]
    lines += [f"VB{k} RB{k} 0 {'{vdd}' if k == 3 else 0}" for k in range(4)]
    lines += [inst(net, "P", "pump", dict(VCTRL="VCP")),
              inst(net, "R", "ring", dict(VCTRL="VCR", IBN_RING="IRB", BAND0="RB0", BAND1="RB1",
                                          BAND2="RB2", BAND3="RB3", CKR="CKRL")),
              f"CL CKRL 0 {ringchar.C_LOAD:g}",
              ".control", "set num_threads=1", f"ac lin 1 {CVCTRL_F:g} {CVCTRL_F:g}",
              f"let cp = -imag(i(vcp)) / (2 * pi * {CVCTRL_F:g})", "echo cpump_f = $&cp",
              f"ac lin 1 {CRING_F:g} {CRING_F:g}",
              f"let cr = -imag(i(vcr)) / (2 * pi * {CRING_F:g})", "echo cring_f = $&cr",
              "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_cvctrl(out):
    """(pump's port, ring's input) capacitance, F; each must be positive and under 10 pF."""
    v = figures(out, "cvctrl")
    cp, cr = need(v, "cpump_f", "cvctrl"), need(v, "cring_f", "cvctrl")
    for name, c in (("pump's port", cp), ("ring's input", cr)):
        if not 0 < c < 10e-12:
            raise FitError(f"cvctrl deck: the {name} capacitance {c:g} F is not plausible")
    return cp, cr


def parse_lpf(out, n_gear_ports):
    zs = {}
    for tag in ("ZF", "ZR", "ZI"):
        for m in re.finditer(rf"^{tag} (\d+) (.*)$", out, re.M):
            zs[(tag, int(m.group(1)))] = np.array([float(x) for x in m.group(2).split()])
    fits = []
    for k in range(max(1, n_gear_ports)):
        try:
            f, z = zs[("ZF", k)], zs[("ZR", k)] + 1j * zs[("ZI", k)]
        except KeyError:
            raise FitError(f"lpf deck: impedance of gear {k + 1} missing")
        fits.append(fit_rc(f, z))
    return fits


def fit_rc(f, z, rdc=1e9):
    """R, C1, C2 of VCTRL -R- C1, C2 on VCTRL (and the deck's 1 GOhm DC path) from Z(f)."""
    s = 2j * np.pi * f
    sel = (f >= 3e3) & (f <= 3e8)

    def model(x):
        r, c1, c2 = np.exp(x)
        y = s * c2 + 1 / (r + 1 / (s * c1)) + 1 / rdc
        return 1 / y

    def res(x):
        d = np.log(model(x)[sel]) - np.log(z[sel])
        return np.concatenate([d.real, d.imag])

    lo, hi = np.log([100, 1e-12, 0.1e-12]), np.log([1e6, 1e-9, 100e-12])   # a loop filter's range
    x = least_squares(res, np.log([1e4, 50e-12, 3e-12]), bounds=(lo, hi)).x
    r, c1, c2 = np.exp(x)
    err = np.max(np.abs(model(x)[sel] / z[sel] - 1))
    if err > 0.02:
        raise FitError(f"lpf impedance does not fit R, C1, C2 (worst {err * 100:.1f} %)")
    return float(r), float(c1), float(c2)


# ---------------------------------------------------------------- pfd_pre + 1x pump charge
def deck_pfd(hdr, net, vctrl=0.9, errors_ps=None):
    t0, tp = 5e-9, 20e-9
    errs = [0, 0, 0] + (PFD_E_PS if errors_ps is None else list(errors_ps)) + [0, 0]
    refp, fbp = ["0 0"], ["0 0"]
    for k, e in enumerate(errs):
        tr = t0 + k * tp
        tf = tr + e * 1e-12
        refp.append(f"{tr - 25e-12:.6g} 0 {tr + 25e-12:.6g} {{vdd}} {tr + 10e-9:.6g} {{vdd}} "
                    f"{tr + 10.05e-9:.6g} 0")
        fbp.append(f"{tf - 25e-12:.6g} 0 {tf + 25e-12:.6g} {{vdd}} {tf + 7.5e-9:.6g} {{vdd}} "
                   f"{tf + 7.55e-9:.6g} 0")
    t_idle = t0 + len(errs) * tp + 10e-9          # a window with no edges
    t_end = t_idle + tp + 1e-9
    lines = head(hdr, net, "net charge of edgeshape + pfd_pre + the 1x leg against the error") + [
        "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VIR IBN_RING 0 0.6",
        inst(net, "B", "bias"), f"VC VCTRL 0 {vctrl}",
        f"VREF REF 0 PWL({' '.join(refp)})", f"VFB FB 0 PWL({' '.join(fbp)})",
        inst(net, "E", "edgeshape"), inst(net, "PP", "pfd_pre"),
        "CWUP1 UP1 0 10f", "CWDN1 DN1 0 10f", "CWREFP REFP 0 2f", "CWFBP FBP 0 2f",  # top-level routes (cells/pll.spice)
        "VUP UP 0 0", "VDN DN 0 0", "VG0 GEAR0 0 {vdd}", "VG1 GEAR1 0 0", "VG2 GEAR2 0 0"]
    for k in range(6):
        lines.append(f"VT{k} TRIM{k} 0 {'{vdd}' if (CODE_REF >> k) & 1 else 0}")
    # Each window's charge is read off the running trapezoid integral of i(vc), which is trap's own
    # charge balance. After each pulse VC's current rings point to point under trap (tens of uA at
    # ff), and meas integ weighs runs of equal steps by Simpson's rules, which do not cancel it: at
    # ff (loop bench's deck, 2026-12-26) meas integ read -2.19 fC and the trapezoid -1.82 at -10 ps
    # after +10, and the curve's slope at zero 1.30 I against 1.14 (the loop's waveforms: about
    # 1.1). At 2.5 ps steps the trapezoid moved 0.005 fC, meas integ 0.09.
    # The step is 5 ps throughout. Every edge of the deck lies on that grid, so every window is
    # integrated alike and the step's error is nearly the same in each: against 2.5 ps, 0.3 to 3.7
    # aC at tt and 0.9 V, all but one of one sign, which moves the model's slope at the lock point
    # 0.08 % and its offset 0.006 ps. Coarser or adaptive steps scatter it from window to window
    # (the same deck alone, 2026-12-26, the model's slope and offset at 0.9 V against 5 ps): 20 ps,
    # 3.2 times fewer iterations, -5.2 % and -0.20 ps; trap's error control on every charge
    # (chgtol 1e-18, tmax 50 ps) at trtol 7, 3.4 times fewer, +0.14 % and +0.11 ps; at trtol 1,
    # 1.4 times fewer, +0.33 % and -0.07 ps. Nor can the pairs come closer: at 2.5 ps, 12 ns after
    # its REF edge a window still has up to 16 aC to come. The transient is 99 % of the deck's
    # time (parse, set-up and operating point 2.7 s CPU). Only i(vc) is kept: the same charges to
    # the last digit in 0.49 GB against 1.78 (CPU -9 % and, for pfd_tri's deck, +3 %, each pair
    # run side by side).
    lines += [inst(net, "P", "pump"), ".save i(vc)", ".options method=trap klu", ".control",
              "set num_threads=1", f"tran 2p {t_end:.6g} 0 5p", "let qc = integ(i(vc))"]

    def charge(name, t_a, t_b):
        return [f"meas tran {name}a find qc at={t_a:.6g}", f"meas tran {name}b find qc at={t_b:.6g}",
                f"let {name} = {name}b - {name}a"]

    for k, e in enumerate(errs):
        tr = t0 + k * tp
        lines += charge(f"q{k}", tr - 3e-9, tr + 17e-9) + [f"echo Q {k} {e} $&q{k}"]
    lines += charge("qidle", t_idle, t_idle + tp) + ["echo qidle_c = $&qidle", "rusage time", ".endc",
                                                       ".end", ""]
    return "\n".join(lines), errs


PFD_TRI_E_PS = [10, -10, 20, -20, 50, -50, 100, -100]   # the lock point's neighbourhood only


def deck_pfd_tri(hdr, net, vctrl=0.9):
    """Net charge of pfd_tri and the 2x leg against the REF-to-FB error (the loop's lock point in
    2x), the same REF and FB edges, windows and code as deck_pfd over PFD_TRI_E_PS; pfd_tri reads
    the raw pair, as in cells/pll.spice, with RST low and HOLD (GEAR0) low. Returns (deck text,
    its errors)."""
    text, errs = deck_pfd(hdr, net, vctrl, PFD_TRI_E_PS)
    lines = text.split("\n")
    lines[0] = "* net charge of pfd_tri + the 2x leg against the error"
    swap = {"VUP UP 0 0": None, "VDN DN 0 0": None, "VG0 GEAR0 0 {vdd}": "VG0 GEAR0 0 0",
            "VG1 GEAR1 0 0": "VG1 GEAR1 0 {vdd}"}
    out = []
    for ln in lines:
        if ln in swap:
            if swap[ln] is not None:
                out.append(swap[ln])
            continue
        out.append(ln)
    if len(out) != len(lines) - 2:
        raise FitError("pfd_tri deck: the 1x deck's pulse and gear sources were not found")
    k = out.index(inst(net, "P", "pump"))
    out[k:k] = ["VRST RST 0 0", inst(net, "T", "pfd_tri", dict(HOLD="GEAR0"))]
    return "\n".join(out), errs


def charge_zero(e, q):
    """The error at which a detector-plus-pump charge curve (sorted errors e, charges q) crosses
    zero, by linear interpolation between the two points that bracket it, s. Raises when the
    curve does not cross zero once within its errors."""
    e, q = np.asarray(e, float), np.asarray(q, float)
    k = np.nonzero(np.sign(q[:-1]) != np.sign(q[1:]))[0]
    if len(k) != 1:
        raise FitError(f"charge curve crosses zero {len(k)} times over its errors")
    k = int(k[0])
    return float(e[k] - q[k] * (e[k + 1] - e[k]) / (q[k + 1] - q[k]))


def i_shape(pump, v):
    """The 1x current at VCTRL v over its value at 0.9 V (mean of UP and DN), from the pump deck."""
    sv = pump["shape_vctrl_v"]
    return 0.5 * (float(np.interp(v, sv, pump["up_shape"])) + float(np.interp(v, sv, pump["dn_shape"])))


def parse_pfd(out, errs, i_ref):
    q = {}
    for m in re.finditer(r"^Q (\d+) (-?\d+) (\S+)\s*$", out, re.M):
        q[int(m.group(1))] = (int(m.group(2)) * 1e-12, float(m.group(3)))
    qidle = need(figures(out, "pfd"), "qidle_c", "pfd")
    if len(q) != len(errs):
        raise FitError("pfd deck: a cycle's charge is missing")
    zero = [q[k][1] for k in (2, len(errs) - 2, len(errs) - 1)]
    pts = sorted([(0.0, float(np.mean(zero)) - qidle)] +
                 [(q[k][0], q[k][1] - qidle) for k in range(3, len(errs) - 2)])
    e = [p[0] for p in pts]
    qq = [p[1] for p in pts]
    return dict(e_s=e, q_c=qq, code=CODE_REF, i_a=i_ref, q_zero_spread_c=float(np.ptp(zero)))


# ---------------------------------------------------------------- the detector's lock window
TW_N = 30            # cycles of the ramp
TW_E0, TW_DE = 60e-12, 10e-12


def deck_tau_w(hdr, net):
    """edgeshape + seqdet with FB late (and, in a second pair, early) by 60 ps + 10 ps a cycle."""
    lines = head(hdr, net, "seqdet lock window: error ramps late and early") + [
        "VDD VDD 0 {vdd}", "VRST RST 0 PWL(0 {vdd} 0.4n {vdd} 0.5n 0)",
        "VR R 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)",
        f"VFL FL 0 PULSE(0 {{vdd}} {2e-9 + TW_E0:.6g} 50p 50p 8.84n {20e-9 + TW_DE:.6g})",
        f"VFE FE 0 PULSE(0 {{vdd}} {2e-9 - TW_E0:.6g} 50p 50p 8.84n {20e-9 - TW_DE:.6g})",
        inst(net, "EL", "edgeshape", dict(REF="R", FB="FL", REFP="RPL", FBP="FPL")),
        inst(net, "DL", "seqdet", dict(REFP="RPL", FBP="FPL", LARGE="LGL", SMALL="SML", LOCK="LKL")),
        inst(net, "EE", "edgeshape", dict(REF="R", FB="FE", REFP="RPE", FBP="FPE")),
        inst(net, "DE", "seqdet", dict(REFP="RPE", FBP="FPE", LARGE="LGE", SMALL="SME", LOCK="LKE")),
        "CPL1 RPL 0 8f", "CPL2 FPL 0 8f", "CPE1 RPE 0 8f", "CPE2 FPE 0 8f",
        ".options method=trap klu", ".save v(lkl) v(sml) v(lgl) v(lke) v(sme) v(lge)",
        ".control", "set num_threads=1", f"tran 50p {2e-9 + 20e-9 * (TW_N + 1) + 5e-9:.6g}"]
    for n in range(TW_N):
        ts = 2e-9 + 20e-9 * (n + 1) + 4e-9       # the verdict of cycle n, registered at REF n + 1
        for side in ("l", "e"):
            lines += [f"meas tran k{side}{n} find v(lk{side}) at={ts:.6g}",
                      f"meas tran s{side}{n} find v(sm{side}) at={ts:.6g}",
                      f"meas tran g{side}{n} find v(lg{side}) at={ts:.6g}",
                      f"echo TW {side} {n} $&k{side}{n} $&s{side}{n} $&g{side}{n}"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_tau_w(out, vdd):
    """tau_w: the error of the first SMALL cycle after LOCK, less half a step, mean of both sides."""
    res = {}
    for m in re.finditer(r"^TW ([le]) (\d+) (\S+) (\S+) (\S+)\s*$", out, re.M):
        res[(m.group(1), int(m.group(2)))] = [float(x) > vdd / 2 for x in m.group(3, 4, 5)]
    taus = []
    for side in ("l", "e"):
        if len([k for k in res if k[0] == side]) != TW_N:
            raise FitError("tau_w deck: a verdict is missing")
        tau = None
        for n in range(2, TW_N):
            lk, sm, _ = res[(side, n)]
            if sm and not lk and res[(side, n - 1)][0]:
                tau = TW_E0 + TW_DE * n - TW_DE / 2
                break
        if tau is None:
            raise FitError(f"tau_w deck: no LOCK-to-SMALL turn on the {side} side")
        taus.append(tau)
    return float(np.mean(taus)), taus


# ---------------------------------------------------------------- fbdiv's delay
def deck_fbdiv(hdr, net):
    """fbdiv at N = 16 on an 800 MHz CKR with 30 ps edges: CKR rising to FB rising."""
    t1, tr = 1.25e-9, 30e-12
    lines = head(hdr, net, "fbdiv delay, CKR rising to FB rising, N = 16 at 800 MHz") + [
        "VDD VDD 0 {vdd}", f"VCK CKR 0 PULSE(0 {{vdd}} 1n {tr:g} {tr:g} {t1 / 2 - tr:.6g} {t1:.6g})",
        "VRST RST 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)",
        inst(net, "F", "fbdiv", dict(N0="0", N1="0", N2="0", N3="0", N4="VDD")),
        "CL FB 0 15f", ".options method=trap klu", ".control", "set num_threads=1",
        "tran 2p 50n 0 10p", "let vh = vecmax(v(vdd)) / 2", 'set vhs = "$&vh"',
        "meas tran r2 when v(fb)=$vhs rise=2",
        f"let tck = 1n + 0.5*{tr:g} + floor((r2 - 1n - 0.5*{tr:g})/{t1:g})*{t1:g}",
        "let dly = r2 - tck", "echo fb_delay_s = $&dly",
        "meas tran f2 when v(fb)=$vhs fall=1 from=$&r2", f"let hc = (f2 - r2) / {t1:g}",
        "echo fb_high_cycles = $&hc", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- the project's edgeshape deck (W)
def wrap(hdr, net, path):
    lines = open(os.path.join(ROOT, path)).read().splitlines()
    return "\n".join([lines[0], f".include {hdr}", f".include {net}"] + lines[1:]) + "\n"


# ---------------------------------------------------------------- the whole fit
def fit_corner(hdr, net, workdir, corner, vdd):
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    pfd_text, errs = deck_pfd(hdr, net)
    n_gp = len(lpf_gear_ports(net))
    decks = {
        "fit_tau_w": deck_tau_w(hdr, net),
        "fit_pfd": pfd_text,
        "fit_pfd_0v5": deck_pfd(hdr, net, 0.5)[0],
        "fit_pfd_1v3": deck_pfd(hdr, net, 1.3)[0],
        "fit_fbdiv": deck_fbdiv(hdr, net),
        "fit_edgeshape": wrap(hdr, net, "bench/edgeshape_tb.sp"),
        "fit_pump": deck_pump(hdr, net),
        "fit_lpf": deck_lpf(hdr, net),
        "fit_cal": deck_cal(hdr, net),
        "fit_cvctrl": deck_cvctrl(hdr, net),
    }
    tasks = [("deck", k) for k in decks] + [("ring", b) for b in range(16)]

    def work(task):
        kind, key = task
        if kind == "deck":
            return run_deck(workdir, key, decks[key])
        f, _, _ = ringchar.measure_all(hdr, net, os.path.join(workdir, "ring"), [key], VRING, vdd,
                                       jobs=1, power=False)
        log(f"  ring band {key} done")
        return f[0]

    with ThreadPoolExecutor(max_workers=JOBS) as ex:      # each worker runs one ngspice
        res = dict(zip(tasks, ex.map(work, tasks)))
    out = {k: res[("deck", k)] for k in decks}
    f_ring = np.array([res[("ring", b)] for b in range(16)])

    pump = parse_pump(out["fit_pump"])
    lpf = parse_lpf(out["fit_lpf"], n_gp)
    if n_gp == 0:
        r = [lpf[0][0]] * 3
        note_r = "the filter has no GEAR ports: R is the same in every gear"
    else:
        r = [x[0] for x in lpf]
        note_r = "R measured in each gear"
    c1 = float(np.mean([x[1] for x in lpf]))
    c2 = float(np.mean([x[2] for x in lpf]))
    c_pump, c_ring = parse_cvctrl(out["fit_cvctrl"])
    cal = figures(out["fit_cal"], "cal")
    pfd = parse_pfd(out["fit_pfd"], errs, pump["i_ref_a"])
    pfd_v = [parse_pfd(out[key], errs, pump["i_ref_a"] * i_shape(pump, v))
             for key, v in (("fit_pfd_0v5", 0.5), ("fit_pfd", 0.9), ("fit_pfd_1v3", 1.3))]
    tau_w, tau_sides = parse_tau_w(out["fit_tau_w"], vdd)
    es = figures(out["fit_edgeshape"], "edgeshape")
    fb = figures(out["fit_fbdiv"], "fbdiv")
    return dict(
        corner=corner, vdd=vdd,
        ring=dict(vctrl_v=VRING, f_hz=f_ring.tolist()),
        pump={k: pump[k] for k in ("codes", "i1x_up_a", "i1x_dn_a", "leg_ratio", "shape_vctrl_v",
                                   "up_shape", "dn_shape", "leak_a")},
        pfd=dict(e_s=pfd["e_s"], q_c=pfd["q_c"], code=pfd["code"], i_a=pfd["i_a"],
                 q_zero_spread_c=pfd["q_zero_spread_c"], vctrl_v=PFD_VCTRL,
                 q_v_c=[x["q_c"] for x in pfd_v], i_v_a=[x["i_a"] for x in pfd_v]),
        lpf=dict(r_ohm=r, c1_f=c1, c2_f=c2, c_vctrl_f=c_pump + c_ring, c_pump_port_f=c_pump,
                 c_ring_input_f=c_ring, taps_v=pump["taps_v"],
                 cal_tau_s=need(cal, "cal_tau_s", "cal"), note=note_r),
        detector=dict(tau_w_s=tau_w, tau_w_late_s=tau_sides[0], tau_w_early_s=tau_sides[1],
                      w_s=need(es, "w_ref_ns", "edgeshape") * 1e-9),
        fbdiv=dict(delay_s=need(fb, "fb_delay_s", "fbdiv"),
                   high_cycles=int(round(need(fb, "fb_high_cycles", "fbdiv")))),
        wall_s=time.time() - t0,
    )


def toml_value(v):
    if isinstance(v, str):
        return '"' + v.replace('"', "'") + '"'
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        return f"{v:.9g}" if math.isfinite(v) else '"nan"'
    if isinstance(v, (list, tuple)):
        if v and isinstance(v[0], (list, tuple)):
            return "[\n" + ",\n".join("  " + toml_value(x) for x in v) + ",\n]"
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    raise TypeError(v)


def write_fit(d, path, header_lines):
    lines = [f"# {h}" for h in header_lines]
    for k in ("corner", "vdd", "source"):
        if k in d:
            lines.append(f"{k} = {toml_value(d[k])}")
    for sec in ("ring", "pump", "pfd", "lpf", "detector", "fbdiv"):
        lines.append(f"\n[{sec}]")
        for k, v in d[sec].items():
            lines.append(f"{k} = {toml_value(v)}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    ap.add_argument("--run", default="", help="the run that made the fit, for its first lines")
    a = ap.parse_args(argv)
    if not (a.header and a.netlist and a.dir) or not math.isfinite(a.vdd):
        print("fit: header, netlist, dir and vdd are needed (signoff sets them)", file=sys.stderr)
        return 2
    try:
        d = fit_corner(os.path.abspath(a.header), os.path.abspath(a.netlist),
                       os.path.abspath(a.dir), a.corner, a.vdd)
    except (FitError, ringchar.MeasureError) as ex:
        print(f"fit failed: {ex}", file=sys.stderr)
        return 1
    d["source"] = a.run or f"python3 -m model.fit --corner {a.corner}"
    write_fit(d, a.out, [
        f"Generated by model/fit.py (python3 -m model.fit --corner {a.corner}); do not edit.",
        f"Corner {a.corner}, VDD {a.vdd} V. Run: {d['source']}.",
        "Units: SI (Hz, V, A, C, ohm, F, s)."])
    log(f"fit written to {a.out} in {d['wall_s']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
