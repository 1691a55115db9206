#!/usr/bin/env python3
"""Ring bench (signoff command bench `ring`): tuning curves of all 16 bands at this corner.

signoff sets SIGNOFF_HEADER (model includes, .temp, .param vdd), SIGNOFF_NETLIST (the cells),
SIGNOFF_DIR (this run's folder: every file goes there), SIGNOFF_VDD and SIGNOFF_CORNER.
Bench: ideal 20 uA from VDD into IBN_RING, 22.5 fF on CKR (fbdiv, outdiv and rcount), BAND as DC levels, EN rising at 0.2 ns.
Sweep: VCTRL 0.4, 0.5 to 1.3 V in 50 mV steps (the slope's central differences), 1.4 V, and VDD
for band 0. The start-up deck puts the bias cell before the ring and times BFAST as rtl/seq.sv does,
its time step a 50th of the ring's period there (from the band deck, with room for the bias cell's
current). The drift decks rerun the same process at -40 C, 1.89 V and at 125 C, 1.71 V
(bench/ringchar.py, measure_drift). At most two ngspice run at once.
Prints only `name = number` lines on stdout; logs go to stderr and SIGNOFF_DIR.
Exits non-zero when a ngspice run fails, a frequency cannot be measured or a figure is missing.
"""
import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ringchar  # noqa: E402


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def stopped_swing(header, netlist, workdir, vdd):
    """CKR's peak-to-peak swing with EN held low for 20 ns (band 0, VCTRL 1.4 V): the ring must stop."""
    deck = os.path.join(workdir, "ring_stopped.sp")
    logf = os.path.join(workdir, "ring_stopped.log")
    with open(deck, "w") as fh:
        fh.write("\n".join([
            "* ring stopped with EN low",
            f".include {header}", f".include {netlist}",
            "VDD VDD 0 {vdd}", f"IBN VDD IBN_RING {ringchar.IBN_RING:g}", "VC VCTRL 0 1.4",
            "VB0 BAND0 0 0", "VB1 BAND1 0 0", "VB2 BAND2 0 0", "VB3 BAND3 0 0", "VEN EN 0 0", "VBF BFAST 0 0",
            "XR VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD 0 ring",
            f"CL CKR 0 {ringchar.C_LOAD:g}", ".options method=trap", ".options klu", ".control",
            "set num_threads=1",
            "tran 10p 20n", "meas tran ckmax MAX v(ckr)", "meas tran ckmin MIN v(ckr)",
            "echo RESULT $&ckmax $&ckmin", ".endc", ".end", ""]))
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], stdout=lf, stderr=subprocess.STDOUT,
                            cwd=workdir).returncode
    if rc != 0:
        raise ringchar.MeasureError(f"ngspice failed on the stopped run, see {logf}")
    for line in open(logf):
        p = line.split()
        if len(p) == 3 and p[0] == "RESULT":
            try:
                return float(p[1]) - float(p[2]), float(p[1])
            except ValueError:
                break
    raise ringchar.MeasureError(f"stopped run not measured, see {logf}")


# The start-up sequence (rtl/seq.sv, rtl/band_search.sv), in REF cycles of 20 ns from enable:
# BFAST falls after 60, the band search's first count takes FB's edges from 74 to 106 (its count
# state starts 76 cycles from enable: bias 50, park 15, the search's settling 10, and the step into
# the count; FB reaches the counter through its two synchroniser flops, two cycles earlier).
T_REF = 20e-9
T_EN_START = 20e-9            # EN (the bias) rises here
BFAST_OPEN = 60 * T_REF
FIRST_COUNT = (74 * T_REF, 106 * T_REF)
RING_ON = 50 * T_REF          # the ring's own EN rises here, 0.2 us before BFAST falls: the line's
                              # settling does not depend on the ring, whose edges are only read
                              # around the switch and over the first count
F_WIN = 90e-9                 # ring frequency windows just before and just after BFAST falls
STEP_ROOM = 1.15              # the deck's time step is a 50th of the period of a ring this much faster
                              # than the band deck's at the same band and VCTRL: the bias cell's
                              # IBN_RING runs up to 13.5 % over the bench's 20 uA (22.7 uA at ss)
COUNT_RES_PCT = 100 / 64      # the band search's count resolution: 64 FB edges a window


