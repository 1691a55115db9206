"""Thermal edge jitter of the loop's driven blocks by noise over slew, at one corner:
python3 bench/edgenoise.py --header H --netlist N --dir D --vdd V --temp T

edge_jitter() is the entry for the model bench. For each switching node k on a timing edge's path,
sigma_k^2 = kT / C_k / s_k^2: the node's kT/C noise over its slew s_k at VDD/2; the edge's sigma^2
is the sum over its nodes. s_k is the 40-60 % slope of the edge in a transient of the block loaded
as in cells/pll.spice; C_k = dC * s_2 / (s_1 - s_2) from the same transient rerun with a known dC
on node k (s = I/C at the crossing). dC goes on every other node of a path at once, so no measured
node has a slowed input. Nodes are named by their instance path under cells/pll.spice's instance
names. Every deck runs in the given folder, at most two ngspice at once; nothing is cached.

edge_jitter(mode="detector") gives the loop bench's rms error at the detector (review J1; the loop
bench's lock_sigma) the edges it reads, edgeshape's, pfd_pre's and fbdiv's, with a
step limit of DET_TMAX; outdiv and obuf act after the loop, never reach the detector, and their
deck is left out.
"""
import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.fit import (CODE_REF, FitError, deck_fbdiv, figures, head, inst, log,  # noqa: E402
                       need, run_deck)

K_B = 1.380649e-23
JOBS = 2
TMAX = 5e-12        # step limit: every C within 2 % and sigma within 0.1 fs of 1 ps, for a third
                    # of its CPU (these decks at tt, 1 and 5 ps)
DET_TMAX = 10e-12    # the detector mode's step limit: each edge's sigma within 0.3 % of TMAX's at
                    # tt, ss and ff, fbdiv's deck 0.18 to 0.20 CPU minutes against 0.36 to 0.37
                    # (the runs named in bench/jitter.py beside DET_KICKS)
MODES = ("full", "detector")
SLOW_MIN = 1.15     # dC must slow its node's slope by this ratio at least, or C is not resolved
T_MARGIN = 0.3e-9   # a dC run ends this long after the base run's last crossing


class Node:
    """A switching node on a timing edge's path: instance path, its crossing on that edge, dC."""

    def __init__(self, path, edge, dc):
        self.path, self.edge, self.dc = path, edge, dc
        self.name = None          # ngspice's name, resolved against the netlist


def _es(side, out):
    return [Node(f"xes.xos{side}.inb", "fall", 4e-15),
            Node(f"xes.xos{side}.p", "rise", 3e-15),
            Node(f"xes.xos{side}.pn", "fall", 6e-15),
            Node(out, "rise", 10e-15)]


# source: (deck, paths); a path is the nodes of one timing edge in order. pfd_pre has two, the
# mirror-image UP1 and DN1 edges, whose difference the pump's charge takes. Each dC is about half
# its node's C at tt: C from dC / 2 and 2 dC within 3 % of it, sigma within 0.5 % (these decks at
# tt, dC halved and doubled).
SOURCES = {
    "edgeshape_ref": ("front", [_es("r", "refp")]),
    "edgeshape_fb": ("front", [_es("f", "fbp")]),
    "pfd_pre": ("front", [[Node("xpre.xhu.b", "fall", 12e-15), Node("up1", "rise", 20e-15)],
                          [Node("xpre.xhd.b", "fall", 12e-15), Node("dn1", "rise", 20e-15)]]),
    "fbdiv": ("fbdiv", [[Node("xfb.ckb", "fall", 3e-15), Node("xfb.ck", "rise", 15e-15),
                         Node("xfb.xff.y", "fall", 2e-15), Node("xfb.fbr", "rise", 3e-15),
                         Node("xfb.fbo", "fall", 5e-15), Node("fb", "rise", 20e-15)]]),
    "outdiv_obuf": ("outdiv", [[Node("xod.ckb0", "fall", 3e-15), Node("xod.ck", "rise", 15e-15),
                                Node("xod.on1", "fall", 3e-15), Node("cko", "rise", 8e-15),
                                Node("xob.a1", "fall", 4e-15), Node("xob.a2", "rise", 10e-15),
                                Node("xob.a3", "fall", 30e-15),
                                Node("clk_adc", "rise", 100e-15)]]),
}
TOP = {"xes": "edgeshape", "xpre": "pfd_pre", "xfb": "fbdiv", "xod": "outdiv", "xob": "obuf"}
NOTES = {
    "edgeshape_ref": "REF rising (ideal, 50 ps) through edgeshape to REFP rising, loaded by "
                     "pfd_pre, seqdet and the routes of cells/pll.spice; REF itself not counted",
    "edgeshape_fb": "FB rising (a ramp of fbdiv's FB slew at VDD/2) through edgeshape to FBP "
                    "rising, loaded as REFP; FB itself is fbdiv's",
    "pfd_pre": "REFP/FBP rising to UP1/DN1 rising into the pump (1x gear, trim {code}) and the "
               "routes; sigma_s is the rms of the two edges, their difference sqrt(2) times it",
    "fbdiv": "CKR rising (ideal, 800 MHz, 30 ps) to FB rising at N = 16, FB loaded by edgeshape "
             "and pfd_tri; CKR itself is the ring's",
    "outdiv_obuf": "CKR rising (ideal, 800 MHz, 30 ps) through outdiv (D = 1) and obuf to "
                   "CLK_ADC rising into 150 fF; outside the loop",
}


