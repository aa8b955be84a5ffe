# ---------------------------------------------------------------------------------------------
# replica.py: drawn replica ring, from the kit's layers
# ---------------------------------------------------------------------------------------------
# Layers: sky130A.map (KLayout tech); device recognition: sky130A.tech, "cifinput" and "extract".
# Rules: the kit's KLayout deck and Magic's full rules. Units: um, on the 5 nm grid.
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
     "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
     "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
     "lilabel": (67, 5), "m1label": (68, 5), "m2label": (69, 5)}
# cut: size, layer below and its pad, layer above and its pad
CUT = {"mcon": (0.17, "li", 0.17, "m1", 0.32), "via": (0.15, "m1", 0.32, "m2", 0.32),
       "via2": (0.2, "m2", 0.37, "m3", 0.5), "via3": (0.2, "m3", 0.5, "m4", 0.5)}

lay = db.Layout()
lay.dbu = 0.001
top = lay.create_cell("replica")


def box(layer, x1, y1, x2, y2):
    r = [round(v / 0.005) * 0.005 for v in (x1, y1, x2, y2)]
    top.shapes(lay.layer(*L[layer])).insert(db.DBox(*r))


def sq(layer, x, y, s):
    box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def stack(x, y, *cuts):
    for c in cuts:
        s, lo, slo, hi, shi = CUT[c]
        sq(c, x, y, s), sq(lo, x, y, slo), sq(hi, x, y, shi)


def column(x, y0, y1, lo=None, hi=None):
    """0.17 licons at pitch 0.34 over a diffusion y0..y1, li strip over them stretched to lo, hi."""
    n = int((y1 - y0 + 0.09) / 0.34 + 1e-9)
    s = y0 + (y1 - y0 - (0.34 * n - 0.17)) / 2
    for k in range(n):
        box("licon", x, s + 0.34 * k, x + 0.17, s + 0.34 * k + 0.17)
    box("li", x, min(s - 0.08, lo if lo is not None else 9e9), x + 0.17,
        max(s + 0.34 * n - 0.09, hi if hi is not None else -9e9))


def strip(x, y, w, parts):
    """Diffusion from x: 'c' contact column (0.29), a number a gate's length, 'b' bare 0.25."""
    x0, cols, gates = x, [], []
    for p in parts:
        if p == "c":
            cols.append(x + 0.06)
            x += 0.29
        elif p == "b":
            x += 0.25
        else:
            gates.append(x)
            x += p
    box("diff", x0, y, x, y + w)
    return cols, gates


def polycon(x, y):
    box("licon", x, y, x + 0.17, y + 0.17), box("npc", x - 0.1, y - 0.1, x + 0.27, y + 0.27)


def tap_rail(x1, x2, y, implant):
    """Tap row 0.34 high with licons, li and met1 over it."""
    box("tap", x1, y, x2, y + 0.34), box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.465)
    box("li", x1, y, x2, y + 0.34), box("m1", x1, y, x2, y + 0.34)
    for k in range(int((x2 - x1 - 0.24 + 0.17) / 0.34)):
        box("licon", x1 + 0.12 + 0.34 * k, y + 0.085, x1 + 0.29 + 0.34 * k, y + 0.255)
        if k % 2:
            sq("mcon", x1 + 0.205 + 0.34 * k, y + 0.17, 0.17)


# ---- ring: three stages of two-stacks; NMOS on vss, PMOS in a well on vr
YN, YP, SP = 0.0, 1.06, 1.5                  # NMOS and PMOS rows; stage pitch
for k in range(3):
    x = SP * k
    for y, w, lo, hi in ((YN, 0.42, -0.80, None), (YP, 0.84, None, 2.51)):
        (rail, out), _ = strip(x, y, w, ["c", 0.15, "b", 0.15, "c"])
        column(rail, y, y + w, lo, hi)       # rail: down to the tap row, up to the well tie
        column(out, y, y + w, 0.045, 1.815)  # out: NMOS and PMOS drains joined
    for g in (0.29, 0.69):                   # both gates cross both rows
        box("poly", x + g, YN - 0.13, x + g + 0.15, YP + 0.97)
    box("poly", x + 0.29, 0.60, x + 0.84, 0.87)          # gate strap
    polycon(x + 0.48, 0.65)                               # input
    box("li", x + 0.48 - (SP - 0.42 if k else 0), 0.555, x + 0.65, 0.915)  # from previous out
stack(0.565, 0.735, "mcon"), stack(2 * SP + 0.985, 0.735, "mcon")
box("m1", 0.405, 0.575, 2 * SP + 1.145, 0.895)           # n1: last out back to first input
box("nsdm", -0.125, YN - 0.125, 2 * SP + 1.255, YN + 0.545)
box("psdm", -0.125, YP - 0.125, 2 * SP + 1.255, YP + 0.965)
tap_rail(0, 2 * SP + 1.13, -0.80, "psdm")                # vss: substrate tie
tap_rail(0, 2 * SP + 1.13, 2.17, "nsdm")                 # vr: well tie
box("nwell", -0.18, 0.80, 2 * SP + 1.31, 2.69)

