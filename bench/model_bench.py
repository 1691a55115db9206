#!/usr/bin/env python3
"""Model bench (signoff command bench `model`): the loop model fitted to the blocks at this corner,
closed around the RTL (bench/logic_run.py: the cold start, the 1 % steps up and down and every
ordered pair of rate changes on the table's codes) and swept over N, the trim's three counts and
code (R6) and the gears (F11), with the relock in the gears against 1x alone;
the jitter estimate at 800 MHz on the band and pump code the RTL set at N = 16 (review H4:
bench/jitter.py, bench/edgenoise.py, model/noise.py), and there the ring's supply pushing and the
jitter of 1 mV rms of white supply noise through the same loop (review J4).
Prints `name = number` on stdout; logs go to stderr and SIGNOFF_DIR. Exits non-zero when a
simulation fails or a figure cannot be made."""
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit as fitter  # noqa: E402
from model import pllmodel as pm  # noqa: E402
from model import sweep  # noqa: E402
import ringchar  # noqa: E402  (bench/ is on the path through model.fit)
import edgenoise  # noqa: E402
import jitter  # noqa: E402
from model import noise as nz  # noqa: E402

NS = list(range(8, 17))
START_PCT = (-10, 10)


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def drift(new, old):
    """Largest relative change (%) of the fit's main figures against the committed fit."""
    out = {}
    out["f_ring"] = np.max(np.abs(new.f_ring / old.f_ring - 1)) * 100
    out["i1x"] = np.max(np.abs(np.interp(35, new.codes, new.i1x_up) /
                               np.interp(35, old.codes, old.i1x_up) - 1)) * 100
    out["r"] = np.max(np.abs(new.r / old.r - 1)) * 100
    out["c1"] = abs(new.c1 / old.c1 - 1) * 100
    out["c2"] = abs(new.c2 / old.c2 - 1) * 100
    out["tau_w"] = abs(new.tau_w / old.tau_w - 1) * 100
    out["w"] = abs(new.w / old.w - 1) * 100
    out["pfd_slope"] = abs(new.pfd_slope() / old.pfd_slope() - 1) * 100
    return out


