#!/usr/bin/env python3
"""The RTL in cocotb on Icarus, closed around the loop model on one fit (benches logic and model)."""
import argparse
import json
import os
import resource
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.pllmodel import load_fit  # noqa: E402

ALL = ["coldstart", "divider", "beyond", "boundary", "step1pct", "step1pct_down", "tuneshift",
       "midwrite", "midreset", "refused", "watchdog", "lostlock", "ratechange", "stale", "oehold",
       "refstop"]
NAMED = ["ratepairs"]    # run when named (the model bench, on its own fit): every ordered pair of N
FREF = 50e6
V_PARK = 0.9
V_RANGE = (0.4, 1.4)
SEED = 20261222


def parse_n(text):
    out = []
    for part in text.split(","):
        a, _, b = part.partition("-")
        out += list(range(int(a), int(b or a) + 1))
    if not out or min(out) < 8 or max(out) > 16:
        raise SystemExit(f"--n {text}: N runs from 8 to 16")
    return out


def n_for(rate):
    """The N that puts the reference nearest 50 MHz for a ring rate."""
    return min(16, max(8, round(rate / FREF)))


def case_list(fit, names, ns, everything):
    """beyond: 1, 2 and 5 % outside the bank at both ends (R4); boundary: 1 % either side of each
    band boundary at the park voltage (R4); the steps run at each N asked for, or at N = 8 and 16
    under `all` (R3)."""
    cases = []
    for name in names:
        if name == "coldstart":
            cases += [dict(kind="coldstart", case="coldstart", n=n) for n in ns]
        elif name == "divider":
            cases += [dict(kind="divider", case="divider", n=16, d=d) for d in (1, 2, 4, 8)]
        elif name == "beyond":
            f_lo = float(fit.f(fit.nbands - 1, V_RANGE[0]))
            f_hi = float(fit.f(0, V_RANGE[1]))
            for pct in (1, 2, 5):
                for side, n, rate in (("lo", 8, f_lo * (1 - pct / 100)), ("hi", 16, f_hi * (1 + pct / 100))):
                    cases.append(dict(kind="beyond", case=f"beyond_{side}_{pct}pct", n=n,
                                      fref=rate / n, rate_hz=rate, max_cycles=1500))
        elif name == "boundary":
            for b in range(fit.nbands - 1):
                fx = (float(fit.f(b, V_PARK)) * float(fit.f(b + 1, V_PARK))) ** 0.5
                for side, k in (("below", 0.99), ("above", 1.01)):
                    rate = fx * k
                    n = n_for(rate)
                    cases.append(dict(kind="boundary", case=f"boundary_{b}_{b + 1}_{side}", n=n,
                                      fref=rate / n, rate_hz=rate, bands=[b, b + 1]))
        elif name in ("step1pct", "step1pct_down"):
            step = 0.01 if name == "step1pct" else -0.01
            for n in ([8, 16] if everything else ns):
                cases.append(dict(kind="step", case=name, n=n, step=step, max_cycles=600))
        elif name == "tuneshift":
            cases += [dict(kind="tuneshift", case=f"tuneshift_n{n}", n=n, scale=0.85, max_cycles=2000)
                      for n in (12, 16)]
        elif name == "watchdog":
            cases += [dict(kind="watchdog", case="watchdog_neighbour", n=16, release=True),
                      dict(kind="watchdog", case="watchdog_fail", n=16, release=False)]
        elif name == "lostlock":
            cases.append(dict(kind="lostlock", case="lostlock", n=16))
        elif name == "ratechange":
            cases += [dict(kind="ratechange", case=f"ratechange_{a}_{b}", n=b, a=a, b=b)
                      for a, b in ((8, 16), (16, 8), (12, 13))]
        elif name == "ratepairs":
            cases.append(dict(kind="ratepairs", case="ratepairs", n=8))
        elif name == "stale":
            cases.append(dict(kind="stale", case="stale_entry", n=16, scale=0.85))
        elif name == "oehold":
            cases += [dict(kind="oehold", case=f"oehold_{v}", n=16, hold=v) for v in (0, 1)]
        elif name == "refstop":
            cases.append(dict(kind="refstop", case="refstop", n=16, stop_s=10e-6))
        elif name in ("midwrite", "midreset", "refused"):
            cases.append(dict(kind=name, case=name, n=16 if name != "midwrite" else 12))
        else:
            raise SystemExit(f"unknown case {name}; cases: {', '.join(ALL + NAMED)}, all")
    return cases


