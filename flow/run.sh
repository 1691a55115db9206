#!/usr/bin/env bash
# pll_ctrl through the stock ORFS flow on sky130hd, then the kit's full KLayout DRC of the routed GDS.
#   flow/run.sh WORK     WORK: an empty build folder (every log, report and result goes there)
set -euo pipefail
work=${1:?usage: flow/run.sh WORK}
: "${FLOW_HOME:?FLOW_HOME (the ORFS flow folder) is required}"
: "${PDK_ROOT:?PDK_ROOT is required}"
: "${PYTHON_EXE:?PYTHON_EXE (a Python with PyYAML and klayout) is required}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)
# ORFS's helper scripts run as `python3` from PATH and need PyYAML, which the project's venv
# (first on PATH under make) lacks; two threads, as other benches run beside the flow.
export PATH="$(dirname "$PYTHON_EXE"):$PATH"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

# DRC: the kit's own KLayout deck, sky130A_mr.drc, with every rule group that applies to a block:
#   feol=true          front end: wells, diffusion and tap, poly, licon, implants, npc, ...
#   beol=true          back end: li, mcon, met1..met5 and their vias (area, width, space, enclosure)
#   offgrid=true       manufacturing grid and angle of every layer
#   floating_met=true  met1..met5 shapes that touch no contact or via
# Left as the deck has them, with the reason:
#   seal (off)         seal-ring rules; with it on, ring-shaped cuts leave the rectangle rules
#                      (licon.1, ct.1, via.1a, ...) for the seal ring's own; a block has no seal
#                      ring, so every cut stays under the rectangle rules
#   sram_exclude (on)  exempts the kit's SRAM macros only; the block has none
# Not run: the kit's met_min_ca_density.lydrc, a chip-level density rule measured over the chip's
# boundary after the chip's fill; the block's share of it is decided at the chip's top level.
# This deck replaces the flow's own `make drc`: that is the platform's copy of the kit's older
# sky130A.lydrc with its front-end rules off (metal, via and grid rules only), and with them on it
# did not finish in 20 minutes on this block (it stalls in the licon rules).
deck="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
[ -f "$deck" ] || { echo "failed: the kit's DRC deck $deck is missing" >&2; exit 1; }
klayout=$(command -v klayout) || { echo "failed: klayout is not on PATH" >&2; exit 1; }
base=sky130hd/pll_ctrl/base
gds="$work/results/$base/6_final.gds"
report="$work/reports/$base/6_drc_full.lyrdb"
[ -f "$gds" ] || { echo "failed: the routed GDS $gds is missing" >&2; exit 1; }
# the pins as metal: the router counted them as part of each net's metal, the stock merge wrote
# them on the pin datatype alone (flow/pin_metal.py)
"$PYTHON_EXE" "$here/pin_metal.py" "$gds" \
    || { echo "failed: flow/pin_metal.py on $gds" >&2; exit 1; }
rm -f "$report"
# one thread: 32 CPU s on 3,600 cells, 71 on 10,000 (the platform deck took 33 and 95)
"$klayout" -b -r "$deck" -rd input="$gds" -rd top_cell=pll_ctrl -rd report="$report" \
    -rd feol=true -rd beol=true -rd offgrid=true -rd floating_met=true -rd thr=1 \
    > "$work/logs/$base/6_drc_full.log" 2>&1 \
    || { echo "failed: $deck exited $? (log $work/logs/$base/6_drc_full.log)" >&2; exit 1; }
[ -f "$report" ] || { echo "failed: $deck wrote no report $report" >&2; exit 1; }