# ---------------------------------------------------------------- node names in the netlist
def body(netlist, cell):
    """The element lines of a subcircuit's own level (nested definitions left out)."""
    text = re.sub(r"\n\+", " ", open(netlist).read())
    lines, depth, inside = [], 0, False
    for ln in text.splitlines():
        w = ln.split("$")[0].split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if not inside:
            inside = key == ".subckt" and len(w) > 1 and w[1].lower() == cell.lower()
            continue
        if key == ".subckt":
            depth += 1
        elif key == ".ends":
            if depth == 0:
                return lines
            depth -= 1
        elif depth == 0:
            lines.append([t.lower() for t in w])
    raise FitError(f"no .subckt {cell} in {netlist}")


def resolve(netlist, cell, path):
    """ngspice's name of a node inside cell: a.b.c through instances a and b; where an instance
    is drawn away (an extracted cell is flat), the net a_b_c its layout names."""
    parts = path.lower().split(".")
    lines = body(netlist, cell)
    if len(parts) > 1:
        for w in lines:
            if w[0] == parts[0]:
                sub = [t for t in w[1:] if "=" not in t][-1]
                return parts[0] + "." + resolve(netlist, sub, ".".join(parts[1:]))
    flat = "_".join(parts)
    if any(flat in w[1:] for w in lines):
        return flat
    raise FitError(f"node {path} not found in {cell} of {netlist}")


def name_nodes(netlist):
    for _, paths in SOURCES.values():
        for path in paths:
            for n in path:
                p = n.path.split(".", 1)
                n.name = p[0] if len(p) == 1 else p[0] + "." + resolve(netlist, TOP[p[0]], p[1])


def spice_num(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", s.strip().lower())
    if not m:
        raise FitError(f"not a number: {s}")
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3, meg=1e6, g=1e9)
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


# ---------------------------------------------------------------- decks
def deck_nodes(deck):
    """[(source, path index, position, node)] of one deck."""
    return [(src, j, k, n) for src, (d, paths) in SOURCES.items() if d == deck
            for j, path in enumerate(paths) for k, n in enumerate(path)]


def runs(deck, vdd, t_base, t0_lines, tmax=TMAX):
    """The deck's dC capacitors and its control lines: a base run of t_base, then one run per
    group (position in the path even, odd) with dC on that group, up to T_MARGIN after the base
    run's last crossing. t0_lines set t0_{r}, the time the edge's crossings are sought from.
    Each node's 40, 50, 60 % crossings are echoed as E run node t40 t50 t60; every meas has its
    own name and starts at -1, so a failed one reads -1."""
    nodes = deck_nodes(deck)
    caps = [f"CD{i} {n.name} 0 0" for i, (_, _, _, n) in enumerate(nodes)]
    lines = []
    for r, g in enumerate([None, 0, 1]):
        on = [i for i, (_, _, k, _) in enumerate(nodes) if g is not None and k % 2 == g]
        lines += [f"alter cd{i} = {nodes[i][3].dc:g}" for i in on]
        lines.append(f"tran {tmax:g} {t_base:g} 0 {tmax:g}" if r == 0 else
                     f"tran {tmax:g} $tend 0 {tmax:g}")
        lines += [ln.replace("{r}", str(r)) for ln in t0_lines] + [f"echo t0_{r} = $&t0_{r}"]
        for i, (_, _, _, n) in enumerate(nodes):
            if r and i not in on:
                continue
            for pct in (40, 50, 60):
                lines += [f"let t{pct}_{r}_{i} = -1",
                          f"meas tran t{pct}_{r}_{i} when v({n.name})={vdd * pct / 100:.6g} "
                          f"{n.edge}=1 from=$&t0_{r}"]
            lines.append(f"echo E {r} {i} $&t40_{r}_{i} $&t50_{r}_{i} $&t60_{r}_{i}")
        lines += [f"let vs_{r} = -1", f"meas tran vs_{r} find v(vdd) at=0",
                  f"echo vsup_{r} = $&vs_{r}"]
        if r == 0:          # a failed crossing reads -1: the later runs stay within t_base
            lines += [f"let ts = vector({len(nodes)})"]
            lines += [f"let ts[{i}] = t60_0_{i}" for i in range(len(nodes))]
            lines += [f"let tendv = vecmax(ts) + {T_MARGIN:g}",
                      f"if tendv > {t_base:g}", f"let tendv = {t_base:g}", "end",
                      f"if tendv < {T_MARGIN:g}", f"let tendv = {t_base:g}", "end",
                      'set tend = "$&tendv"']
        lines += [f"alter cd{i} = 0" for i in on] + ["destroy all"]
    saves = ".save v(vdd) " + " ".join(f"v({n.name})" for _, _, _, n in nodes)
    return caps + [saves], lines


