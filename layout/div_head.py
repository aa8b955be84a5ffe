# ----------------------------------------------------------------------------------------------
# div_head.py: drawn divider head, 2/3 cells 1 and 2
# ----------------------------------------------------------------------------------------------
# NMOS row, met2 channel, PMOS row; nwells on vdd and vdiv
# Rules: SkyWater SKY130 PDK documentation, "Periphery Rules"
import os
import sys
from pathlib import Path

import klayout.db as db

LAY = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
       "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
       "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "m1lbl": (68, 5), "m2lbl": (69, 5)}
RAILS = ("vss", "vdd", "vdiv")

# ---- devices: name, width um, left, gate, right (drain and source as the column needs) ----
# columns left to right; each holds an NMOS, a PMOS or both; "|" is the nwell gap (vdd | vdiv)
COLS = [
    # cell 1 on vdd: p0 inverter, flip-flop A from stage 3 to stage 1, qa inverter
    ("XC1.XS3 0.42 vss p0 1pb", "XC1.XS1 0.84 vdd p0 1pb"),
    ("XC1.XA10 0.64 1qa clk 1m3a", None),
    ("XC1.XA11 0.64 1m3a 1ya vss", "XC1.XA9 1.68 1qa 1ya vdd"),
    ("XC1.XA7 1.26 1ya 1xa 1m2a", None),
    ("XC1.XA8 1.26 vss clk 1m2a", "XC1.XA6 1.26 1ya clk vdd"),
    (None, "XC1.XA1 2.52 1xa clk 1n1a"),
    ("XC1.XA4 0.84 1xa 1qa 1m1a", "XC1.XA2 1.68 vdd 1qa 1n1a"),
    ("XC1.XA5 0.84 vss 1qbb 1m1a", "XC1.XA3 1.68 1n1a 1qbb 1n3a"),
    ("XC1.XA5b 0.84 vss 1pb 1m1a", "XC1.XA3b 1.68 1n3a 1pb vdd"),
    ("XC1.XA13 1.26 vss 1qa 1qba", "XC1.XA12 1.26 vdd 1qa 1qba"),
    # flip-flop B from stage 3 to stage 1 with the co driver, level shifter's vdd side
    ("XC1.XB10 1.26 1qbb clk 1m3b", None),
    ("XC1.XB11 1.26 1m3b 1yb vss", "XC1.XB9 1.68 1qbb 1yb vdd"),
    ("XC1.XB8 1.68 vss clk 1m2b", "XC1.XB6 1.26 1yb clk vdd"),
    ("XC1.XB7 1.68 1m2b 1xb 1yb", None),
    (None, "XC1.XB1 2.52 1xb clk 1n1b"),
    ("XC1.XB5 0.84 vss 1qba 1m1b", "XC1.XB3 2.52 1n1b 1qba vdd"),
    ("XC1.XA15 1.26 vss 1qba c1", "XC1.XA14 2.52 vdd 1qba c1"),
    ("XC1.XB4 0.84 1m1b 1mih 1xb", "XC1.XB2 1.68 1n1b 1mih vdd"),
    ("XC1.XL1 1.68 vss m1 1mhb", "XC1.XL3 0.42 vdd 1mih 1mhb"),
    ("XC1.XL2 1.68 vss 1mib 1mih", "XC1.XL4 0.42 vdd 1mhb 1mih"),
    ("XC1.XL2b 1.68 1mih 1mib vss", None),
    ("XC1.XL6 1.26 vss m1 1mib", None),
    "|",
    # cell 1 on vdiv: level shifter's input, output driver
    (None, "XC1.XL5 2.52 vdiv m1 1mib"),
    ("XC1.XB13 1.68 vss 1qbb out", "XC1.XB12 3.36 vdiv 1qbb out"),
    # cell 2 on vdiv: flip-flop B from stage 1 to stage 3, output driver
    ("XC2.XB5 0.84 vss 2qba 2m1b", "XC2.XB3 2.52 vdiv 2qba 2n1b"),
    ("XC2.XB4 0.84 2m1b mod2 2xb", "XC2.XB2 1.68 2n1b mod2 vdiv"),
    (None, "XC2.XB1 2.52 2n1b c1 2xb"),
    ("XC2.XB7 1.26 2m2b 2xb 2yb", None),
    ("XC2.XB8 1.26 2m2b c1 vss", "XC2.XB6 1.26 vdiv c1 2yb"),
    ("XC2.XB11 0.64 vss 2yb 2m3b", "XC2.XB9 1.68 vdiv 2yb 2qbb"),
    ("XC2.XB10 0.64 2m3b c1 2qbb", None),
    ("XC2.XB13 1.26 vss 2qbb m1", "XC2.XB12 3.36 vdiv 2qbb m1"),
    ("XC2.XB13b 1.26 m1 2qbb vss", None),
    # qa inverter, co driver, flip-flop A from stage 1 to stage 3, p1 inverter
    ("XC2.XA13 1.26 vss 2qa 2qba", "XC2.XA12 1.26 vdiv 2qa 2qba"),
    ("XC2.XA15 1.26 vss 2qba ck2", "XC2.XA14 2.52 vdiv 2qba ck2"),
    ("XC2.XA5 0.84 vss 2qbb 2m1a", "XC2.XA3 1.68 2n1a 2qbb 2n3a"),
    ("XC2.XA5b 0.84 2m1a 2pb vss", "XC2.XA3b 1.68 2n3a 2pb vdiv"),
    ("XC2.XA4 0.84 2m1a 2qa 2xa", "XC2.XA2 1.68 2n1a 2qa vdiv"),
    (None, "XC2.XA1 2.52 2n1a c1 2xa"),
    ("XC2.XA7 1.26 2m2a 2xa 2ya", None),
    ("XC2.XA8 1.26 2m2a c1 vss", "XC2.XA6 1.26 vdiv c1 2ya"),
    ("XC2.XA11 0.64 vss 2ya 2m3a", "XC2.XA9 1.68 vdiv 2ya 2qa"),
    ("XC2.XA10 0.64 2m3a c1 2qa", None),
    ("XC2.XS3 0.42 vss p1 2pb", "XC2.XS1 0.84 vdiv p1 2pb"),
]

