#!/usr/bin/env python3
"""Ring bench (signoff command bench `ring`): tuning curves of all 16 bands at this corner.

signoff sets SIGNOFF_HEADER (model includes, .temp, .param vdd), SIGNOFF_NETLIST (the cells),
SIGNOFF_DIR (this run's folder: every file goes there), SIGNOFF_VDD and SIGNOFF_CORNER.
Bench: ideal 20 uA from VDD into IBN_RING, 20 fF on CKR, BAND as DC levels, EN rising at 0.2 ns.
Sweep: VCTRL 0.4, 0.5 to 1.3 V in 50 mV steps (the slope's central differences), 1.4 V, and VDD
for band 0. The drift decks rerun the same process at -40 C, 1.89 V and at 125 C, 1.71 V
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
            "VB0 BAND0 0 0", "VB1 BAND1 0 0", "VB2 BAND2 0 0", "VB3 BAND3 0 0", "VEN EN 0 0",
            "XR VCTRL BAND0 BAND1 BAND2 BAND3 EN IBN_RING CKR VDD 0 ring",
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
            "uncovered_inner_n", "slope_dev_pct", "drift_to_range_pct"]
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