def deck_front(hdr, net, vdd, tr_fb, tmax=TMAX):
    """edgeshape, pfd_pre, seqdet and the pump as in cells/pll.spice, REF and FB rising together
    (the locked loop) from rest; REF with deck_pfd's 50 ps edge, FB a ramp of tr_fb (0-100 %)."""
    te = 0.2e-9
    ramp = [f"PWL(0 0 {te - t / 2:.6g} 0 {te + t / 2:.6g} {{vdd}})" for t in (50e-12, tr_fb)]
    trim = {f"TRIM{k}": "VDD" if (CODE_REF >> k) & 1 else "0" for k in range(6)}
    lines = head(hdr, net, "edge jitter: REF and FB rising through edgeshape and pfd_pre") + [
        "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VIR IBN_RING 0 0.6", inst(net, "bias", "bias"),
        "VC VCTRL 0 0.9", f"VREF REF 0 {ramp[0]}", f"VFB FB 0 {ramp[1]}",
        inst(net, "es", "edgeshape"), inst(net, "pre", "pfd_pre"),
        inst(net, "sd", "seqdet", dict(RST="0")),
        inst(net, "cp", "pump", dict(UP="0", DN="0", GEAR0="VDD", GEAR1="0", GEAR2="0", **trim)),
        "CWUP1 UP1 0 10f", "CWDN1 DN1 0 10f",     # cells/pll.spice's routes
        "CWREFP REFP 0 2f", "CWFBP FBP 0 2f",
    ]
    caps, ctl = runs("front", vdd, te + 1.2e-9, [f"let t0_{{r}} = {te - 0.1e-9:g}"], tmax)
    return "\n".join(lines + caps + [".options method=trap klu", ".control", "set num_threads=1"]
                     + ctl + ["rusage time", ".endc", ".end", ""])


def last_edge(t, t50, per):
    """t0 = the last CKR rise (50 % at t50 + k per) before the crossing t of that run."""
    return f"let t0_{{r}} = {t50:g} + floor(({t}_{{r}} - {t50:g}) / {per:g}) * {per:g}"


FB_TBASE = 21e-9    # deck_fbdiv's first FB rise after RST: its CKR edge at 18.5 ns plus the delay


def deck_fb(hdr, net, vdd, tmax=TMAX):
    """deck_fbdiv (N = 16, 800 MHz CKR) with FB loaded by edgeshape and pfd_tri (1x gear) as in
    cells/pll.spice; the CKR edge that triggers its first FB rise."""
    src = deck_fbdiv(hdr, net).split("\n")
    if "CL FB 0 15f" not in src or ".control" not in src:
        raise FitError("fbdiv deck: its FB load or control section was not found")
    ck = [re.match(r"VCK CKR 0 PULSE\(0 \{vdd\} (\S+) (\S+) \S+ \S+ (\S+)\)", ln) for ln in src]
    ck = [m for m in ck if m]
    xf = [i for i, ln in enumerate(src) if ln.startswith("XF ")]
    if len(ck) != 1 or len(xf) != 1:
        raise FitError("fbdiv deck: its CKR source or fbdiv instance was not found")
    d, tr, per = (spice_num(x) for x in ck[0].groups())
    lines = src[:src.index(".control")]
    lines[xf[0]] = "Xfb " + lines[xf[0]][3:]
    k = lines.index("CL FB 0 15f")
    lines[k:k + 1] = [inst(net, "es", "edgeshape", dict(REF="0")),
                      inst(net, "tri", "pfd_tri", dict(REF="0", RST="0", HOLD="VDD"))]
    t0 = ["let tfb_{r} = -1", f"meas tran tfb_{{r}} when v(fb)={vdd / 2:.6g} rise=1",
          last_edge("tfb", d + tr / 2, per)]
    caps, ctl = runs("fbdiv", vdd, FB_TBASE, t0, tmax)
    opt = lines.index(".options method=trap klu")
    lines[opt:opt] = caps
    return "\n".join(lines + [".control", "set num_threads=1"] + ctl +
                     ["rusage time", ".endc", ".end", ""])


