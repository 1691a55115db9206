#!/usr/bin/env python3
"""The routed pll_ctrl as a small PNG for doc/: the flow's own routing image (ORFS final_routing,
written by its final report) scaled down, titled with the run that made it.
    python3 flow/plot.py ORFS_WORK OUT.png "RUN NAME"
ORFS_WORK is the folder flow/run.sh was given (the flow bench's orfs/)."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image


def main(work, out, run):
    img = os.path.join(work, "reports", "sky130hd", "pll_ctrl", "base", "final_routing.webp.png")
    if not os.path.isfile(img):
        sys.exit(f"no routing image {img}")
    pic = plt.imread(img)
    fig, ax = plt.subplots(figsize=(4.0, 4.2), dpi=100)
    ax.imshow(pic)
    ax.set_axis_off()
    ax.set_title(f"pll_ctrl routed on sky130hd (ORFS)\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    # 64 colours keep the file small (doc/ holds only small PNGs)
    Image.open(out).convert("RGB").quantize(colors=64).save(out, optimize=True)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
