#!/usr/bin/env python3
"""Calibration bench (signoff command bench `cal`): the filter's clamp while the logic counts.

While CAL is high both filter plates are clamped to a bias tap (cells/lpf.spice: about 100 Ohm onto
X, about 1.2 kOhm onto VCTRL) and the logic counts the ring against REF: the band search at the
middle tap, the bandwidth trim at the low and high taps. The count is only as good as the clamp,
so this bench holds the plates to their tap with the drive the logic gives under CAL: GEAR0..2
low, so no pump leg is enabled, while pfd_pre (EN high) and pfd_tri (its HOLD on GEAR0, low) run
free on REF and FB, and the pump's gates see them. Design review H1 measured the old drive (the
3x gear held while the loop was open) pushing VCTRL 65 mV off the 0.5 V tap at tt.

The deck is the calibration path of cells/pll.spice: bias (its taps, EN high), edgeshape,
pfd_pre, pfd_tri, seqdet, the pump and the filter, with pll.spice's wire estimates; pfd_pre and
the pump come from their extractions ($SIGNOFF_NETLIST). The ring is not in it: its VCTRL input
capacitance stands on VCTRL, and its reference diode loads IBN_RING. REF is 50 MHz with 50 ps
edges; FB is a pulse as fbdiv gives it at N = 16 (high 6 of 16 ring cycles, through fbdiv's
output stage and the FB route), 10 % fast (55 MHz) in one run and 10 % slow (45.45 MHz) in the
other, the two runs side by side. RST is low, TRIM at the pump's reset code 35, CAL high. PSEL
follows the sequencer (rtl/seq.sv, rtl/band_search.sv, rtl/bw_trim.sv): the middle tap for the
band search's settle (10 REF cycles) and a count window; then the low tap for the trim's settle
(15) and its window; then the high tap for 15 and its window (each window's length: Cost). Both
plates start at the middle tap (initial condition, the model's value), where the sequencer's park
(15 cycles) would bring them, so the park is not run.

Over each count window (never its park or settle) the bench measures the largest |V(VCTRL) - V(tap)|
and |V(X) - V(tap)| (X is the filter's C1 plate), and the largest |V(tap) - tap of the model|
against the value the model assumes for that tap at this corner (taps_v of the committed fit,
model/fits/CORNER.toml); the tap's mean is logged beside it.
It prints, in mV, the worst of each over the taps and both FB runs (vctrl_dev_mv, x_dev_mv,
tap_dev_mv), each tap and FB case apart (vctrl_dev_lo_fast_mv, ...), and the bench's
CPU and wall minutes. A failed measure, an ngspice error or a missing figure fails the bench.

Cost: the pump's extraction makes this deck dear, about 0.25 CPU s a simulated ns with a 100 ps
step limit and 0.15 with 2 ns (the same figures to 1 uV on a 10-cycle deck at tt, 2026-12-25); a
longer limit gains nothing, as the edges set the step (120 of the 20145 steps of the 151-cycle
deck at tt met it: signoff sim signoff/dangearclock.toml cal --corner tt, 2026-12-26 17:31 UTC).
The logic's own windows (32 REF cycles for the search, 128 for the trim on each tap; 343 REF
cycles in all) had not ended after 20 CPU minutes a run, so the deck runs each settle as the
logic does and each window only as long as its figures need.

A window reads the tail of the step from the previous tap and, on it, the disturbance that pfd_pre,
pfd_tri and the pump's gates give at each REF/FB phase. The tail is the tap ladder's, not the
switches' (4 to 5 ns): the ladder's 0.5 to 0.63 kOhm at the taps charge the plates' 56 pF, and the
tail shrinks about 1.9 times a REF cycle at tt and 1.55 at ss (30 and 45 ns). After the logic's
15-cycle settle the high tap is still 0.21 mV off the model's at tt and 1.66 mV at ss in the
window's first cycle (the runs below), where |tap - model| and |X - tap| are largest; a shorter
settle would read more tail than the logic counts over. At ss the tail falls under 0.05 mV 3 cycles
into the low tap's window and 7 to 8 into the high tap's (none at the middle tap, which the deck
starts on), and a 10 % offset's phase pattern repeats every 11 REF cycles (10 with FB fast). Each
window gives the tail 4 and 8 cycles, then one period and a cycle more (PATTERN, 12), so that it
sees every phase with its whole disturbance after the tail: 12, 16 and 20 cycles at the middle, low
and high taps. A slower swell after the step to the high tap (VCTRL up to 0.14 mV over the tap in
the mean of a cycle, 20 to 27 cycles after the step at tt and ss) lies inside its window. Against
windows of 32 cycles in the same run, these lengths read every tap and FB case within 0.011 mV at
tt (the 151-cycle deck above) and 0.016 mV at ss (the deck with 32-cycle windows at the low and
high taps, 2026-12-26 18:22 UTC). The REF/FB phase at each step moves with the lengths before it,
and a window's figure with it, by up to 0.06 mV (|VCTRL - tap| at the high tap, FB slow, between
the 151- and 88-cycle runs at tt); the rows moved less (below).

88 REF cycles in all, 151 before (the 32-cycle windows and the park). The rows (vctrl_dev_mv,
x_dev_mv, tap_dev_mv, in mV) and each run's CPU minutes (FB fast / slow), in brackets the
151-cycle deck's in the CI run of e23beae; signoff sim signoff/dangearclock.toml cal --corner C,
2026-12-26, one corner at a time:
  tt, 18:32 UTC:           0.556 / 0.0792 / 0.219 (0.538 / 0.0764 / 0.236); 4.8 / 4.7 (9.1 / 9.1)
  ss_125C_1v71, 18:40 UTC: 0.451 / 0.341 / 1.669 (0.464 / 0.34 / 1.68); 5.3 / 5.0 (9.3 / 8.4)
  ff_m40C_1v89, 18:48 UTC: 0.613 / 0.0464 / 0.0982 (0.584 / 0.0432 / 0.0991); 10.3 / 9.9 (19.6 / 19.0)
ff costs about twice tt: Newton takes about 10 iterations a time point there against 6 at tt.
"""
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_bench import finish  # noqa: E402  (prints the figures with CPU and wall minutes)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 50e6
T = 1 / FREF
RAMP = 50e-12             # REF and FB edges
NFB = 16                  # FB as fbdiv gives it at N = 16: high 6 ring cycles of 16
FB_HIGH = 6 / NFB         # (cells/fbdiv.spice: high while 2 <= Q <= 7, longer than edgeshape's W)
FB_CASES = {"fast": 1.1, "slow": 1 / 1.1}   # FB frequency over REF's: 55 and 45.45 MHz
FB_FIRST = 3e-9           # FB's first rising edge after REF's first (any phase: the offset sweeps it)
TRIM_RESET = 35           # the pump's code out of reset (rtl/bw_trim.sv)
T_REF0 = 5e-9             # first REF rising edge: cycle 0 of the sequence
T_LOGIC = 0.5e-9          # PSEL moves this long after the REF edge that clocks it (the logic's flops)
# the sequence, in REF cycles: (tap, settle before the window, window)
BS_SETTLE = 10            # rtl/band_search.sv SETTLE: before each count of the search; the deck
                          # starts at the middle tap, so rtl/seq.sv's T_PARK (15) is not run (Cost)
