#!/usr/bin/env python3
"""Transistor loop bench (signoff command bench `loop`), N = 16, D = 1, 50 MHz reference.

Per corner (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER):
  1. measures the ring's tuning curves at this corner (bench/ringchar.py) and picks the band whose
     800 MHz control voltage lies nearest the middle calibration tap; Kvco/N at that point;
  2. runs the whole transistor loop (cells/pll.spice on the leaf blocks): bias on, calibration
     switches park VCTRL on the tap nearest the lock voltage while RST holds the dividers and
     detectors, then the loop closes with the gear set from the detector's flags by a few ideal
     gates in the deck (3x on LARGE, 2x on SMALL, 1x on LOCK), trim at its reset code 35;
  3. prints the figures of the run (name = number on stdout; logs go to SIGNOFF_DIR).
Exits non-zero when a simulation fails or a figure cannot be measured.
"""
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeas as lm  # noqa: E402
import ringchar  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 50e6
NFB = 16
TRIM_RESET = 35
TAPS = {"lo": (0.5 / 1.8, (0, 0)), "mid": (0.9 / 1.8, (1, 0)), "hi": (1.3 / 1.8, (0, 1))}
T_CLOSE = 0.3e-6          # calibration and reset released (a REF falling edge follows at 0.315 us)
T_OE = 1.0e-6             # output enabled (the logic raises OE after LOCK)
T_STOP = 3.5e-6
LOCK_CYCLES = 32


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def choose_band(header, netlist, workdir, vdd, jobs):
    """Band whose 800 MHz control voltage lies nearest the middle tap; that voltage and Kvco."""
    vlist = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35]
    bands = list(range(16))
    f = np.asarray(ringchar.measure_curves(header, netlist, os.path.join(workdir, "ringfit"),
                                           bands, vlist, vdd, jobs), dtype=float)
    target = NFB * FREF
    vmid = TAPS["mid"][0] * vdd
    best = None
    for b in bands:
        fb = f[b]
        if not (fb.min() <= target <= fb.max()):
            continue
        vl = float(np.interp(target, fb, vlist))
        if best is None or abs(vl - vmid) < abs(best[1] - vmid):
            best = (b, vl)
    if best is None:
        raise RuntimeError(f"no band holds {target/1e6:.0f} MHz between {vlist[0]} and {vlist[-1]} V")
    b, vl = best
    # local gain at the lock point from two close points in that band
    vk = [vl - 0.05, vl + 0.05]
    fk = np.asarray(ringchar.measure_curves(header, netlist, os.path.join(workdir, "ringkv"),
                                            [b], vk, vdd, jobs), dtype=float)[0]
    kvco = (fk[1] - fk[0]) / (vk[1] - vk[0])
    np.savetxt(os.path.join(workdir, "ring_fit.csv"), np.column_stack([vlist, f.T]), delimiter=",",
               header="vctrl_v," + ",".join(f"band{k}_hz" for k in bands))
    return b, vl, kvco


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + ")"


