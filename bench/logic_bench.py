#!/usr/bin/env python3
"""The logic bench: every case of bench/logic_run.py on every committed fit, two fits at a time."""
import json
import os
import resource
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
JOBS = 2


def run_fit(fit, work):
    out = work / f"{fit.stem}.json"
    build = work / f"build_{fit.stem}"
    cmd = [sys.executable, str(ROOT / "bench/logic_run.py"), "--fit", str(fit), "--cases", "all",
           "--out", str(out), "--build", str(build)]
    t0 = time.time()
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")    # benches write no cache
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=env)
    (work / f"{fit.stem}.log").write_text(r.stdout + r.stderr)
    print(f"logic_bench: {fit.stem}: exit {r.returncode}, {time.time() - t0:.0f} s", file=sys.stderr)
    if r.returncode != 0 or not out.exists():
        return fit.stem, None, r.stderr[-2000:]
    return fit.stem, json.loads(out.read_text())["cases"], ""


def main():
    fits = sorted((ROOT / "model/fits").glob("*.toml"))
    if not fits:
        print("logic_bench: no fits in model/fits", file=sys.stderr)
        return 1
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) if base else Path(tempfile.mkdtemp(prefix="logic_bench_"))
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(lambda f: run_fit(f, work), fits))

    broken = [(name, err) for name, cases, err in runs if cases is None]
    for name, err in broken:
        print(f"logic_bench: the run on fit {name} did not complete:\n{err}", file=sys.stderr)

    failures = 0
    locked = {n: True for n in range(8, 17)}
    band_fail_ok = True
    gear_held = True
    cal_gear = 0          # REF cycles with a gear bit set while CAL is high, every case of every fit
    for name, cases, _ in runs:
        if cases is None:
            band_fail_ok = gear_held = False
            locked = {n: False for n in locked}
            continue
        cold = {c["n"]: c for c in cases if c["case"] == "coldstart"}
        for n in locked:
            c = cold.get(n)
            locked[n] = locked[n] and c is not None and bool(c["locked"]) and not c["failures"]
        beyond = [c for c in cases if c["case"].startswith("beyond_")]
        band_fail_ok = band_fail_ok and bool(beyond) and all(
            c["band_fail"] and not c["failures"] for c in beyond)
        gear_held = gear_held and all(c["gear_1x_held"] for c in cases)
        missing = [c["case"] for c in cases if "cal_gear_cycles" not in c]
        if missing:
            broken.append((name, f"no cal_gear_cycles in cases {missing}"))
            print(f"logic_bench: fit {name}: no cal_gear_cycles in cases {missing}", file=sys.stderr)
        cal_gear += sum(c.get("cal_gear_cycles", 0) for c in cases)
        for c in cases:
            if c["failures"]:
                failures += 1
                text = "; ".join(c["failures"]).replace("=", ":")
                print(f"failed: fit {name}, {c['case']}, N {c['n']}, D {c['d']}: {text}")
        lock_us = [c["lock_us"] for c in cases if c["case"] == "coldstart" and c["lock_us"] is not None]
        relock = [c["relock_us"] for c in cases if c["case"].startswith("step1pct") and c["relock_us"] is not None]
        print(f"logic_bench: {name}: {len(cases)} cases; cold lock {min(lock_us, default=float('nan')):.2f} "
              f"to {max(lock_us, default=float('nan')):.2f} us; relock after 1 % up to "
              f"{max(relock, default=float('nan')):.2f} us", file=sys.stderr)

    ru_c = resource.getrusage(resource.RUSAGE_CHILDREN)
    ru_s = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (ru_c.ru_utime + ru_c.ru_stime + ru_s.ru_utime + ru_s.ru_stime) / 60
    # failures: cases with any failure, over every fit, and fits whose run did not complete;
    # locked_n: N from 8 to 16 whose cold start locked with no failure at every fit
    print(f"fits = {len(fits)}")
    print(f"failures = {failures + len(broken)}")
    print(f"locked_n = {sum(locked.values())}")
    print(f"band_fail_flagged = {int(band_fail_ok)}")
    print(f"gear_1x_held = {int(gear_held)}")
    print(f"cal_gear_cycles = {cal_gear}")
    print(f"wall_min = {(time.time() - t0) / 60:.2f}")
    print(f"cpu_min = {cpu:.2f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
