# pump: the charge pump of cells/pump.spice, drawn on sky130A layers with klayout.db.
#   $PYTHON_EXE layout/pump.py                            writes build/gds/pump.gds
#   $PYTHON_EXE layout/pump.py --png doc/pump_layout.png  and a picture of it
#
# Nine slabs stacked between full-width met1 rails, each rail over its tap strip: VSS at the
# bottom, VDD at the top, the two alternating in between. A slab is two rows of single-finger
# devices facing one routing channel; the lower row stands on its rail, the upper one hangs from
# its own. Every gate is horizontal poly contacted beside its diffusion, so a device offers three
# pins on a 0.46 um column grid: its rail-side diffusion (a met1 strip onto the rail, or a
# vertical beside the device), its channel-side diffusion and its gate. Each pin rises in met1 to
# its net's met2 track in the channel; the lower row uses even columns and the upper row odd
# ones, so verticals of the two rows never meet. A net in more than one channel drops to its
# tracks from a met3 spine. VDD and VSS reach the channels from the rails at the slab's left end,
# and the rails meet on two met3 spines at the cell's left edge. The MIM capacitors stand in two
# columns right of the rows and reach their spines over met4.
#
# From the bottom: the bias and DAC mirrors, the OTAs, then the legs' three slabs, each between
# two slabs of drivers. A unit's UP switches face the slab below, where their drivers stand, and
# its DN switches the slab above, where theirs do; each driver's output stages sit under or over
# the switches they drive, so a steering net spans two channels and the spine between them.
#
# The devices are those of cells/pump.spice, with their nets, W and L, in the table below (LVS
# holds the two equal); the rows place them, and the tables TRACKS and SPINES connect them.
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


# ---- the devices: name -> kind, nets, W and L, as in cells/pump.spice (LVS holds the two equal);
# the gates' instances flattened to "instance_device", their inner nets to "instance_net" ----
DEV, CAPS = {}, {}


def um(v):
    return int(round(float(v) * 1000))


def fet(name, kind, d, g, s, w, l=0.15, lvt=False):
    DEV[name] = dict(name=name, kind=kind, lvt=lvt, d=d, g=g, s=s, w=um(w), l=um(l))


def inv(x, a, y, wp=2, wn=1):
    fet(x + "_XMP", "p", y, a, "VDD", wp)
    fet(x + "_XMN", "n", y, a, "VSS", wn)


def nand2(x, a, b, y):
    fet(x + "_XMPA", "p", y, a, "VDD", 3)
    fet(x + "_XMPB", "p", y, b, "VDD", 3)
    fet(x + "_XMNA", "n", y, a, x + "_NS", 3)
    fet(x + "_XMNB", "n", x + "_NS", b, "VSS", 3)


# steering drivers: each stage's pfet W (its nfet has half), UP (pump_drvu) and DN (pump_drvd)
DRV_W = {"u": dict(I0=3, A1=3, A2=6, IL=12, TB=3, B1=6, IH=12),
         "d": dict(I0=3, A1=3, A2=4, IL=6, TB=3, B1=4, IH=6)}
DRV = ["I0", "A1", "TB", "A2", "B1", "KA", "KB", "IL", "KC", "KD", "IH"]    # order in a row


def drv(x, kind, b, lo, hi):
    def n(s):
        return f"{x}_{s}"
    w = DRV_W[kind]
    for st, a, y in (("I0", b, n("C")), ("A1", n("C"), n("A1")), ("A2", n("A1"), n("A2")),
                     ("IL", n("A2"), lo), ("B1", n("B0"), n("B1")), ("IH", n("B1"), hi)):
        fet(f"{x}_XP{st}", "p", y, a, "VDD", w[st])
        fet(f"{x}_XN{st}", "n", y, a, "VSS", w[st] / 2)
    fet(f"{x}_XNTB", "n", n("C"), "VDD", n("B0"), w["TB"] / 2)    # the pass gate
    fet(f"{x}_XPTB", "p", n("C"), "VSS", n("B0"), w["TB"])
    for k, a, y in (("KA", n("A2"), n("B1")), ("KB", n("B1"), n("A2")),
                    ("KC", lo, hi), ("KD", hi, lo)):
        inv(f"{x}_X{k}", a, y, 0.84, 0.42)


