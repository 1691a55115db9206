# pfd_pre: the precharge PFD of cells/pfd_pre.spice, drawn on sky130A layers with klayout.db.
#   klayout -zz -r layout/pfd_pre.py (or $PYTHON_EXE layout/pfd_pre.py) writes build/gds/pfd_pre.gds
#
# Two rows between full-width met1 rails (VSS at the bottom, VDD at the top), each over a tap strip.
# nfets hang from one line under the channel and pfets stand on one line above it, so every pin
# sits at the channel's edge; sources run down or up to the rails in li. In the channel, met1
# verticals (one x per pin) reach one met2 track per net. XHU is XHD mirrored about x = 0, and the
# discharge pairs XD1/XD2 and XD4/XD5 are one strip whose drain RB lies on that line, so UP1 and
# DN1 see the same gates and wire lengths; only their tracks differ in height (they overlap in x).
# Every device is one finger with 0.29 um of diffusion beside its gate, as the schematic's junction
# areas assume; series stacks share that diffusion uncontacted.
import os
import sys
import klayout.db as db

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
              li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20),
              nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), m1_label=(68, 5), m2_label=(69, 5))
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pfd_pre")


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def sq(layer, x, y, w, h):
    box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# ---- floor plan (um); the cell spans x = -XE..XE, y = 0..H ----
XE = 8.4
YNT = 5.22                    # top of every nfet (the tallest, XB2N at 4.5 um, starts 0.72 up)
# met2 tracks, top to bottom; a pin above a neighbouring pin below reaches a higher track
TRACK = {n: YNT + 1.0 + 0.48 * (7 - i) for i, ns in enumerate(
    [["BU", "BD", "EN", "RBN", "RK"], ["RB2"], ["REFP"], ["FBP"], ["ENB"], ["RB"], ["UP1"], ["DN1"]])
    for n in ns}
YPB = TRACK["RB2"] + 1.18    # bottom of every pfet
H = YPB + 6.0 + 0.745         # the tallest pfet, XOP at 6 um, ends 0.745 under the top
PINS = {}                     # net -> [(x, y)]: where its met1 vertical starts


def pin(net, x, y):
    PINS.setdefault(net, []).append((x, y))


def licons(x, y1, y2):
    """A column of licons centred on x over y1..y2; returns the first and last centres."""
    n = int((y2 - y1 - 0.25) / 0.34 + 1e-6) + 1
    y0 = (y1 + y2) / 2 - 0.17 * (n - 1)
    for i in range(n):
        sq("licon", x, y0 + 0.34 * i, 0.17, 0.17)
    return y0, y0 + 0.34 * (n - 1)


def gate_contact(x, y):
    """poly pad, licon, li, mcon and a met1 pad, centred on (x, y)."""
    sq("poly", x, y, 0.27, 0.33)
    sq("licon", x, y, 0.17, 0.17)
    sq("li", x, y, 0.17, 0.33)
    sq("mcon", x, y, 0.17, 0.17)
    sq("m1", x, y, 0.26, 0.32)


def row(p, r):
    """centre of the r-th row of gate contacts beside the p or n row."""
    return YPB - 0.375 - 0.54 * (r - 1) if p else YNT + 0.375 + 0.54 * (r - 1)


def fet(s, u0, p, w, items):
    """One diffusion strip from u0 outward (x = s*u): items alternate S/D and gates.
    S/D: "VDD"/"VSS" (li to the rail), "" (shared, uncontacted) or a net (a pin);
    gate: (net, L, side, row), its contact beside the S/D on side -1 or +1 at that row (0: none).
    Returns the gate centres."""
    y1, y2 = (YPB, YPB + w) if p else (YNT - w, YNT)
    u, gates = u0, []
    for k, it in enumerate(items):
        if k % 2 == 0:                            # source/drain, 0.29 wide
            x = s * (u + 0.145)
            if it:
                c1, c2 = licons(x, y1, y2)
                if it in ("VDD", "VSS"):
                    box("li", x - 0.085, c1 - 0.165 if p else 0.3, x + 0.085, H - 0.32 if p else c2 + 0.165)
                else:
                    box("li", x - 0.085, c1 - 0.165, x + 0.085, c2 + 0.165)
                    yc = c1 if p else c2
                    sq("mcon", x, yc, 0.17, 0.17)
                    pin(it, x, yc)
            u += 0.29
        else:
            net, L, side, r = it
            xg = s * (u + L / 2)
            gates.append(xg)
            if r:
                yr = row(p, r)
                xp = xg + s * side * (L / 2 + 0.145)
                box("poly", s * u, yr - 0.165 if p else y1 - 0.13, s * (u + L), y2 + 0.13 if p else yr + 0.165)
                box("poly", xp, yr - 0.165, xg + (xg - xp) / abs(xg - xp) * L / 2, yr + 0.165)
                gate_contact(xp, yr)
                pin(net, xp, yr)
            u += L
    box("diff", s * u0, y1, s * u, y2)
    return gates


