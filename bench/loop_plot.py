#!/usr/bin/env python3
"""Plot of the loop bench's settling run and step deck at one corner.

Usage: python3 bench/loop_plot.py RUN_FOLDER OUT.png [RUN] (a file inside the folder also names it;
RUN names the run in the footer).
Reads settle.raw and step_error.csv that the loop bench left in its run folder; the PNG names
this script and the run in its footer and metadata.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeas as lm  # noqa: E402


def main(where, png, run=None):
    folder = where if os.path.isdir(where) else os.path.dirname(where)
    d = lm.read_raw(os.path.join(folder, "settle.raw"))
    t = d["time"] * 1e6
    vdd = float(np.max(d["v(ref)"]))
    ref = lm.crossings(d["time"], d["v(ref)"], vdd / 2)
    e = lm.phase_error(ref, lm.crossings(d["time"], d["v(fb)"], vdd / 2))
    step = np.loadtxt(os.path.join(folder, "step_error.csv"), delimiter=",")
    fig, ax = plt.subplots(4, 1, figsize=(7, 7.5), gridspec_kw={"height_ratios": [2.2, 1, 2.2, 2.2]})
    ax[0].plot(t, d["v(vctrl)"], lw=0.6, label="VCTRL")
    ax[0].plot(t, d["v(xlpf.x)"], lw=1.0, label="C1 plate")
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=7, loc="upper right")
    gear = np.where(d["v(gear2)"] > vdd / 2, 3, np.where(d["v(gear1)"] > vdd / 2, 2,
                                                           np.where(d["v(gear0)"] > vdd / 2, 1, 0)))
    ax[1].step(t, gear, where="post", lw=0.8, color="k", label="gear")
    ax[1].plot(t, 0.5 + 2.5 * (d["v(rlock)"] > vdd / 2), lw=0.8, color="tab:green", label="lock (RTL)")
    ax[1].set_yticks([1, 2, 3])
    ax[1].set_ylabel("gear")
    ax[1].legend(fontsize=7, loc="center right")
    ax[2].plot(ref * 1e6, e * 1e12, ".-", ms=2, lw=0.6)
    ax[2].set_ylabel("REF to FB (ps)")
    ax[2].set_xlabel("time (us), settling run from 1 ns")
    for a in ax[:3]:
        a.grid(alpha=0.3)
        a.set_xlim(t[0], t[-1])
    n = np.arange(len(step)) - 64
    for k, lab in enumerate(("transistor loop", "model")):
        r = step[:, k] - np.mean(step[:64, k])
        ax[3].plot(n, r * 1e12, ".-" if k == 0 else "-", ms=2, lw=0.8, label=lab)
    ax[3].set_xlim(-8, n[-1])
    ax[3].set_xlabel("reference cycles from the 200 ps step (gear 1x)")
    ax[3].set_ylabel("e(n) - mean before (ps)")
    ax[3].legend(fontsize=7)
    ax[3].grid(alpha=0.3)
    corner = os.path.basename(os.path.normpath(folder))
    ax[0].set_title(f"dangearclock loop bench, N = 16, D = 1, {corner}")
    fig.text(0.01, 0.005, f"made by bench/loop_plot.py from the loop bench's run ({run or folder})",
             fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(png, dpi=80, metadata={"Software": "bench/loop_plot.py (generated from the loop bench)"})


if __name__ == "__main__":
    main(*sys.argv[1:4])