def ota(x, inp, inn, out, tn, tp):
    def n(s):
        return f"{x}_{s}"
    for name, kind, d, g, s, w, l in (
            ("N1", "n", n("A1"), inp, tn, 16, 2), ("N2", "n", n("A2"), inn, tn, 16, 2),
            ("PA1", "p", n("A1"), n("A1"), "VDD", 6, 3),
            ("PA2", "p", n("A2"), n("A2"), "VDD", 6, 3),
            ("PO1", "p", out, n("A1"), "VDD", 6, 3), ("PC2", "p", n("C2"), n("A2"), "VDD", 6, 3),
            ("NC2", "n", n("C2"), n("C2"), "VSS", 3, 3), ("NO2", "n", out, n("C2"), "VSS", 3, 3),
            ("P1", "p", n("B1"), inp, tp, 24, 2), ("P2", "p", n("B2"), inn, tp, 24, 2),
            ("NB1", "n", n("B1"), n("B1"), "VSS", 3, 3),
            ("NB2", "n", n("B2"), n("B2"), "VSS", 3, 3),
            ("NO1", "n", out, n("B1"), "VSS", 3, 3), ("NC1", "n", n("D2"), n("B2"), "VSS", 3, 3),
            ("PD2", "p", n("D2"), n("D2"), "VDD", 6, 3), ("PO2", "p", out, n("D2"), "VDD", 6, 3)):
        fet(f"{x}_X{name}", kind, d, g, s, w, l, lvt=True)


# bias and DAC: 2/4 nfet units on IBN_PUMP, 4/2 pfet units on VBP
for name, drain, count in (("XMB0", "IBN_PUMP", 8), ("XMBP", "VBP", 2), ("XTNR", "TNR", 2),
                           ("XTNP", "TNP", 2), ("XTNB", "TNB", 8)) + \
        tuple((f"XMD{b}", f"D{b}", 2 ** b) for b in range(6)):
    for i in range(count):
        fet(f"{name}_{i}", "n", drain, "IBN_PUMP", "VSS", 2, 4)
for name, drain in (("XMBPD", "VBP"), ("XTPR_0", "TPR"), ("XTPP_0", "TPP"), ("XTPB_0", "TPB"),
                    ("XTPB_1", "TPB"), ("XTPB_2", "TPB"), ("XTPB_3", "TPB")):
    fet(name, "p", drain, "VBP", "VDD", 4, 2)
for b in range(6):
    fet(f"XSD{b}", "n", "RP", f"TRIM{b}", f"D{b}", 2 ** b)
# source and sink loops, idle node
fet("XAPG", "p", "SAP", "VSS", "VDD", 10, 0.35, True)
fet("XAPS", "p", "PAP", "PB", "SAP", 60, 4, True)
fet("XAPW", "p", "RP", "VSS", "PAP", 8, 0.35, True)
fet("XAPWN", "n", "RP", "VDD", "PAP", 2)
fet("XRPG", "p", "SPR", "VSS", "VDD", 10, 0.35, True)
fet("XRPS", "p", "PR", "PB", "SPR", 60, 4, True)
fet("XRPW", "p", "RN", "VSS", "PR", 8, 0.35, True)
fet("XRPWN", "n", "RN", "VDD", "PR", 2)
fet("XRNW", "n", "RN", "VDD", "NR", 4)
fet("XRNS", "n", "NR", "VNB", "SNR", 40, 4)
fet("XRNG", "n", "SNR", "VDD", "VSS", 5)
ota("XAP", "RP", "VCTRL", "PB", "TNP", "TPP")
ota("XAR", "RN", "VCTRL", "VNB", "TNR", "TPR")
ota("XAB", "VCTRL", "DUM", "DUM", "TNB", "TPB")
CAPS.update(XCCP=("RP", "PB", 30000, 30000), XCC=("RN", "VNB", 40000, 40000),
            XCDUM=("DUM", "VSS", 30000, 30000), XCDUMB=("DUM", "VSS", 40000, 110000))
