"""The block's pins as metal in the routed GDS (flow/run.sh, before the DRC).

The routed DEF's pins are metal shapes that the detailed router counts as part of each net (a pin's
wire may end on it with a via's landing alone, the pin giving the area); the stock merge writes
them on the pin datatype only (met1..met5 x/16), so the GDS would lack metal the router placed.
This copies each top-cell pin shape of met1..met5 onto its drawing datatype (x/20), as the block's
LEF abstract declares it.
    $PYTHON_EXE flow/pin_metal.py GDS        rewrites GDS in place
"""
import sys

import klayout.db as db

METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
PIN, DRAWING = 16, 20


def main(path):
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"pin_metal: {path} has {len(tops)} top cells, not one")
    top = tops[0]
    copied = 0
    for name, layer in METALS.items():
        src = ly.find_layer(layer, PIN)
        if src is None:
            continue
        dst = ly.layer(layer, DRAWING)
        for shape in top.shapes(src).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                top.shapes(dst).insert(shape.polygon)
                copied += 1
    if copied == 0:
        raise SystemExit(f"pin_metal: no pin shapes on met1..met5 in {path}")
    ly.write(path)
    print(f"pin_metal: {copied} pin shapes copied to drawing in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
