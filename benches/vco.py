"""Bench vco: the oscillator over every band at the window edges and at vlo, vmid, vhi.

One transient a band (5-bit code 0..31, code 0 fastest), run in parallel: the bias block feeds
ivco (en high), out drives 30 fF (outbuf and the divider clock input), and vctrl steps down
through 1.10 V, the three 25 mV triplets around vhi 1.00, vmid 0.75 and vlo 0.50 V, and 0.40 V
(a PWL; the fastest level last, so that its crossings exist before the run ends). Each level
settles, then the rising crossings of out at vdd/2 are timed (trig/targ over whole cycles); the
frequency is the mean over the whole cycles that fit in the level's window. Local Kvco is the
central difference over +-25 mV. Power and duty of out are taken at vmid.
Writes tuning.csv (band, vctrl, f_ghz) into $SIGNOFF_DIR for benches/plot_tuning.py.
"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

NBANDS = 32
DV = 0.025
LEVELS = [1.10, 1.00 + DV, 1.00, 1.00 - DV, 0.75 + DV, 0.75, 0.75 - DV,
          0.50 + DV, 0.50, 0.50 - DV, 0.40]   # falling, so the fastest level is last
T0 = 8e-9         # ring start-up from the operating point (bias settled there)
SETTLE = 3e-9     # each level settles (the tuning mirrors, a few ns) before timing
WINDOW = 12e-9    # timing window of a level: 2 or more whole cycles down to 0.25 GHz
NMAX = 8          # rising crossings timed in a window (7 periods; fewer when slow)
TAIL = 16e-9      # after the last level (0.40 V, fastest): its 8 crossings exist down to 0.29 GHz
TSTEP = 8e-12     # at most 8 ps a step: 50 steps a cycle up to 2.5 GHz
CLOAD = "30f"
VLO, VMID, VHI = 0.50, 0.75, 1.00


def level_start(i):
    return T0 + i * (SETTLE + WINDOW)


def deck(corner, code):
    vdd = corner.vdd
    bits = [(code >> k) & 1 for k in range(5)]
    pwl = []
    for i, v in enumerate(LEVELS):
        ts = level_start(i)
        if i == 0:
            pwl.append(f"0 {v}")
        else:
            pwl.append(f"{ts:.4e} {LEVELS[i - 1]} {ts + 0.2e-9:.4e} {v}")
    tend = level_start(len(LEVELS)) + TAIL
    lines = [
        f"* vco band {code}",
        "Vddv vddv 0 {vdd}",          # the vco's own supply, for its power
        "Vddb vddb 0 {vdd}",
        "Vss vss 0 0",
        "Vbias_en ben 0 {vdd}",
        "Ven en 0 {vdd}",
        ".ic v(xvco.n1)=0",                   # held at 0 for the operating point: the ring starts
        f"Vctrl vctrl 0 pwl {' '.join(pwl)}",
    ]
    lines += [f"Vb{k} b{k} 0 {vdd * bits[k]}" for k in range(5)]
    lines += [
        "Xbias ben irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vddb vss bias",
        "Vcp irefcp_s 0 {vdd}", "Rcp irefcp irefcp_s 1k",      # other bias outputs into a rail
        "Vrep irefrep_s 0 {vdd}", "Rrep irefrep irefrep_s 1k",
        "Vldo irefldo_s 0 {vdd}", "Rldo irefldo irefldo_s 1k",
        "Xvco vctrl ivco b0 b1 b2 b3 b4 en out vddv vss vco",
        f"Cload out vss {CLOAD}",
        f".tran {TSTEP:.3e} {tend:.4e} 0 {TSTEP:.3e}",
        ".options method=trap",
    ]
    half = vdd / 2
    for i in range(len(LEVELS)):
        t1 = level_start(i) + SETTLE
        edge = f"v(out) val={half} rise=1 td={t1:.4e}"
        lines.append(f".meas tran r{i}_1 when v(out)={half} rise=1 td={t1:.4e}")
        for n in range(2, NMAX + 1):      # n-1 whole periods from the first rising crossing
            lines.append(f".meas tran p{i}_{n} trig {edge} targ v(out) val={half} rise={n} td={t1:.4e}")
        if LEVELS[i] == VMID:
            for n in range(1, NMAX + 1):
                lines.append(f".meas tran r{i}_{n}x when v(out)={half} rise={n} td={t1:.4e}")
                lines.append(f".meas tran f{i}_{n} when v(out)={half} fall={n} td={t1:.4e}")
            lines.append(f".meas tran ivdd avg i(Vddv) from={t1:.4e} to={t1 + WINDOW:.4e}")
    return "\n".join(lines), tend


def crossings(vals, names, t_lo, t_hi):
    """Times of the measured crossings `names` (in order) that fall inside t_lo..t_hi."""
    out = []
    for name in names:
        t = vals.get(name)
        if t is None or t > t_hi:
            break
        if t >= t_lo:
            out.append(t)
    return out


def analyse(corner, code, vals):
    freqs, extra = {}, {}
    for i, v in enumerate(LEVELS):
        t1 = level_start(i) + SETTLE
        t2 = t1 + WINDOW
        r1 = vals.get(f"r{i}_1")
        whole = [n for n in range(2, NMAX + 1)
                 if r1 is not None and f"p{i}_{n}" in vals and r1 + vals[f"p{i}_{n}"] <= t2]
        if not whole or max(whole) < 3:
            raise spice.SimError(f"band {code}: fewer than 2 whole cycles at vctrl {v} V")
        n = max(whole)
        period = vals[f"p{i}_{n}"] / (n - 1)
        freqs[v] = 1e-9 / period
        if v == VMID:
            rises = crossings(vals, [f"r{i}_{n}x" for n in range(1, NMAX + 1)], t1, t2)
            falls = crossings(vals, [f"f{i}_{n}" for n in range(1, NMAX + 1)], t1, t2)
            highs = []
            for r in rises[:-1]:
                nxt = [f for f in falls if f > r]
                if nxt and nxt[0] < r + period:
                    highs.append(nxt[0] - r)
            if not highs:
                raise spice.SimError(f"band {code}: no falling edge at vmid")
            extra["duty"] = 100 * sum(highs) / len(highs) / period
            extra["power"] = -vals["ivdd"] * corner.vdd * 1e3
    return freqs, extra


def may_fail():
    """Crossings past the end of the run are expected to fail; the analysis checks what it uses."""
    names = []
    for i in range(len(LEVELS)):
        names += [f"r{i}_1"] + [f"p{i}_{n}" for n in range(2, NMAX + 1)]
        names += [f"r{i}_{n}x" for n in range(1, NMAX + 1)] + [f"f{i}_{n}" for n in range(1, NMAX + 1)]
    return names


def main():
    corner = spice.Corner()
    decks = []
    for code in range(NBANDS):
        body, _ = deck(corner, code)
        decks.append((f"band{code:02d}", body, {"may_fail": may_fail()}))
    res = spice.run_many(corner, decks)
    f, ex = {}, {}
    for code in range(NBANDS):
        f[code], ex[code] = analyse(corner, code, res[f"band{code:02d}"])
    with open(corner.dir / "tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl", "f_ghz"])
        for code in range(NBANDS):
            for v in LEVELS:
                w.writerow([code, f"{v:.3f}", f"{f[code][v]:.5f}"])
    kv = {}
    for code in range(NBANDS):
        kv[code] = {c: (f[code][c + DV] - f[code][c - DV]) / (2 * DV) for c in (VLO, VMID, VHI)}
    spice.figure("cover_min_ghz", min(f[c][1.10] for c in range(NBANDS)))
    spice.figure("cover_max_ghz", max(f[c][0.40] for c in range(NBANDS)))
    spice.figure("overlap_min_pct", min(
        100 * (f[k + 1][0.40] - f[k][1.10]) / (f[k + 1][0.40] - f[k + 1][1.10])
        for k in range(NBANDS - 1)))
    for code in range(NBANDS):
        spice.figure(f"f_vmid_b{code:02d}", f[code][VMID])
        spice.figure(f"kvco_vlo_b{code:02d}", kv[code][VLO])
        spice.figure(f"kvco_vmid_b{code:02d}", kv[code][VMID])
        spice.figure(f"kvco_vhi_b{code:02d}", kv[code][VHI])
    spice.figure("vmid_min_ghz", min(f[c][VMID] for c in range(NBANDS)))
    spice.figure("vmid_max_ghz", max(f[c][VMID] for c in range(NBANDS)))
    used = [c for c in range(NBANDS) if f[c][1.10] <= 1.0 and f[c][0.40] >= 0.8]
    if not used:
        raise spice.SimError("no band reaches into 0.8..1.0 GHz")
    spread = []
    for c in used:
        a = [abs(kv[c][x]) for x in (VLO, VMID, VHI)]
        spread.append(100 * (max(a) - min(a)) / (sum(a) / 3))
    spice.figure("kvco_spread_pct", max(spread))
    spice.figure("kvco_vhi_min", min(abs(kv[c][VHI]) for c in used))
    near = min(range(NBANDS), key=lambda c: abs(f[c][VMID] - 1.0))
    print(f"band nearest 1 GHz at vmid: {near}", file=sys.stderr)
    spice.figure("power_mw", ex[near]["power"])
    spice.figure("duty_pct", ex[near]["duty"])


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as err:
        print(f"vco bench: {err}", file=sys.stderr)
        sys.exit(1)
