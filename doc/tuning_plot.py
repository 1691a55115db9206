#!/usr/bin/env python3
"""Tuning curves of the ring's 16 bands at tt, ss_125C_1v71 and ff_m40C_1v89 from the committed
fits, one panel per corner, as a small PNG for doc/.

    python3 doc/tuning_plot.py OUT.png

Reads model/fits/CORNER.toml with model/pllmodel.py's load_fit (ring.f_hz per band over
ring.vctrl_v, written by the model bench through model/fit.py) and draws each band through Fit.f,
the spline the model runs on, with the fitted points as dots. The 400 and 800 MHz lines bound the
ring's range (N = 8 and 16 at 50 MHz); the shaded span is the control range, 0.4 to 1.4 V. The
footer names each fit's run, taken from the fit's own header line and `source` field, and this
script; so does the PNG's metadata. It also prints, for the datasheet, the range table: each
band's frequency at 0.4 and 1.4 V at each corner (whole MHz, rounded inward) and the N whose
50 N MHz lies between them, then the bands that hold each N.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.pllmodel import FREF, load_fit  # noqa: E402

CORNERS = ["tt", "ss_125C_1v71", "ff_m40C_1v89"]
V_LO, V_HI = 0.4, 1.4            # control range, V
F_LINES = (400e6, 800e6)         # the ring's range for N = 8..16
Y_TICKS = [200, 300, 400, 600, 800, 1000, 1500, 2000]
SOFTWARE = "doc/tuning_plot.py (generated from model/fits/*.toml)"


def run_of(path):
    """The run a fit names in its header: the text in brackets of its 'Copied from' line."""
    for line in Path(path).read_text().splitlines():
        if not line.startswith("#"):
            break
        m = re.search(r"Copied from .*?\((.*)\)\.?\s*$", line)
        if m:
            return m.group(1)
    return "run not named in the fit's header"


def range_table(fits):
    """Markdown: each band's f(0.4 V) to f(1.4 V) in MHz and the N it serves, at every corner;
    then, for each N, the bands that hold it."""
    head = "| band | " + " | ".join(f"{f.corner}: MHz at 0.4 to 1.4 V | N" for f in fits) + " |"
    rows = [head, "|---|" + "---|---|" * len(fits)]
    for b in range(fits[0].nbands):
        cells = []
        for f in fits:
            lo, hi = float(f.f(b, V_LO)), float(f.f(b, V_HI))
            ns = [n for n in range(8, 17) if lo <= n * FREF <= hi]
            # rounded inward, so the span shown lies inside the band's
            span = f"{math.ceil(lo / 1e6)} to {math.floor(hi / 1e6)}"
            cells += [span, ", ".join(map(str, ns)) or "none"]
        rows.append(f"| {b} | " + " | ".join(cells) + " |")
    rows += ["", "| N | 50 N MHz | " + " | ".join(f"bands at {f.corner}" for f in fits) + " |",
             "|---|---|" + "---|" * len(fits)]
    for n in range(8, 17):
        cells = [", ".join(str(b) for b in range(f.nbands) if f.f(b, V_LO) <= n * FREF <= f.f(b, V_HI))
                 or "none" for f in fits]
        rows.append(f"| {n} | {n * FREF / 1e6:.0f} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(out):
    paths = [ROOT / "model" / "fits" / f"{c}.toml" for c in CORNERS]
    fits = [load_fit(p) for p in paths]
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.5), dpi=100, sharey=True)
    g = np.linspace(V_LO, V_HI, 201)
    colours = plt.cm.viridis(np.linspace(0, 0.9, fits[0].nbands))
    for ax, fit, path in zip(axes, fits, paths):
        ax.axvspan(V_LO, V_HI, color="0.93", zorder=0)
        for b in range(fit.nbands):
            ax.plot(g, fit.f(b, g) / 1e6, lw=0.9, color=colours[b])
            ax.plot(fit.vctrl, fit.f_ring[b] / 1e6, ".", ms=2, color=colours[b])
            if b % 2 == 0 or b == fit.nbands - 1:
                ax.text(V_HI + 0.02, fit.f(b, V_HI) / 1e6, str(b), fontsize=5.5, va="center",
                        color=colours[b])
        for f in F_LINES:
            ax.axhline(f / 1e6, color="tab:red", lw=0.8, ls="--")
        ax.text(0.17, 800 * 1.03, "800 MHz\nN = 16", fontsize=6, color="tab:red", va="bottom")
        ax.text(0.17, 400 * 1.03, "400 MHz\nN = 8", fontsize=6, color="tab:red", va="bottom")
        ax.set_xlim(0.15, 1.52)
        ax.set_xticks([0.4, 0.6, 0.8, 1.0, 1.2, 1.4])
        ax.set_yscale("log")
        ax.set_yticks(Y_TICKS)
        ax.set_yticklabels([str(t) for t in Y_TICKS])
        ax.minorticks_off()
        ax.grid(alpha=0.3, lw=0.5)
        ax.tick_params(labelsize=7)
        ax.set_xlabel("VCTRL (V); shaded: control range 0.4 to 1.4 V", fontsize=7)
        ax.set_title(f"{fit.corner}, VDD {fit.vdd:g} V\n{path.relative_to(ROOT)}", fontsize=8)
    axes[0].set_ylabel("ring frequency (MHz)", fontsize=7)
    axes[0].set_ylim(170, 2400)
    fig.suptitle("dangearclock ring: tuning curve of every band (0 fastest, 15 slowest) "
                 "from the committed fits", fontsize=9)
    runs = [run_of(p) for p in paths]
    if len(set(runs)) == 1:
        lines = [f"fits copied from the model bench's run at each corner ({runs[0]})"]
    else:
        lines = [f"{c}: {r}" for c, r in zip(CORNERS, runs)]
    srcs = sorted({f.source.replace(f.corner, "CORNER") for f in fits})
    lines.append("source field of each fit: " + "; ".join(srcs)
                 + "; made by doc/tuning_plot.py (lines: Fit.f of model/pllmodel.py, dots: ring.f_hz)")
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(out)
    # a 64-colour palette keeps the file small (doc/ holds only small PNGs)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", SOFTWARE)
    Image.open(out).convert("RGB").quantize(colors=64).save(out, optimize=True, pnginfo=info)
    print(range_table(fits))
    print(f"wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