# gear, steering drive and the legs' units
for k in (1, 2, 3):
    gear, up, dn = f"GEAR{k - 1}", ("UP1", "UP", "UP")[k - 1], ("DN1", "DN", "DN")[k - 1]
    inv(f"XIG{k - 1}", gear, f"G{k - 1}B")
    nand2(f"XNU{k}", up, gear, f"U{k}B")
    nand2(f"XND{k}", dn, gear, f"D{k}B")
    for u in "abc"[:k]:
        drv(f"XDU{k}{u}", "u", f"U{k}B", f"U{k}L", f"U{k}H")
        drv(f"XDD{k}{u}", "d", f"D{k}B", f"D{k}L", f"D{k}H")
        P, N = f"P{k}", f"N{k}"
        fet(f"XG{k}P{u}", "p", f"S{k}P", f"G{k - 1}B", "VDD", 10, 0.35, True)
        fet(f"XS{k}P{u}", "p", P, "PB", f"S{k}P", 60, 4, True)
        fet(f"XU{k}{u}", "p", "VCTRL", f"U{k}L", P, 8, 0.35, True)
        fet(f"XU{k}D{u}", "p", "DUM", f"U{k}H", P, 8, 0.35, True)
        fet(f"XU{k}N{u}", "n", "VCTRL", f"U{k}H", P, 2)
        fet(f"XU{k}DN{u}", "n", "DUM", f"U{k}L", P, 2)
        fet(f"XD{k}{u}", "n", "VCTRL", f"D{k}H", N, 4)
        fet(f"XD{k}D{u}", "n", "DUM", f"D{k}L", N, 4)
        fet(f"XS{k}N{u}", "n", N, "VNB", f"S{k}N", 40, 4)
        fet(f"XG{k}N{u}", "n", f"S{k}N", gear, "VSS", 5)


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
    """The nfets of a unit whose pfets start at x0 (um): the sink in line with the source, the DN
    switches with the UP switches."""
    return [x0 + 14.0, f"XG{k}N{u}", x0 + 22.5, f"XS{k}N{u}", x0 + 74.5,
            f"XD{k}{u}", f"XD{k}D{u}", f"XU{k}N{u}", f"XU{k}DN{u}"]


def pitch(w):
    """x advance (um) of a device of width w (um) in either row, with the columns' rounding."""
    return (max(w * 1000 + 740, 4 * COL) + 3 * COL) / 1000


def pairs(g):
    """(pfet, nfet) of each stage of a driver, NAND or inverter, in row order."""
    if g.startswith("XD"):
        return [(f"{g}_X{s}_XMP", f"{g}_X{s}_XMN") if s.startswith("K") else
                (f"{g}_XP{s}", f"{g}_XN{s}") for s in DRV]
    if g.startswith("XN"):
        return [(f"{g}_XMPA", f"{g}_XMNA"), (f"{g}_XMPB", f"{g}_XMNB")]
    return [(f"{g}_XMP", f"{g}_XMN")]


def g_widths(g):
    """x advance (um) of each of a gate's stages."""
    return [pitch(max(DEV[p]["w"], DEV[n]["w"]) / 1000) for p, n in pairs(g)]


def gates(items, pol):
    """The pfets (pol "P") or nfets ("N") of gates, each gate after its x (um): a stage's two
    devices start at the same x in both rows, so its input drops straight to both gates."""
    out, x = [], 0.0
    for it in items:
        if isinstance(it, float):
            x = max(x, it)
            continue
        for (p, n), w in zip(pairs(it), g_widths(it)):
            out += [x, p if pol == "P" else n]
            x += w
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