def plot(r, fit, path, args):
    """The first case's start-up: VCTRL, the gear and LOCK, the band; the run named below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr = r["trace"]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 4.8), sharex=True,
                           gridspec_kw=dict(height_ratios=[2, 1, 1]))
    ax[0].plot(tr["t_us"], tr["vctrl"], lw=0.8)
    ax[0].set_ylabel("VCTRL (V)")
    ax[1].step(tr["t_us"], tr["gear"], where="post", lw=0.8, label="gear (1x, 2x, 3x)")
    ax[1].step(tr["t_us"], tr["lock"], where="post", lw=0.8, label="LOCK")
    ax[1].legend(fontsize=7, loc="upper left")
    ax[2].step(tr["t_us"], tr["band"], where="post", lw=0.8)
    ax[2].set_ylabel("BAND")
    ax[2].set_xlabel("time after reset (us)")
    ax[0].set_title(f"{r['case']} N = {r['n']}, fit {fit.corner}: LOCK at {r['lock_us']:.2f} us, "
                    f"band {r['band']}, trim {r['trim']}", fontsize=9)
    fig.text(0.01, 0.005, f"python3 bench/logic_run.py {args}", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fit", required=True, help="a fits TOML file")
    ap.add_argument("--cases", default="all", help=f"comma-separated, of: {', '.join(ALL + NAMED)}; "
                    "or all (every case but the named-only ones)")
    ap.add_argument("--n", default="8-16", help="N values, e.g. 8-16 or 8,16")
    ap.add_argument("--out", required=True, help="results.json")
    ap.add_argument("--build", default=None, help="simulation folder (default: a temporary one)")
    ap.add_argument("--plot", default=None, help="PNG of the first case: VCTRL, gear, LOCK, band")
    a = ap.parse_args()
    t0 = time.time()
    fit = load_fit(a.fit)
    everything = a.cases == "all"
    names = ALL if everything else [c.strip() for c in a.cases.split(",") if c.strip()]
    cases = case_list(fit, names, parse_n(a.n), everything)
    if a.plot:
        cases[0]["trace"] = True

    from cocotb_tools.runner import get_runner
    build = Path(a.build or tempfile.mkdtemp(prefix="logic_run_", dir=os.environ.get("SIGNOFF_DIR"))).resolve()
    build.mkdir(parents=True, exist_ok=True)
    spec_path, raw_path = build / "cases.json", build / "raw_results.json"
    spec_path.write_text(json.dumps(dict(fit=str(Path(a.fit).resolve()), cases=cases), indent=1))
    if raw_path.exists():
        raw_path.unlink()
    sys.path[:0] = [str(ROOT), str(ROOT / "tests/logic")]   # handed to the simulator's Python
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_ctrl",
                 build_dir=build, timescale=("1ns", "1ps"), log_file=build / "build.log")
    try:
        runner.test(hdl_toplevel="pll_ctrl", test_module="closed_loop", test_dir=build,
                    build_dir=build, seed=SEED, log_file=build / "sim.log",
                    extra_env=dict(LOGIC_RUN_SPEC=str(spec_path), LOGIC_RUN_OUT=str(raw_path),
                                   PYTHONDONTWRITEBYTECODE="1"))
    except SystemExit as e:
        print(f"logic_run: the simulation failed (exit {e.code}), see {build / 'sim.log'}", file=sys.stderr)
        return 1
    if not raw_path.exists():
        print(f"logic_run: no results, see {build / 'sim.log'}", file=sys.stderr)
        return 1
    results = json.loads(raw_path.read_text())["cases"]
    if len(results) != len(cases) or any(r.get("crashed") for r in results):
        print(f"logic_run: {len(results)} results for {len(cases)} cases, or a case crashed; "
              f"see {build / 'sim.log'}", file=sys.stderr)
        json.dump({"cases": results}, open(a.out, "w"), indent=1)
        return 1
    if a.plot:
        plot(results[0], fit, a.plot, f"--fit {a.fit} --cases {a.cases} --n {a.n} --plot {a.plot}")
        del results[0]["trace"]
    json.dump({"cases": results}, open(a.out, "w"), indent=1)
    ru_c = resource.getrusage(resource.RUSAGE_CHILDREN)
    ru_s = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (ru_c.ru_utime + ru_c.ru_stime + ru_s.ru_utime + ru_s.ru_stime) / 60
    bad = [r for r in results if r["failures"]]
    print(f"logic_run: {fit.corner}: {len(results)} cases, {len(bad)} with failures, "
          f"{time.time() - t0:.0f} s wall, cpu_min = {cpu:.2f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