OD_PER, OD_TR, OD_D = 1.25e-9, 30e-12, 1e-9      # outdiv_tb's CKR: 800 MHz, 30 ps edges
OD_TOE = 3.3e-9     # OE rises between CKR edges; CKO runs at D = 1 from 6 ns
OD_TBASE = 9e-9     # the second CLK_ADC rise (CKR edge at 7.27 ns, 0.52 ns delay at tt)


def deck_od(hdr, net, vdd):
    """outdiv at D = 1 on an ideal 800 MHz CKR, obuf into 150 fF: CKR rising to CLK_ADC rising,
    the second CLK_ADC rise after OE."""
    lines = head(hdr, net, "edge jitter: CKR rising through outdiv (D = 1) and obuf") + [
        "VDD VDD 0 {vdd}",
        f"VCK CKR 0 PULSE(0 {{vdd}} {OD_D:g} {OD_TR:g} {OD_TR:g} {OD_PER / 2 - OD_TR:g} "
        f"{OD_PER:g})",
        f"VOE OE 0 PWL(0 0 {OD_TOE:g} 0 {OD_TOE + 50e-12:g} {{vdd}})",
        inst(net, "od", "outdiv", dict(D0="0", D1="0")), inst(net, "ob", "obuf"),
        "CADC CLK_ADC 0 150f",      # the ADC's clock pin (specification)
    ]
    t0 = ["let tca_{r} = -1", "let tcp_{r} = -1",
          f"meas tran tca_{{r}} when v(clk_adc)={vdd / 2:.6g} rise=2",
          f"meas tran tcp_{{r}} when v(clk_adc)={vdd / 2:.6g} rise=1",
          "let per_{r} = tca_{r} - tcp_{r}", "echo clk_period_{r} = $&per_{r}",
          last_edge("tca", OD_D + OD_TR / 2, OD_PER)]
    caps, ctl = runs("outdiv", vdd, OD_TBASE, t0)
    return "\n".join(lines + caps + [".options method=trap klu", ".control", "set num_threads=1"]
                     + ctl + ["rusage time", ".endc", ".end", ""])


# ---------------------------------------------------------------- figures
T_PATH = 3e-9       # every crossing of an edge lies within this of its t0


def parse(out, deck, vdd, name):
    """{node index: (t50, s base, s with dC)} of one deck's log; checks every crossing."""
    vals = figures(out, name)
    t0 = []
    for r in range(3):
        if abs(need(vals, f"vsup_{r}", name) - vdd) > 1e-3:
            raise FitError(f"{name}: the deck's supply is {vals[f'vsup_{r}']} V, not {vdd} V")
        t0.append(need(vals, f"t0_{r}", name))
        if t0[-1] <= 0:
            raise FitError(f"{name}: the edge to measure was not found in run {r}")
    e = {}
    for m in re.finditer(r"^E (\d) (\d+) (\S+) (\S+) (\S+)\s*$", out, re.M):
        try:
            e[(int(m.group(1)), int(m.group(2)))] = [float(x) for x in m.group(3, 4, 5)]
        except ValueError:
            pass
    nodes = deck_nodes(deck)
    res = {}
    for i, (_, _, k, n) in enumerate(nodes):
        sl = []
        for r in (0, 1 + k % 2):
            t = e.get((r, i), [])
            if len(t) != 3 or not all(t0[r] < x < t0[r] + T_PATH for x in t):
                raise FitError(f"{name}: crossing of {n.name} not measured in run {r}")
            if not (t[0] < t[1] < t[2] if n.edge == "rise" else t[2] < t[1] < t[0]):
                raise FitError(f"{name}: {n.name} does not {n.edge} through 40-60 % in one edge")
            sl.append(0.2 * vdd / abs(t[2] - t[0]))
        res[i] = (e[(0, i)][1], sl[0], sl[1])
    for src, (d, paths) in SOURCES.items():
        if d != deck:
            continue
        for path in paths:
            t = [res[[x[3] for x in nodes].index(n)][0] for n in path]
            if any(b <= a for a, b in zip(t, t[1:])):
                raise FitError(f"{name}: {src}'s crossings are out of order: {t}")
    return res