# The legs: one unit a column, source beside its gear switch, the switches at the unit's end; each
# unit's UP switches on the rail below, its DN switches on the rail above.
L1 = ("p", ["XRPG", "XRPS", "XRPW"] + list(reversed(leg_p(1, "a"))) + ["XAPW", "XAPS", "XAPG"],
      "n", ["XRNG", 24.0, "XRNS", "XRNW", "XRPWN", "XU1DNa", "XU1Na", 86.9, "XD1Da", 97.0, "XD1a",
            117.0, "XS1Na", "XG1Na", 181.7, "XAPWN"])
L2 = ("p", leg_p(3, "a") + [97.0] + leg_p(2, "a") + [191.8] + leg_p(2, "b"),
      "n", leg_n(3, "a", 2.3) + leg_n(2, "a", 97.0) + leg_n(2, "b", 191.8))
L3 = ("p", leg_p(3, "b") + [97.0] + leg_p(3, "c"),
      "n", leg_n(3, "b", 2.3) + leg_n(3, "c", 97.0))
AT = {d["name"]: d["xd"] + d["w"] / 2 for L in (L1, L2, L3)      # x (nm) of each leg device
      for d in place_row(L[0], L[1], 0) + place_row(L[2], L[3], 1)}


def row_of(groups, right=315.0, pin=True):
    """Gates in x order, each after its x (um). A group (a driver with the NAND or inverter that
    feeds it, placed left of it) wants its driver's output stages centred on the switches they
    drive. With pin, the first group (the 1x leg's) gets its place and the others pack left and
    right of it; all pack as near their places as they can, within the row's right end (the DAC
    row's width) if they fit."""
    blocks = []
    for gs, want in groups:
        ws = [sum(g_widths(g)) for g in gs]
        off = sum(ws[:-1])
        if gs[-1].startswith("XD"):                  # the output stages IL, KC, KD, IH
            pre = sum(g_widths(gs[-1])[:DRV.index("IL")])
            off += pre + (ws[-1] - pre) / 2
        blocks.append([max(0.0, want - off), sum(ws), gs])
    if not pin:
        blocks.insert(0, [0.0, 0.0, []])           # an empty group at the left end
    first, rest = blocks[0], sorted(blocks[1:])
    left, right_, room = [], [], first[0]
    for b in sorted(rest, key=lambda b: -b[0]):      # a group that does not fit left goes right
        if b[0] < first[0] and b[1] <= room:
            left.insert(0, b)
            room -= b[1]
        else:
            right_.append(b)
    right_.sort()
    end = first[0]
    for b in reversed(left):
        b[0] = end = min(b[0], end - b[1])
    x = 0.0
    for b in left + [first] + right_:                # nothing left of 0: push right
        b[0] = x = max(b[0], x)
        x += b[1]
    end = max(right, x)
    for b in reversed(right_):                       # nothing right of the row's end: pull back
        b[0] = end = min(b[0], end - b[1])
    out = []
    for x, _, gs in sorted(left + [first] + right_):
        for g in gs:
            out += [x, g]
            x += sum(g_widths(g))
    return out


def sw(k, u, up):
    """x (um) of a unit's UP or DN switch pair."""
    n = (f"XU{k}{u}", f"XU{k}D{u}") if up else (f"XD{k}{u}", f"XD{k}D{u}")
    return (AT[n[0]] + AT[n[1]]) / 2000


DRVA = row_of([(["XNU1", "XDU1a"], sw(1, "a", 1)), (["XIG0"], AT["XG1Pa"] / 1000)])
DRVB = row_of([(["XND1", "XDD1a"], sw(1, "a", 0)), (["XNU3", "XDU3a"], sw(3, "a", 1)),
               (["XNU2", "XDU2a"], sw(2, "a", 1)), (["XDU2b"], sw(2, "b", 1)),
               (["XIG1"], AT["XG2Pa"] / 1000)])