# ---- tracks (met2): "n" over the NMOS row, "m" in the channel, "p" over the PMOS row ----
# over a row: nets that cross the other row at free places only; channel: from NMOS side
TRACK = {"1xa": "m0", "1xb": "m0", "1mib": "m0", "1ya": "m1", "1qbb": "m1", "2xb": "m1",
         "2yb": "m1", "2qbb": "m1", "2xa": "m1", "2ya": "m1", "clk": "m2", "m1": "m2",
         "2qa": "m2", "1qa": "m3", "1yb": "m3", "c1": "m3", "1m3a": "n0", "1m2a": "n0",
         "1m1a": "n0", "1m3b": "n0", "1m2b": "n0", "1m1b": "n0", "2m1b": "n0", "2m2b": "n0",
         "2m3b": "n0", "2m1a": "n0", "2m2a": "n0", "2m3a": "n0", "p0": "p0", "1pb": "p0",
         "1qba": "p0", "1mih": "p0", "out": "p0", "2qba": "p0", "ck2": "p0", "2n1a": "p0",
         "p1": "p0", "1n1a": "p1", "1n3a": "p1", "1n1b": "p1", "1mhb": "p1", "2n1b": "p1",
         "2n3a": "p1", "2pb": "p1", "mod2": "p2"}

# ---- geometry, um ----
PITCH = 1.4                      # column: stubs at 0.15, 0.6 and 1.05, 0.45 apart
NARROW = 1.05                    # next column where only one side of the pair has stubs
STUB = (0.15, 0.6, 1.05)         # left, gate, right
YN = 2.5                         # NMOS diffusion tops: widest 1.68 um, 0.32 um above the tap
WP = 3.36                        # widest PMOS
TM = 0.55                        # channel track pitch (via pads 0.32, rule 0.14 apart)
TR = 0.7                         # over the PMOS row: wider, less coupling
TN = 0.5                         # over the NMOS row: three tracks above the rail
GAP = 2.65                       # PMOS columns across the nwell gap (rule 1.27)
X0 = -0.3                        # block's left edge
SDM = 0.125                      # implant past diffusion and tap (psd.5a, 5b)


def yp():
    """PMOS diffusion bottoms: channel tracks TM apart, 0.3 from each row."""
    m = [int(t[1:]) for t in TRACK.values() if t[0] == "m"]
    return YN + max(0.6 + TM * max(m, default=0), 1.45)       # npc to npc 0.27


def ytrack(net):
    ch, k = TRACK[net][0], int(TRACK[net][1:])
    y = {"n": YN - 0.55 - TN * k, "m": YN + 0.3 + TM * k, "p": yp() + 0.55 + TR * k}[ch]
    if not 0.78 <= y <= yp() + WP:                    # clear of the rails
        raise SystemExit(f"track {TRACK[net]} of {net} runs into a rail")
    return y


