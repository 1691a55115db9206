# pump: the charge pump of cells/pump.spice, drawn on sky130A layers with klayout.db.
#   $PYTHON_EXE layout/pump.py                            writes build/gds/pump.gds
#   $PYTHON_EXE layout/pump.py --png doc/pump_layout.png  and a picture of it
#
# Seven slabs stacked between full-width met1 rails, each rail over its tap strip: VSS at the
# bottom, VDD at the top, the two alternating in between. A slab is two rows of single-finger
# devices facing one routing channel; the lower row stands on its rail, the upper one hangs from
# its own. Every gate is horizontal poly contacted beside its diffusion, so a device offers three
# pins on a 0.46 um column grid: its rail-side diffusion (a met1 strip onto the rail, or a
# vertical beside the device), its channel-side diffusion and its gate. Each pin rises in met1 to
# its net's met2 track in the channel (TRACKS); the lower row uses even columns and the upper row
# odd ones, so verticals of the two rows never meet. A net in more than one channel drops to its
# tracks from a met3 spine (SPINES). VDD and VSS reach the channels from the rails at the slab's
# left end, and the rails meet on two met3 spines at the cell's left edge. The MIM capacitors
# stand in a column right of the rows and reach their spines over met4.
#
# The devices, their nets, W and L are read from cells/pump.spice (subcircuits flattened, wire
# loads left out); the tables below only place and connect them.
import os
import sys
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
              li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44),
              m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44),
              psdm=(94, 20), npc=(95, 20), lvtn=(125, 44),
              m1_label=(68, 5), m2_label=(69, 5), m3_label=(70, 5))
PORTS = ("UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 "
         "IBN_PUMP VCTRL VDD VSS").split()

# Signal ports leave on their met3 spines at the cell's lower edge (bias, control, trim) or upper
# edge (the PFD's pulses and the gear), where they are labelled.
PORT_EDGE = {n: "bottom" for n in ["IBN_PUMP", "VCTRL"] + [f"TRIM{i}" for i in range(6)]}
PORT_EDGE.update({n: "top" for n in ["UP1", "DN1", "UP", "DN", "GEAR0", "GEAR1", "GEAR2"]})

# All lengths in nm.
COL = 460           # pin column pitch: a 0.26 um met1 vertical and 0.2 um of space
TRK = 640           # met2 track pitch: 0.3 um tracks 0.34 um apart, for less coupling between neighbours
RAIL = 600          # rail height; the rail's centre lies 0.6 um from the rows' diffusion
SPW = 400           # met3 spine width


# ---- the schematic, flattened ----
def read_schematic(path):
    subs, stack = {}, []                              # subcircuits may nest
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt":
            stack.append(subs.setdefault(tok[1], {"ports": tok[2:], "lines": []}))
        elif tok[0].lower() == ".ends":
            stack.pop()
        elif stack:
            stack[-1]["lines"].append(tok)
    devs, caps = {}, {}

    def flat(sub, prefix, nets):
        def net(n):
            return nets.get(n, prefix + n if prefix else n)
        for tok in subs[sub]["lines"]:
            name = prefix + tok[0]
            if tok[0][0] in "Cc":
                continue                              # estimated wire loads: the layout has its own
            p = dict(t.split("=") for t in tok if "=" in t)
            args = [t for t in tok[1:] if "=" not in t]
            model = args[-1]
            if model in subs:
                ports = subs[model]["ports"]
                flat(model, name + "_", {pp: net(a) for pp, a in zip(ports, args[:-1])})
            elif "cap_mim" in model:
                caps[name] = (net(args[0]), net(args[1]), um(p["w"]), um(p["l"]))
            else:
                d, g, s, b = (net(a) for a in args[:4])
                kind = "p" if "pfet" in model else "n"
                assert b == ("VDD" if kind == "p" else "VSS"), name
                devs[name] = dict(name=name, kind=kind, lvt=model.endswith("_lvt"),
                                  d=d, g=g, s=s, w=um(p["w"]), l=um(p["l"]))
    flat("pump", "", {})
    return devs, caps


