# --------------------------------------------------------------------------------------------
# vco_post.py: tuning table and figures of every band
# --------------------------------------------------------------------------------------------
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import runlog  # noqa: E402

# ---- levels of benches/vco.cir (its Vctrl steps)
NBANDS = 32
DV = 0.025                        # local Kvco: central difference over +-25 mV
VSLOW, VFAST = 1.10, 0.40         # control window edges
VLO, VMID, VHI = 0.50, 0.75, 1.00
VCLAMP = 0.38                     # pump's clamp level: divider counts code 0 here
LEVELS = [VSLOW, VHI + DV, VHI, VHI - DV, VMID + DV, VMID, VMID - DV,
          VLO + DV, VLO, VLO - DV, VFAST, VCLAMP]
BAND_LOW, BAND_HIGH = 0.8, 1.0    # output range, GHz


# ---- figures of a tuning table {band: {vctrl: f_ghz}}

def key(v):
    """A level as a table key (to 0.1 mV)."""
    return round(float(v), 4)


def check_table(rows):
    """{band: {vctrl: f}} from rows (band, vctrl, f_ghz); raises ValueError on a bad table."""
    table = {}
    for n, row in enumerate(rows, 1):
        if len(row) != 3:
            raise ValueError(f"row {n}: {len(row)} fields, want band, vctrl, f_ghz")
        try:
            band, v, f = int(row[0]), float(row[1]), float(row[2])
        except (TypeError, ValueError) as err:
            raise ValueError(f"row {n}: {row!r} is not a number ({err})") from None
        if str(row[0]).strip() != str(band) or band < 0:
            raise ValueError(f"row {n}: band {row[0]!r} is not a code")
        if not (math.isfinite(v) and math.isfinite(f)) or f <= 0:
            raise ValueError(f"row {n}: vctrl {v} or f {f} out of range")
        levels = table.setdefault(band, {})
        if key(v) in levels:
            raise ValueError(f"row {n}: band {band} at {v} V twice")
        levels[key(v)] = f
    if not table:
        raise ValueError("empty table")
    if sorted(table) != list(range(len(table))):
        raise ValueError(f"bands {sorted(table)} are not 0..{len(table) - 1}")
    want = set(table[0])
    for band, levels in table.items():
        if set(levels) != want:
            raise ValueError(f"band {band}: levels {sorted(levels)} differ from band 0's")
    return table


def read_table(path):
    """check_table of a CSV with the header band, vctrl, f_ghz."""
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or [c.strip() for c in rows[0]] != ["band", "vctrl", "f_ghz"]:
        raise ValueError(f"{path}: header is not band, vctrl, f_ghz")
    return check_table(rows[1:])


def at(table, band, v):
    """f of a band at a level; raises ValueError when the level was not run."""
    try:
        return table[band][key(v)]
    except KeyError:
        raise ValueError(f"band {band} has no level {v} V") from None


def coverage(table):
    """(lowest f at the slow edge, highest f at the fast edge) over all bands."""
    return (min(at(table, b, VSLOW) for b in table), max(at(table, b, VFAST) for b in table))


def overlaps(table):
    """Overlap of bands k and k+1, in % of the slower band's span inside the window."""
    out = []
    for k in range(len(table) - 1):
        top, bottom = at(table, k + 1, VFAST), at(table, k + 1, VSLOW)
        if top <= bottom:
            raise ValueError(f"band {k + 1} does not tune down with vctrl")
        out.append(100 * (top - at(table, k, VSLOW)) / (top - bottom))
    return out


def kvco(table, band, centre):
    """Local Kvco in GHz/V (negative: f falls as vctrl rises)."""
    return (at(table, band, centre + DV) - at(table, band, centre - DV)) / (2 * DV)


def in_use(table):
    """Bands that reach into the output range inside the window."""
    return [b for b in table if at(table, b, VSLOW) <= BAND_HIGH and at(table, b, VFAST) >= BAND_LOW]


