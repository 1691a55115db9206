#!/usr/bin/env python3
"""Transistor loop bench (signoff command bench `loop`), N = 16, D = 1, 50 MHz reference.

Per corner (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER):
  1. picks the band: the ring alone (bench/ringchar.py, ring bench conditions) at the middle tap's
     voltage in every band, one deck; the band whose frequency lies nearest 800 MHz;
  2. fits that band's lock voltage and Kvco in the loop's own context (bias, idle pump, ring,
     dividers and buffer of the same netlist, VCTRL forced), two points a round, the span shrinking
     round by round: the plan's "VCTRL started at the fit's lock voltage" (review R7); the same runs
     give the delay from RST falling to fbdiv's first FB edge;
  3. runs the whole transistor loop (cells/pll.spice on the leaf blocks) from that start: both
     filter plates at the fitted lock voltage in the operating point, trim at its reset code 35,
     the gear set from the detector's flags by a few ideal gates in the deck (3x on LARGE or before
     any verdict, 2x on SMALL, 1x on LOCK). RST is released in phase with REF: a short first run of
     the same deck up to the first FB edge finds that edge, and the reference is delayed so that
     an edge of it meets the first FB edge (the phase-aligned release the logic's sequencer makes);
     the delay moves that first FB edge a little (the CI run's first errors were -22 to -25 ps,
     not 0), and the first error is printed (start_error_ps);
  4. prints the figures of the run (name = number on stdout; logs go to SIGNOFF_DIR).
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
# Both filter plates start at the fitted lock voltage (operating point) with CAL low; the ring runs
# from t = 0 and its bias settles within ~30 ns (ring bench); RST falls fbdiv's start delay before
# the REF edge N_ALIGN, and the reference is then delayed so that this edge meets the first FB edge.
# OE rises once the loop runs, so outdiv loads D while stopped (R5).
T_REF0 = 5e-9             # first REF rising edge, before the alignment delay
N_ALIGN = 3               # the first FB edge meets REF edge N_ALIGN (counted from 0): 65 ns
T_ALIGN = T_REF0 + N_ALIGN / FREF
T_OE = T_ALIGN + 2 / FREF
T_STOP = 1.0e-6
FIT_SPANS = [0.03, 0.004, 0.0015, 0.0015]  # V, half-span of each round of the lock-voltage fit
FIT_RST = 34e-9           # RST release in the fit deck (ring started at 0.2 ns)
FIT_T = 80e-9             # fit run length
FIT_FROM = 50e-9          # frequency from the CKR edges after this: the ring's bias nodes settle
                          # with ~7 ns, and at 30 to 50 ns the ring still ran 0.04 % fast
LOCK_CYCLES = 32


def log(*a):
    print(*a, file=sys.stderr, flush=True)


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
    np.savetxt(os.path.join(workdir, "bandpick.csv"), np.column_stack([bands, f]), delimiter=",",
               header=f"band,f_hz_at_{vmid:.4f}_v")
    return b, float(vmid + np.log(target / f[b]) / 0.31)


def control_bits(band):
    dc = {}
    for k, v in enumerate(bits(band, 4)):
        dc[f"BAND{k}"] = v
    for k, v in enumerate(bits(NFB, 5)):
        dc[f"N{k}"] = v
    for k, v in enumerate(bits(TRIM_RESET, 6)):
        dc[f"TRIM{k}"] = v
    dc["D0"] = dc["D1"] = 0
    return dc


def fit_deck(path, header, netlist, vdd, band, vctrl):
    """Open loop in the loop's context: bias, idle pump, ring, fbdiv, outdiv, obuf into 150 fF,
    as cells/pll.spice connects them, with VCTRL forced; the ring is started at 0.2 ns."""
    dc = control_bits(band)
    lines = [
        "* dangearclock open-loop ring fit, written by bench/loop_bench.py",
        f".include {header}",
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        f"VEN EN 0 {vdd:.6g}",
        f"VENR ENR 0 PWL(0 0 0.2n 0 0.25n {vdd:.6g})",
        f"VCT VCTRL 0 {vctrl:.6f}",
        f"VOE OE 0 PWL(0 0 5n 0 5.05n {vdd:.6g})",
        f"VRST RST 0 PWL(0 {vdd:.6g} {FIT_RST:.6g} {vdd:.6g} {FIT_RST + 50e-12:.6g} 0)",
    ]
    lines += [f"V{k} {k} 0 {v * vdd:.6g}" for k, v in dc.items()]
    lines += [
        "Xbias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD 0 bias",
        "Xcp 0 0 0 0 0 0 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD 0 pump",
        "Xring VCTRL BAND0 BAND1 BAND2 BAND3 ENR IBN_RING CKR VDD 0 ring",
        "Xfb CKR N0 N1 N2 N3 N4 RST FB VDD 0 fbdiv",
        "Xod CKR D0 D1 OE CKO VDD 0 outdiv",
        "Xob CKO CLK_ADC VDD 0 obuf",
        "CADC CLK_ADC 0 150f",
        "CFB FB 0 20f",
        ".save v(CKR) v(FB)",
    ]
    write_with_tran(path, lines, f"10p {FIT_T:.6g} 0 10p", "fit.raw")


def write_with_tran(path, lines, tran, raw):
    """The deck's lines, then trap integration, the transient, one thread and the raw file."""
    lines = lines + [".options method=trap", f".tran {tran}", ".control", "set num_threads=1", "run",
                     f"write {raw}", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def fit_freq(args):
    header, netlist, folder, vdd, band, v = args
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "fit.sp")
    fit_deck(deck, header, netlist, vdd, band, v)
    with open(os.path.join(folder, "fit.log"), "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=lf, stderr=subprocess.STDOUT).returncode
    raw = os.path.join(folder, "fit.raw")
    if rc != 0 or not os.path.exists(raw):
        raise RuntimeError(f"fit run failed (exit {rc}); see {folder}/fit.log")
    d = lm.read_raw(raw)
    e = lm.crossings(d["time"], d["v(ckr)"], vdd / 2)
    e = e[e > FIT_FROM]
    fb = lm.crossings(d["time"], d["v(fb)"], vdd / 2)
    fb = fb[fb > FIT_RST]
    if len(fb) == 0:
        raise RuntimeError(f"no FB edge after RST in {folder}")
    return lm.frequency(e), fb[0] - FIT_RST


def fit_lock(header, netlist, workdir, vdd, band, v0):
    """Lock voltage of 800 MHz and Kvco there, in the loop's context: rounds of two points either
    side of the current estimate, the span shrinking (FIT_SPANS), until the estimate lies inside a
    round's pair; also the delay from RST falling to fbdiv's first FB edge (mean of the last pair)."""
    from concurrent.futures import ThreadPoolExecutor
    target = NFB * FREF
    vl = v0
    for rnd, span in enumerate(FIT_SPANS):
        vs = [vl - span, vl + span]
        args = [(header, netlist, os.path.join(workdir, f"fit{rnd}_{k}"), vdd, band, v) for k, v in enumerate(vs)]
        with ThreadPoolExecutor(2) as pool:
            res = list(pool.map(fit_freq, args))
        (fa, da), (fb, db) = res
        kvco = (fb - fa) / (vs[1] - vs[0])
        vl = vs[0] + (target - fa) / kvco
        dfb = (da + db) / 2
        log(f"fit round {rnd}: {vs[0]:.4f} V {fa/1e6:.3f} MHz, {vs[1]:.4f} V {fb/1e6:.3f} MHz -> {vl:.4f} V")
        if rnd > 0 and vs[0] <= vl <= vs[1]:
            return vl, kvco, dfb
    raise RuntimeError(f"lock-voltage fit did not close in on 800 MHz (last estimate {vl:.4f} V)")


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + ")"


def write_deck(path, header, netlist, vdd, band, vstart, t_close, t_ref0, t_stop, raw):
    ramp = 50e-12
    dc = control_bits(band)
    dc["PSEL0"], dc["PSEL1"] = TAPS["mid"][1]
    dc["EN"] = 1
    dc["CAL"] = 0
    lines = [
        "* dangearclock transistor loop, written by bench/loop_bench.py for one corner",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'pll.spice')}",
        "VDD VDD 0 {vdd}",
        f"VREF REF 0 PULSE(0 {{vdd}} {t_ref0:.6g} {ramp} {ramp} {0.5 / FREF - ramp:.6g} {1 / FREF:.6g})",
    ]
    for name, v in dc.items():
        lines.append(f"V{name} {name} 0 {v * vdd:.6g}")
    # RST holds the dividers, PFDs and detector until the loop closes
    lines.append(f"VRST RST 0 {pwl([(0, 1), (t_close, 1), (t_close + ramp, 0)], vdd)}")
    lines.append(f"VOE OE 0 {pwl([(0, 0), (T_OE, 0), (T_OE + ramp, 1)], vdd)}")
    # both filter plates start at the fitted lock voltage; the ring starts from one set state
    # (stage 1 low, 2 high, 3 low), not from its balanced operating point, where the step sizes of
    # the first few steps (which follow the run's length) would pick its phase
    lines.append(f".ic v(xpll.vctrl)={vstart:.6f} v(xpll.xlpf.x)={vstart:.6f}")
    lines.append(f".ic v(xpll.xring.n1)=0 v(xpll.xring.n2)={vdd:.6g} v(xpll.xring.n3)=0")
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
        ".save v(REF) v(xpll.fb) v(CLK_ADC) v(xpll.vctrl) v(xpll.xlpf.x) v(LARGE) v(SMALL) v(LOCK)",
        "+ v(GEAR0) v(GEAR1) v(GEAR2) i(VDD)",
    ]
    write_with_tran(path, lines, f"10p {t_stop:.6g} 0 25p", raw)