def um(v):
    return int(round(float(v) * 1000))


DEV, CAPS = read_schematic(os.path.join(ROOT, "cells", "pump.spice"))


# ---- rows: the devices of each slab in order, from the left; a number moves to x (um) ----
def ota_p(x):
    return [f"{x}_XP{n}" for n in ("A1", "O1")] + [f"{x}_XP1", f"{x}_XP2"] + \
           [f"{x}_XP{n}" for n in ("A2", "C2", "D2", "O2")]


def ota_n(x):
    return [f"{x}_XN{n}" for n in ("B1", "O1")] + [f"{x}_XN1", f"{x}_XN2"] + \
           [f"{x}_XN{n}" for n in ("C2", "O2", "B2", "C1")]


def leg_p(k, u):
    return [f"XG{k}P{u}", f"XS{k}P{u}", f"XU{k}{u}", f"XU{k}D{u}"]


def leg_n(k, u, x0):
    """The nfets of a unit whose pfets start at x0 (um): sink centred under the source, DN
    switches under the UP switches."""
    return [x0 + 14.0, f"XG{k}N{u}", x0 + 22.5, f"XS{k}N{u}", x0 + 74.5,
            f"XD{k}{u}", f"XD{k}D{u}", f"XU{k}N{u}", f"XU{k}DN{u}"]


DRV = ["XI0", "XA1", "XTB", "XA2", "XB1", "XKA", "XKB", "XIL", "XIH", "XKC", "XKD"]


def gates(names, pol, x0=0.0):
    """Devices of drivers (pump_drv), NANDs and inverters, pfets (pol "P") or nfets ("N"); each
    gate starts at the same x in both rows, its pfets' width and a column pair apart."""
    out, x = [], x0
    for g in names:
        out.append(x)
        if g.startswith("XD"):
            out += [f"{g}_{i}_XM{pol}" for i in DRV]
            x += 7 * 3.68 + 4 * 2.76 + 0.92
        elif g.startswith("XN"):
            out += [f"{g}_XM{pol}A", f"{g}_XM{pol}B"]
            x += 2 * 3.68 + 0.92
        else:
            out += [f"{g}_XM{pol}"]
            x += 3.68 + 0.92
    return out


