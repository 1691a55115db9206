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
# two slabs of drivers. The first and last leg slabs hold the array: every source and sink in two
# fingers, one in each slab, the upper row the lower one mirrored about the array's centre XC. A
# unit's switches stand beside the array in its slab: the 1x leg's just left of XC in the middle
# slab, the replicas' at its left end, the 2x units' at the array's left end and the 3x units' at
# its right end, one above the other. A unit's UP switches face the slab below, where their
# drivers stand, and its DN switches the slab above, where theirs do; each driver's output stages
# sit under or over the switches they drive, so a steering net spans two channels and the spine
# between them. The spines of the 1x leg's nodes P1 and N1, and the bias and idle lines, run
# up a corridor right of the 1x drivers, so that no other spine passes over those drivers.
#
# The devices are those of cells/pump.spice, with their nets, W and L, in the table below (LVS
# merges the fingers and holds the two equal); the rows place them, and the tables TRACKS and
# SPINES connect them.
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


OTA_OUT = ("PO1", "NO2", "NO1", "PO2")     # an OTA's output devices, one of each mirror


def ota(x, inp, inn, out, tn, tp, k=1):
    """pump_ota, or with k = 4 pump_otab: each output device (PO1, NO2, NO1, PO2) repeated k
    times as DEVICE_0 .. DEVICE_k-1, copies of its mirror's diode."""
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
        if k > 1 and name in OTA_OUT:
            for i in range(k):
                fet(f"{x}_X{name}_{i}", kind, d, g, s, w, l, lvt=True)
        else:
            fet(f"{x}_X{name}", kind, d, g, s, w, l, lvt=True)


# The legs' and replicas' sources (60/4 lvt pfets) and sinks (40/4 nfets) are drawn as two fingers
# each, 30/4 and 20/4, named DEVICE_0 and DEVICE_1; LVS merges the parallel fingers into the
# schematic's device, and drops the array's dummies (10/4), whose terminals are all on their rail.
def source(x, d, s, l=4):
    for i in range(2):
        fet(f"{x}_{i}", "p", d, "PB", s, 30, l, True)


def sink(x, d, s, l=4):
    for i in range(2):
        fet(f"{x}_{i}", "n", d, "VNB", s, 20, l)


def dummy(x, kind):
    rail = "VSS" if kind == "n" else "VDD"
    fet(x, kind, rail, rail, rail, 10, 4, kind == "p")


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
source("XAPS", "PAP", "SAP")
fet("XAPW", "p", "RP", "VSS", "PAP", 8, 0.35, True)
fet("XAPWN", "n", "RP", "VDD", "PAP", 2)
fet("XRPG", "p", "SPR", "VSS", "VDD", 10, 0.35, True)
source("XRPS", "PR", "SPR")
fet("XRPW", "p", "RN", "VSS", "PR", 8, 0.35, True)
fet("XRPWN", "n", "RN", "VDD", "PR", 2)
fet("XRNW", "n", "RN", "VDD", "NR", 4)
sink("XRNS", "NR", "SNR")
fet("XRNG", "n", "SNR", "VDD", "VSS", 5)
ota("XAP", "RP", "VCTRL", "PB", "TNP", "TPP")
ota("XAR", "RN", "VCTRL", "VNB", "TNR", "TPR")
ota("XAB", "VCTRL", "DUM", "DUM", "TNB", "TPB", 4)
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
        source(f"XS{k}P{u}", P, f"S{k}P", 4)
        fet(f"XU{k}{u}", "p", "VCTRL", f"U{k}L", P, 8, 0.35, True)
        fet(f"XU{k}D{u}", "p", "DUM", f"U{k}H", P, 8, 0.35, True)
        fet(f"XU{k}N{u}", "n", "VCTRL", f"U{k}H", P, 2)
        fet(f"XU{k}DN{u}", "n", "DUM", f"U{k}L", P, 2)
        fet(f"XD{k}{u}", "n", "VCTRL", f"D{k}H", N, 4)
        fet(f"XD{k}D{u}", "n", "DUM", f"D{k}L", N, 4)
        sink(f"XS{k}N{u}", N, f"S{k}N")
        fet(f"XG{k}N{u}", "n", f"S{k}N", gear, "VSS", 5)


