# ----------------------------------------------------------------------------------------------
# implants.py: implant enclosure of diffusion and tap
# ----------------------------------------------------------------------------------------------
# Rules: SkyWater SKY130 PDK documentation, "Periphery Rules", nsd and psd 5a, 5b, 6 and 9
import sys

import klayout.db as db

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENC = 0.125                      # 5a diffusion, 5b tap; 6: none at a butting edge


def regions(gds):
    """Diffusion, tap, nsdm and psdm of the file's one top cell, merged."""
    ly = db.Layout()
    ly.read(str(gds))                                 # missing or garbled file: raises
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, one expected")
    got = []
    for lay in (DIFF, TAP, NSDM, PSDM):
        r = db.Region(tops[0].begin_shapes_rec(ly.layer(*lay)))
        got.append(r.merged())
    if got[0].is_empty() and got[1].is_empty():
        raise ValueError(f"{gds}: no diffusion or tap to judge")
    return ly.dbu, got


def violations(gds):
    """[(rule, x, y)]: each short enclosure at the middle of its inner edge, um."""
    dbu, (diff, tap, nsdm, psdm) = regions(gds)
    found = []
    for p, imp, other in (("nsd", nsdm, psdm), ("psd", psdm, nsdm)):
        opposite = (diff + tap) & other
        for rule, act in (("5a", diff), ("5b", tap)):
            mine = act & imp
            butt = mine.edges() & opposite.edges()       # 6: butting edge
            pairs = mine.enclosed_check(imp, round(ENC / dbu), metrics=db.Metrics.Euclidian,
                                        zero_distance_mode=db.ZeroDistanceMode.AlwaysIncludeZeroDistance)
            for ep in pairs.each():
                edge = ep.first
                if not db.Edges([edge]).not_(butt).is_empty():
                    c = edge.bbox().center()
                    found.append((f"{p}.{rule}", round(c.x * dbu, 3), round(c.y * dbu, 3)))
    bare = (diff + tap) - (nsdm + psdm)                   # 9: under neither implant
    for poly in bare.each():
        c = poly.bbox().center()
        found.append(("sd.9", round(c.x * dbu, 3), round(c.y * dbu, 3)))
    return sorted(found)


if __name__ == "__main__":                            # implants.py GDS ...: exit 1 on a fault
    bad = 0
    for gds in sys.argv[1:]:
        for rule, x, y in violations(gds):
            print(f"{gds}: {rule} at ({x}, {y})")
            bad += 1
    print(f"{bad} implant faults in {len(sys.argv) - 1} files")
    sys.exit(1 if bad or len(sys.argv) < 2 else 0)