BT_SETTLE = 15            # rtl/bw_trim.sv: SETTLE on each tap
PATTERN = 12              # one period of the REF/FB phase pattern (11 REF cycles with FB slow,
                          # 10 fast) and one cycle more, so each phase's disturbance lies whole in it
# each window (of the search's 32 cycles and the trim's 128): the cycles in which the step from
# the previous tap still holds the tap more than 0.05 mV off at ss, where it is slowest (none at
# the middle tap, 3 at the low, 7 to 8 at the high; Cost), then PATTERN
SEQUENCE = [("mid", BS_SETTLE, PATTERN), ("lo", BT_SETTLE, 4 + PATTERN),
            ("hi", BT_SETTLE, 8 + PATTERN)]
PSEL = {"lo": (0, 0), "mid": (1, 0), "hi": (0, 1)}   # (PSEL0, PSEL1): lpf's decoder
GEAR_CAL = (0, 0, 0)      # GEAR0..2 as the logic drives them under CAL: no leg enabled
# The ring's VCTRL input, estimated: 4.3 to 5.4 fF (its 3 fF wire included) over the three corners,
# VCTRL 0.5, 0.9 and 1.3 V and bands 0, 8 and 15, measured as the loop bench's vctrl_cap measures
# it (bench/loop_bench.py: the AC input current at 1 MHz, 20 uA into IBN_RING, on cells/ring.spice);
# the largest is taken
C_RING_VCTRL = 5.4e-15
TSTEP = "2n"              # print step and step limit (ngspice takes the smaller of TSTEP and span/50);
                          # the edges take their own small steps (Cost, above)