# ---- rows: the devices of each slab in order, from the left; a number moves to x (um) ----
def ota_p(x, k=1):
    def o(n):
        return [f"{x}_X{n}"] if k == 1 else [f"{x}_X{n}_{i}" for i in range(k)]
    return [f"{x}_XPA1"] + o("PO1") + [f"{x}_XP1", f"{x}_XP2"] + \
           [f"{x}_XP{n}" for n in ("A2", "C2", "D2")] + o("PO2")


def ota_n(x, k=1):
    def o(n):
        return [f"{x}_X{n}"] if k == 1 else [f"{x}_X{n}_{i}" for i in range(k)]
    return [f"{x}_XNB1"] + o("NO1") + [f"{x}_XN1", f"{x}_XN2", f"{x}_XNC2"] + o("NO2") + \
           [f"{x}_XN{n}" for n in ("B2", "C1")]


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


# The legs' array: a row of sources and a row of sinks in the first leg slab, and the same rows
# in the last one mirrored about XC (the first rows' orders, reversed), so the six units and the
# replicas share one centroid and a gradient across the array moves them alike. The 1x fingers
# lie innermost beside the replicas', the 2x fingers towards the 2x units' switches at the left
# end and the 3x fingers towards the 3x units' at the right end (in the first slab; the mirror
# takes them across in the last), and a dummy closes each row at both ends.
XC = 177500         # the array's centre (nm)
ROW_P = ["XS2Pa", "XS2Pb", "XRPS", "XS1Pa", "XAPS", "XS3Pa", "XS3Pc", "XS3Pb"]
ROW_N = ["XS2Na", "XS2Nb", "XRNS", "XS1Na", "XS3Na", "XS3Nc", "XS3Nb"]


