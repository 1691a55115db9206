#!/usr/bin/env python3
"""Plot the transistor loop's lock transient (VCTRL, gear, detector flags) from the loop bench's raw file.

Usage: python3 bench/loop_plot.py LOOP.raw OUT.png
The PNG names this script and the run in its footer and metadata.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeas as lm  # noqa: E402


def main(raw, png):
    d = lm.read_raw(raw)
    t = d["time"] * 1e6
    vdd = float(np.max(d["v(ref)"]))
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True, gridspec_kw={"height_ratios": [3, 1, 1.4]})
    ax[0].plot(t, d["v(xpll.vctrl)"], lw=0.8)
    ax[0].set_ylabel("VCTRL (V)")
    ax[0].grid(alpha=0.3)
    gear = np.where(d["v(gear2)"] > vdd / 2, 3, np.where(d["v(gear1)"] > vdd / 2, 2, np.where(d["v(gear0)"] > vdd / 2, 1, 0)))
    ax[1].step(t, gear, where="post", lw=0.8, color="k")
    ax[1].set_ylabel("gear")
    ax[1].set_yticks([1, 2, 3])
    for k, (name, off) in enumerate([("large", 4), ("small", 2), ("lock", 0)]):
        ax[2].plot(t, (d[f"v({name})"] > vdd / 2) * 1.6 + off, lw=0.6, label=name.upper())
    ax[2].set_yticks([0.8, 2.8, 4.8])
    ax[2].set_yticklabels(["LOCK", "SMALL", "LARGE"])
    ax[2].set_xlabel("time (us)")
    ax[0].set_title("dangearclock transistor loop, N = 16, D = 1, tt: lock transient")
    fig.text(0.01, 0.005, f"made by bench/loop_plot.py from the loop bench ({os.path.basename(raw)})",
             fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(png, dpi=90, metadata={"Software": "bench/loop_plot.py (generated from the loop bench)"})


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