SAVE = ["v(vctrl)", "v(xlpf.x)", "v(vp_lo)", "v(vp_mid)", "v(vp_hi)", "v(ref)", "v(fb)", "v(up1)",
        "v(dn1)", "v(up)", "v(dn)", "v(psel0)", "v(psel1)", "v(ibn_pump)"]
JOBS = 2                  # at most two ngspice at once: the fast and slow runs side by side

FAILED_MEAS = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
NG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                      r"interrupted due to error|Timestep too small|no such command|"
                      r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                      r"^Too (few|many) parameters for subcircuit", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A run failed or a figure could not be read."""


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def windows():
    """[(tap, park start, window start, window end)] in seconds, and the run's end."""
    out, k = [], 0
    for tap, settle, window in SEQUENCE:
        t0 = T_REF0 + k * T
        out.append((tap, t0, t0 + settle * T, t0 + (settle + window) * T))
        k += settle + window
    return out, T_REF0 + k * T


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def psel_sources(vdd):
    """PSEL0 and PSEL1 as PWL sources, each tap from its park's REF edge (plus T_LOGIC)."""
    wins, t_end = windows()
    lines = []
    for bit in (0, 1):
        level = PSEL[wins[0][0]][bit]
        pts = [(0.0, level * vdd)]
        for tap, t_park, _, _ in wins[1:]:
            new = PSEL[tap][bit]
            if new != level:
                t = t_park + T_LOGIC
                pts += [(t, level * vdd), (t + RAMP, new * vdd)]
                level = new
        pts.append((t_end + 1e-9, level * vdd))
        lines.append(f"VPS{bit} PSEL{bit} 0 {pwl(pts)}")
    return lines