DRVC = row_of([(["XND3", "XDD3a"], sw(3, "a", 0)), (["XND2", "XDD2a"], sw(2, "a", 0)),
               (["XDD2b"], sw(2, "b", 0)), (["XDU3b"], sw(3, "b", 1)), (["XDU3c"], sw(3, "c", 1))],
              pin=False)
DRVD = row_of([(["XDD3b"], sw(3, "b", 0)), (["XDD3c"], sw(3, "c", 0)),
               (["XIG2"], AT["XG3Pb"] / 1000)])
SLABS = [
    # bias and DAC mirrors; the PMOS bias diode among its tails
    ("n", dac_units(),
     "p", [60.0, "XTPB_0", "XTPB_1", "XTPR_0", "XMBPD", "XTPP_0", "XTPB_2", "XTPB_3"]),
    # the three OTAs (AR, AP, AB, each under its loop's replica) and the DAC's bit switches
    ("p", ota_p("XAR") + ota_p("XAP") + ota_p("XAB"),
     "n", [f"XSD{i}" for i in range(6)] + ota_n("XAR") + ota_n("XAP") + ota_n("XAB")),
    # UP drivers of the 1x leg, under its UP switches
    ("n", gates(DRVA, "N"), "p", gates(DRVA, "P")),
    # the 1x leg between its replicas: UP switches under DN switches
    L1,
    # DN drivers of the 1x leg, UP drivers of the units above
    ("n", gates(DRVB, "N"), "p", gates(DRVB, "P")),
    # the first unit of the 3x leg and the 2x leg
    L2,
    # their DN drivers, and the UP drivers of the other two 3x units
    ("n", gates(DRVC, "N"), "p", gates(DRVC, "P")),
    # the other two units of the 3x leg
    L3,
    # their DN drivers
    ("n", gates(DRVD, "N"), "p", gates(DRVD, "P")),
]
RAIL_NET = ["VSS" if s == "n" else "VDD" for s in [SLABS[0][0]] + [s[2] for s in SLABS]]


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
# it, side by side), and the x (um) of each met3 spine, written near the middle of the net's pins
# and checked below: intervals that share a track keep GAP, spines that pass each other 0.8 um ----
GAP = 700           # x between two intervals on one track: 0.3 um of met2 past their 0.2 um ends
TRACKS = [
    [  # channel 1
        ['TNB'], ['IBN_PUMP'], ['TNR'], ['TNP'], ['VBP'], ['D5'], ['D4'], ['D0', 'TPP', 'TPR'],
        ['D3'], ['D2'], ['TPB'], ['D1'],
    ],
    [  # channel 2
        ['D0', 'TNP', 'XAB_A1', 'XAB_A2', 'XAP_C2'],
        ['RP', 'TNB', 'XAB_B1', 'XAB_C2', 'XAB_D2', 'XAP_A2', 'XAP_D2'],
        ['D1', 'TRIM0', 'XAB_B2', 'XAP_B2', 'XAR_D2'], ['D2', 'DUM', 'TRIM1', 'XAP_B1'],
        ['TPB', 'XAR_A1'], ['VNB'], ['D3', 'TRIM2'], ['TPR', 'XAR_B2'], ['D4', 'TRIM3'],
        ['TNR', 'XAP_A1', 'XAR_B1'], ['D5', 'TRIM4'], ['PB', 'RN'], ['VCTRL'], ['TPP', 'XAR_A2'],
        ['TRIM5', 'XAR_C2'],
    ],
    [  # channel 3
        ['G0B', 'VSS', 'XDU1a_A2'], ['VDD', 'XDU1a_B1'], ['GEAR0', 'XNU1_NS'],
        ['U1B', 'U1L', 'XDU1a_A1'], ['U1H', 'UP1', 'XDU1a_C'], ['XDU1a_B0'],
    ],
    [  # channel 4
        ['SAP', 'VDD'], ['G0B', 'GEAR0', 'PAP', 'SNR'], ['NR', 'RN', 'SPR', 'VCTRL'],
        ['VNB'], ['DUM', 'PR'], ['PB'], ['RP'], ['P1', 'S1N'], ['S1P', 'U1L'], ['U1H'],
        ['VSS'],    # shields N1 from the UP gates: 1.1 fF between them bent the pulsed charge
        ['N1'], ['D1H', 'D1L'],
    ],
    [  # channel 5
        ['VSS', 'XDU2b_A2'], ['VDD', 'XDU2b_B1'],
        ['G1B', 'GEAR2', 'XDU2a_A2', 'XDU2a_C', 'XDU2b_C', 'XDU3a_A2', 'XDU3a_C', 'XNU2_NS'],
        ['GEAR0', 'GEAR1', 'XDD1a_A2', 'XDD1a_C', 'XDU2a_A1', 'XDU2a_B1', 'XDU2b_A1', 'XDU3a_A1', 'XDU3a_B1', 'XND1_NS', 'XNU3_NS'],
        ['D1B', 'D1L', 'U2B', 'U3B', 'U3L', 'XDD1a_A1', 'XDU2b_B0', 'XDU3a_B0'],
        ['D1H', 'DN1', 'U2L', 'UP', 'XDD1a_B0', 'XDU2a_B0'], ['U2H', 'U3H', 'XDD1a_B1'],
    ],
    [  # channel 6
        ['D2H', 'D3L', 'N3', 'S3N', 'S3P', 'U3H'], ['G2B', 'GEAR2', 'VNB'], ['P3', 'S2P'], ['PB'],
        ['VCTRL'], ['D3H', 'G1B'], ['U2L', 'U3L'], ['DUM'], ['S2N'], ['GEAR1'], ['N2'], ['P2'],
        ['D2L'], ['U2H'],
    ],
    [  # channel 7
        ['VSS', 'XDD2b_A2'], ['VDD', 'XDD2b_B1'],
        ['GEAR1', 'GEAR2', 'XDD2a_A2', 'XDD2b_C', 'XDD3a_A2', 'XDD3a_C', 'XDU3b_A2', 'XDU3b_C', 'XDU3c_A2', 'XDU3c_C', 'XND2_NS', 'XND3_NS'],
        ['D3B', 'D3L', 'U3B', 'XDD2b_A1', 'XDD3a_A1', 'XDU3c_A1', 'XDU3c_B1'],
        ['DN', 'XDD2a_B1', 'XDD2a_C', 'XDD2b_B0', 'XDU3c_B0'],
        ['D2B', 'D3H', 'XDD3a_B0', 'XDU3b_A1', 'XDU3b_B1'], ['U3L', 'XDD3a_B1', 'XDU3b_B0'],
        ['U3H'], ['D2L', 'XDD2a_A1'], ['D2H', 'XDD2a_B0'],
    ],
    [  # channel 8
        ['S3P'], ['G2B'], ['S3N'], ['GEAR2'], ['N3'], ['VNB'], ['P3'], ['PB'], ['VCTRL'], ['D3H'],
        ['D3L'], ['U3L'], ['DUM'], ['U3H'],
    ],
    [  # channel 9
        ['VSS', 'XDD3c_A2'], ['VDD', 'XDD3c_B1'], ['D3H', 'G2B', 'XDD3b_A2', 'XDD3b_C'],
        ['D3B', 'GEAR2', 'XDD3c_A1'], ['XDD3b_A1', 'XDD3b_B1', 'XDD3c_C'], ['D3L', 'XDD3b_B0'],
        ['XDD3c_B0'],
    ],
]
SPINES = {
    'D0': 158.0, 'D1': 92.0, 'D1H': 97.6, 'D1L': 93.6, 'D2': 124.8, 'D2H': 271.6, 'D2L': 278.0,
    'D3': 143.2, 'D3B': 41.2, 'D3H': 87.2, 'D3L': 84.0, 'D4': 150.8, 'D5': 154.4, 'DN': 171.6,
    'DN1': 44.0, 'DUM': 186.4, 'G0B': 176.8, 'G1B': 191.6, 'G2B': 12.8, 'GEAR0': 49.6,
    'GEAR1': 192.4, 'GEAR2': 37.2, 'IBN_PUMP': 158.8, 'N3': 83.2, 'P3': 89.6, 'PB': 170.8,
    'RN': 74.8, 'RP': 75.6, 'S3N': 25.2, 'S3P': 13.6, 'TNB': 246.8, 'TNP': 176.8, 'TNR': 106.8,
    'TPB': 101.6, 'TPP': 119.6, 'TPR': 44.0, 'TRIM0': 4.0, 'TRIM1': 7.6, 'TRIM2': 14.0,
    'TRIM3': 24.0, 'TRIM4': 42.4, 'TRIM5': 76.8, 'U1H': 99.2, 'U1L': 96.0, 'U2H': 281.6,
    'U2L': 276.0, 'U3B': 116.0, 'U3H': 173.2, 'U3L': 170.0, 'UP': 197.6, 'UP1': 35.2,
    'VCTRL': 174.0, 'VNB': 98.4,
}