def dac_units():
    """The 85 W = 2, L = 4 nfets on IBN_PUMP in one mirror-symmetric row: tails at both ends,
    bit 0 in the middle, every other group split evenly over the two halves and spread."""
    groups = [("XMD5", 32), ("XMD4", 16), ("XMD3", 8), ("XMB0", 8), ("XMD2", 4), ("XMD1", 2)]
    half = []
    for g, n in groups:
        half += [((i + 0.5) / (n // 2), g) for i in range(n // 2)]
    half = [g for _, g in sorted(half, key=lambda t: (t[0], t[1]))]
    outer = ["XTNB", "XTNB", "XTNR", "XTNB", "XTNP", "XTNB", "XMBP"]
    left, right, used = outer + half, list(reversed(outer + half)), {}

    def take(g):
        used[g] = used.get(g, -1) + 1
        return f"{g}_{used[g]}"
    return [take(g) for g in left] + ["XMD0_0"] + [take(g) for g in right]


D1X = ["XIG0", "XNU1", "XDU1a", "XND1", "XDD1a"]
D2X = ["XIG1", "XNU2", "XDU2a", "XDU2b", "XND2", "XDD2a", "XDD2b"]
D3X = ["XIG2", "XNU3", "XDU3a", "XDU3b", "XDU3c", "XND3", "XDD3a", "XDD3b", "XDD3c"]
SLABS = [
    # bias and DAC mirrors; the PMOS bias diode among its tails
    ("n", dac_units(),
     "p", [60.0, "XTPB_0", "XTPB_1", "XTPR_0", "XMBPD", "XTPP_0", "XTPB_2", "XTPB_3"]),
    # the three OTAs (AR, AP, AB, each under its loop's replica) and the DAC's bit switches
    ("p", ota_p("XAR") + ota_p("XAP") + ota_p("XAB"),
     "n", [f"XSD{i}" for i in range(6)] + ota_n("XAR") + ota_n("XAP") + ota_n("XAB")),
    # the 1x leg between its replicas: source over sink, UP switches over DN switches
    ("n", ["XRNG", 24.0, "XRNS", "XRNW", "XRPWN", "XU1DNa", "XU1Na", 86.9, "XD1Da", 97.0, "XD1a",
           117.0, "XS1Na", "XG1Na", 181.7, "XAPWN"],
     "p", ["XRPG", "XRPS", "XRPW"] + list(reversed(leg_p(1, "a"))) + ["XAPW", "XAPS", "XAPG"]),
    # drivers of the 1x leg (over its switches) and of the 2x leg (under it)
    ("p", gates(D1X + D2X, "P"),
     "n", gates(D1X + D2X, "N")),
    # the first unit of the 3x leg and the 2x leg
    ("n", leg_n(3, "a", 2.3) + leg_n(2, "a", 97.0) + leg_n(2, "b", 191.8),
     "p", leg_p(3, "a") + [97.0] + leg_p(2, "a") + [191.8] + leg_p(2, "b")),
    # drivers of the 3x leg, between its units
    ("p", gates(D3X, "P"),
     "n", gates(D3X, "N")),
    # the other two units of the 3x leg
    ("n", leg_n(3, "b", 2.3) + leg_n(3, "c", 97.0),
     "p", leg_p(3, "b") + [97.0] + leg_p(3, "c")),
]

X_START = 4 * COL          # first pin column of every row; the rail ties use columns 1 and 2
TIE_X = {"lo": 1 * COL, "hi": 2 * COL}
VSS_SPINE, VDD_SPINE = -2000, -800
X_LEFT = -2800


def colup(x, parity):
    """The first column at or right of x with the row's parity."""
    k = -(-x // COL)
    if k % 2 != parity:
        k += 1
    return k * COL


def place_row(kind, items, parity):
    """x placement of one row: each device's outer pin column xs, diffusion xd, inner pin xt,
    gate column xg; the rail-side diffusion is the one on the rail, else the source."""
    rail = "VSS" if kind == "n" else "VDD"
    out, x = [], colup(X_START, parity)
    for it in items:
        if isinstance(it, float):
            x = colup(max(x, um(it)), parity)
            continue
        d = dict(DEV[it])
        assert d["kind"] == kind, it
        if d["s"] == rail or d["d"] != rail:
            d["b"], d["t"] = d["s"], d["d"]
        else:
            d["b"], d["t"] = d["d"], d["s"]
        xs, w = x, d["w"]
        xd = xs + 370
        xg = max(colup(xd + w + 370, parity), xs + 4 * COL)
        cands = list(range(xs + 2 * COL, xg - 2 * COL + 1, 2 * COL))
        d.update(xs=xs, xd=xd, xg=xg, xt=cands[len(cands) // 2], cands=cands, rail=rail)
        out.append(d)
        x = xg + 2 * COL
    return out


def plan():
    """x placement of every slab and, per channel, each net's pin columns."""
    slabs = []
    for k, (tlo, lo, thi, hi) in enumerate(SLABS):
        rlo, rhi = place_row(tlo, lo, 0), place_row(thi, hi, 1)
        # the channel-side pin goes where the strip is nearest the net's other pins
        others = {}
        for d in rlo + rhi:
            for net, x in ((d["b"], d["xs"]), (d["g"], d["xg"])):
                others.setdefault(net, []).append(x)
        for d in rlo + rhi:
            xo = others.get(d["t"])
            if xo:
                c = sum(xo) / len(xo)
                d["xt"] = min(d["cands"], key=lambda x: abs(x - c))
        pins = {}
        for side, row in (("lo", rlo), ("hi", rhi)):
            for d in row:
                for net, x in ((d["b"], d["xs"]), (d["t"], d["xt"]), (d["g"], d["xg"])):
                    if net != d["rail"]:
                        pins.setdefault(net, []).append(x)
        slabs.append(dict(lo=rlo, hi=rhi, tlo=tlo, thi=thi, pins=pins))
    return slabs


# ---- routing tables: the met2 tracks of each channel, from the bottom (nets on one track share
# it, side by side), and the x (um) of each met3 spine ----
TRACKS = [
    [  # channel 1: bias and DAC mirrors
        ['TNB'], ['IBN_PUMP'], ['TNR'], ['TNP'], ['VBP'], ['D5'], ['D4'], ['D3'],
        ['TPR', 'TPP', 'D0'], ['D2'], ['TPB'], ['D1'],
    ],
    [  # channel 2: OTAs and bit switches
        ['D0', 'TNP', 'DUM'], ['RP', 'XAP_A2', 'XAP_D2', 'XAB_B1', 'TNB', 'XAB_A2'],
        ['TRIM0', 'D1', 'XAR_D2', 'XAP_B2', 'XAB_C2', 'XAB_D2'],
        ['TRIM1', 'D2', 'XAR_B2', 'XAP_C2', 'XAB_A1', 'XAB_B2'], ['XAR_A1', 'TPB'],
        ['TRIM2', 'D3', 'VCTRL'], ['VNB', 'XAP_B1'], ['TPR', 'XAR_A2', 'XAP_A1'],
        ['TRIM3', 'D4', 'XAR_B1', 'TNR', 'PB'], ['TRIM4', 'TRIM5', 'XAR_C2'], ['D5', 'TPP'],
        ['RN'],
    ],
    [  # channel 3: 1x leg and its replicas
        ['VDD', 'SAP'], ['VSS'], ['G0B', 'PAP'], ['SNR', 'U1L', 'S1P', 'RP'],
        ['SPR', 'U1H', 'S1N'], ['GEAR0'], ['NR', 'RN', 'VCTRL'], ['VNB'], ['PR', 'DUM'], ['PB'],
        ['P1'], ['N1'], ['D1L', 'D1H'],
    ],
    [  # channel 4: drivers of the 2x and 1x legs
        ['VDD', 'XDD2b_A2'], ['VSS', 'XDD2b_B1'],
        ['G0B', 'XNU1_NS', 'XDU1a_C', 'XDU1a_A2', 'XND1_NS', 'XDD1a_C', 'XDD1a_A2', 'G1B', 'XDU2a_C', 'XDU2a_A2', 'XDU2b_C', 'XDU2b_A2', 'XND2_NS', 'XDD2a_C', 'XDD2a_A2', 'XDD2b_C'],
        ['GEAR0', 'XDD1a_A1', 'D1L', 'GEAR1', 'XDD2a_A1', 'D2L'],
        ['U1B', 'XDU1a_A1', 'U1L', 'D1B', 'XDD1a_B0', 'D1H', 'XNU2_NS', 'XDU2a_A1', 'U2L', 'D2B', 'XDD2b_A1'],
        ['UP1', 'XDU1a_B0', 'U1H', 'DN1', 'XDD1a_B1', 'U2B', 'XDU2b_A1', 'DN', 'XDD2a_B0', 'D2H'],
        ['XDU1a_B1', 'UP', 'XDU2a_B0', 'U2H', 'XDD2a_B1', 'XDD2b_B0'], ['XDU2a_B1', 'XDU2b_B0'],
        ['XDU2b_B1'],
    ],
    [  # channel 5: 2x leg and the first 3x unit
        ['S3P', 'S3N', 'N3', 'U3L', 'S2P'], ['G2B', 'GEAR2', 'VNB'], ['P3', 'G1B'], ['PB'],
        ['VCTRL'], ['D3H', 'N2'], ['DUM'], ['D3L', 'P2'], ['U3H', 'S2N'], ['GEAR1'], ['D2H'],
        ['U2L'], ['U2H'], ['D2L'],
    ],
    [  # channel 6: drivers of the 3x leg
        ['VDD', 'XDD3c_A2'], ['VSS', 'XDD3c_B1'],
        ['G2B', 'XDU3a_C', 'XDU3a_A2', 'XDU3b_C', 'XDU3b_A2', 'XDU3c_C', 'XDU3c_A2', 'XND3_NS', 'XDD3a_C', 'XDD3a_A2', 'XDD3b_C', 'XDD3b_A2', 'XDD3c_C'],
        ['GEAR2', 'XDD3a_A1', 'D3L'], ['XNU3_NS', 'XDU3a_A1', 'U3L', 'D3B', 'XDD3c_A1'],
        ['U3B', 'XDU3c_A1', 'DN', 'XDD3c_B0'], ['UP', 'XDD3a_B0', 'D3H'],
        ['XDU3a_B0', 'U3H', 'XDD3a_B1', 'XDD3b_A1'],
        ['XDU3a_B1', 'XDU3b_A1', 'XDU3c_B0', 'XDD3b_B0'], ['XDU3b_B0', 'XDU3c_B1', 'XDD3b_B1'],
        ['XDU3b_B1'],
    ],
    [  # channel 7: the other 3x units
        ['S3P'], ['G2B'], ['S3N'], ['GEAR2'], ['N3'], ['VNB'], ['P3'], ['PB'], ['VCTRL'], ['D3H'],
        ['U3L'], ['DUM'], ['D3L'], ['U3H'],
    ],
]
SPINES = {
    'D0': 157.6, 'D1': 92.0, 'D1H': 94.4, 'D1L': 92.8, 'D2': 58.4, 'D2H': 253.6, 'D2L': 251.2,
    'D3': 44.0, 'D3H': 157.6, 'D3L': 154.4, 'D4': 32.8, 'D5': 43.2, 'DN': 187.2, 'DN1': 53.6,
    'DUM': 185.6, 'G0B': 3.2, 'G1B': 108.0, 'G2B': 12.8, 'GEAR0': 56.8, 'GEAR1': 117.6,
    'GEAR2': 22.4, 'IBN_PUMP': 158.4, 'N3': 83.2, 'P3': 89.6, 'PB': 170.4, 'RN': 75.2, 'RP': 176.0,
    'S3N': 24.8, 'S3P': 13.6, 'TNB': 246.4, 'TNP': 176.8, 'TNR': 106.4, 'TPB': 102.4, 'TPP': 119.2,
    'TPR': 44.8, 'TRIM0': 4.0, 'TRIM1': 7.2, 'TRIM2': 13.6, 'TRIM3': 24.0, 'TRIM4': 42.4,
    'TRIM5': 76.8, 'U1H': 48.0, 'U1L': 47.2, 'U2H': 182.4, 'U2L': 180.0, 'U3H': 92.8, 'U3L': 85.6,
    'UP': 103.2, 'UP1': 8.0, 'VCTRL': 101.6, 'VNB': 98.4,
}
MIM_AT = {"XCCP": 5.0, "XCC": 40.0, "XCDUM": 85.0}


# ---- drawing ----
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pump")


def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(min(x0, x1), min(y0, y1),
                                                       max(x0, x1), max(y0, y1)))


def label(layer, text, x, y):
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def cut_array(layer, x0, y0, x1, y1, size, pitch):
    """Cuts of one size, centred in the box, as many as fit at the pitch."""
    nx = max(1, (x1 - x0 - size) // pitch + 1)
    ny = max(1, (y1 - y0 - size) // pitch + 1)
    ox = x0 + (x1 - x0 - size - (nx - 1) * pitch) // 2
    oy = y0 + (y1 - y0 - size - (ny - 1) * pitch) // 2
    ox, oy = ox - ox % 5, oy - oy % 5
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def device(d, Y, track_of):
    """One single-finger device, in row coordinates: y from the rail-side diffusion edge towards
    the channel, Y maps them to the cell. track_of(net) is the channel y (row coordinates)."""
    def b(layer, x0, y0, x1, y1):
        box(layer, x0, Y(y0), x1, Y(y1))
    xs, xd, xg, xt, w, l = d["xs"], d["xd"], d["xg"], d["xt"], d["w"], d["l"]
    gc = 290 + l // 2
    b("diff", xd, 0, xd + w, l + 580)
    b("poly", xd - 130, 290, xg + 165, 290 + l)
    if l < 270:
        b("poly", xg - 165, gc - 135, xg + 165, gc + 135)
    b("licon", xg - 85, gc - 85, xg + 85, gc + 85)
    b("npc", xg - 185, gc - 185, xg + 185, gc + 185)
    b("li", xg - 175, gc - 85, xg + 175, gc + 85)
    b("mcon", xg - 85, gc - 85, xg + 85, gc + 85)
    b("m1", xg - 130, gc - 145, xg + 130, gc + 145)
    if d["lvt"]:
        b("lvtn", xd - 180, -180, xg + 300, l + 760)
    # source and drain: licons, li, mcons and a met1 strip over each
    nl = max(1, ((w - 120) // 170 + 1) // 2)
    span = (2 * nl - 1) * 170
    nm = max(1, (w - 120 - 170) // 360 + 1)
    mspan = 170 + (nm - 1) * 360
    for y0 in (65, l + 345):
        ox = xd + (w - span) // 2
        for i in range(nl):
            b("licon", ox + 340 * i, y0, ox + 340 * i + 170, y0 + 170)
        b("li", xd - 20, y0, xd + w + 20, y0 + 170)
        mx = xd + (w - mspan) // 2
        for i in range(nm):
            b("mcon", mx + 360 * i, y0, mx + 360 * i + 170, y0 + 170)
    m0, m1 = xd + (w - mspan) // 2 - 60, xd + (w + mspan) // 2 + 60
    # rail side
    if d["b"] == d["rail"]:
        b("m1", m0, -RAIL // 2 - 10, m1, 265)
    else:
        b("m1", xs - 130, 35, m1, 265)
        b("m1", xs - 130, 35, xs + 130, track_of(d["b"]) + 160)
    # channel side
    b("m1", min(m0, xt - 130), l + 315, max(m1, xt + 130), l + 545)
    b("m1", xt - 130, l + 315, xt + 130, track_of(d["t"]) + 160)
    # gate
    if d["g"] == d["rail"]:
        b("m1", xg - 130, -RAIL // 2 - 10, xg + 130, gc)
    else:
        b("m1", xg - 130, gc, xg + 130, track_of(d["g"]) + 160)


def build():
    slabs = plan()
    assert TRACKS is not None and len(TRACKS) == len(slabs), "TRACKS table missing"
    rails = [0]
    chans = []
    x_right = 0
    for k, s in enumerate(slabs):
        hlo = max(d["l"] for d in s["lo"]) + 580
        hhi = max(d["l"] for d in s["hi"]) + 580
        ylo = rails[-1] + RAIL                       # lower row's diffusion edge at its rail
        t0 = ylo + hlo + 400
        ty = {}
        for i, nets in enumerate(TRACKS[k]):
            for n in nets:
                assert n not in ty, (k, n)
                ty[n] = t0 + i * TRK
        missing = set(s["pins"]) - set(ty)
        assert not missing, (k, sorted(missing))
        tlast = t0 + (len(TRACKS[k]) - 1) * TRK
        yhi = tlast + 400 + hhi                      # upper row's diffusion edge at its rail
        rails.append(yhi + RAIL)
        s.update(ylo=ylo, yhi=yhi, hlo=hlo, hhi=hhi, ty=ty)
        chans.append(ty)
        for d in s["lo"] + s["hi"]:
            x_right = max(x_right, d["xg"] + 600)
    x_right = max(x_right, max(um(x) for x in SPINES.values()) + 1000)
    x_right += (-x_right) % 5
    xm = x_right + 4000                              # the MIM column's left edge
    x_far = xm + 3500 + max(w for _, _, w, _ in CAPS.values())   # the cell's right edge

    # devices, with pins up to their tracks
    spans = {}                                       # (channel, net) -> [x, ...] on that track
    for k, s in enumerate(slabs):
        ty = s["ty"]
        for side in ("lo", "hi"):
            if side == "lo":
                base = s["ylo"]
                Y = (lambda base: lambda y: base + y)(base)
                track_of = (lambda base: lambda n: ty[n] - base)(base)
            else:
                base = s["yhi"]
                Y = (lambda base: lambda y: base - y)(base)
                track_of = (lambda base: lambda n: base - ty[n])(base)
            for d in s[side]:
                device(d, Y, track_of)
                for net, x in ((d["b"], d["xs"]), (d["t"], d["xt"]), (d["g"], d["xg"])):
                    if net != d["rail"]:
                        spans.setdefault((k, net), []).append(x)
                        box("via", x - 75, ty[net] - 75, x + 75, ty[net] + 75)
            # implant and threshold layers of the row
            xs0 = min(d["xd"] for d in s[side]) - 125
            xs1 = max(d["xd"] + d["w"] for d in s[side]) + 125
            h = s["hlo"] if side == "lo" else s["hhi"]
            kind = s["tlo"] if side == "lo" else s["thi"]
            box("nsdm" if kind == "n" else "psdm", xs0, Y(-125), xs1, Y(h + 125))

    # rails, taps, wells
    rail_net = []
    for i, ry in enumerate(rails):
        if i == 0:
            kind = slabs[0]["tlo"]
        else:
            kind = slabs[i - 1]["thi"]
        net = "VSS" if kind == "n" else "VDD"
        rail_net.append(net)
        box("m1", X_LEFT, ry - RAIL // 2, x_far, ry + RAIL // 2)
        box("tap", X_LEFT + 100, ry - 170, x_far - 100, ry + 170)
        box("li", X_LEFT + 100, ry - 85, x_far - 100, ry + 85)
        box("psdm" if net == "VSS" else "nsdm", X_LEFT - 25, ry - 295, x_far + 25, ry + 295)
        for x in range(X_LEFT + 300, x_far - 400, 680):
            box("licon", x, ry - 85, x + 170, ry + 85)
            box("mcon", x, ry - 85, x + 170, ry + 85)
        if net == "VDD":
            y0 = slabs[i - 1]["yhi"] - slabs[i - 1]["hhi"] - 200
            y1 = slabs[i]["ylo"] + slabs[i]["hlo"] + 200 if i < len(slabs) else ry + 500
            box("nwell", X_LEFT - 200, y0, x_far + 200, y1)
        # the rail onto its met3 spine at the left edge
        sx = VSS_SPINE if net == "VSS" else VDD_SPINE
        box("m2", sx - 350, ry - 250, sx + 350, ry + 250)
        cut_array("via", sx - 300, ry - 200, sx + 300, ry + 200, 150, 340)
        cut_array("via2", sx - 300, ry - 165, sx + 300, ry + 165, 200, 400)

    # rail ties: VDD and VSS tracks down or up to the slab's own rails at the left end
    for k, s in enumerate(slabs):
        for net in ("VDD", "VSS"):
            if net not in s["ty"]:
                continue
            y = s["ty"][net]
            if rail_net[k] == net:
                x = TIE_X["lo"]
                box("m1", x - 130, rails[k], x + 130, y + 160)
            else:
                assert rail_net[k + 1] == net
                x = TIE_X["hi"]
                box("m1", x - 130, y - 160, x + 130, rails[k + 1])
            box("via", x - 75, y - 75, x + 75, y + 75)
            spans.setdefault((k, net), []).append(x)

    # MIM capacitors, right of the rows, and their met4 lines to the spines
    m4_lines = {}                                   # net -> [y]
    for name, (tp, bt, w, l) in CAPS.items():
        cy = um(MIM_AT[name])
        cx = xm + 3000
        box("m3", cx - 3000, cy - 500, cx + w + 500, cy + l + 500)
        box("capm", cx, cy, cx + w, cy + l)
        # met4 only on a strip of the top plate: over all of it, extraction adds some 80 fF of
        # wiring between the plates
        yt, yb = cy + l - 2000, cy + 2000
        box("m4", cx + 200, yt - 600, cx + w - 200, yt + 600)
        cut_array("via3", cx + 400, yt - 400, cx + w - 400, yt + 400, 200, 600)
        box("m4", cx - 2700, yb - 1000, cx - 900, yb + 1000)
        cut_array("via3", cx - 2500, yb - 800, cx - 1100, yb + 800, 200, 600)
        m4_lines.setdefault(tp, []).append((yt, cx + 500))
        m4_lines.setdefault(bt, []).append((yb, cx - 1500))
    for net, lines in m4_lines.items():
        sx = {"VSS": VSS_SPINE}.get(net, um(SPINES[net]) if net in SPINES else None)
        for y, x1 in lines:
            box("m4", sx - 300, y - 300, x1, y + 300)
            box("via3", sx - 100, y - 100, sx + 100, y + 100)

    # met2 tracks, and met3 spines with their via2s
    spine_y, on_track = {}, {}
    for (k, net), xs in spans.items():
        y = chans[k][net]
        if net in SPINES:
            sx = um(SPINES[net])
            xs = xs + [sx]
            box("via2", sx - 100, y - 100, sx + 100, y + 100)
            spine_y.setdefault(net, []).append(y)
        box("m2", min(xs) - 200, y - 150, max(xs) + 200, y + 150)
        on_track.setdefault(y, []).append((min(xs) - 200, max(xs) + 200, net))
    for y, segs in on_track.items():                 # nets sharing a track must not meet
        segs.sort()
        for (_, x1, n1), (x2, _, n2) in zip(segs, segs[1:]):
            assert x2 - x1 >= 300, ("track overlap", n1, n2)
    for net, ys in m4_lines.items():
        if net in SPINES:
            spine_y.setdefault(net, []).extend(y for y, _ in ys)
    edge = {"bottom": rails[0] - RAIL // 2 + 200, "top": rails[-1] + RAIL // 2 - 200}
    for net, side in PORT_EDGE.items():
        spine_y.setdefault(net, []).append(edge[side])
        label("m3_label", net, um(SPINES[net]), edge[side])
    placed = []
    for net, x in SPINES.items():
        ys = spine_y.get(net, [])
        assert len(ys) >= 2, ("spine with one end", net)
        sx, y0, y1 = um(x), min(ys) - 200, max(ys) + 200
        for n2, x2, a, b in placed:                 # spines that pass each other keep 0.4 um
            assert abs(sx - x2) >= SPW + 400 or y1 < a or y0 > b, ("spine overlap", net, n2)
        placed.append((net, sx, y0, y1))
        box("m3", sx - SPW // 2, y0, sx + SPW // 2, y1)
    for sx, net in ((VSS_SPINE, "VSS"), (VDD_SPINE, "VDD")):
        ys = [ry for ry, n in zip(rails, rail_net) if n == net] + \
            [y for y, _ in m4_lines.get(net, [])]
        box("m3", sx - 400, min(ys) - 300, sx + 400, max(ys) + 300)

    # supply labels on the outer rails (the signal ports are labelled at their spines' ends)
    label("m1_label", "VSS", X_LEFT + 200, rails[0])
    label("m1_label", "VDD", X_LEFT + 200, rails[-1])
    assert set(PORTS) == set(PORT_EDGE) | {"VDD", "VSS"}
    return slabs, rails


if __name__ == "__main__":
    build()
    out = os.path.join(ROOT, "build", "gds", "pump.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False                # the same script gives the same file
    ly.write(out, opt)
    if "--png" in sys.argv:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(out)
        view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.set_config("background-color", "#ffffff")
        view.max_hier()
        view.zoom_fit()
        view.save_image(sys.argv[sys.argv.index("--png") + 1], 900, 500)
