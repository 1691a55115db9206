#!/usr/bin/env bash
# pll_ctrl through the stock ORFS flow on sky130hd, then KLayout's DRC of the routed GDS.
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
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 drc
