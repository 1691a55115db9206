#!/usr/bin/env python3
"""Step check (signoff command bench `stepcheck`, once/stepcheck.toml; `make stepcheck`, run once
outside CI): the model against the whole transistor loop after a 200 ps phase step.

In the loop bench's step deck the loop and the model take the ring and fbdiv from the same fitted
curve and delay, so the ring's own answer to VCTRL and fbdiv's edge are in neither side (design
review, G5). Here the loop is cells/pll.spice with every block on transistors, the drawn blocks
from their extraction (through $SIGNOFF_NETLIST), at N = 16, D = 1, the gear held at 1x and the
pump at the code that the RTL's trim sets. It starts as the loop bench's step deck does (design
review, H3): at the lock point of the bench's own model fit at that code (FB's error after REF,
VCTRL and the filter's C1 plate), then lb.STEP_PRE cycles to spend what is left of the walk to the
loop's own lock point, STEP_BEFORE reference cycles, REF delayed by 200 ps (as in the step deck),
and STEP_AFTER cycles. The whole loop's first FB edge meets REF's edge N_ALIGN as in the loop
bench's ten-cycle runs (the align run), REF then moved earlier by the lock point's error. The
sampled model is fitted as in the loop bench and steps from its own settled loop.

The figures are the step deck's (design review, F10): the undershoot past zero after the step and
the error 40 cycles after it, each taken on e(n) minus its mean over the cycles before the step.
That mean is over the 16 cycles before the step that this run holds (design review, G5), not over
the specification's 64 ("How the check reads the rows"). The match is |model - transistors| /
|transistors| in %, and it is not given when either side still walks more than lb.DRIFT_MAX a
cycle over those 16 cycles (drift_loop_ps, drift_model_ps).

STEPCHECK_TEST=1 is a test of the bench itself: the same fits and runs with 2 cycles of settling,
2 before the step and 3 after. It prints the first and last cycles' responses as test_* figures, and no match
figures.
"""
import os
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_bench as lb  # noqa: E402
import loopmeas as lm  # noqa: E402

STEP_BEFORE = 16          # cycles before the step: the 16 of design review G5
STEP_AFTER = 41           # cycles from the step on: the 40-cycle figure is the last
TEST_PRE = 2              # STEPCHECK_TEST=1
TEST_BEFORE = 2
TEST_AFTER = 3
EDGES_T0 = 1e-9           # REF's first edge in its list of edges, before the list's delay


def step_deck(path, header, netlist, vdd, band, trim, start, t_close, t_ref0, pre, before, after):
    """The whole transistor loop (the ten-cycle runs' deck, lb.full_deck) started at the lock point
    start = (error, VCTRL, X) for pre + before + after reference cycles, with REF's pulse train
    given as the step deck's edges (lb.ref_edges_pwl): those from cycle pre + before on are delayed
    by lb.STEP_S. The edges are listed from the round time EDGES_T0 and delayed as a whole (td),
    since the list's six-digit times would put the aligned edges past 1 us up to 5 ps off."""
    e0, v0, x0 = start
    n = pre + before + after
    t_ref0 = t_ref0 - e0                 # REF earlier: FB e0 after it
    t_first = t_ref0 + lb.N_ALIGN * lb.T
    lb.full_deck(path, header, netlist, vdd, band, trim, v0, t_close, t_ref0,
                 t_first + (n - 1) * lb.T + lb.STEP_S + 3e-9, "step.raw", xstart=x0)
    pulse = "VREF REF 0 " + lb.ref_pulse(vdd, t_first) + "\n"
    stepped = (f"VREF REF 0 {lb.ref_edges_pwl(vdd, EDGES_T0, n + 1, pre + before, lb.STEP_S)}"
               f" td={t_first - EDGES_T0:.12g}\n")
    with open(path) as f:
        text = f.read()
    if text.count(pulse) != 1:
        raise RuntimeError(f"{path}: REF's pulse train not found once in the loop deck")
    with open(path, "w") as f:
        f.write(text.replace(pulse, stepped))