def track_spans(slabs, spine_x):
    """Per channel: net -> (x0, x1) of its met2 track, pins, spine and rail tie included."""
    out = []
    for k, s in enumerate(slabs):
        iv = {}
        for net, xs in s["pins"].items():
            xs = list(xs)
            if net in ("VDD", "VSS"):
                xs.append(TIE_X["lo"] if RAIL_NET[k] == net else TIE_X["hi"])
            elif net in spine_x:
                xs.append(spine_x[net])
            iv[net] = (min(xs), max(xs))
        out.append(iv)
    return out


def track_index(slabs, spine_x):
    """Each channel's net -> track index from TRACKS, checked against the pins: every net with
    pins has a track, and nets that share a track keep GAP between their intervals."""
    assert len(TRACKS) == len(slabs), "TRACKS has a table for every channel"
    out = []
    for k, iv in enumerate(track_spans(slabs, spine_x)):
        where = {n: i for i, nets in enumerate(TRACKS[k]) for n in nets}
        missing = set(iv) - set(where)
        assert not missing, (k, sorted(missing))
        for i in range(len(TRACKS[k])):
            segs = sorted(iv[n] + (n,) for n in TRACKS[k][i] if n in iv)
            for (_, x1, n1), (x2, _, n2) in zip(segs, segs[1:]):
                assert x2 - x1 >= GAP, ("track overlap", k, n1, n2)
        out.append({n: where[n] for n in iv})
    return out