# ---- mirror: 21 equal units w 2 l 0.5, drains to the left; XPD (diode, m=5) spread among XPS
D0, UP = 4.14, 1.35                          # mirror row; unit pitch
XPD = (2, 6, 10, 14, 18)
for i in range(21):
    x = UP * i
    (src, drn), (g,) = strip(x, D0, 2.0, ["c", 0.5, "c"])
    box("poly", g, D0 - 0.46, g + 0.5, D0 + 2.13)
    column(src, D0, D0 + 2.0, None, D0 + 2.61)            # source: up to the vdd tie
    if i in XPD:                                          # diode: drain to the gate strap
        column(drn, D0, D0 + 2.0, D0 - 0.49)
        polycon(drn, D0 - 0.41)
        stack(drn + 0.085, D0 + 1.0, "mcon")
    else:                                                 # copy: drain down to vr
        column(drn, D0, D0 + 2.0, D0 - 1.05)
box("poly", 0.29, D0 - 0.46, UP * 20 + 0.79, D0 - 0.19)  # gate strap: irep
box("m1", UP * 2 + 0.775, D0 + 0.84, UP * 18 + 1.095, D0 + 1.16)  # irep
box("li", 0.85, D0 - 1.05, UP * 20 + 1.02, D0 - 0.70)     # vr under the mirror
box("psdm", -0.125, D0 - 0.125, UP * 20 + 1.205, D0 + 2.125)
tap_rail(0, UP * 20 + 1.08, D0 + 2.27, "nsdm")           # vdd: well tie
box("nwell", -0.18, D0 - 0.18, UP * 20 + 1.26, D0 + 2.79)

# ---- vr: ring rail to mirror drains, up to the filter and the reservoir
box("li", 0.85, 2.17, 1.15, D0 - 0.70)
stack(1.0, 2.34, "via")
box("m2", 0.85, 2.34, 1.15, 15.7)

# ---- filter resistor: res_high_po w 0.35, body 20 between the contact heads
XR, YR, RL = 0.5, 7.8, 20.0
box("poly", XR, YR, XR + RL + 4.16, YR + 0.35)
box("polyres", XR + 2.08, YR, XR + 2.08 + RL, YR + 0.35)
box("rpm", XR - 0.2, YR - 0.46, XR + RL + 4.36, YR + 0.81)
box("npc", XR - 0.095, YR - 0.095, XR + RL + 4.255, YR + 0.445)
box("psdm", XR - 0.11, YR - 0.11, XR + RL + 4.27, YR + 0.46)
for hx in (XR, XR + RL + 2.0):                           # heads: 0.19 x 2 licon
    box("licon", hx + 0.08, YR + 0.08, hx + 2.08, YR + 0.27)
    box("li", hx, YR, hx + 2.16, YR + 0.35)
stack(1.6, YR + 0.175, "mcon"), stack(1.0, YR + 0.175, "via")
box("m1", 0.84, YR + 0.015, 1.76, YR + 0.335)            # vr head
stack(XR + RL + 2.6, YR + 0.175, "mcon"), stack(XR + RL + 3.2, YR + 0.175, "via")
box("m1", XR + RL + 2.44, YR + 0.015, XR + RL + 3.36, YR + 0.335)  # vrep head
box("m2", XR + RL + 3.05, YR + 0.175, XR + RL + 3.35, 15.7)

# ---- MIM capacitors on one vss plate: reservoir 15 x 15 on vr, filter 14 x 14 on vrep
for (x1, y1, s), (xv, xt) in (((0.0, -1.0, 15.0), (1.0, 1.6)),
                              ((16.5, -1.0, 14.0), (XR + RL + 3.2, XR + RL + 3.8))):
    box("capm", x1, y1, x1 + s, y1 + s), box("m4", x1 + 0.1, y1 + 0.1, x1 + s - 0.1, y1 + s - 0.1)
    for i in range(int(s)):
        for j in range(int(s)):
            sq("via3", x1 + 0.5 + i, y1 + 0.5 + j, 0.2)
    box("m3", xv - 0.25, 15.45, xt + 0.25, 15.95)         # landing off the plate
    stack(xv, 15.7, "via2"), stack(xt, 15.7, "via3")
    box("m4", xt - 0.25, y1 + s - 0.1, xt + 0.25, 15.95)
box("m3", -0.14, -1.14, 30.64, 14.14)                      # bottom plate: vss
box("m1", 0, -0.80, 15.91, -0.46)
stack(15.75, -0.63, "via", "via2")

# ---- ports on met1; inner nets named as in the schematic (ring nodes, rail vr)
for name, layer, x, y in (("vss", "m1", 2.0, -0.63), ("vdd", "m1", 14.0, D0 + 2.44),
                          ("irep", "m1", UP * 10 + 0.935, D0 + 1.0), ("vrep", "m1", XR + RL + 2.9, YR + 0.175),
                          ("n1", "m1", 2.0, 0.735), ("n2", "li", 1.3, 0.735), ("n3", "li", 2.8, 0.735),
                          ("vr", "m2", 1.0, 5.0)):
    top.shapes(lay.layer(*L[layer + "label"])).insert(db.DText(name, x, y))

out = ROOT / "build/gds/replica.gds"
out.parent.mkdir(parents=True, exist_ok=True)
lay.write(str(out))
print(f"wrote {out}")

# ---- plot: python3 layout/replica.py --png doc/plots/replica_layout.png
if "--png" in sys.argv:
    import klayout.lay as klay
    png = ROOT / sys.argv[sys.argv.index("--png") + 1]
    view = klay.LayoutView()
    view.load_layout(str(out))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 360)
    print(f"wrote {png}")