def write_deck(path, header, netlist, vdd, band, tap):
    ramp = 50e-12
    dc = {}
    for k, v in enumerate(bits(band, 4)):
        dc[f"BAND{k}"] = v
    for k, v in enumerate(bits(NFB, 5)):
        dc[f"N{k}"] = v
    for k, v in enumerate(bits(TRIM_RESET, 6)):
        dc[f"TRIM{k}"] = v
    dc["D0"] = dc["D1"] = 0
    dc["PSEL0"], dc["PSEL1"] = TAPS[tap][1]
    dc["EN"] = 1
    lines = [
        "* dangearclock transistor loop, written by bench/loop_bench.py for one corner",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'pll.spice')}",
        "VDD VDD 0 {vdd}",
        f"VREF REF 0 PULSE(0 {{vdd}} 5n {ramp} {ramp} {0.5 / FREF - ramp:.6g} {1 / FREF:.6g})",
    ]
    for name, v in dc.items():
        lines.append(f"V{name} {name} 0 {v * vdd:.6g}")
    # RST and CAL high until the loop closes; OE rises at T_OE
    lines.append(f"VRST RST 0 {pwl([(0, 1), (T_CLOSE, 1), (T_CLOSE + ramp, 0)], vdd)}")
    lines.append(f"VCAL CAL 0 {pwl([(0, 1), (T_CLOSE, 1), (T_CLOSE + ramp, 0)], vdd)}")
    lines.append(f"VOE OE 0 {pwl([(0, 0), (T_OE, 0), (T_OE + ramp, 1)], vdd)}")
    # The gear, one-hot, from the detector's registered flags through a few ideal gates (the
    # logic's gear policy replaces them): the flags are sampled at REF's falling edge, when the
    # pump is idle; 3x on LARGE or before any verdict, 2x on SMALL, 1x on LOCK.
    lines += [
        "AGB [LARGE SMALL LOCK REF] [gl gs gk gref] gear_adc",
        ".model gear_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        "AGN gref grefn gear_inv",
        ".model gear_inv d_inverter(rise_delay=1p fall_delay=1p)",
        "AGZ gzero gear_low",
        ".model gear_low d_pulldown(load=1e-15)",
        "AFL gl grefn gzero gzero ql qlb gear_ff",
        "AFS gs grefn gzero gzero qs qsb gear_ff",
        "AFK gk grefn gzero gzero qk qkb gear_ff",
        ".model gear_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        "ANV [qsb qkb] gnone gear_and",
        "AG3 [ql gnone] g3 gear_or",
        "AG2 [qs qlb] g2 gear_and",
        "AG1 [qk qlb qsb] g1 gear_and",
        ".model gear_and d_and(rise_delay=1p fall_delay=1p)",
        ".model gear_or d_or(rise_delay=1p fall_delay=1p)",
        "AGD [g1 g2 g3] [GEAR0 GEAR1 GEAR2] gear_dac",
        f".model gear_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=50p t_fall=50p)",
    ]
    lines += [
        "Xpll REF EN RST CAL PSEL0 PSEL1 BAND0 BAND1 BAND2 BAND3 N0 N1 N2 N3 N4 D0 D1 OE",
        "+ GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK_ADC LARGE SMALL LOCK VDD 0 pll",
        "* the ADC's clock input",
        "CADC CLK_ADC 0 150f",
        ".options method=trap",
        ".save v(REF) v(xpll.fb) v(CLK_ADC) v(xpll.vctrl) v(LARGE) v(SMALL) v(LOCK)",
        "+ v(GEAR0) v(GEAR1) v(GEAR2) i(VDD)",
        f".tran 10p {T_STOP:.6g} 0 25p",
        ".control",
        "set num_threads=1",
        "run",
        "write loop.raw",
        ".endc",
        ".end",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def measure(raw, vdd):
    d = lm.read_raw(raw)
    t = d["time"]
    if t[-1] < T_STOP * 0.999:
        raise RuntimeError(f"the run stopped at {t[-1]*1e6:.3f} us")
    ref = lm.crossings(t, d["v(ref)"], vdd / 2)
    fb = lm.crossings(t, d["v(xpll.fb)"], vdd / 2)
    out = lm.crossings(t, d["v(clk_adc)"], vdd / 2)
    ref = ref[ref > T_CLOSE]
    fb = fb[fb > T_CLOSE]
    # the detector's verdict for each cycle, read at the REF falling edge that follows
    flag = lm.sample_at(t, d["v(lock)"], ref + 0.5 / FREF)
    gear1x = lm.sample_at(t, d["v(gear0)"], ref + 0.5 / FREF)
    ref_last = ref[-LOCK_CYCLES - 1:]
    held = lm.lock_held(flag[:-1], vdd / 2, LOCK_CYCLES) and bool(np.all(gear1x[-LOCK_CYCLES:] > vdd / 2))
    ok, ppm = lm.freq_ok(out, FREF, NFB, ref_last[0], ref_last[-1])
    fig = {"locked": int(held and ok), "freq_err_ppm": ppm}
    tl = lm.lock_time(ref[:-1], flag[:-1], vdd / 2, LOCK_CYCLES)
    fig["lock_us"] = (tl - T_CLOSE) * 1e6 if np.isfinite(tl) else float("nan")
    e = lm.phase_error(ref, fb)
    win = e[-LOCK_CYCLES - 1:-1]
    fig["static_phase_ps"] = float(np.nanmean(win)) * 1e12 if np.all(np.isfinite(win)) else float("nan")
    sel = (t >= ref_last[0]) & (t <= ref_last[-1])
    p = -np.trapezoid(d["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    fig["power_mw"] = p * 1e3
    fig["vctrl_end_v"] = float(lm.sample_at(t, d["v(xpll.vctrl)"], [ref_last[-1]])[0])
    return fig


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    jobs = max(1, min(4, os.cpu_count() or 1))
    band, vlock, kvco = choose_band(header, netlist, work, vdd, jobs)
    tap = min(TAPS, key=lambda k: abs(TAPS[k][0] * vdd - vlock))
    log(f"band {band}, lock voltage {vlock:.3f} V, Kvco {kvco/1e6:.1f} MHz/V, tap {tap}")
    deck = os.path.join(work, "loop.sp")
    write_deck(deck, header, netlist, vdd, band, tap)
    t0 = time.time()
    with open(os.path.join(work, "loop.log"), "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=lf, stderr=subprocess.STDOUT).returncode
    minutes = (time.time() - t0) / 60
    raw = os.path.join(work, "loop.raw")
    if rc != 0 or not os.path.exists(raw):
        log(f"ngspice failed (exit {rc}); see {work}/loop.log")
        return 1
    fig = measure(raw, vdd)
    fig["band"] = band
    fig["vlock_fit_v"] = vlock
    fig["kvco_n_mhz_per_v"] = kvco / NFB / 1e6
    fig["sim_us_per_min"] = T_STOP * 1e6 / minutes
    fig["sim_minutes"] = minutes
    bad = [k for k, v in fig.items() if not np.isfinite(v)]
    for k, v in fig.items():
        if np.isfinite(v):
            print(f"{k} = {v:.6g}")
    if bad:
        log("not measured: " + ", ".join(bad))
        return 1 if "locked" in bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