def run_deck(deck, folder, name):
    """ngspice on one deck; returns the raw file's contents and the minutes taken."""
    t0 = time.time()
    with open(os.path.join(folder, f"{name}.log"), "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=lf, stderr=subprocess.STDOUT).returncode
    raw = os.path.join(folder, f"{name}.raw")
    if rc != 0 or not os.path.exists(raw):
        raise RuntimeError(f"ngspice failed (exit {rc}); see {folder}/{name}.log")
    return lm.read_raw(raw), (time.time() - t0) / 60


def first_fb_edge(d, vdd, t_close):
    fb = lm.crossings(d["time"], d["v(xpll.fb)"], vdd / 2)
    fb = fb[fb > t_close]
    if len(fb) == 0:
        raise RuntimeError("no FB edge after RST in the alignment run")
    return float(fb[0])


def measure(d, vdd, t_close):
    t = d["time"]
    if t[-1] < T_STOP * 0.999:
        raise RuntimeError(f"the run stopped at {t[-1]*1e6:.3f} us")
    ref = lm.crossings(t, d["v(ref)"], vdd / 2)
    fb = lm.crossings(t, d["v(xpll.fb)"], vdd / 2)
    out = lm.crossings(t, d["v(clk_adc)"], vdd / 2)
    ref = ref[ref > t_close]
    fb = fb[fb > t_close]
    # the detector's verdict for each cycle, read at the REF falling edge that follows; only the
    # cycles whose reading lies inside the run count (no value held past the run's end)
    ref = ref[ref + 0.5 / FREF <= t[-1]]
    flag = lm.sample_at(t, d["v(lock)"], ref + 0.5 / FREF)
    gear1x = lm.sample_at(t, d["v(gear0)"], ref + 0.5 / FREF)
    ref_last = ref[-LOCK_CYCLES - 1:]
    held = lm.lock_held(flag, vdd / 2, LOCK_CYCLES) and bool(np.all(gear1x[-LOCK_CYCLES:] > vdd / 2))
    ok, ppm = lm.freq_ok(out, FREF, NFB, ref_last[0], ref_last[-1])
    fig = {"locked": int(held and ok), "freq_err_ppm": ppm}
    tl = lm.lock_time(ref, flag, vdd / 2, LOCK_CYCLES)
    fig["lock_us"] = (tl - t_close) * 1e6 if np.isfinite(tl) else float("nan")
    e = lm.phase_error(ref, fb)
    win = e[-LOCK_CYCLES:]
    fig["static_phase_ps"] = float(np.mean(win)) * 1e12 if np.all(np.isfinite(win)) else float("nan")
    sel = (t >= ref_last[0]) & (t <= ref_last[-1])
    p = -np.trapezoid(d["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    fig["power_mw"] = p * 1e3
    fig["vctrl_end_v"] = float(lm.sample_at(t, d["v(xpll.vctrl)"], [ref_last[-1]])[0])
    fig["vc1_end_v"] = float(lm.sample_at(t, d["v(xpll.xlpf.x)"], [ref_last[-1]])[0])
    fig["start_error_ps"] = float(e[0]) * 1e12
    return fig


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    band, v_ring = choose_band(header, netlist, os.path.join(work, "ringfit"), vdd)
    vlock, kvco, dfb = fit_lock(header, netlist, work, vdd, band, v_ring)
    t_close = T_ALIGN - dfb
    log(f"band {band}: ring bench estimate {v_ring:.3f} V; in the loop's context {vlock:.4f} V, "
        f"Kvco {kvco/1e6:.1f} MHz/V; RST to first FB {dfb*1e9:.2f} ns")
    # alignment run: the same deck up to just past the first FB edge
    deck = os.path.join(work, "align.sp")
    write_deck(deck, header, netlist, vdd, band, vlock, t_close, T_REF0, T_ALIGN + 3e-9, "align.raw")
    d, _ = run_deck(deck, work, "align")
    t_fb = first_fb_edge(d, vdd, t_close)
    t_ref0 = T_REF0 + (t_fb - T_ALIGN)
    log(f"first FB edge at {t_fb*1e9:.4f} ns: reference delayed by {(t_fb - T_ALIGN)*1e12:.1f} ps")
    deck = os.path.join(work, "loop.sp")
    write_deck(deck, header, netlist, vdd, band, vlock, t_close, t_ref0, T_STOP, "loop.raw")
    d, minutes = run_deck(deck, work, "loop")
    fig = measure(d, vdd, t_close)
    fig["band"] = band
    fig["vlock_ring_v"] = v_ring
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
