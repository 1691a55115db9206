#!/usr/bin/env python3
"""Prints the datasheet's area estimate of the undrawn blocks from their devices in cells/*.spice:

    python3 doc/area_estimate.py

area = 1.2 x MIM plate + 2 x poly resistor body + 7 x (MOS gate + ad + as), every subcircuit walked
down to its devices with its parameters. The factor 7 is what the two drawn blocks show (pfd_pre
286 um^2 on 42 um^2 of MOS area; the pump 56 249 um^2 less 1.2 x its 7 800 um^2 of MIM, over its
6 622 um^2 of MOS area, is 7.1); 1.2 and 2 are allowances for plate and resistor spacing, not
measured. An estimate, not a drawing.
"""
import math
import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNDRAWN = ["lpf", "bias", "ring", "seqdet", "outdiv", "fbdiv", "rcount", "edgeshape", "pfd_tri", "obuf"]
K_MIM, K_RES, K_MOS = 1.2, 2.0, 7.0


def read_cells():
    """{subckt: (params, [(instance, model, {key: value})])}, nested definitions included."""
    subs, stack, cur = {}, [], None
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for ln in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            w = ln.split("$")[0].split()
            if not w or w[0].startswith("*"):
                continue
            key = w[0].lower()
            if key == ".subckt":
                stack.append(cur)
                cur = subs[w[1]] = (dict(x.split("=", 1) for x in w[2:] if "=" in x), [])
            elif key == ".ends":
                cur = stack.pop()
            elif cur is not None and key.startswith("x"):
                pos = [x for x in w[1:] if "=" not in x]
                cur[1].append((w[0], pos[-1], dict(x.split("=", 1) for x in w[1:] if "=" in x)))
    return subs


def value(text, env):
    return float(eval(text.strip("{}"), {"math": math}, dict(env)))


def walk(subs, name, env, acc):
    params, insts = subs[name]
    e = {k: value(v, env) for k, v in params.items()}
    e.update(env)
    for _, model, kv in insts:
        p = {k: value(v, e) for k, v in kv.items()}
        if model in subs:
            walk(subs, model, p, acc)
        elif "cap_mim" in model:
            acc["mim"] += p["w"] * p["l"]
        elif "res_" in model:
            acc["res"] += p["w"] * p["l"]
        elif "fet" in model:
            acc["mos"] += p["w"] * p["l"] + p.get("ad", 0.29 * p["w"]) + p.get("as", 0.29 * p["w"])
        else:
            raise SystemExit(f"area_estimate: {model} in {name} is not a known device")


def main():
    subs = read_cells()
    total = 0.0
    print("| block | area | from |\n|---|---|---|")
    for b in UNDRAWN:
        acc = defaultdict(float)
        walk(subs, b, {}, acc)
        est = K_MIM * acc["mim"] + K_RES * acc["res"] + K_MOS * acc["mos"]
        total += est
        parts = [f"{acc[k]:,.1f} um^2 of {n}" for k, n in (("mim", "MIM plate"),
                                                           ("res", "poly resistor body"),
                                                           ("mos", "MOS gate and junction"))
                 if acc[k] > 0]
        print(f"| {b} | about {est:,.0f} um^2 | estimated; {', '.join(parts)} |")
    print(f"\nthe undrawn blocks together: about {total:,.0f} um^2")


if __name__ == "__main__":
    main()