def startup_deck(header, netlist, workdir, vdd, band, vctrl, f_ring):
    """The bias cell into the ring's IBN_RING from EN, BFAST high for its 60 REF cycles, the ring
    at `band` and VCTRL parked at `vctrl` (f_ring: the band deck's frequency there, which sets the
    time step): wrdata of CKR, the filtered line and its diode."""
    out = os.path.join(workdir, "startup.txt")
    t0 = T_EN_START
    tstop = t0 + FIRST_COUNT[1]
    per_fast = 1 / (STEP_ROOM * f_ring)
    lines = ["* the ring's filtered IBN_RING line from the bias cell's start, BFAST as the sequencer",
             f".include {header}", f".include {netlist}", "VDD VDD 0 {vdd}",
             f"VEN EN 0 PWL(0 0 {t0:.4g} 0 {t0 + 1e-9:.4g} {vdd:.6g})",
             f"VENR ENR 0 PWL(0 0 {t0 + RING_ON:.6g} 0 {t0 + RING_ON + 50e-12:.6g} {vdd:.6g})",
             f"VBF BFAST 0 PWL(0 0 {t0:.4g} 0 {t0 + 1e-9:.4g} {vdd:.6g} "
             f"{t0 + BFAST_OPEN:.6g} {vdd:.6g} {t0 + BFAST_OPEN + 1e-9:.6g} 0)",
             "XB EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD 0 bias",
             "XMPI IBN_PUMP IBN_PUMP 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 "
             "ps=32.58 $ the pump's input diode (cells/pump.spice: 8 units of w=2 l=4)",
             f"VC VCTRL 0 {vctrl:.6g}"]
    lines += [f"VB{k} BAND{k} 0 {((band >> k) & 1) * vdd:.6g}" for k in range(4)]
    lines += ["XR VCTRL BAND0 BAND1 BAND2 BAND3 ENR BFAST IBN_RING CKR VDD 0 ring",
              f"CL CKR 0 {ringchar.C_LOAD:g}",
              ".options method=trap klu", ".control", "set num_threads=1",
              "save ckr xr.nbf ibn_ring",
              f"tran {per_fast / 50:.4g} {tstop:.6g} 0 {per_fast / 50:.4g}",
              f"wrdata {out} v(ckr) v(xr.nbf) v(ibn_ring)", "rusage time", ".endc", ".end", ""]
    deck = os.path.join(workdir, "startup.sp")
    logf = os.path.join(workdir, "startup.log")
    with open(deck, "w") as fh:
        fh.write("\n".join(lines))
    with open(logf, "w") as lf:
        pr = subprocess.Popen(["ngspice", "-b", deck], stdout=lf, stderr=subprocess.STDOUT, cwd=workdir)
        _, status, ru = os.wait4(pr.pid, 0)
    log(f"  startup: {ru.ru_utime + ru.ru_stime:.1f} s CPU")
    if os.waitstatus_to_exitcode(status) != 0:
        raise ringchar.MeasureError(f"ngspice failed on the start-up deck, see {logf}")
    try:
        d = np.loadtxt(out)
    except (OSError, ValueError) as ex:
        raise ringchar.MeasureError(f"start-up deck: cannot read {out}: {ex}") from ex
    if d.ndim != 2 or d.shape[1] != 6:
        raise ringchar.MeasureError(f"start-up deck: {out} is not three vectors")
    return d[:, 0] - t0, d[:, 1], d[:, 3], d[:, 5]


def startup_figures(t, ckr, line, diode, vdd):
    """The filtered line's largest deviation from its final value (the diode's voltage: the resistor
    carries no DC current) over the first count window, %, and the ring's frequency step when BFAST
    falls (the switch's charge), % and as a share of the band search's count resolution."""
    sel = (t >= FIRST_COUNT[0]) & (t <= FIRST_COUNT[1])
    if np.count_nonzero(sel) < 10:
        raise ringchar.MeasureError("start-up deck: no samples over the first count")
    dev = float(np.max(np.abs(line[sel] / diode[sel] - 1)) * 100)
    x = ckr - vdd / 2
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    e = t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])

    def freq(a, b):
        w = e[(e >= a) & (e <= b)]
        if len(w) < 20:
            raise ringchar.MeasureError(f"start-up deck: {len(w)} ring edges in {a * 1e9:.0f} to "
                                        f"{b * 1e9:.0f} ns")
        return 1.0 / np.polyfit(np.arange(len(w)), w, 1)[0]

    f_before = freq(BFAST_OPEN - F_WIN - 5e-9, BFAST_OPEN - 5e-9)
    f_after = freq(BFAST_OPEN + 5e-9, BFAST_OPEN + F_WIN + 5e-9)
    step = abs(f_after / f_before - 1) * 100
    f_count = freq(*FIRST_COUNT)
    log(f"  start-up: line {line[sel][0]:.5f} V against its diode {diode[sel][0]:.5f} V at the first "
        f"count; ring {f_before / 1e6:.3f} MHz before BFAST falls, {f_after / 1e6:.3f} after, "
        f"{f_count / 1e6:.3f} over the first count")
    return dict(startup_line_dev_pct=dev, startup_bfast_step_pct=step,
                startup_bfast_step_to_res=step / COUNT_RES_PCT)


