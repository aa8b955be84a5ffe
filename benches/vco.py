# --------------------------------------------------------------------------------------------
# vco bench: every band across the control window
# --------------------------------------------------------------------------------------------
import concurrent.futures
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

# ---- levels (falling: the fastest last, so its crossings exist before the end)
NBANDS = 32
DV = 0.025                        # local Kvco: central difference over +-25 mV
VSLOW, VFAST = 1.10, 0.40         # control window edges
VLO, VMID, VHI = 0.50, 0.75, 1.00
VCLAMP = 0.38                     # pump's clamp level: divider counts code 0 here
LEVELS = [VSLOW, VHI + DV, VHI, VHI - DV, VMID + DV, VMID, VMID - DV,
          VLO + DV, VLO, VLO - DV, VFAST, VCLAMP]
BAND_LOW, BAND_HIGH = 0.8, 1.0    # output range, GHz

# ---- timing
T0 = 8e-9         # ring start-up from the operating point
SETTLE = 6e-9     # after a 25 mV step
SETTLE_BIG = 12e-9  # after start-up or a 75 mV or larger step: vr settles in about 3 ns
WINDOW = 12e-9    # 2 or more whole cycles down to 0.25 GHz
NMAX = 8          # rising crossings timed a level
TAIL = 16e-9      # last level: 8 crossings down to 0.29 GHz
STEPS = 50        # time steps a cycle at the band's fastest level
TSTEP = 8e-12     # first bands: 50 steps a cycle up to 2.5 GHz
LAG = 2           # band k's step from band k - 2's fastest level: codes slow as they rise
CLOAD = "30f"     # outbuf and divider clock input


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


# ---- decks

def settle(i):
    return SETTLE_BIG if i == 0 or abs(LEVELS[i] - LEVELS[i - 1]) > 2 * DV else SETTLE


def level_start(i):
    return T0 + sum(settle(k) + WINDOW for k in range(i))


def deck(corner, code, step=TSTEP):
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
        "Vddv vddv 0 {vdd}",                  # the vco's own supply, for its power
        "Vddb vddb 0 {vdd}",
        "Vss vss 0 0",
        "Vbias_en ben 0 {vdd}",
        "Ven en 0 {vdd}",
        ".ic v(xvco.n1)=0",                   # ring held for the operating point
        f"Vctrl vctrl 0 pwl {' '.join(pwl)}",
    ]
    lines += [f"Vb{k} b{k} 0 {vdd * bits[k]}" for k in range(5)]
    lines += [
        "Xbias ben irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vddb vss bias",
        "Vcp irefcp_s 0 {vdd}", "Rcp irefcp irefcp_s 1k",      # unused bias outputs
        "Vrep irefrep_s 0 {vdd}", "Rrep irefrep irefrep_s 1k",
        "Vldo irefldo_s 0 {vdd}", "Rldo irefldo irefldo_s 1k",
        "Xvco vctrl ivco b0 b1 b2 b3 b4 en out vddv vss vco",
        f"Cload out vss {CLOAD}",
        f".tran {step:.3e} {tend:.4e} 0 {step:.3e}",
        ".options method=trap",
        ".save v(out) i(vddv)",           # all that the measures read
    ]
    half = vdd / 2
    for i in range(len(LEVELS)):
        t1 = level_start(i) + settle(i)
        edge = f"v(out) val={half} rise=1 td={t1:.4e}"
        lines.append(f".meas tran r{i}_1 when v(out)={half} rise=1 td={t1:.4e}")
        for n in range(2, NMAX + 1):      # n-1 whole periods
            lines.append(f".meas tran p{i}_{n} trig {edge} targ v(out) val={half} rise={n} td={t1:.4e}")
        if LEVELS[i] == VMID:
            for n in range(1, NMAX + 1):
                lines.append(f".meas tran r{i}_{n}x when v(out)={half} rise={n} td={t1:.4e}")
                lines.append(f".meas tran f{i}_{n} when v(out)={half} fall={n} td={t1:.4e}")
            lines.append(f".meas tran ivdd avg i(Vddv) from={t1:.4e} to={t1 + WINDOW:.4e}")
    return "\n".join(lines), tend


# ---- time step of a band

def step_for(fmax_ghz):
    """Largest step (to 0.1 ps below) that gives STEPS a cycle at fmax_ghz."""
    if not (math.isfinite(fmax_ghz) and fmax_ghz > 0):
        raise ValueError(f"fastest level {fmax_ghz} GHz is not a frequency")
    return math.floor(1e-9 / (STEPS * fmax_ghz) / 1e-13) * 1e-13