def deck(header, netlist, vdd, case, taps, raw):
    """The calibration path's transient deck for one FB case, its measures in the control block;
    taps: the model's tap voltages {lo, mid, hi}, the plates start at the middle one.
    Returns (deck text, [measure names])."""
    v_start = taps["mid"]
    wins, t_end = windows()
    tfb = T / FB_CASES[case]
    lines = [f"* calibration path under CAL, FB {case}, written by bench/cal_bench.py",
             f".include {header}", f".include {netlist}",
             "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VRST RST 0 0", "VCAL CAL 0 {vdd}",
             f"VREF REF 0 PULSE(0 {vdd:.6g} {T_REF0:.6g} {RAMP:g} {RAMP:g} {T / 2 - RAMP:.6g} {T:.6g})",
             f"VFBS FBS 0 PULSE(0 {vdd:.6g} {T_REF0 + FB_FIRST:.6g} {RAMP:g} {RAMP:g}"
             f" {FB_HIGH * tfb - RAMP:.6g} {tfb:.6g})",
             "RFB FBS FB 300 $ fbdiv's output stage (XOP/XON)",
             "CFB FB 0 20f $ fbdiv's FB route (its CWFB: 200 um to edgeshape, pfd_tri and the counters)"]
    lines += [f"VG{k} GEAR{k} 0 {g * vdd:.6g}" for k, g in enumerate(GEAR_CAL)]
    lines += [f"VT{k} TRIM{k} 0 {((TRIM_RESET >> k) & 1) * vdd:.6g}" for k in range(6)]
    lines += psel_sources(vdd)
    lines += [
        # the blocks as cells/pll.spice connects them, with its wire estimates
        "Xbias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD 0 bias",
        "XMRD IBN_RING IBN_RING 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58"
        " $ the ring's reference diode (cells/ring.spice XMD): the bias's load",
        "CIBR IBN_RING 0 3f $ the ring's IBN_RING wire (cells/ring.spice Cib)",
        "Xes REF FB REFP FBP VDD 0 edgeshape",
        "Xpre REFP FBP EN UP1 DN1 VDD 0 pfd_pre",
        "CWUP1 UP1 0 10f $ wire, 100 um of met2 from pfd_pre to the pump (pll.spice)",
        "CWDN1 DN1 0 10f",
        "CWREFP REFP 0 2f $ wire, 20 um branch from edgeshape (pll.spice)",
        "CWFBP FBP 0 2f",
        "Xtri REF FB RST GEAR0 UP DN VDD 0 pfd_tri $ HOLD on GEAR0, as in pll.spice",
        "Xsd REFP FBP RST LARGE SMALL LOCK VDD 0 seqdet",
        "Xcp UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD 0 pump",
        "Xlpf VCTRL CAL PSEL0 PSEL1 GEAR0 GEAR1 GEAR2 VP_LO VP_MID VP_HI VDD 0 lpf",
        f"CRING VCTRL 0 {C_RING_VCTRL:.3g} $ the ring's VCTRL input (estimate: see C_RING_VCTRL in bench/cal_bench.py)",
        f".ic v(VCTRL)={v_start:.6f} v(xlpf.x)={v_start:.6f} v(xlpf.m1)={v_start:.6f} v(xlpf.m2)={v_start:.6f}",
        ".save " + " ".join(SAVE),
        ".options method=trap klu",
        ".control", "set num_threads=1",
        f"tran {TSTEP} {t_end:.6g}",
        f"write {raw}"]
    names = []
    for tap, _, w0, w1 in wins:
        node = f"v(vp_{tap})"
        span = f"from={w0:.6g} to={w1:.6g}"
        lines += [f"let dvc_{tap} = abs(v(vctrl) - {node})", f"let dvx_{tap} = abs(v(xlpf.x) - {node})",
                  f"let svc_{tap} = v(vctrl) - {node}",
                  f"meas tran vcdev_{tap} max dvc_{tap} {span}",
                  f"meas tran xdev_{tap} max dvx_{tap} {span}",
                  f"let dvt_{tap} = abs({node} - {taps[tap]:.6f})",
                  f"meas tran tapdev_{tap} max dvt_{tap} {span}",
                  f"meas tran tapavg_{tap} avg {node} {span}",
                  f"meas tran vcavg_{tap} avg v(vctrl) {span}",
                  f"meas tran vcoff_{tap} avg svc_{tap} {span}"]
        names += [f"vcdev_{tap}", f"xdev_{tap}", f"tapdev_{tap}", f"tapavg_{tap}", f"vcavg_{tap}", f"vcoff_{tap}"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines), names