def cpu_minutes():
    """CPU minutes of this script and of every ngspice it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def main():
    t0 = time.time()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    jobs = 2
    vlist = sorted(set([0.4, 1.4] + [round(0.5 + 0.05 * k, 3) for k in range(17)]))
    log(f"ring bench at {corner}, VDD {vdd} V, {jobs} ngspice at once")
    bands = list(range(16))
    f, p, d = ringchar.measure_all(header, netlist, workdir, bands, vlist, vdd, jobs)
    fv, pv, dv = ringchar.measure_all(header, netlist, os.path.join(workdir, "vdd"), [0],
                                      [vdd], vdd, 1)
    # table: band, vctrl, f, power, duty; band 0 at VDD as its own row
    rows = [(b, v, f[b][j], p[b][j], d[b][j]) for b in bands for j, v in enumerate(vlist)]
    rows.append((0, vdd, fv[0][0], pv[0][0], dv[0][0]))
    with open(os.path.join(workdir, "ring_curves.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_hz,power_w,ckr_duty\n")
        for r in rows:
            fh.write(f"{r[0]},{r[1]:.4g},{r[2]:.6e},{r[3]:.6e},{r[4]:.4f}\n")
    fig = ringchar.figures(f, vlist, power=p, duty=d)
    fig.pop("max_slope_dev_pct", None)        # np.gradient on an uneven grid; slope_dev_pct is the row's
    fig["f_max_mhz"] = fv[0][0] / 1e6
    fig["band0_1v4_mhz"] = f[0][vlist.index(1.4)] / 1e6
    swing, high = stopped_swing(header, netlist, workdir, vdd)
    fig["stopped_ckr_swing_mv"] = swing * 1e3
    best = fig.pop("_best_band")
    # the start-up switch at the band the search keeps for N = 16 (800 MHz), parked at 0.9 V
    if best.get(16) is None:
        raise ringchar.MeasureError("no band holds 800 MHz: no start-up deck")
    f_park = float(ringchar._at(f[best[16]:best[16] + 1], vlist, 0.9)[0])
    tsu, ckr, line, diode = startup_deck(header, netlist, workdir, vdd, best[16], 0.9, f_park)
    fig.update(startup_figures(tsu, ckr, line, diode, vdd))
    log("best band per N: " + ", ".join(f"N={n}: {b}" for n, b in best.items()))
    log("tuning table (MHz), rows band 0..15, columns VCTRL " + " ".join(f"{v:g}" for v in vlist))
    for b in bands:
        log(f"{b:2d} " + " ".join(f"{x / 1e6:7.1f}" for x in f[b]))
    sd = ringchar.slope_dev(f, vlist)
    if sd is not None:
        log("slope against the 0.5/1.3 V secant (%), rows band 0..15, columns VCTRL "
            + " ".join(f"{v:g}" for v in sd[0]))
        for b in bands:
            log(f"{b:2d} " + " ".join(f"{x * 100:6.1f}" for x in sd[1][b]))
    cases, pick, curve = ringchar.measure_drift(header, netlist, os.path.join(workdir, "drift"),
                                                jobs)
    for c in cases:
        log(f"drift: N={c['n']} locked {c['lock']} in band {c['band']} at {c['v_lock']:.3f} V, "
            f"needs {c['v_new']:.3f} V at the other end: {c['share']:.1f} % of the range left")
    fig["drift_to_range_pct"] = max(c["share"] for c in cases)
    need = ["uncovered_n", "min_overlap_pct", "edge_margin_pct", "f_max_mhz",
            "kvco_800_mhz_per_v", "power_800_mw", "min_band_tune_pct", "max_step_pct",
            "uncovered_inner_n", "slope_dev_pct", "drift_to_range_pct", "startup_line_dev_pct",
            "startup_bfast_step_pct", "startup_bfast_step_to_res"]
    missing = [k for k in need if k not in fig or not np.isfinite(fig[k])]
    fig["cpu_min"] = cpu_minutes()
    for k, v in fig.items():
        if np.isfinite(v):
            print(f"{k} = {v:.6g}")
    log(f"ring bench at {corner}: {(time.time() - t0) / 60:.1f} wall minutes, "
        f"{fig['cpu_min']:.1f} CPU minutes")
    if missing:
        log("figures not measured: " + ", ".join(missing))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ringchar.MeasureError as e:
        log(f"ring bench failed: {e}")
        sys.exit(1)