def stubs_on(col, side):
    """Does a column's NMOS or PMOS use its left (2) or right (4) stub?"""
    return any(spec and spec.split()[side] not in RAILS for spec in col)


class Block:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("div_head")
        self.stubs = []          # (x, net, row, y inside its pad, pad's channel edge)

    def box(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*LAY[layer])
        self.top.shapes(li).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        li = self.ly.layer(*LAY[layer])
        self.top.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def row(self, layer, x0, x1, y0, y1, pitch, cut):
        """Strip with a line of cuts along it, 0.2 um in from its ends."""
        self.box(layer, x0, y0, x1, y1)
        n = int((x1 - x0 - 0.4 - 0.17) / pitch) + 1
        for i in range(n):
            cx = x0 + 0.2 + pitch * i
            self.box(cut, cx, (y0 + y1) / 2 - 0.085, cx + 0.17, (y0 + y1) / 2 + 0.085)

    def mos(self, x, spec, row):
        """One transistor in its column: 'n' grows down from YN, 'p' up from yp()."""
        _, w, left, gate, right = spec.split()
        w = float(w)
        y0, s = (YN, -1) if row == "n" else (yp(), 1)

        def b(layer, x0, d0, x1, d1):                        # d: distance into the row
            self.box(layer, x + x0, y0 + s * d0, x + x1, y0 + s * d1)
        b("diff", 0.235, 0, 0.965, w)                        # sd 0.29: ad = 0.29 w
        b("poly", 0.525, -0.3, 0.675, w + 0.13)              # l 0.15, endcap 0.13
        b("poly", 0.465, -0.55, 0.735, -0.22)                # gate contact toward the channel
        b("licon", 0.515, -0.47, 0.685, -0.3)                # 0.3 from diff (rule 0.19)
        b("npc", 0.415, -0.57, 0.785, -0.2)
        b("li", 0.515, -0.62, 0.685, -0.22)
        b("mcon", 0.515, -0.47, 0.685, -0.3)
        b("met1", 0.485, -0.53, 0.715, -0.24)
        self.stubs.append((x + STUB[1], gate, row, y0 - s * 0.4, y0 - s * 0.53))
        n = int((w - 0.29) / 0.34 + 1e-6) + 1               # contacts at 0.34 pitch
        d0 = w / 2 - (0.34 * n - 0.17) / 2
        rail = YN - 0.40 if row == "n" else WP + 0.36        # into the li1 rail
        for net, cx, sx in ((left, 0.295, STUB[0]), (right, 0.735, STUB[2])):
            for i in range(n):
                b("licon", cx, d0 + 0.34 * i, cx + 0.17, d0 + 0.34 * i + 0.17)
            if net in RAILS:
                b("li", cx, d0 - 0.08, cx + 0.17, rail)
                continue
            b("li", cx, -0.02, cx + 0.17, d0 + 0.34 * (n - 1) + 0.25)
            b("li", min(cx, sx - 0.085), -0.02, max(cx + 0.17, sx + 0.085), 0.15)  # jog
            b("mcon", sx - 0.085, -0.02, sx + 0.085, 0.15)
            b("met1", sx - 0.115, -0.08, sx + 0.115, 0.21)
            self.stubs.append((x + sx, net, row, y0, y0 - s * 0.08))