def adv(name):
    """x advance (nm) of a device in its row, from a column of the row's parity."""
    w = DEV[name]["w"]
    return max(-(-(740 + w) // (2 * COL)) * 2 * COL, 4 * COL) + 2 * COL


def unit(k, u, kind):
    """A unit's switches, the UP ones left of the gear switch, the DN ones right of it. A switch's
    leg-node column stands beside the gate column of the switch before it: P beside an L gate, N
    beside the H gate of the DN switch, the gates whose edges turn the switches to VCTRL on and
    off; the other gates meet no leg-node column (see channel 6 of TRACKS)."""
    if kind == "p":
        return [f"XU{k}{u}", f"XU{k}D{u}", f"XG{k}P{u}"]
    return [f"XU{k}DN{u}", f"XU{k}N{u}", f"XG{k}N{u}", f"XD{k}{u}", f"XD{k}D{u}"]


def array_row(kind, line, left, right, tag, at=XC):
    """A row as place_row's items: the left unit's switches, the fingers of line centred on XC
    between two dummies, the right unit's switches; or, with no line, the devices of left
    centred on at."""
    par = 0 if kind == "p" else COL                   # the row's columns: pfets even, nfets odd

    def col(x):                                       # the nearest column of the row's parity
        return x - (x - par + COL) % (2 * COL) + COL
    items = []
    if not line:
        x = col(at - sum(adv(n) for n in left) // 2)
        for n in left:
            items += [x / 1000, n]
            x += adv(n)
        return items
    dl, dr = f"XDM{kind.upper()}{tag}L", f"XDM{kind.upper()}{tag}R"
    dummy(dl, kind)
    dummy(dr, kind)
    fa = adv(line[0])
    w = DEV[line[0]]["w"]
    x0 = col(XC - len(line) * fa // 2 + fa // 2 - w // 2 - 370)   # the first finger's xs
    xs = [x0 + i * fa for i in range(len(line))]
    x = x0 - adv(dl) - sum(adv(n) for n in left)
    for n in left + [dl]:
        items += [x / 1000, n]
        x += adv(n)
    for x, n in zip(xs, line):
        items += [x / 1000, n]
    x = xs[-1] + fa
    for n in [dr] + right:
        items += [x / 1000, n]
        x += adv(n)
    return items


L1 = ("p", array_row("p", [f"{n}_0" for n in ROW_P], unit(2, "a", "p"), unit(3, "a", "p"), 1),
      "n", array_row("n", [f"{n}_0" for n in ROW_N], unit(2, "a", "n"), unit(3, "a", "n"), 1))
L2 = ("p", [XC / 1000 - 150.0] + ["XRPG", "XRPW", "XAPW", "XAPG"] +
      array_row("p", [], unit(1, "a", "p"), [], 2, XC - 19000) + [XC / 1000 + 140.0] +
      unit(3, "c", "p"),
      "n", [XC / 1000 - 150.0] + ["XRNG", "XRNW", "XRPWN", "XAPWN"] +
      array_row("n", [], unit(1, "a", "n"), [], 2, XC - 22000) + [XC / 1000 + 140.0] +
      unit(3, "c", "n"))
L3 = ("p", array_row("p", [f"{n}_1" for n in reversed(ROW_P)], unit(2, "b", "p"),
                     unit(3, "b", "p"), 3),
      "n", array_row("n", [f"{n}_1" for n in reversed(ROW_N)], unit(2, "b", "n"),
                     unit(3, "b", "n"), 3))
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
    end = right
    for b in reversed(right_):                       # nothing right of the row's end: pull back
        b[0] = end = min(b[0], end - b[1])
    x = 0.0
    for b in sorted(left + [first] + right_):       # and where the row is full, push right again
        b[0] = x = max(b[0], x)
        x += b[1]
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


DRVA = row_of([(["XNU2", "XDU2a"], sw(2, "a", 1)), (["XNU3", "XDU3a"], sw(3, "a", 1)),
               (["XIG1"], AT["XG2Pa"] / 1000), (["XIG2"], AT["XG3Pa"] / 1000)],
              right=350.0, pin=False)
DRVB = row_of([(["XNU1", "XDU1a"], sw(1, "a", 1)), (["XDD2a"], sw(2, "a", 0)),
               (["XND3", "XDD3a"], sw(3, "a", 0)), (["XDU3c"], sw(3, "c", 1)),
               (["XIG0"], AT["XG1Pa"] / 1000)], right=350.0)
DRVC = row_of([(["XND1", "XDD1a"], sw(1, "a", 0)), (["XDU2b"], sw(2, "b", 1)),
               (["XDD3c"], sw(3, "c", 0)), (["XDU3b"], sw(3, "b", 1))], right=350.0)
DRVD = row_of([(["XND2", "XDD2b"], sw(2, "b", 0)), (["XDD3b"], sw(3, "b", 0))],
              right=350.0, pin=False)
SLABS = [
    # bias and DAC mirrors; the PMOS bias diode among its tails
    ("n", dac_units(),
     "p", [60.0, "XTPB_0", "XTPB_1", "XTPR_0", "XMBPD", "XTPP_0", "XTPB_2", "XTPB_3"]),
    # the three OTAs (AR, AP, AB, each under its loop's replica) and the DAC's bit switches
    ("p", ota_p("XAR") + ota_p("XAP") + ota_p("XAB", 4),
     "n", [f"XSD{i}" for i in range(6)] + ota_n("XAR") + ota_n("XAP") + ota_n("XAB", 4)),
    # UP drivers of the units a of the 2x and 3x legs, under their UP switches
    ("n", gates(DRVA, "N"), "p", gates(DRVA, "P")),
    # the array's first slab: 2x unit a at its left end, 3x unit a at its right end
    L1,
    # their DN drivers; the UP drivers of the 1x leg and of the 3x unit c
    ("n", gates(DRVB, "N"), "p", gates(DRVB, "P")),
    # the middle slab: the 1x leg's switches just left of XC, the replicas' at the left end, the
    # 3x unit c's at the right end
    L2,
    # their DN drivers; the UP drivers of the units b of the 2x and 3x legs
    ("n", gates(DRVC, "N"), "p", gates(DRVC, "P")),
    # the array's last slab: 2x unit b at its left end, 3x unit b at its right end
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
        ['TNB'], ['IBN_PUMP'], ['TNR'], ['TNP'], ['VBP'], ['D5'], ['D4'], ['D3'], ['D0', 'TPR'],
        ['D2'], ['TPB'], ['TPP'], ['D1'],
    ],
    [  # channel 2
        ['D0', 'TNP', 'XAB_A1', 'XAB_A2', 'XAP_B1', 'XAP_C2', 'XAR_C2'],
        ['DUM', 'RP', 'XAP_A2', 'XAP_D2'],
        ['D1', 'TNB', 'TRIM0', 'XAB_C2', 'XAB_D2', 'XAP_B2', 'XAR_D2'],
        ['D2', 'TRIM1', 'XAB_B1', 'XAB_B2'], ['TPB', 'XAR_A1'], ['VNB'], ['D3', 'TRIM2'],
        ['TPR', 'XAR_B2'], ['D4', 'TRIM3'], ['TNR', 'XAP_A1', 'XAR_B1'], ['D5', 'TRIM4'],
        ['PB', 'RN'], ['VCTRL'], ['TPP', 'XAR_A2'], ['TRIM5'],
    ],
    [  # channel 3
        ['G2B', 'VSS', 'XDU3a_A2'], ['VDD', 'XDU3a_B1'], ['GEAR1', 'GEAR2', 'XNU2_NS', 'XNU3_NS'],
        ['U2B', 'U2L', 'U3B', 'U3L', 'XDU2a_B0', 'XDU3a_A1'], ['U3H', 'UP', 'XDU3a_C'],
        ['XDU2a_A2', 'XDU2a_C', 'XDU3a_B0'], ['G1B', 'XDU2a_A1'], ['XDU2a_B1'], ['U2H'],
    ],
    [  # channel 4
        ['G1B', 'U3H'], ['PAP', 'S2P', 'U3L'], ['PB', 'U2L'], ['P1', 'P3', 'SAP', 'SPR', 'U2H'],
        ['G2B', 'P2', 'PR', 'S1P', 'S3P'], ['VCTRL'], ['DUM'], ['VNB'], ['N3', 'NR', 'S2N'],
        ['D3H', 'GEAR1', 'GEAR2', 'N2', 'S3N', 'SNR'], ['D2L', 'D3L', 'S1N'], ['D2H', 'N1'],
    ],
    [  # channel 5
        ['VSS', 'XDU3c_A2'], ['VDD', 'XDU3c_B1'],
        ['D2H', 'DN', 'GEAR2', 'U3L', 'XDD2a_A2', 'XDD2a_C', 'XDU3c_A1'],
        ['D2B', 'G0B', 'U1B', 'U3B', 'U3H', 'XDD2a_A1', 'XDD2a_B1', 'XDD3a_A2', 'XDD3a_C',
         'XDU1a_A1', 'XDU1a_B1', 'XDU3c_B0', 'XND3_NS'],
        ['D2L', 'D3B', 'D3L', 'GEAR0', 'XDD2a_B0', 'XDD3a_A1', 'XNU1_NS'],
        ['D3H', 'UP1', 'XDD3a_B0', 'XDU1a_A2', 'XDU1a_C'],
        ['U1L', 'XDD3a_B1', 'XDU1a_B0', 'XDU3c_C'], ['U1H'],
    ],
    [  # channel 6
        ['SAP', 'U3H'], ['PAP', 'U3L'], ['G2B', 'S1P', 'S3P', 'SPR'], ['G0B', 'P3', 'PR'], ['RP'],
        ['DUM', 'VDD'], ['VSS'], ['RN'], ['S3N', 'SNR'], ['N3', 'NR'], ['D3L', 'S1N'],
        ['GEAR0', 'GEAR2'], ['D3H'],
        # the 1x leg's: P1 beside U1L and N1 beside D1H (their spines placed so that the two run
        # together for about 20 um), VCTRL between the UP side and N1. The coupling from the gate
        # that turns the VCTRL switch on into the leg node (3.1 fF to P1, 1.8 fF to N1) holds the
        # first pulse-charge secant near I; with U1H beside P1 instead it read 1.11 I at tt.
        ['U1H'], ['U1L'], ['P1'], ['VCTRL'], ['N1'], ['D1H'], ['D1L'],
    ],
    [  # channel 7
        ['VSS', 'XDD3c_A2'], ['VDD', 'XDD3c_B1'],
        ['GEAR0', 'U3H', 'XDD1a_A2', 'XDD1a_C', 'XDU2b_A2', 'XDU2b_C', 'XDU3b_A2', 'XDU3b_C',
         'XND1_NS'],
        ['D1B', 'D1L', 'D3L', 'U2B', 'U2L', 'U3B', 'XDD1a_A1', 'XDU2b_B0'],
        ['D1H', 'D3B', 'DN1', 'XDD1a_B0', 'XDD3c_A1', 'XDU2b_A1', 'XDU2b_B1'],
        ['U2H', 'XDD1a_B1', 'XDD3c_C', 'XDU3b_A1', 'XDU3b_B1'], ['U3L', 'XDU3b_B0'], ['D3H'],
        ['XDD3c_B0'],
    ],
    [  # channel 8
        ['G1B', 'SPR', 'U3L'], ['P3', 'U2L'], ['PR', 'U3H'], ['G2B', 'P2'], ['PB', 'U2H'], ['S2P'],
        ['S3P'], ['SAP'], ['S1P'], ['P1', 'PAP'], ['VCTRL'], ['DUM'], ['VNB'], ['S1N', 'SNR'],
        ['N1', 'NR'], ['D3L', 'S2N'], ['D2L', 'S3N'], ['D3H', 'GEAR1', 'GEAR2', 'N2'],
        ['D2H', 'N3'],
    ],
    [  # channel 9
        ['D3H', 'VSS', 'XDD3b_A2'], ['VDD', 'XDD3b_B1'],
        ['D3B', 'D3L', 'GEAR1', 'XDD2b_B1', 'XDD3b_A1', 'XND2_NS'],
        ['D2B', 'D2L', 'XDD2b_A1', 'XDD3b_C'], ['DN', 'XDD3b_B0'], ['XDD2b_A2', 'XDD2b_C'],
        ['D2H', 'XDD2b_B0'],
    ],
]
SPINES = {
    'D0': 80.4, 'D1': 92.0, 'D1H': 187.2, 'D1L': 163.2, 'D2': 125.2, 'D2B': 34.4, 'D2H': 80.8,
    'D2L': 77.6, 'D3': 143.6, 'D3B': 226.8, 'D3H': 289.6, 'D3L': 288.8, 'D4': 150.8, 'D5': 154.4,
    'DN': 81.6, 'DN1': 112.0, 'DUM': 266.8, 'G0B': 171.6, 'G1B': 60.8, 'G2B': 349.6,
    'GEAR0': 117.6, 'GEAR1': 56.0, 'GEAR2': 281.2, 'IBN_PUMP': 159.2, 'N1': 180.4, 'N2': 85.6,
    'N3': 267.6, 'NR': 183.2, 'P1': 175.6, 'P2': 61.6, 'P3': 284.8, 'PAP': 84.8, 'PB': 188.8,
    'PR': 84.0, 'RN': 43.6, 'RP': 44.8, 'S1N': 184.0, 'S1P': 184.8, 'S2N': 83.2, 'S2P': 65.6,
    'S3N': 211.2, 'S3P': 242.8, 'SAP': 185.6, 'SNR': 186.4, 'SPR': 82.4, 'TNB': 238.0,
    'TNP': 168.0, 'TNR': 98.0, 'TPB': 98.8, 'TPP': 119.6, 'TPR': 45.6, 'TRIM0': 4.0, 'TRIM1': 8.0,
    'TRIM2': 14.4, 'TRIM3': 24.4, 'TRIM4': 42.8, 'TRIM5': 76.8, 'U1H': 154.8, 'U1L': 169.6,
    'U2B': 6.8, 'U2H': 62.4, 'U2L': 57.6, 'U3B': 272.8, 'U3H': 331.2, 'U3L': 326.4, 'UP': 178.4,
    'UP1': 91.2, 'VCTRL': 182.4, 'VNB': 177.6,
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
    # channel side; a dummy's goes down to the rail beside it
    if d["t"] == d["rail"]:
        b("m1", xs - 130, -RAIL // 2 - 10, xs + 130, l + 545)
        b("m1", xs - 130, l + 315, m1, l + 545)
    else:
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