def run_logic(fit_path, workdir):
    """The RTL's cold start and 1 % steps at every N, and every rate change, on this fit;
    (results, error text)."""
    script = ROOT / "bench" / "logic_run.py"
    if not script.exists():
        return None, "bench/logic_run.py is missing"
    out = Path(workdir) / "logic.json"
    cmd = [sys.executable, str(script), "--fit", str(fit_path), "--cases", "coldstart,step1pct,step1pct_down,ratepairs",
           "--n", "8-16", "--out", str(out), "--build", str(Path(workdir) / "logic_build")]
    t0 = time.time()
    with open(Path(workdir) / "logic_run.log", "w") as lf:
        rc = subprocess.run(cmd, stdout=lf, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    log(f"logic_run: exit {rc} in {time.time() - t0:.0f} s")
    if rc != 0 or not out.exists():
        return None, f"bench/logic_run.py exit {rc}, see {workdir}/logic_run.log"
    return json.loads(out.read_text())["cases"], None


def jitter_figures(header, netlist, workdir, vdd, fit, row):
    """The jitter estimate at 800 MHz (N = 16) on the band and pump code the RTL set (review H4):
    prints jitter_ps, each source's rms alone and its share of the total power; then the ring's
    supply pushing at that band and VCTRL, with the bias cell and with an ideal 20 uA, and the
    jitter of 1 mV rms of white supply noise (10 kHz to 25 MHz) through the estimate's 1 / (1 + L)
    (review J4; figures, not rows). Writes jitter.json (the spectra, for doc/phase_noise_plot.py,
    and the supply's figures). Raises on a failed deck; when the supply's fails, after writing
    jitter.json."""
    band, code = int(row["band"]), int(row["trim"])
    v = fit.vlock(band, 16 * pm.FREF)
    if v is None:
        raise jitter.JitterError(f"band {band} does not reach 800 MHz on the fit")
    temp = jitter.header_temp(header)
    jd = os.path.join(workdir, "jitter")
    m = jitter.measure(header, netlist, jd, vdd, band, v, code, float(fit.f(band, v)))
    edges = edgenoise.edge_jitter(header, netlist, os.path.join(jd, "edges"), vdd, temp)
    r = jitter.estimate(m, edges, fit, band, code, temp)
    log(f"jitter: band {band}, code {code}, VCTRL {v:.4f} V, ring {r['info']['f_ring'] / 1e6:.2f} "
        f"MHz, loop {pm.closed_loop_bw(r['info']['loop']) / 1e6:.3f} MHz, pump duty "
        f"{r['info']['pump_duty']:.4f}, ISF +- kick difference {r['info']['isf_lin_pct']:.2f} %")
    say("jitter_ps", r["rms"] * 1e12)
    tot2 = r["rms"] ** 2
    for name, x in sorted(r["each"].items(), key=lambda kv: -kv[1]):
        say(f"jitter_{name}_ps", x * 1e12)
        say(f"jitter_share_{name}_pct", 100 * x ** 2 / tot2)
    say("jitter_isf_kick_diff_pct", r["info"]["isf_lin_pct"])

    # J4: the supply, at the same band and VCTRL, through the same loop
    sup, sup_err = None, None
    try:
        s = jitter.measure_supply(header, netlist, os.path.join(jd, "supply"), vdd, band, v,
                                  m["settle"]["period"])
        _, e2 = nz.shaping(r["info"]["loop"], r["f"])
        sj = jitter.supply_estimate(s, r["f"], e2)
    except (jitter.JitterError, ValueError) as ex:
        sup_err = ex
        log(f"supply: {ex}")
    else:
        log(f"supply: {jitter.SUPPLY_RMS * 1e3:g} mV rms white over "
            f"{jitter.SUPPLY_BAND[0] / 1e3:g} kHz to {jitter.SUPPLY_BAND[1] / 1e6:g} MHz: "
            f"{sj['rms'] * 1e12:.2f} ps with the bias path through nbf's filter; "
            f"{sj['rms_no_filter'] * 1e12:.2f} ps with the DC pushing at every frequency, "
            f"{sj['rms_ideal_ibn'] * 1e12:.2f} ps with the ideal IBN_RING's; "
            f"supply decks {s['cpu_s']:.1f} s CPU")
        say("supply_pushing_mhz_per_v", s["k_bias"] / 1e6)
        say("supply_pushing_ideal_ibn_mhz_per_v", s["k_ideal"] / 1e6)
        say("jitter_supply_1mv_ps", sj["rms"] * 1e12)
        sup = dict(pushing_mhz_per_v=s["k_bias"] / 1e6,
                   pushing_ideal_ibn_mhz_per_v=s["k_ideal"] / 1e6,
                   jitter_1mv_ps=sj["rms"] * 1e12,
                   jitter_1mv_no_filter_ps=sj["rms_no_filter"] * 1e12,
                   jitter_1mv_ideal_ibn_ps=sj["rms_ideal_ibn"] * 1e12,
                   v_rms=jitter.SUPPLY_RMS, band_hz=list(jitter.SUPPLY_BAND),
                   dv_step=jitter.DV_SUPPLY, f_bias_hz=list(s["f_bias"]),
                   f_ideal_hz=list(s["f_ideal"]), curvature_hz_per_v2=s["curvature"],
                   dnbf_dvdd=s["dnbf_dvdd"], bias_path_f3db_hz=s["f3db_bias"],
                   cpu_s=s["cpu_s"], total_dbc=nz.dbc(np.maximum(sj["s_t"], 1e-40)).tolist())
    out = dict(corner=fit.corner, band=band, code=code, vctrl=v, f_ring=r["info"]["f_ring"],
               bw_hz=pm.closed_loop_bw(r["info"]["loop"]), jitter_ps=r["rms"] * 1e12,
               f_hz=r["f"].tolist(), total_dbc=nz.dbc(r["total"]).tolist(),
               sources={k: nz.dbc(np.maximum(x, 1e-40)).tolist() for k, x in r["sources"].items()},
               each_ps={k: x * 1e12 for k, x in r["each"].items()},
               edges_fs={k: e["sigma_s"] * 1e15 for k, e in edges.items()},
               isf={k: x for k, x in r["info"].items() if k.startswith("isf_")},
               lines_hz_per_v=dict(nbn=m["lines"]["k_nbn"], dsum=m["lines"]["k_dsum"]),
               pump_duty=r["info"]["pump_duty"],
               supply=sup if sup is not None else dict(error=str(sup_err)))
    with open(os.path.join(workdir, "jitter.json"), "w") as fh:
        json.dump(out, fh, indent=1)
    if sup_err is not None:
        raise sup_err


def main():
    t_start = time.time()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    failed = []

    # the fit at this corner
    try:
        d = fitter.fit_corner(header, netlist, workdir, corner, vdd)
    except (fitter.FitError, ringchar.MeasureError) as ex:
        log(f"model bench: the fit failed: {ex}")
        return 1
    d["source"] = f"bench/model_bench.py (signoff sim ... model --corner {corner})"
    fit_path = Path(workdir) / f"{corner}.toml"
    fitter.write_fit(d, fit_path, [
        "Generated by bench/model_bench.py through model/fit.py; do not edit.",
        f"Corner {corner}, VDD {vdd} V. Run: the model bench at {corner} "
        f"({time.strftime('%Y-%m-%d', time.gmtime())}).",
        "Units: SI (Hz, V, A, C, ohm, F, s)."])
    fit = pm.load_fit(fit_path)
    log(f"fit: {d['wall_s']:.0f} s; {d['lpf']['note']}")
    committed = ROOT / "model" / "fits" / f"{corner}.toml"
    try:
        old = pm.load_fit(committed) if committed.exists() else None
    except KeyError as ex:   # a fit written before model/fit.py gave that field
        old = None
        log(f"the committed fit {committed} lacks {ex}: no drift figure")
    if old is not None:
        dr = drift(fit, old)
        log("drift from the committed fit (%): " + ", ".join(f"{k} {v:.3g}" for k, v in dr.items()))
        say("fit_drift_pct", max(dr.values()))
    elif not committed.exists():
        log(f"no committed fit at {committed}: no drift figure")
    say("fit_i1x_35_ua", float(np.interp(35, fit.codes, fit.i1x_up)) * 1e6)
    say("fit_tau_w_ps", fit.tau_w * 1e12)
    say("fit_w_ns", fit.w * 1e9)
    say("fit_r1x_kohm", fit.r[0] / 1e3)
    say("fit_r3x_kohm", fit.r[2] / 1e3)
    say("fit_fb_delay_ps", fit.fb_delay * 1e12)
    say("fit_pfd_slope", fit.pfd_slope())
    say("fit_pfd_offset_ps", fit.pfd_offset() * 1e12)

    # the RTL closed around the fresh fit
    k_reg = sweep.rtl_k_reset()
    results, err = run_logic(fit_path, workdir)
    if results is None:
        failed.append(err)
        log(f"model bench: {err}")
        print("note: the RTL's run failed; bandwidth from the trim formula mirrored in Python "
              "(band nearest the middle tap, the three ring counts at window phase 0, code = round(K N / 2 S2)); lock_us and relock_us not made",
              flush=True)
        rows = sweep.mirrored_rows(fit, k_reg)
    else:
        cold = {int(r["n"]): r for r in results if r["case"] == "coldstart"}
        steps = [r for r in results if r["case"] in ("step1pct", "step1pct_down")]
        rows = []
        for n in NS:
            r = cold.get(n)
            if r is None or not r.get("locked") or r.get("band") is None or r.get("trim") is None:
                failed.append(f"cold start at N = {n} did not lock or gave no codes")
                continue
            rows.append(dict(n=n, band=int(r["band"]), trim=int(r["trim"]),
                             counts=[int(x) for x in r["counts"]]))
            log(f"N = {n}: band {r['band']}, counts {r['counts']}, S2 {r['s2']}, trim {r['trim']}, "
                f"lock {r.get('lock_us')} us, failures {r.get('failures')}")
        lock = [cold[n].get("lock_us") for n in NS if n in cold]
        relock = [r.get("relock_us") for r in steps]
        if len(lock) == len(NS) and all(x is not None and math.isfinite(x) for x in lock):
            say("lock_us", max(lock))
            log(f"cold start worst at N = {NS[int(np.argmax(lock))]}")
        else:
            failed.append("cold start: a lock time is missing")
        if len(relock) == 2 * len(NS) and all(x is not None and math.isfinite(x) for x in relock):
            say("relock_us", max(relock))
            w = steps[int(np.argmax(relock))]
            flags = [r["relock_flag_us"] for r in steps if r.get("relock_flag_us") is not None]
            log(f"relock worst at N = {w['n']}, step {w['step'] * 100:+.0f} %; LOCK flag back "
                f"{max(flags, default=math.nan):.2f} us at most")
        else:
            failed.append("1 % steps: a relock time is missing")
        pairs = next((r for r in results if r["case"] == "ratepairs"), None)
        if pairs is None or pairs.get("rate_us") is None or pairs.get("failures") \
                or pairs.get("pairs") != len(NS) * (len(NS) - 1):
            failed.append("rate changes: the pairs case did not complete every pair")
        else:
            say("ratechange_us", pairs["rate_us"])
            first = [x for x in pairs["first_use_us"].values()]
            if any(x is None for x in first):
                failed.append("rate changes: a first use did not lock")
            else:
                say("ratechange_first_use_us", max(first))
            log(f"rate change worst {pairs['rate_worst_pair']} (a -> b); first use of each N "
                f"(a search and trim, the table's fill): "
                + ", ".join(f"{k} {v:.2f}" for k, v in pairs["first_use_us"].items()) + " us")
        say("logic_case_failures", sum(1 for r in results if r.get("failures")))

    # R6: bandwidth and margin after the trim, each count +-1 and the code +-1 LSB
    if rows:
        bw = sweep.bw_sweep(fit, rows, k_reg)
        for key in ("bw_min", "bw_max", "pm_min", "bw3x_max"):
            p = bw[key]
            log(f"{key}: N = {p.n}, band {p.band}, code {p.code}, gear {p.gear}: "
                f"{p.bw / 1e6:.3f} MHz, {p.pm:.1f} deg")
        say("bw_min_mhz", bw["bw_min"].bw / 1e6)
        say("bw_max_mhz", bw["bw_max"].bw / 1e6)
        say("pm_min_deg", bw["pm_min"].pm)
        say("bw3x_max_mhz", bw["bw3x_max"].bw / 1e6)
        # the trim's slope error at the lock point (F2)
        errs = []
        for r in rows:
            e = pm.slope_error(fit, r["band"], r["n"]) * 100
            errs.append(e)
            say(f"slope_err_n{r['n']}_pct", e)
        say("slope_err_max_pct", max(abs(e) for e in errs))

        # F11: acquisition from +-10 % with the gears and with 1x alone
        speed, t_g_all, t_1_all = [], [], []
        for r in rows:
            for s in START_PCT:
                try:
                    t_g = sweep.acquire(fit, r["n"], r["band"], r["trim"], s, gears=True)
                    t_1 = sweep.acquire(fit, r["n"], r["band"], r["trim"], s, gears=False)
                except ValueError as ex:
                    failed.append(f"acquisition from {s:+d} % at N = {r['n']}: {ex}")
                    continue
                if fit.vlock(r["band"], r["n"] * pm.FREF * (1 + s / 100)) is None:
                    log(f"acquisition N = {r['n']}: {s:+d} % lies beyond band {r['band']}; "
                        "started from the end of the control range")
                log(f"acquisition N = {r['n']} from {s:+d} %: gears {t_g * 1e6:.2f} us, "
                    f"1x {t_1 * 1e6:.2f} us")
                t_g_all.append(t_g)
                t_1_all.append(t_1)
                speed.append(t_1 / t_g if math.isfinite(t_g) else 0.0)
        if speed:
            say("acq_gears_us", max(t_g_all) * 1e6)
            say("acq_1x_us", max(t_1_all) * 1e6)
            say("gear_speedup", min(speed))

        # the relock after a 1 % step, the gears' policy against 1x alone (model/sweep.py's mirror)
        rg, r1, rs = [], [], []
        for r in rows:
            for st in (0.01, -0.01):
                try:
                    t_g = sweep.relock(fit, r["n"], r["band"], r["trim"], st, gears=True)
                    t_1 = sweep.relock(fit, r["n"], r["band"], r["trim"], st, gears=False)
                except ValueError as ex:
                    failed.append(f"relock {st * 100:+.0f} % at N = {r['n']}: {ex}")
                    continue
                log(f"relock N = {r['n']} {st * 100:+.0f} %: gears {t_g * 1e6:.2f} us, 1x {t_1 * 1e6:.2f} us")
                rg.append(t_g)
                r1.append(t_1)
                rs.append(t_1 / t_g if t_g > 0 else math.inf)
        if rg and all(math.isfinite(x) for x in rg + r1):
            say("relock_gears_model_us", max(rg) * 1e6)
            say("relock_1x_us", max(r1) * 1e6)
            say("relock_speedup", min(rs))
        elif rg:
            failed.append("relock: the mirror did not settle within its cycles")

    # H4: the jitter estimate on the trimmed loop at N = 16
    row16 = next((r for r in rows if r["n"] == 16), None)
    if row16 is None:
        failed.append("jitter: no band and trim at N = 16")
    else:
        try:
            jitter_figures(header, netlist, workdir, vdd, fit, row16)
        except (jitter.JitterError, fitter.FitError, ValueError) as ex:
            failed.append(f"jitter: {ex}")

    ru_c = resource.getrusage(resource.RUSAGE_CHILDREN)
    ru_s = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (ru_c.ru_utime + ru_c.ru_stime + ru_s.ru_utime + ru_s.ru_stime) / 60
    say("cpu_min", cpu)
    log(f"model bench at {corner}: {time.time() - t_start:.0f} s wall")
    if failed:
        for f in failed:
            log(f"model bench: {f}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
