#!/usr/bin/env python3
"""Post script of the pump_pulse bench (bench/pump_pulse_tb.sp): the 1x pulse-charge slope.

For each VCTRL and side, the charge of a pulse pair less the baseline, Q(w) for the varied width
w = 1, 1.5, 2 and 3 times pfd_pre's shortest pulse at the corner, gives three secants (Q(w2) - Q(w1)) / (w2 - w1); each is compared
with the leg's DC current I at that VCTRL (UP: into the filter, DN: out of it):

    pulse_slope_err_pct = max |secant / I - 1| * 100

The steering gates' shortfall is the worst share of VDD by which a switch gate misses its rail in
the shortest pulse: U1L and D1L fall to VSS, U1H and D1H rise to VDD. Every figure the
deck should have printed must be there; a missing one fails the run.
"""
import os
import re
import sys

VCS = ["0v5", "0v9", "1v3"]
HALVES = [2, 3, 4, 6]     # the varied width in half shortest pulses


def read(path):
    vals = {}
    for line in open(path, errors="replace"):
        m = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
        if m:
            vals[m.group(1)] = m.group(2)
    return vals


def num(vals, key):
    if key not in vals:
        sys.exit(f"pump_pulse: {key} missing from the deck's output")
    try:
        return float(vals[key])
    except ValueError:
        sys.exit(f"pump_pulse: {key} = {vals[key]!r} is not a number")


def main():
    vals = read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    wmin = num(vals, "pulse_min_ps") * 1e-12
    widths = [h * wmin / 2 for h in HALVES]
    worst, short = 0.0, 0.0
    for vl in VCS:
        base = num(vals, f"q_base_{vl}_c")
        cur = {"up": num(vals, f"i_up_{vl}_a"), "dn": -num(vals, f"i_dn_{vl}_a")}
        for side in ("up", "dn"):
            q = [num(vals, f"q_{side}_{vl}_x{h}_c") - base for h in HALVES]
            sign = 1 if side == "up" else -1
            sec = [sign * (q[k + 1] - q[k]) / (widths[k + 1] - widths[k]) / cur[side]
                   for k in range(len(HALVES) - 1)]
            for k, s in enumerate(sec):
                print(f"slope_{side}_{vl}_x{HALVES[k]}_x{HALVES[k + 1]} = {s:.4f}")
            worst = max(worst, max(abs(s - 1) for s in sec) * 100)
            print(f"q_{side}_{vl}_shortest_fc = {q[0] * 1e15:.3f}")
            sh = max(num(vals, f"u1l_min_{side}_{vl}_x2_v") / vdd,
                     1 - num(vals, f"u1h_max_{side}_{vl}_x2_v") / vdd,
                     num(vals, f"d1l_min_{side}_{vl}_x2_v") / vdd,
                     1 - num(vals, f"d1h_max_{side}_{vl}_x2_v") / vdd)
            short = max(short, sh * 100)
        print(f"i1x_{vl}_ua = {(cur['up'] + cur['dn']) / 2 * 1e6:.3f}")
    print(f"pulse_slope_err_pct = {worst:.3f}")
    print(f"gate_shortfall_pct = {short:.2f}")


if __name__ == "__main__":
    main()