def kvco_spread(table, bands):
    """Worst spread of local Kvco over vlo, vmid, vhi, in % of its mean, over the given bands.
    A Kvco of the wrong sign counts as a large spread, never as its magnitude."""
    if not bands:
        raise ValueError("no band in use")
    worst = 0.0
    for b in bands:
        g = [-kvco(table, b, c) for c in (VLO, VMID, VHI)]
        mean = sum(g) / 3
        if mean <= 0:
            raise ValueError(f"band {b}: frequency rises with vctrl")
        worst = max(worst, 100 * (max(g) - min(g)) / mean)
    return worst


def vmid_range(table):
    """(slowest, fastest) band's f at vmid."""
    f = [at(table, b, VMID) for b in table]
    return min(f), max(f)


def nearest_1ghz(table):
    """Band whose f at vmid is nearest 1 GHz (the lower code on a tie)."""
    return min(sorted(table), key=lambda c: abs(at(table, c, VMID) - 1.0))


# ---- what the deck wrote

def read_levels(path):
    """Rows (band, vctrl, f_ghz) as the table's text from the deck's tuning columns
    (band, vctrl in V, f in Hz); raises ValueError on a bad file."""
    d = _columns(path, 3)
    rows = []
    for band, v, f in d:
        if band != round(band) or not (math.isfinite(v) and math.isfinite(f)) or f <= 0:
            raise ValueError(f"{path}: row {band} {v} {f} is not a band, level and frequency")
        rows.append((str(int(round(band))), f"{v:.3f}", f"{f / 1e9:.5f}"))
    table = check_table(rows)
    want = sorted(key(v) for v in LEVELS)
    for band, levels in table.items():
        if sorted(levels) != want:
            raise ValueError(f"{path}: band {band} levels {sorted(levels)}, want {want}")
    return rows


def read_vmid(path, bands):
    """{band: (duty %, power mW)} from the deck's vmid columns, one row for each band."""
    out = {}
    for band, duty, power in _columns(path, 3):
        if band != round(band) or not (0 < duty < 100 and 0 < power < 1e3):
            raise ValueError(f"{path}: row {band} {duty} {power} is not a band, duty and power")
        if int(band) in out:
            raise ValueError(f"{path}: band {int(band)} twice")
        out[int(band)] = (duty, power)
    if sorted(out) != list(range(bands)):
        raise ValueError(f"{path}: bands {sorted(out)} are not 0..{bands - 1}")
    return out


def _columns(path, n):
    """Rows of n numbers from a wrdata file; raises ValueError when garbled or empty."""
    d = np.loadtxt(path, ndmin=2)
    if d.size == 0 or d.shape[1] != n:
        raise ValueError(f"{path}: want {n} columns")
    if not np.all(np.isfinite(d)):
        raise ValueError(f"{path}: a value is not finite")
    return d.tolist()


def main(run):
    """Tuning table and figures from the deck's files in the folder run."""
    runlog.require(run)
    rows = read_levels(run / "vco_tuning.dat")
    with open(run / "tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl", "f_ghz"])
        w.writerows(rows)
    table = check_table(rows)
    if len(table) != NBANDS:
        raise ValueError(f"{len(table)} bands, want {NBANDS}")
    ex = read_vmid(run / "vco_vmid.dat", NBANDS)
    figures = []
    lo, hi = coverage(table)
    figures += [("cover_min_ghz", lo), ("cover_max_ghz", hi), ("overlap_min_pct", min(overlaps(table)))]
    for code in range(NBANDS):
        figures.append((f"f_vmid_b{code:02d}", at(table, code, VMID)))
        for name, c in (("vlo", VLO), ("vmid", VMID), ("vhi", VHI)):
            figures.append((f"kvco_{name}_b{code:02d}", kvco(table, code, c)))
    vmin, vmax = vmid_range(table)
    figures += [("vmid_min_ghz", vmin), ("vmid_max_ghz", vmax)]
    used = in_use(table)
    figures.append(("kvco_spread_pct", kvco_spread(table, used)))
    figures.append(("kvco_vhi_min", min(-kvco(table, c, VHI) for c in used)))
    figures.append(("fclamp_ghz", at(table, 0, VCLAMP)))
    near = nearest_1ghz(table)
    print(f"band nearest 1 GHz at vmid: {near}", file=sys.stderr)
    figures += [("power_mw", ex[near][1]), ("duty_pct", ex[near][0])]
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as err:
        print(f"vco bench: {err}", file=sys.stderr)
        sys.exit(1)