# MIM capacitors: (column, y of the lower edge in um); the column right of the first holds the
# idle node's second capacitor, whose bottom plate joins the first's over a met3 bridge (BRIDGE)
MIM_AT = {"XCCP": (0, 5.0), "XCC": (0, 40.0), "XCDUM": (0, 85.0), "XCDUMB": (1, 5.0)}
MIM_COL = 45000     # x from one MIM column to the next: the widest capacitor, its met3 and 1.5 um
BRIDGE = {"XCDUMB": "XCDUM"}


# ---- drawing ----
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pump")


def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(min(x0, x1), min(y0, y1),
                                                       max(x0, x1), max(y0, y1)))


def label(layer, text, x, y):
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def cut_array(layer, x0, y0, x1, y1, size, step):
    """Cuts of one size, centred in the box, as many as fit at the pitch."""
    nx = max(1, (x1 - x0 - size) // step + 1)
    ny = max(1, (y1 - y0 - size) // step + 1)
    ox = x0 + (x1 - x0 - size - (nx - 1) * step) // 2
    oy = y0 + (y1 - y0 - size - (ny - 1) * step) // 2
    ox, oy = ox - ox % 5, oy - oy % 5
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * step, oy + j * step, ox + i * step + size, oy + j * step + size)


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


def stack(slabs, tracks):
    """y of the rows, the channels' tracks and the rails, bottom up, for each channel's
    net -> track index."""
    rails = [0]
    for k, s in enumerate(slabs):
        hlo = max(d["l"] for d in s["lo"]) + 580
        hhi = max(d["l"] for d in s["hi"]) + 580
        ylo = rails[-1] + RAIL                       # lower row's diffusion edge at its rail
        t0 = ylo + hlo + 400
        ty = {n: t0 + i * TRK for n, i in tracks[k].items()}
        yhi = t0 + (max(tracks[k].values()) * TRK) + 400 + hhi   # upper row's edge at its rail
        rails.append(yhi + RAIL)
        s.update(ylo=ylo, yhi=yhi, hlo=hlo, hhi=hhi, ty=ty)
    return rails


def build():
    slabs = plan()
    spines = {n: um(x) for n, x in SPINES.items()}
    rails = stack(slabs, track_index(slabs, spines))
    chans = [s["ty"] for s in slabs]
    x_right = max(d["xg"] + 600 for s in slabs for d in s["lo"] + s["hi"])
    x_right = max(x_right, max(spines.values()) + 1000)
    x_right += (-x_right) % 5
    xm = x_right + 4000                              # the MIM column's left edge
    x_far = xm + 3500 + max(MIM_COL * MIM_AT[n][0] + w for n, (_, _, w, _) in CAPS.items())  # right edge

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
        col, y = MIM_AT[name]
        cy = um(y)
        cx = xm + 3000 + col * MIM_COL
        box("m3", cx - 3000, cy - 500, cx + w + 500, cy + l + 500)
        box("capm", cx, cy, cx + w, cy + l)
        # met4 only on a strip of the top plate: over all of it, extraction adds some 80 fF of
        # wiring between the plates
        yt, yb = cy + l - 2000, cy + 2000
        box("m4", cx + 200, yt - 600, cx + w - 200, yt + 600)
        cut_array("via3", cx + 400, yt - 400, cx + w - 400, yt + 400, 200, 600)
        m4_lines.setdefault(tp, []).append((yt, cx + 500))
        if name in BRIDGE:                          # bottom plate onto its neighbour's, in met3
            _, _, w0, _ = CAPS[BRIDGE[name]]
            c0, y0 = MIM_AT[BRIDGE[name]]
            assert CAPS[BRIDGE[name]][1] == bt and c0 == col - 1
            y0 = um(y0)
            assert cy <= y0 and y0 + CAPS[BRIDGE[name]][3] <= cy + l
            box("m3", cx - MIM_COL + w0, y0 - 500, cx - 2900, y0 + CAPS[BRIDGE[name]][3] + 500)
            continue
        box("m4", cx - 2700, yb - 1000, cx - 900, yb + 1000)
        cut_array("via3", cx - 2500, yb - 800, cx - 1100, yb + 800, 200, 600)
        m4_lines.setdefault(bt, []).append((yb, cx - 1500))
    for net, lines in m4_lines.items():
        sx = {"VSS": VSS_SPINE}.get(net, spines[net] if net in spines else None)
        for y, x1 in lines:
            box("m4", sx - 300, y - 300, x1, y + 300)
            box("via3", sx - 100, y - 100, sx + 100, y + 100)

    # met2 tracks, and met3 spines with their via2s
    spine_y, on_track = {}, {}
    for (k, net), xs in spans.items():
        y = chans[k][net]
        if net in spines:
            sx = spines[net]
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
        if net in spines:
            spine_y.setdefault(net, []).extend(y for y, _ in ys)
    edge = {"bottom": rails[0] - RAIL // 2 + 200, "top": rails[-1] + RAIL // 2 - 200}
    for net, side in PORT_EDGE.items():
        spine_y.setdefault(net, []).append(edge[side])
        label("m3_label", net, spines[net], edge[side])
    placed = []
    for net, x in spines.items():
        ys = spine_y.get(net, [])
        assert len(ys) >= 2, ("spine with one end", net)
        sx, y0, y1 = x, min(ys) - 200, max(ys) + 200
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