def build():
    blk = Block()
    x, prev, gap, wells = 0.0, None, False, [[0.0, None]]
    for col in COLS:
        if col == "|":
            gap = True
            continue
        if prev:
            x += PITCH if stubs_on(prev, 4) and stubs_on(col, 2) else NARROW
        if gap:                                          # PMOS 2.65 um on: wells 1.32 apart
            x = max(x, wells[-1][1] + GAP)
            wells.append([x, None])
            gap = False
        for spec, row in zip(col, "np"):
            if spec:
                blk.mos(x, spec, row)
        if col[1]:
            wells[-1][1] = x
        prev = col
    x += PITCH
    x1, ytop = x + 0.1, yp() + WP
    # substrate tap and vss rail along the bottom
    blk.box("psdm", X0, -0.025, x1, 0.625)
    blk.row("tap", X0 + SDM, x1 - SDM, 0.10, 0.50, 0.34, "licon")   # psdm past each end
    blk.row("li", X0, x1, 0.13, 0.47, 0.36, "mcon")
    blk.box("met1", X0, 0.10, x1, 0.50)
    blk.label("m1lbl", "vss", X0 + 0.3, 0.3)
    blk.box("nsdm", X0, 0.625, x1, YN + 0.125)
    blk.box("psdm", X0, yp() - 0.125, x1, ytop + 0.15)
    blk.box("nsdm", X0, ytop + 0.15, x1, ytop + 0.825)
    # one nwell for each rail, its tap and rail along the top
    for (c0, c1), net in zip(wells, ("vdd", "vdiv")):
        wx0, wx1 = c0 + 0.235 - 0.3, c1 + 0.965 + 0.3
        blk.box("nwell", wx0, yp() - 0.3, wx1, ytop + 1.0)
        blk.row("tap", wx0 + 0.2, wx1 - 0.2, ytop + 0.275, ytop + 0.695, 0.34, "licon")
        blk.row("li", wx0 + 0.2, wx1 - 0.2, ytop + 0.33, ytop + 0.67, 0.36, "mcon")
        blk.box("met1", wx0 + 0.2, ytop + 0.3, wx1 - 0.2, ytop + 0.7)
        blk.label("m1lbl", net, wx0 + 0.5, ytop + 0.5)
    # stubs (met1) to the tracks (met2); an NMOS and a PMOS stub on one net join across
    span = {}
    for sx, net, row, y, _ in blk.stubs:
        if net in RAILS:
            raise SystemExit(f"rail {net} on a stub")
        span.setdefault(net, []).append(sx)
        yt = ytrack(net)
        half = 0.115 if abs(yt - y) < 0.5 else 0.07           # no notch by the pad
        blk.box("met1", sx - half, y, sx + half, yt)
        blk.box("met1", sx - 0.13, yt - 0.16, sx + 0.13, yt + 0.16)
        blk.box("via", sx - 0.075, yt - 0.075, sx + 0.075, yt + 0.075)
        blk.box("met2", sx - 0.13, yt - 0.16, sx + 0.13, yt + 0.16)
    for net, xs in span.items():
        blk.box("met2", min(xs) - 0.13, ytrack(net) - 0.07, max(xs) + 0.13, ytrack(net) + 0.07)
    for net in ("clk", "p0", "p1", "mod2", "ck2", "out"):
        blk.label("m2lbl", net, min(span[net]), ytrack(net))
    check(blk.stubs, span)
    return blk


def check(stubs, span):
    """Stubs at one place: one net or 0.14 um apart; nets on one track must not meet."""
    at = {}
    for sx, net, row, _, edge in stubs:
        at.setdefault(round(sx, 3), {})[row] = (net, edge)
    for sx, rows in at.items():
        for row, other in ("np", "pn"):                  # over the other row: a free place
            if row in rows and TRACK[rows[row][0]][0] == other and \
                    rows.get(other, rows[row])[0] != rows[row][0]:
                raise SystemExit(f"{rows[row][0]} at x {sx} crosses the other row")
        if len(rows) == 2 and rows["n"][0] != rows["p"][0]:     # one above the other
            (a, ea), (b, eb) = rows["n"], rows["p"]
            top = ytrack(a) + 0.16 if TRACK[a][0] != "n" else ea
            bottom = ytrack(b) - 0.16 if TRACK[b][0] != "p" else eb
            if bottom - top < 0.14:
                raise SystemExit(f"stubs of {a} and {b} meet at x {sx}")
    for a in span:
        for b in span:
            if a < b and TRACK[a] == TRACK[b] and \
                    min(span[a]) - 0.44 < max(span[b]) and min(span[b]) - 0.44 < max(span[a]):
                raise SystemExit(f"{a} and {b} meet on track {TRACK[a]}")


def png(gds, out):
    """Plot of the drawn block in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.load_layer_props(f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.zoom_fit()
    view.save_image(str(out), 800, 180)


if __name__ == "__main__":
    gds = Path(__file__).resolve().parent.parent / "build" / "gds" / "div_head.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    blk = build()
    blk.ly.write(str(gds))
    bb = blk.top.dbbox()
    print(f"div_head: {bb.width():.2f} x {bb.height():.2f} um, {len(TRACK)} nets on "
          f"{len(set(TRACK.values()))} tracks -> {gds}")
    if sys.argv[1:2] == ["--png"]:                   # --png FILE: plot of the layout
        png(gds, sys.argv[2])