def run_ngspice(folder, name, text):
    """ngspice on one deck; returns (log text, CPU seconds of that ngspice). A non-zero exit or an
    ngspice error fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    logf = os.path.join(folder, f"{name}.log")
    t0 = time.time()
    with open(logf, "w") as lf:
        p = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=lf, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    text = open(logf, errors="replace").read()
    log(f"  {name}: {time.time() - t0:.0f} s wall, {cpu:.0f} s CPU")
    bad = [m.group(0) for m in NG_ERROR.finditer(text)
           if not FAILED_MEAS.match(text[text.rfind("\n", 0, m.start()) + 1:])]
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {rc}{'; ' + bad[0] if bad else ''}); see {logf}")
    return text, cpu


def measures(text, names, deck_name):
    """{name: value} of the deck's measures; any failed or missing measure fails (ngspice keeps a
    stale value after a failed one, so its number is never taken)."""
    failed = [m.group(1) or m.group(2) for m in map(FAILED_MEAS.match, text.split("\n")) if m]
    if failed:
        raise BenchError(f"{deck_name}: measure {', '.join(failed)} failed")
    vals = {}
    for n in names:
        found = re.findall(rf"(?m)^\s*{n}\s*=\s*({NUMBER})\s", text + "\n")
        if len(found) != 1:
            raise BenchError(f"{deck_name}: measure {n} {'missing' if not found else 'printed twice'}")
        vals[n] = float(found[0])
        if not np.isfinite(vals[n]):
            raise BenchError(f"{deck_name}: measure {n} is not a number")
    return vals


def model_taps(corner):
    """The tap voltages (lo, mid, hi) the model assumes at this corner: taps_v of the committed fit
    (model/fits/CORNER.toml, written by the model bench from model/fit.py's taps deck). A corner
    without a fit fails."""
    path = os.path.join(ROOT, "model", "fits", f"{corner}.toml")
    if not os.path.exists(path):
        raise BenchError(f"no committed fit for corner {corner} ({path})")
    with open(path, "rb") as fh:
        fit = tomllib.load(fh)
    try:
        taps = [float(v) for v in fit["lpf"]["taps_v"]]
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{path}: no [lpf] taps_v of three numbers") from None
    if len(taps) != 3:
        raise BenchError(f"{path}: taps_v has {len(taps)} values, not 3")
    return dict(zip(("lo", "mid", "hi"), taps))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    t_start = time.time()
    fig, errs = {}, []
    try:
        taps = model_taps(os.environ["SIGNOFF_CORNER"])
        log("model taps: " + ", ".join(f"{k} {v:.5f} V" for k, v in taps.items()))

        def one(case):
            text, names = deck(header, netlist, vdd, case, taps, f"cal_{case}.raw")
            out, cpu = run_ngspice(work, f"cal_{case}", text)
            return measures(out, names, f"cal_{case}"), cpu

        with ThreadPoolExecutor(JOBS) as pool:
            res = dict(zip(FB_CASES, pool.map(one, FB_CASES)))
    except BenchError as exc:
        errs.append(str(exc))
        return finish(fig, errs, t_start)

    worst = {"vctrl": [], "x": [], "tap": []}
    for case, (m, cpu) in res.items():
        log(f"FB {case}: {cpu / 60:.2f} CPU min")
        for tap, _, _, _ in windows()[0]:
            d = {"vctrl": m[f"vcdev_{tap}"] * 1e3, "x": m[f"xdev_{tap}"] * 1e3,
                 "tap": m[f"tapdev_{tap}"] * 1e3}
            for k, v in d.items():
                fig[f"{k}_dev_{tap}_{case}_mv"] = v
                worst[k].append(v)
            log(f"  {tap}: tap mean {m[f'tapavg_{tap}']:.5f} V (model {taps[tap]:.5f}), VCTRL mean "
                f"{m[f'vcavg_{tap}']:.5f} V ({m[f'vcoff_{tap}'] * 1e3:+.3f} mV from the tap), "
                f"largest |VCTRL - tap| {d['vctrl']:.3f} mV, |X - tap| {d['x']:.3f} mV, "
                f"|tap - model| {d['tap']:.3f} mV")
    for k, v in worst.items():
        fig[f"{k}_dev_mv"] = max(v)
    return finish(fig, errs, t_start)


if __name__ == "__main__":
    sys.exit(main())