def edge_jitter(header, netlist, workdir, vdd, temp_c, mode="full"):
    """Thermal jitter of each driven block's timing edge at one corner (noise over slew).
    Returns {source: dict(sigma_s, nodes=[(node, C F, slew V/s, sigma s)], note, ...)}. mode
    "detector": the sources inside the loop alone (no outdiv_obuf), their decks at DET_TMAX."""
    if mode not in MODES:
        raise ValueError(f"edge_jitter: mode {mode!r} is not one of {MODES}")
    full = mode == "full"
    tmax = TMAX if full else DET_TMAX
    header, netlist, workdir = (os.path.abspath(p) for p in (header, netlist, workdir))
    os.makedirs(workdir, exist_ok=True)
    temps = re.findall(r"^\s*\.temp\s+(\S+)", open(header).read(), re.M | re.I)
    if temps and abs(spice_num(temps[-1]) - temp_c) > 0.01:
        raise FitError(f"the header's temperature is {temps[-1]} C, not {temp_c} C")
    name_nodes(netlist)
    t0, c0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    outs, meas = {}, {}
    with ThreadPoolExecutor(max_workers=JOBS) as ex:         # each worker runs one ngspice
        fb = ex.submit(run_deck, workdir, "edgenoise_fbdiv", deck_fb(header, netlist, vdd, tmax))
        if full:
            od = ex.submit(run_deck, workdir, "edgenoise_outdiv", deck_od(header, netlist, vdd))
        outs["fbdiv"] = fb.result()
        meas["fbdiv"] = parse(outs["fbdiv"], "fbdiv", vdd, "edgenoise_fbdiv")
        s_fb = meas["fbdiv"][[n.path for *_, n in deck_nodes("fbdiv")].index("fb")][1]
        fr = ex.submit(run_deck, workdir, "edgenoise_front",
                       deck_front(header, netlist, vdd, vdd / s_fb, tmax))
        if full:
            outs["outdiv"] = od.result()
        outs["front"] = fr.result()
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"  edge jitter decks: {time.time() - t0:.1f} s wall, "
        f"{c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime:.1f} s CPU")
    for deck in ("front", "outdiv") if full else ("front",):
        meas[deck] = parse(outs[deck], deck, vdd, f"edgenoise_{deck}")
    if full:
        per = need(figures(outs["outdiv"], "outdiv"), "clk_period_0", "edgenoise_outdiv")
        if abs(per / OD_PER - 1) > 0.02:
            raise FitError(f"outdiv deck: CLK_ADC period {per:g} s, not CKR's at D = 1")
    kt = K_B * (temp_c + 273.15)
    res = {}
    for src, (deck, paths) in SOURCES.items():
        if deck not in meas:
            continue
        nodes = deck_nodes(deck)
        edges, rows = {}, []
        for path in paths:
            var = 0.0
            for n in path:
                _, s1, s2 = meas[deck][[x[3] for x in nodes].index(n)]
                if s1 < SLOW_MIN * s2:
                    raise FitError(f"{src}: dC of {n.dc:g} F slows {n.name} only "
                                   f"{s1 / s2:.3f} times; C is not resolved")
                c = n.dc * s2 / (s1 - s2)
                sig = math.sqrt(kt / c) / s1
                rows.append((n.name, c, s1, sig))
                var += sig ** 2
            edges[path[-1].name] = math.sqrt(var)
        res[src] = dict(
            sigma_s=math.sqrt(sum(x ** 2 for x in edges.values()) / len(edges)), nodes=rows,
            note=NOTES[src].format(code=CODE_REF) + f"; noise over slew, C from dC, "
                 f"{temp_c:g} C, VDD {vdd:g} V")
        if len(edges) > 1:
            res[src]["sigma_edges_s"] = edges      # by the edge's last node
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    ap.add_argument("--temp", type=float, required=True, help="the corner's temperature, C")
    a = ap.parse_args(argv)
    if not (a.header and a.netlist and a.dir) or not math.isfinite(a.vdd):
        print("edgenoise: header, netlist, dir and vdd are needed", file=sys.stderr)
        return 2
    try:
        res = edge_jitter(a.header, a.netlist, a.dir, a.vdd, a.temp)
    except FitError as ex:
        print(f"edge jitter failed: {ex}", file=sys.stderr)
        return 1
    for src, d in res.items():
        print(f"{src}: {d['sigma_s'] * 1e15:.1f} fs rms ({d['note']})")
        for node, c, s, sig in d["nodes"]:
            print(f"  {node:16s} C {c * 1e15:7.2f} fF  slew {s * 1e-9:6.2f} V/ns  "
                  f"{sig * 1e15:6.1f} fs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