def loop_error(d, vdd, t_close, cycles):
    """REF edges and e(n) of the first `cycles` REF edges after RST."""
    ref = lb.edges(d, "v(ref)", vdd, t_close)
    fb = lb.edges(d, "v(xpll.fb)", vdd, t_close)
    if len(ref) < cycles:
        raise RuntimeError(f"the step run holds {len(ref)} REF edges, not {cycles}")
    ref = ref[:cycles]
    return ref, lm.phase_error(ref, fb)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    test = os.environ.get("STEPCHECK_TEST", "") == "1"
    pre, before, after = (TEST_PRE, TEST_BEFORE, TEST_AFTER) if test else (lb.STEP_PRE, STEP_BEFORE, STEP_AFTER)
    if test:
        lb.log(f"test of the bench: {pre} cycles of settling, {before} before the step, {after} after; "
               "no match figures")
    t_start = time.time()
    fig, errs, res = {}, [], {}

    def job(name, fn):
        lb.run_job(res, errs, name, fn)

    # the loop bench's fits at this corner: band, the RTL's trim code, the lock voltage and the
    # tuning curve in the whole deck, RST-to-FB and CKR-to-FB delays
    fit = None
    try:
        band, v_ring = lb.choose_band(header, netlist, os.path.join(work, "ringfit"), vdd)
        trim, dcount = lb.rtl_trim(header, netlist, os.path.join(work, "ringfit"), vdd, band)
        vlock, pts, dfb, dcf, fit_cpu = lb.fit_lock(header, netlist, work, vdd, band, trim, v_ring)
        curve = lb.tuning_curve(pts, vlock)
        fit = {"vlock": vlock, "curve": curve, "ckr_fb_s": dcf}
        lb.log(f"band {band}, trim code {trim} (dC {dcount}): lock voltage {vlock:.4f} V, slope "
               f"{curve[1]/1e6:.1f} MHz/V, CKR to FB {dcf*1e12:.0f} ps, RST to first FB {dfb*1e9:.2f} ns; "
               f"lock-voltage fit {fit_cpu:.2f} CPU min")
    except Exception as exc:
        errs.append(f"fits: {exc}")

    if fit is not None:
        t_close = lb.T_ALIGN - dfb
        bdecks = lb.block_decks(header, netlist)
        bdecks.pop("fit_tau_w")          # the lock window is the loop bench's (H2), not read here
        codes = [lb.TRIM_RESET, trim]
        bdecks["fit_pump"] = lb.pump_deck(header, netlist, codes)
        bdecks["fit_pfd"], pfd_errs = lb.pfd_deck(header, netlist, vlock)

        modelled = threading.Event()

        def whole_loop():
            """The in-lock alignment, then (once the model's lock point is known) the step run."""
            job("align", lambda: lb.align_run(header, netlist, work, vdd, band, trim, vlock, t_close))
            modelled.wait()
            if res["align"] is None or res.get("start") is None:
                return

            def step_run():
                deck = os.path.join(work, "step.sp")
                step_deck(deck, header, netlist, vdd, band, trim, res["start"], t_close, res["align"][0],
                          pre, before, after)
                return lb.run_ngspice(deck, work, "step")
            job("step", step_run)

        def model_blocks():
            """The model's block decks (one at a time) beside the alignment, its fit and lock point."""
            folder = os.path.join(work, "blocks")
            job("blocks", lambda: lb.parse_blocks({k: lb.run_block(folder, k, t) for k, t in bdecks.items()},
                                                   pfd_errs, netlist, codes))
            if res["blocks"] is not None:
                job("mfit", lambda: lb.model_fit(fit, res["blocks"], vdd))
            if res.get("mfit") is not None:
                job("start", lambda: lb.model_lock_point(res["mfit"], trim, vlock)[0])
                if res["start"] is not None:
                    lb.log("model lock point at code {}: {:.2f} ps, VCTRL {:.5f} V, X {:.5f} V".format(
                        trim, res["start"][0] * 1e12, res["start"][1], res["start"][2]))
            modelled.set()

        threads = [threading.Thread(target=whole_loop), threading.Thread(target=model_blocks)]
        for th in threads:
            th.start()
        for th in threads:
            th.join()
        for name in ("align", "step"):
            if res.get(name) is not None:
                lb.log(f"CPU {name}: {res[name][1]:.2f} min")

    r = {}

    def part(name, fn):
        """One group of figures; a failure is reported and the other groups still print."""
        try:
            fn()
        except Exception as exc:
            errs.append(f"{name}: {exc}")

    def loop_part():
        if res.get("step") is None:
            raise RuntimeError("the step run failed")
        ref, e = loop_error(res["step"][0], vdd, t_close, pre + before + after)
        r["drift_loop"] = lm.drift_per_cycle(e, pre + before, before)
        lb.log(f"start error {e[0]*1e12:.2f} ps, mean before the step {np.mean(e[pre:pre + before])*1e12:.2f} ps, "
               f"drift {r['drift_loop']*1e12:.4f} ps a cycle")
        ref, e = ref[pre:], e[pre:]
        r["ref"], r["e_loop"] = ref, e
        r["loop"] = lm.step_response(e, before, before)

    def model_part():
        if "e_loop" not in r or res.get("mfit") is None:
            raise RuntimeError("needs the loop's run and the model's fit")
        m = lb.model_step_run(res["mfit"], trim, vlock)
        k = lb.STEP_BEFORE - before
        r["e_model"] = m[k:k + before + after]
        r["drift_model"] = lm.drift_per_cycle(r["e_model"], before, before)
        r["model"] = lm.step_response(r["e_model"], before, before)
        np.savetxt(os.path.join(work, "step_error.csv"), np.column_stack([r["ref"], r["e_loop"], r["e_model"]]),
                   delimiter=",", header="ref_edge_s,loop_error_s,model_error_s")

    def test_figures():
        for side in ("loop", "model"):
            fig[f"test_step_{side}_ps"] = float(r[side][0]) * 1e12
            fig[f"test_last_{side}_ps"] = float(r[side][-1]) * 1e12

    def loop_figures():
        fig["undershoot_loop_ps"] = lm.undershoot(r["loop"]) * 1e12
        fig["e40_loop_ps"] = float(r["loop"][lb.K40]) * 1e12

    def model_figures():
        fig["drift_loop_ps"] = r["drift_loop"] * 1e12
        fig["drift_model_ps"] = r["drift_model"] * 1e12
        walk = [f"{side} {r[f'drift_{side}']*1e12:.3f} ps a cycle" for side in ("loop", "model")
                if abs(r[f"drift_{side}"]) > lb.DRIFT_MAX]
        if walk:
            raise RuntimeError("not settled before the step: " + ", ".join(walk) + "; no match figures")
        fig["undershoot_model_ps"] = lm.undershoot(r["model"]) * 1e12
        fig["e40_model_ps"] = float(r["model"][lb.K40]) * 1e12
        fig["match_peak_pct"] = lm.match_pct(lm.undershoot(r["model"]), lm.undershoot(r["loop"]))
        fig["match_40_pct"] = lm.match_pct(r["model"][lb.K40], r["loop"][lb.K40])

    if fit is not None:
        part("step run", loop_part)
        part("model", model_part)
        if test:
            part("test figures", test_figures)
        else:
            if "loop" in r:
                part("loop figures", loop_figures)
            if "model" in r:
                part("model figures", model_figures)
    return lb.finish(fig, errs, t_start)


if __name__ == "__main__":
    sys.exit(main())