def inverter(s, u0, wp, wn, a, y):
    """pfet over nfet with one straight gate; its contact sits on the input's track."""
    xg = fet(s, u0, True, wp, ["VDD", (a, 0.15, 0, 0), y])[0]
    fet(s, u0, False, wn, ["VSS", (a, 0.15, 0, 0), y])
    box("poly", xg - 0.075, YNT - wn - 0.13, xg + 0.075, YPB + wp + 0.13)
    xp, yt = xg - s * 0.22, TRACK[a]
    box("poly", xp, yt - 0.165, xg, yt + 0.165)
    gate_contact(xp, yt)
    pin(a, xp, yt)


# ---- the centre: RB precharge stack over the discharge strip, RB's buffers and keeper beside ----
fet(1, -0.805, True, 0.84, ["VDD", ("REFP", 0.15, -1, 1), "", ("FBP", 0.15, -1, 2), "",
                            ("ENB", 0.15, -1, 3), "RB"])                       # XQ1 XQ2 XQ3
fet(1, -1.025, False, 0.72, ["VSS", ("DN1", 0.15, -1, 1), "", ("UP1", 0.15, -1, 2), "RB",
                             ("DN1", 0.15, 1, 2), "", ("UP1", 0.15, 1, 1), "VSS"])  # XD2 XD1 XD4 XD5
inverter(1, 1.295, 0.84, 0.42, "RB", "RK")                                     # XKI
fet(1, 2.295, True, 0.42, ["RB", ("RK", 0.8, 1, 1), "VDD"])                    # XKP
fet(1, 2.295, False, 0.42, ["RB", ("ENB", 0.15, 1, 1), "VSS"])                 # XD3
inverter(-1, 1.295, 4.0, 0.42, "RB", "RBN")                                    # XB1P XB1N
inverter(-1, 2.295, 1.5, 4.5, "RBN", "RB2")                                    # XB2P XB2N
inverter(1, -4.025, 0.84, 0.42, "EN", "ENB")                                   # XEI

# ---- the halves: XHD to the right, XHU its mirror image to the left ----
for s, inp, out, b in ((1, "FBP", "DN1", "BD"), (-1, "REFP", "UP1", "BU")):
    inverter(s, 4.295, 6.0, 2.5, b, out)                                       # XOP XON
    fet(s, 5.295, False, 2.52, [b, (inp, 0.15, 1, 2), "", ("RB2", 0.15, 1, 1), "VSS"])  # XN2 XN3
    fet(s, 5.735, True, 5.0, ["VDD", ("RB2", 0.15, -1, 1), b])                  # XP3
    fet(s, 6.735, True, 0.42, ["VDD", (out, 0.6, -1, 1), b])                    # XPK

# ---- the channel: a met1 vertical from each pin to its net's met2 track ----
for net, pins in PINS.items():
    yt = TRACK[net]
    for x, y in pins:
        box("m1", x - 0.13, min(y, yt) - 0.145, x + 0.13, max(y, yt) + 0.145)
        sq("m1", x, yt, 0.26, 0.32)
        sq("via", x, yt, 0.15, 0.15)
    xs = [x for x, _ in pins]
    box("m2", min(xs) - 0.16, yt - 0.13, max(xs) + 0.16, yt + 0.13)

# ---- rails, taps, implants, well ----
for y0, tap_type, sdm in ((0.0, "VSS", "psdm"), (H - 0.48, "VDD", "nsdm")):
    yc = y0 + 0.30 if tap_type == "VSS" else y0 + 0.16
    box("m1", -XE, y0, XE, y0 + 0.48)
    box("tap", -XE + 0.2, yc - 0.135, XE - 0.2, yc + 0.135)
    box(sdm, -XE + 0.075, yc - 0.26, XE - 0.075, yc + 0.26)
    box("li", -XE + 0.2, yc - 0.165, XE - 0.2, yc + 0.165)
    for i in range(48):
        sq("licon", -7.99 + 0.34 * i, yc, 0.17, 0.17)
    for i in range(43):
        sq("mcon", -7.98 + 0.38 * i, yc, 0.17, 0.17)
box("nsdm", -XE + 0.2, YNT - 4.5 - 0.125, XE - 0.2, YNT + 0.125)
box("psdm", -XE + 0.2, YPB - 0.125, XE - 0.2, YPB + 6.0 + 0.125)
box("nwell", -XE, YPB - 0.18, XE, H - 0.005)
box("npc", -XE, YNT + 0.19, XE, YPB - 0.19)

# ---- ports, labelled on their metal ----
for net, layer, x, y in (("VSS", "m1_label", 0, 0.24), ("VDD", "m1_label", 0, H - 0.24),
                         ("REFP", "m2_label", -3.0, TRACK["REFP"]), ("FBP", "m2_label", 3.0, TRACK["FBP"]),
                         ("UP1", "m2_label", -3.0, TRACK["UP1"]), ("DN1", "m2_label", 3.0, TRACK["DN1"]),
                         ("EN", "m2_label", -3.88, TRACK["EN"])):
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/pfd_pre.gds")

# ---- a picture for the datasheet: $PYTHON_EXE layout/pfd_pre.py --png doc/pfd_pre_layout.png ----
if "--png" in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout("build/gds/pfd_pre.gds")
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 700, 720)