def check_steps(code, step, freqs):
    """Raises SimError when a level of the band had fewer than STEPS steps a cycle."""
    fmax = max(freqs.values())
    if step * STEPS * fmax * 1e9 > 1 + 1e-9:
        raise spice.SimError(f"band {code}: {1e-9 / (step * fmax):.1f} steps a cycle at "
                             f"{fmax:.4f} GHz, fewer than {STEPS}")


# ---- measures of one band

def crossings(vals, names, t_lo, t_hi):
    """Measured crossings, in order, inside t_lo..t_hi."""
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
        t1 = level_start(i) + settle(i)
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
    """Crossings past the run's end fail by design; analyse checks what it uses."""
    names = []
    for i in range(len(LEVELS)):
        names += [f"r{i}_1"] + [f"p{i}_{n}" for n in range(2, NMAX + 1)]
        names += [f"r{i}_{n}x" for n in range(1, NMAX + 1)] + [f"f{i}_{n}" for n in range(1, NMAX + 1)]
    return names


# ---- bench

def run_bands(corner):
    """Every band, code 0 first; band k starts when band k - LAG is measured, at the step that
    band's fastest level allows. Returns {code: (freqs, extra)}."""
    out, steps = {}, {}

    def one(code):
        name = f"band{code:02d}"
        vals = spice.run(corner, name, deck(corner, code, steps[code])[0], may_fail=may_fail())
        freqs, extra = analyse(corner, code, vals)
        fmax = max(freqs.values())
        if steps[code] > step_for(fmax):     # faster than the band it was sized from: again
            print(f"band {code}: {fmax:.4f} GHz, run again at a finer step", file=sys.stderr)
            steps[code] = step_for(1.02 * fmax)
            vals = spice.run(corner, name, deck(corner, code, steps[code])[0], may_fail=may_fail())
            freqs, extra = analyse(corner, code, vals)
        return freqs, extra

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(LAG, spice.jobs())) as pool:
        running = {}
        for code in range(min(LAG, NBANDS)):
            steps[code] = TSTEP
            running[pool.submit(one, code)] = code
        while running:
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for fut in sorted(done, key=running.get):
                code = running.pop(fut)
                out[code] = fut.result()
                check_steps(code, steps[code], out[code][0])
                nxt = code + LAG
                if nxt < NBANDS:
                    steps[nxt] = step_for(max(out[code][0].values()))
                    running[pool.submit(one, nxt)] = nxt
    for code in sorted(steps):
        print(f"band {code}: step {steps[code] * 1e12:.1f} ps", file=sys.stderr)
    return out


def main():
    corner = spice.Corner()
    spice.NICE = 5           # ahead of the short benches: its slots go to the loop corners
    res = run_bands(corner)
    rows, ex = [], {}
    for code in range(NBANDS):
        f, ex[code] = res[code]
        rows += [(str(code), f"{v:.3f}", f"{f[v]:.5f}") for v in LEVELS]
    with open(corner.dir / "tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl", "f_ghz"])
        w.writerows(rows)
    try:
        table = check_table(rows)
        lo, hi = coverage(table)
        spice.figure("cover_min_ghz", lo)
        spice.figure("cover_max_ghz", hi)
        spice.figure("overlap_min_pct", min(overlaps(table)))
        for code in range(NBANDS):
            spice.figure(f"f_vmid_b{code:02d}", at(table, code, VMID))
            for name, c in (("vlo", VLO), ("vmid", VMID), ("vhi", VHI)):
                spice.figure(f"kvco_{name}_b{code:02d}", kvco(table, code, c))
        vmin, vmax = vmid_range(table)
        spice.figure("vmid_min_ghz", vmin)
        spice.figure("vmid_max_ghz", vmax)
        used = in_use(table)
        spice.figure("kvco_spread_pct", kvco_spread(table, used))
        spice.figure("kvco_vhi_min", min(-kvco(table, c, VHI) for c in used))
        spice.figure("fclamp_ghz", at(table, 0, VCLAMP))
    except ValueError as err:
        raise spice.SimError(str(err)) from None
    near = min(range(NBANDS), key=lambda c: abs(at(table, c, VMID) - 1.0))
    print(f"band nearest 1 GHz at vmid: {near}", file=sys.stderr)
    spice.figure("power_mw", ex[near]["power"])
    spice.figure("duty_pct", ex[near]["duty"])


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as err:
        print(f"vco bench: {err}", file=sys.stderr)
        sys.exit(1)
