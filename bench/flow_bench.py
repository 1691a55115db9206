#!/usr/bin/env python3
"""Flow bench (signoff command bench `flow`, no corners): pll_ctrl through the stock ORFS flow.

Runs flow/run.sh (ORFS on sky130hd with flow/config.mk and flow/pll_ctrl.sdc, then the kit's full
KLayout DRC deck on the routed GDS) in the bench's own folder, and reads the flow's own reports:

    setup_slack_ns, hold_slack_ns   worst setup and hold slack over the slow and fast corners
                                    (6_report.json: finish__timing__setup__ws, __hold__ws; the
                                    flow times both corners in one session, 5 % derate in the SDC)
    drc_violations                  markers in the report of the kit's KLayout deck sky130A_mr.drc
                                    on 6_final.gds with its front-end, back-end, off-grid and
                                    floating-metal rules on (6_drc_full.lyrdb); each failing rule
                                    is logged with its count and first markers
    route_drc_errors                the detailed router's own count at its end (5_2_route.json)
    antenna_violations              nets and pins that break the antenna rule after the router's
                                    repair (5_2_route.json: violating nets plus violating pins)
    area_um2, cell_area_um2, cells  the die's area, the standard cells' area (fill and tap cells
                                    included) and their number (6_report.json)
    power_slow_mw, power_fast_mw,   the routed logic in lock, FB at REF's 50 MHz (flow/power_50mhz.tcl:
    power_mw                        6_power_50mhz.rpt, the Total row of each corner; power_mw the larger)
    cpu_min, wall_min               the flow's CPU and wall minutes

A failed step, a missing report, a report without its line or a value that is not a number fails
the bench: nothing defaults to zero.
"""
import json
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")    # flow/config.mk CORNERS
# Rules of each group flow/run.sh turns on, which the full deck's report must list: a report
# without them is not the full deck (front end, back end, grid and angle, floating metal).
DRC_RULES = ("nwell.1", "difftap.3", "poly.1a", "licon.1", "npc.1", "nsdm.1",
             "li.1", "m1.1", "via.1a", "m5.1", "poly_OFFGRID", "m1_angle", "m1.x")


class BenchError(RuntimeError):
    """The flow failed or a figure could not be read."""


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing report {path}")
    with open(path, errors="replace") as fh:
        return fh.read()


def metric(path, key):
    """A number from one of the flow's JSON metric files."""
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as exc:
        raise BenchError(f"{path}: not JSON ({exc})") from None
    if key not in data:
        raise BenchError(f"{path}: no {key}")
    try:
        return float(data[key])
    except (TypeError, ValueError):
        raise BenchError(f"{path}: {key} = {data[key]!r} is not a number") from None


def drc_full(path):
    """Markers in a KLayout report database of the full deck; failing rules are logged."""
    text = read(path)
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        raise BenchError(f"{path}: not a report database ({exc})") from None
    top = root.findtext("top-cell")
    if root.tag != "report-database" or top != "pll_ctrl":
        raise BenchError(f"{path}: not the DRC report of pll_ctrl (root {root.tag}, top {top!r})")
    rules = {c.findtext("name") for c in root.iter("category")}
    missing = [r for r in DRC_RULES if r not in rules]
    if missing:
        raise BenchError(f"{path}: the deck did not run {', '.join(missing)}")
    items = root.find("items")
    if items is None:
        raise BenchError(f"{path}: no items list")
    found = {}
    for it in items.findall("item"):
        rule = (it.findtext("category") or "").strip("'")
        where = " ".join(v.text or "" for v in it.iter("value"))
        found.setdefault(rule, []).append(f"{it.findtext('cell')}: {where}")
    log(f"full DRC: {len(rules)} rules, {sum(map(len, found.values()))} markers")
    for rule, marks in sorted(found.items()):
        log(f"  {rule}: {len(marks)}; " + "; ".join(marks[:3]))
    return float(sum(map(len, found.values())))


def power_mw(path):
    """{corner: total power in mW} from the Total row under each 'Corner:' heading."""
    text = read(path)
    out = {}
    for block in re.split(r"(?m)^Corner: ", text)[1:]:
        corner = block.split("\n", 1)[0].strip()
        m = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", block)
        if not m:
            raise BenchError(f"{path}: no Total row for corner {corner}")
        out[corner] = float(m.group(4)) * 1e3
    missing = [c for c in CORNERS if c not in out]
    if missing:
        raise BenchError(f"{path}: no power for corner {', '.join(missing)}")
    return out


def main():
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        log("failed: SIGNOFF_DIR is not set")
        return 1
    work = os.path.join(base, "orfs")
    t0 = time.time()
    fig, errs = {}, []
    with open(os.path.join(base, "flow_run.log"), "w") as lf:
        rc = subprocess.call([os.path.join(ROOT, "flow", "run.sh"), work], cwd=ROOT,
                             stdout=lf, stderr=subprocess.STDOUT)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig["cpu_min"] = (ru.ru_utime + ru.ru_stime) / 60
    fig["wall_min"] = (time.time() - t0) / 60
    log(f"flow: {fig['wall_min']:.1f} wall min, {fig['cpu_min']:.1f} CPU min, exit {rc}; "
        f"log {os.path.join(base, 'flow_run.log')}")
    if rc != 0:
        errs.append(f"flow/run.sh exited {rc}")
    else:
        logs = os.path.join(work, "logs", "sky130hd", "pll_ctrl", "base")
        reps = os.path.join(work, "reports", "sky130hd", "pll_ctrl", "base")
        fin = os.path.join(logs, "6_report.json")
        route = os.path.join(logs, "5_2_route.json")
        try:
            fig["setup_slack_ns"] = metric(fin, "finish__timing__setup__ws")
            fig["hold_slack_ns"] = metric(fin, "finish__timing__hold__ws")
            fig["drc_violations"] = drc_full(os.path.join(reps, "6_drc_full.lyrdb"))
            fig["route_drc_errors"] = metric(route, "detailedroute__route__drc_errors")
            fig["antenna_violations"] = (metric(route, "detailedroute__antenna__violating__nets")
                                         + metric(route, "detailedroute__antenna__violating__pins"))
            fig["area_um2"] = metric(fin, "finish__design__die__area")
            fig["cell_area_um2"] = metric(fin, "finish__design__instance__area__stdcell")
            fig["cells"] = metric(fin, "finish__design__instance__count__stdcell")
            pw = power_mw(os.path.join(reps, "6_power_50mhz.rpt"))
            for c in CORNERS:
                fig[f"power_{c}_mw"] = pw[c]
            fig["power_mw"] = max(pw.values())
        except BenchError as exc:
            errs.append(str(exc))
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for e in errs:
        log("failed: " + e)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
