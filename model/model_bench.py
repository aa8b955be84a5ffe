# ---------------------------------------------------------------------------------------------
# model_bench.py: bench model, blocks measured at the corner
# ---------------------------------------------------------------------------------------------
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))   # startup
import blocks  # noqa: E402
import loopmodel  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 50e6
NS = range(16, 21)                     # divide ratios of the specification
DV = 0.025                             # local Kvco: central difference over +-25 mV
TABLE_V = (0.40, 0.50, 0.75, 1.00, 1.10)     # band table points of the parameter file
TUNE_V = (1.10, 1.00 + DV, 1.00, 1.00 - DV, 0.75 + DV, 0.75, 0.75 - DV,
          0.50 + DV, 0.50, 0.50 - DV, 0.40)
TEMPS = (-40.0, 27.0, 100.0)           # drift tables
PUMP_CODES = range(5, 12)              # codes the table may use (25 to 55 uA)
GAIN_CODE = 8                          # the PFD and pump's gain at lock: the table's middle code
GAIN_OFFSETS = tuple(x * 1e-12 for x in (-60, -30, 0, 30, 60))   # the rest offset and
                                       # +-15 ps about it (+35 ps at ff_hot's vlo)
TUNE_STEP = 12e-12                     # probes: 50 steps a cycle up to 1.6 GHz
STEPS_CYCLE = 50                       # at the band's fastest, 1.25 x its vmid law (0.40 V, heat)
PROBES = (4, 14)                       # two bands at vmid place the others by the law
PROBE_WINDOW = 12e-9                   # two whole periods down to 0.17 GHz
PROBE_FLOOR = 0.5e9                    # probes' rises all inside the run down to here
TAIL_MARGIN = 1.25                     # a band's last level at least its vmid law / 1.25 (heat)
ICP_MEM = ROOT / "rtl" / "icp_table.mem"


def log(msg):
    print(f"[model] {msg}", file=sys.stderr, flush=True)


def jobs():
    # twice the bench's share, four at most: the fault run has it alone
    return max(1, min(4, 2 * spice.jobs()))


# ---- pump table (the file the RTL reads) -----------------------------------------------------

def read_icp_table(path=ICP_MEM):
    """32 hex codes, one a line, '//' comments; anything else fails."""
    codes = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("//", 1)[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"[0-9a-fA-F]+", text):
            raise ValueError(f"{path}:{n}: not a hex code: {line!r}")
        code = int(text, 16)
        if not 1 <= code <= 15:
            raise ValueError(f"{path}:{n}: pump code {code} outside 1..15")
        codes.append(code)
    if len(codes) != blocks.NBANDS:
        raise ValueError(f"{path}: {len(codes)} codes, want {blocks.NBANDS}")
    return codes


# ---- decks -----------------------------------------------------------------------------------

DIV_TRIES = (1.2, 1.0, 0.85, 0.7)      # divider counts tried at these times code 0 at the clamp
SEG = 80e-9                            # pump segment: code or level set, mirrors settle, mean taken
SEG_MEAN = 20e-9                       # mean over the segment's last 20 ns


def pump_deck(vdd, at):
    """An UP-only and a DN-only pump, each on its own bias block, stepped together through the
    codes and the vctrl levels `at` (tag: volts) by a transient; the currents in the 0 V sources
    at vctrl are the pump's. A code-15 UP pump left free on its node, where only the clamp can
    source, settles at the clamp level."""
    codes = list(PUMP_CODES)
    tags = list(at)
    # each code opens with two segments at its first level that are not read (mirrors settle)
    segs = [(c, t) for c in codes for t in [tags[0]] * 2 + tags]
    lines = [f"vdd vdd 0 {vdd}", f"ven ben 0 {vdd}"]
    # code bits and the level, a PWL each, 0.5 ns edges at the segment starts
    def pwl(values):
        pts = [f"0 {values[0]:.5g}"]
        for i in range(1, len(values)):
            t = i * SEG
            pts.append(f"{t:.4e} {values[i - 1]:.5g} {t + 0.5e-9:.4e} {values[i]:.5g}")
        return "pwl(" + " ".join(pts) + ")"
    for k in range(4):
        lines.append(f"vicp{k} icp{k} 0 " + pwl([vdd * ((c >> k) & 1) for c, _ in segs]))
    lines.append("vlev lev 0 " + pwl([at[t] for _, t in segs]))
    for side in ("u", "d", "k"):
        b = f"b{side}"
        lines.append(f"x{b} ben {b}_ib {b}_ivco {b}_irep {b}_ildo {b}_vmid {b}_vfast {b}_vslow "
                     f"{b}_vlo {b}_vhi vdd 0 bias")
        lines += [f"v{b}a {b}_ivco vdd 0", f"v{b}b {b}_irep vdd 0", f"v{b}c {b}_ildo vdd 0"]
        up, upb, dn, dnb = {"u": ("vdd", "0", "0", "vdd"), "d": ("0", "vdd", "vdd", "0"),
                            "k": ("vdd", "0", "0", "vdd")}[side]
        icp = "vdd vdd vdd vdd" if side == "k" else "icp0 icp1 icp2 icp3"
        lines.append(f"xcp{side} {up} {upb} {dn} {dnb} {icp} 0 0 {b}_vmid {b}_vfast {b}_vslow "
                     f"{b}_ib vc{side} vdd 0 cp")
    for side in ("u", "d"):
        # 0 V source from the stepped level: its current is the pump's
        lines += [f"e{side} x{side} 0 lev 0 1", f"v{side} x{side} vc{side} 0"]
    lines.append("ck vck 0 1p")
    tend = len(segs) * SEG
    lines += [".options method=trap", f".tran 1n {tend:.4e} 0 2n"]
    for i, (c, t) in enumerate(segs):
        if i % (len(tags) + 2) < 2:
            continue
        t1, t2 = (i + 1) * SEG - SEG_MEAN, (i + 1) * SEG
        lines.append(f".meas tran iu{c}_{t} avg i(vu) from={t1:.4e} to={t2:.4e}")
        lines.append(f".meas tran id{c}_{t} avg i(vd) from={t1:.4e} to={t2:.4e}")
    lines.append(f".meas tran vclamp avg v(vck) from={tend - SEG_MEAN:.4e} to={tend:.4e}")
    return "\n".join(lines)


def filter_deck():
    """The loop filter's impedance from vctrl, an AC current in; vctrl biased at vmid through
    a teraohm."""
    return "\n".join(["vdd vdd 0 {vdd}", "xlpf vctrl vdd 0 lpf", "vb vb 0 0.75",
                      "rb vb vctrl 1e12", "iac 0 vctrl dc 0 ac 1", ".ac dec 5 100 1e9",
                      ".control", "run", "wrdata filter.txt v(vctrl)", "quit", ".endc"])


def filter_run(corner):
    """R, C1, C2 fitted to Y = j w C2 + 1 / (R + 1 / (j w C1)) over 100 Hz to 1 GHz."""
    spice.run(corner, "filter", filter_deck())
    rows = np.loadtxt(corner.dir / "filter" / "filter.txt", ndmin=2)
    if rows.shape[1] != 3 or rows.shape[0] < 20:
        raise spice.SimError("filter.txt: short or garbled")
    return blocks.fit_filter(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])


# ---- start-up and divider (their benches' decks, read only) ----------------------------------

def startup_run(corner):
    """Settling of bias levels, vrep and vdiv from en (benches/startup.py's deck and rule), in
    us; the settled rail and pass gate for the divider's count deck."""
    import startup
    # the pass gate recorded too; ends once settled, by 1 us (the sequencer's wait)
    body = startup.deck(extra=["xdiv.xldo.g"], t_stop=1e-6)
    spice.run(corner, "startup", body, parents=("divider",))
    cols = spice.read_wrdata(corner.dir / "startup" / "startup.dat")
    t = np.array(cols[0])
    names = ["en", "vdiv", "vrep"] + startup.LEVELS + ["g"]
    if len(cols) != 2 * len(names):
        raise spice.SimError("startup.dat: wrong column count")
    series = {k: np.array(cols[2 * i + 1]) for i, k in enumerate(names)}
    times = {k: startup.settle_time(t, series[k], startup.T_EN) for k in startup.NODES}
    tail = t >= t[-1] - 50e-9
    rail = {k: float(np.mean(series[k][tail])) for k in ("vdiv", "vrep", "g")}
    return startup.figures(times), rail


def rail_at_load(corner, vrep):
    """The regulator at the start-up run's vrep, swept in load: the rail's rest point against
    the cells' current (bench divider's load per GHz), so a count deck starts settled."""
    import divider_count
    circuit = "\n".join([divider_count.bias_lines(), "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
                         f"Vrep vrep 0 {vrep:.6g}", "xldo vrep en ibias vdiv vdd 0 ldo",
                         "Iload vdiv 0 10u"])
    spice.run_sweep(corner, "ldo_op", circuit, "\n".join([".dc Iload 10u 400u 5u", ".control",
                      "run", "wrdata wave.txt v(vdiv) v(xldo.g)", "quit", ".endc"]))
    cols = spice.read_wrdata(corner.dir / "ldo_op" / "wave.txt")
    iload, vdiv, g = np.array(cols[0]), np.array(cols[1]), np.array(cols[3])

    def ic(f):
        i = divider_count.UA_PER_GHZ * f / 1e9
        return {"vrep": vrep, "vdiv": float(np.interp(i, iload, vdiv)),
                "g": float(np.interp(i, iload, g))}
    return ic


def divider_counts(corner, f, ic):
    """Does the divider (bench divider's deck, its bias block and rail) count N = 20 at f?"""
    import divider_count
    decks = divider_count.count_decks(corner, [f], ic)
    name, body, kw = decks[0]
    spice.run(corner, name, body, **kw)
    ok, ns = divider_count.count_ok(corner, name, f, 30e-9 + 10.0 / f)
    log(f"divider at {f / 1e9:.3f} GHz: {'counts' if ok else 'FAILS'} {ns}")
    return ok


# ---- oscillator tables -----------------------------------------------------------------------

def interp(curve, v):
    """Piecewise-linear f(v) on measured points, linear beyond the ends."""
    xs = sorted(curve)
    ys = [curve[x] for x in xs]
    if v <= xs[0]:
        i = 0
    elif v >= xs[-1]:
        i = len(xs) - 2
    else:
        i = max(k for k in range(len(xs) - 1) if xs[k] <= v)
    return ys[i] + (ys[i + 1] - ys[i]) * (v - xs[i]) / (xs[i + 1] - xs[i])


def local_kvco(curve, centre):
    """|df/dv| by the +-25 mV central difference around a window point (Hz/V)."""
    return abs(curve[round(centre + DV, 3)] - curve[round(centre - DV, 3)]) / (2 * DV)


def law_fit(measured):
    """Capacitor law: the period goes linearly with code at each vctrl point.
    measured {code: {v: f}} -> {v: (a, b)} with 1/f = a + b code, and the worst residual."""
    codes = sorted(measured)
    fit, worst = {}, 0.0
    for v in TABLE_V:
        x = np.array(codes, float)
        y = np.array([1 / measured[c][v] for c in codes])
        b, a = np.polyfit(x, y, 1)
        fit[v] = (a, b)
        if len(codes) > 2:
            worst = max(worst, float(np.max(np.abs((a + b * x) - y) / y)))
    return fit, worst


def full_table(measured):
    """32 bands at TABLE_V: measured bands as measured, the rest from the capacitor law."""
    fit, worst = law_fit(measured)
    table = {}
    for code in range(blocks.NBANDS):
        if code in measured:
            table[code] = ({v: measured[code][v] for v in TABLE_V}, True)
        else:
            table[code] = ({v: 1 / (fit[v][0] + fit[v][1] * code) for v in TABLE_V}, False)
    return table, worst


def in_use(curve, vlo, vhi):
    """Divide ratios this band locks inside the window (vlo..vhi)."""
    fl, fh = interp(curve, vlo), interp(curve, vhi)
    return [n for n in NS if fh <= n * FREF <= fl]


# ---- parallel runs ---------------------------------------------------------------------------

def run_all(pool, calls):
    """calls {key: (fn, args)} -> {key: result}; the first failure raises."""
    futs = {pool.submit(fn, *args): key for key, (fn, args) in calls.items()}
    out = {}
    for fut in concurrent.futures.as_completed(futs):
        out[futs[fut]] = fut.result()
    return out


def tail_for(f_low, window):
    """Run after the last level's window: its NLAST rises inside the run down to f_low."""
    if not f_low > 0:
        raise ValueError(f"tail: frequency floor {f_low!r} not positive")
    return max(0.0, blocks.NLAST / f_low - window)


def tune(corner, code, volts, temp=None, name=None, window=blocks.WINDOW, f_vmid=None):
    step = TUNE_STEP if f_vmid is None else min(16e-12, 1 / (STEPS_CYCLE * 1.25 * f_vmid))
    f_low = PROBE_FLOOR if f_vmid is None else f_vmid / TAIL_MARGIN
    return blocks.tuning(corner, code, volts, temp, name, step, window, tail_for(f_low, window))


def probe_law(pts):
    """Every band's frequency at vmid by the capacitor law through the probes' {code: f}."""
    b = (1 / pts[PROBES[1]] - 1 / pts[PROBES[0]]) / (PROBES[1] - PROBES[0])
    a = 1 / pts[PROBES[0]] - b * PROBES[0]
    return {c: 1 / (a + b * c) for c in range(blocks.NBANDS)}


def measure(corner):
    """Every block figure that the model needs, at the corner."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs())
    m = {}
    own = corner.temp
    # start-up (the longest run) beside all the rest
    f_start = pool.submit(startup_run, corner)
    first = run_all(pool, {
        "levels": (blocks.levels, (corner,)),
        "filter": (filter_run, (corner,)),
        **{("probe", c): (tune, (corner, c, [0.75], None, f"probe_b{c:02d}", PROBE_WINDOW)) for c in PROBES},
    })
    lv = first["levels"]
    m["levels"] = lv
    r, c1, c2, fit_err = first["filter"]
    log(f"filter lpf alone (not used by the loop): R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, "
        f"C2 {c2 * 1e12:.3f} pF (fit within {100 * fit_err:.2f}%)")

    # candidates: the capacitor law through the two probes at vmid, the window about +-8%
    pts = {c: first[("probe", c)][0][1] for c in PROBES}
    guess = probe_law(pts)
    cand = [c for c in range(blocks.NBANDS)
            if 16 * FREF / 1.08 <= guess[c] <= 20 * FREF * 1.08]
    if not cand:
        raise spice.SimError("no band near 0.8 to 1.0 GHz by the probes' law")
    log(f"probes at vmid: " + ", ".join(f"band {c} {pts[c] / 1e9:.4f} GHz" for c in PROBES) +
        f"; candidate bands {cand}")

    calls = {("tune", c): (tune, (corner, c, list(TUNE_V), None, None, blocks.WINDOW, guess[c]))
             for c in cand}
    calls["pump"] = (spice.run, (corner, "pump", pump_deck(corner.vdd, {
        "lo": lv["vlo"], "mid": lv["vmid"], "hi": lv["vhi"]})))
    for t in TEMPS:
        if t != own:
            calls[("levels", t)] = (blocks.levels, (corner, t))
    res = run_all(pool, calls)
    curves = {c: dict((round(v, 3), f) for v, f in res[("tune", c)]) for c in cand}
    # extend while an end band is still in use
    while True:
        used = {c: in_use(curves[c], lv["vlo"], lv["vhi"]) for c in curves}
        more = []
        lo, hi = min(curves), max(curves)
        if used[lo] and lo > 0:
            more.append(lo - 1)
        if used[hi] and hi < blocks.NBANDS - 1:
            more.append(hi + 1)
        if not more:
            break
        log(f"bands {more} added: an end band is in use")
        r2 = run_all(pool, {c: (tune, (corner, c, list(TUNE_V), None, None, blocks.WINDOW,
                                        guess[c])) for c in more})
        for c in more:
            curves[c] = dict((round(v, 3), f) for v, f in r2[c])
    used = {c: n for c, n in used.items() if n}
    if not used:
        raise spice.SimError("no band locks any N = 16..20 inside the window")
    m["curves"], m["used"] = curves, used
    pump = res["pump"]
    m["pump"] = {code: {tag: (pump[f"iu{code}_{tag}"], pump[f"id{code}_{tag}"])
                        for tag in ("lo", "mid", "hi")} for code in PUMP_CODES}
    m["vclamp"] = pump["vclamp"]
    m["levels_t"] = {own: lv}
    for t in TEMPS:
        if t != own:
            m["levels_t"][t] = res[("levels", t)]

    # drift tables at the other temperatures: four bands over the reach, the rest by the law;
    # the oscillator on code 0 at the clamp for the divider's count
    lo, hi = min(used), max(used)
    spread = [max(0, lo - 3), lo + (hi - lo) // 3, lo + 2 * (hi - lo) // 3 + 1,
              min(blocks.NBANDS - 1, hi + 3)]
    spread = sorted(set(spread))
    calls = {}
    for t in TEMPS:
        if t != own:
            for c in spread:
                calls[("drift", t, c)] = (tune, (corner, c, list(TABLE_V), t, None, blocks.WINDOW,
                                                 curves[c][0.75] if c in curves else guess[c]))
    # the filter as the loop sees it: everything on vctrl at vlo and vhi of every band in use
    table = read_icp_table()
    for band in used:
        for tag in ("lo", "hi"):
            calls[("vctrl", band, tag)] = (blocks.vctrl_filter, (corner, band, table[band],
                                                                 lv[f"v{tag}"]))
    # the PFD and pump's charge a cycle about the rest offset: their gain at lock, per level
    for tag in ("lo", "hi"):
        calls[("charge", tag)] = (blocks.charge_sweep, (corner, GAIN_CODE, lv[f"v{tag}"],
                                                        GAIN_OFFSETS))
    calls["clamp0"] = (blocks.tuning, (corner, 0, [m["vclamp"]], None, "tune_clamp0",
                                       blocks.TSTEP, blocks.WINDOW,
                                       tail_for(guess[0] / TAIL_MARGIN, blocks.WINDOW)))
    res = run_all(pool, calls)
    m["measured_t"] = {own: {c: {v: curves[c][v] for v in TABLE_V} for c in curves}}
    for t in TEMPS:
        if t != own:
            m["measured_t"][t] = {c: dict(res[("drift", t, c)]) for c in spread}
    m["vctrl_fit"] = {(band, tag): res[("vctrl", band, tag)] for band in used for tag in ("lo", "hi")}
    # gain at lock over the DC current, applied to every code (1.58 at codes 5, 8 and 11 alike at
    # tt and 0.75 V in a design run)
    m["gain_ratio"] = {}
    for tag in ("lo", "hi"):
        curve = loopmodel.charge_curve(*res[("charge", tag)])
        gain = loopmodel.curve_gain(curve)
        m["gain_ratio"][tag] = gain / icp_at(m, GAIN_CODE, tag)
        log(f"PFD and pump at v{tag}: rest offset {curve['d0'] * 1e12:.2f} ps, gain at lock "
            f"{gain * 1e6:.2f} uA on code {GAIN_CODE}, "
            f"{m['gain_ratio'][tag]:.3f} times its DC current")
    fclamp0 = res["clamp0"][0][1]
    m["fclamp0"] = fclamp0
    log(f"oscillator on code 0 at the clamp ({m['vclamp']:.3f} V): {fclamp0 / 1e9:.3f} GHz")

    m["startup"], rail = f_start.result()
    m["rail"] = rail
    settle = m["startup"]["settle_us"] * 1e-6
    m["settle_s"] = settle
    log(f"start-up: slowest node settles in {settle * 1e6:.3f} us; rail vrep {rail['vrep']:.4f} "
        f"vdiv {rail['vdiv']:.4f} V")
    # divider: counts at 1.2 x the clamp frequency on code 0, else the highest of a few lower ones
    m["div_fmax"] = None
    ic = rail_at_load(corner, rail["vrep"])
    for k in DIV_TRIES:
        if divider_counts(corner, k * fclamp0, ic):
            m["div_fmax"], m["div_ratio"] = k * fclamp0, k
            break
    if m["div_fmax"] is None:
        raise spice.SimError(f"divider counts at none of {DIV_TRIES} x {fclamp0 / 1e9:.3f} GHz")
    pool.shutdown()
    return m


# ---- the loop at every band in use -----------------------------------------------------------

def icp_at(m, code, tag):
    iu, idn = m["pump"][code][tag]
    return (abs(iu) + abs(idn)) / 2


def loop_points(m, table):
    """Loop parameters at vlo and vhi of every band in use, for each N it locks inside the window."""
    lv = m["levels"]
    pts = []
    for band, ns in sorted(m["used"].items()):
        code = table[band]
        if code not in m["pump"]:
            raise ValueError(f"pump code {code} of band {band} not measured")
        for tag, centre, vmeas in (("lo", 0.50, lv["vlo"]), ("hi", 1.00, lv["vhi"])):
            kv = local_kvco(m["curves"][band], centre)
            r, c1, c2, g, _ = m["vctrl_fit"][(band, tag)]
            for n in ns:
                pts.append({"band": band, "n": n, "point": tag, "vctrl_v": vmeas,
                            "icp_a": m["gain_ratio"][tag] * icp_at(m, code, tag),
                            "icp_dc_a": icp_at(m, code, tag), "icp_code": code,
                            "r_ohm": r, "c1_f": c1, "c2_f": c2,
                            "g_shunt_s": g, "kvco_hz_per_v": kv, "fref_hz": FREF,
                            "f_hz": interp(m["curves"][band], vmeas)})
    return pts


def judge(pts):
    """bandwidth and peaking at every point; the worst of each."""
    for p in pts:
        p["bw_hz"] = loopmodel.bandwidth_hz(p)
        p["peak_db"] = loopmodel.peaking_db(p)
        p["pm_deg"] = loopmodel.phase_margin_deg(p)
    lo = min(pts, key=lambda p: p["bw_hz"])
    hi = max(pts, key=lambda p: p["bw_hz"])
    pk = max(pts, key=lambda p: p["peak_db"])
    # the figure: the end with less room to its limit (1.3 and 3 MHz), on a log scale
    worst = lo if math.log(lo["bw_hz"] / 1.3e6) <= math.log(3e6 / hi["bw_hz"]) else hi
    return worst, lo, hi, pk


# ---- files -----------------------------------------------------------------------------------

def write_csv(corner, m):
    """Per-corner measurements for model/icp_table.py."""
    with open(corner.dir / "model_bands.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "band", "n_list", "point", "vctrl_v", "f_hz", "kvco_hz_per_v",
                    "r_ohm", "c1_f", "c2_f", "g_shunt_s"])
        lv = m["levels"]
        for band, ns in sorted(m["used"].items()):
            for tag, centre, vmeas in (("lo", 0.50, lv["vlo"]), ("hi", 1.00, lv["vhi"])):
                r, c1, c2, g, _ = m["vctrl_fit"][(band, tag)]
                w.writerow([corner.name, band, " ".join(map(str, ns)), tag, f"{vmeas:.5f}",
                            f"{interp(m['curves'][band], vmeas):.6e}",
                            f"{local_kvco(m['curves'][band], centre):.6e}",
                            f"{r:.6e}", f"{c1:.6e}", f"{c2:.6e}", f"{g:.6e}"])
    with open(corner.dir / "model_pump.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "code", "point", "iup_a", "idn_a"])
        for code in PUMP_CODES:
            for tag in ("lo", "mid", "hi"):
                iu, idn = m["pump"][code][tag]
                w.writerow([corner.name, code, tag, f"{abs(iu):.6e}", f"{abs(idn):.6e}"])


def write_params(corner, m, table, at):
    """The corner's parameter file for the logic's bench; the filter as fitted on vctrl at the
    loop point `at` (band, tag)."""
    r, c1, c2, _, _ = m["vctrl_fit"][at]
    lv = m["levels"]
    codes = sorted(set(table[b] for b in m["used"]))
    step = np.mean([icp_at(m, c, "mid") / c for c in codes])
    common = max(codes, key=lambda c: sum(1 for b in m["used"] if table[b] == c))
    iu, idn = m["pump"][common]["mid"]
    mismatch = (abs(iu) - abs(idn)) / ((abs(iu) + abs(idn)) / 2)
    lines = [f"# parameters of Jolt-Replica at corner {corner.name} (bench model)",
             "# measured at this corner's process and supply; units SI",
             f"fref_hz      {FREF:.6g}",
             f"vdd_v        {corner.vdd:.4g}",
             f"temp_c       {corner.temp:g}",
             f"icp_step_a   {step:.5e}",
             f"icp_mismatch {mismatch:.5f}",
             f"r_ohm        {r:.5g}",
             f"c1_f         {c1:.5e}",
             f"c2_f         {c2:.5e}",
             f"vmid_v       {lv['vmid']:.5f}",
             f"vfast_v      {lv['vfast']:.5f}",
             f"vslow_v      {lv['vslow']:.5f}",
             f"vclamp_v     {m['vclamp']:.5f}",
             f"settle_us    {m['settle_s'] * 1e6:.4f}",
             f"# divider: shown to count at this input frequency ({m['div_ratio']:g} x code 0 at the "
             f"clamp, {m['fclamp0']:.4e} Hz)",
             f"div_fmax_hz  {m['div_fmax']:.5e}"]
    for t in sorted(m["levels_t"]):
        l = m["levels_t"][t]
        lines.append(f"levels {t:g} {l['vlo']:.5f} {l['vhi']:.5f}")
    for t in sorted(m["measured_t"]):
        table_t, worst = full_table(m["measured_t"][t])
        meas = sorted(m["measured_t"][t])
        lines.append(f"# bands at {t:g} C: measured {' '.join(map(str, meas))}; the others fitted "
                     f"by the capacitor law (period linear in code, residual {100 * worst:.2f}%)")
        for code in range(blocks.NBANDS):
            f, _ = table_t[code]
            lines.append(f"band {t:g} {code} " + " ".join(f"{f[v]:.6e}" for v in TABLE_V))
    path = corner.dir / f"params_{corner.name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_logic(path):
    """The logic's SystemVerilog bench on this corner's parameters: its figures."""
    cmd = [sys.executable, str(ROOT / "tb" / "logic.py"), "--params", str(path), "--model"]
    env = dict(os.environ, JOLT_JOBS=str(jobs()))          # the bench's own share
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=env)
    (path.parent / "logic_model.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise spice.SimError(f"logic bench on {path.name} exited {proc.returncode}; "
                             f"see {path.parent / 'logic_model.log'}")
    vals = {}
    for line in proc.stdout.splitlines():
        mm = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
        if mm:
            vals[mm.group(1)] = float(mm.group(2))
    need = ("lock_time_us", "drift_losses", "drift_steps")
    missing = [k for k in need if k not in vals]
    if missing:
        raise spice.SimError(f"logic bench printed no {missing}")
    return vals


def main():
    corner = spice.Corner()
    table = read_icp_table()
    m = measure(corner)
    lv = m["levels"]
    log(f"levels: vlo {lv['vlo']:.4f} vmid {lv['vmid']:.4f} vhi {lv['vhi']:.4f} vfast "
        f"{lv['vfast']:.4f} vslow {lv['vslow']:.4f}; clamp {m['vclamp']:.4f} V; settle "
        f"{m['settle_s'] * 1e6:.3f} us")
    for band in sorted(m["curves"]):
        cv = m["curves"][band]
        log(f"band {band:2d}: f {interp(cv, lv['vhi']) / 1e9:.4f} / {cv[0.75] / 1e9:.4f} / "
            f"{interp(cv, lv['vlo']) / 1e9:.4f} GHz at vhi/vmid/vlo; Kvco "
            f"{local_kvco(cv, 1.00) / 1e9:.4f} / {local_kvco(cv, 0.75) / 1e9:.4f} / "
            f"{local_kvco(cv, 0.50) / 1e9:.4f} GHz/V; N in window {m['used'].get(band, [])}")
    for code in PUMP_CODES:
        log(f"pump code {code:2d}: " + ", ".join(
            f"{tag} up {abs(m['pump'][code][tag][0]) * 1e6:.2f} dn {abs(m['pump'][code][tag][1]) * 1e6:.2f}"
            for tag in ("lo", "mid", "hi")) + " uA")
    write_csv(corner, m)
    pts = loop_points(m, table)
    worst, lo, hi, pk = judge(pts)
    for p in pts:
        log(f"loop band {p['band']:2d} N {p['n']} at v{p['point']}: gain at lock "
            f"{p['icp_a'] * 1e6:.2f} uA (DC {p['icp_dc_a'] * 1e6:.2f} uA), "
            f"Kvco {p['kvco_hz_per_v'] / 1e9:.4f} GHz/V, C2 {p['c2_f'] * 1e12:.3f} pF, shunt "
            f"{1e-6 / p['g_shunt_s'] if p['g_shunt_s'] > 0 else math.inf:.1f} MOhm: "
            f"{p['bw_hz'] / 1e6:.3f} MHz, {p['peak_db']:.3f} dB, {p['pm_deg']:.1f} deg")
    pm = min(pts, key=lambda p: p["pm_deg"])
    spice.figure("bw_mhz", worst["bw_hz"] / 1e6)
    spice.figure("bw_min_mhz", lo["bw_hz"] / 1e6)
    spice.figure("bw_max_mhz", hi["bw_hz"] / 1e6)
    spice.figure("peaking_db", pk["peak_db"])
    spice.figure("pm_min_deg", pm["pm_deg"])
    spice.figure("bands_in_use", len(m["used"]))
    for tag in ("lo", "hi"):
        spice.figure(f"pump_gain_ratio_{tag}", m["gain_ratio"][tag])
    dc = [loopmodel.bandwidth_hz(dict(p, icp_a=p["icp_dc_a"])) for p in pts]
    spice.figure("bw_dc_min_mhz", min(dc) / 1e6)
    spice.figure("bw_dc_max_mhz", max(dc) / 1e6)
    for k, v in m["startup"].items():             # settle_us: row c1_startup
        spice.figure(k, v)
    spice.figure("div_clamp_ratio", m["div_ratio"])
    path = write_params(corner, m, table, (worst["band"], worst["point"]))
    log(f"parameters written: {path}")

    failed = []
    try:
        vals = run_logic(path)
        for k in sorted(vals):
            spice.figure(k, vals[k])
    except spice.SimError as err:
        failed.append(str(err))
        log(f"logic: {err}")

    noise_py = Path(__file__).resolve().parent / "noise.py"
    if noise_py.exists():
        import noise
        p = dict(lo)
        p["f0_hz"] = p["n"] * FREF
        p["vdiv_v"] = m["rail"]["vdiv"]              # the start-up run's settled rail
        if corner.name == "tt":
            out = noise.jitter(corner, p)
            for k in sorted(out):
                if k != "jitter_ps" and k.startswith("jitter_"):
                    spice.figure(k, out[k])
            spice.figure("jitter_ps", out["jitter_ps"])
        spice.figure("supply_jitter_pp_ps", noise.supply_jitter(corner, p))
    else:
        log("noise budget absent: jitter figures not printed")
    if failed:
        raise spice.SimError("; ".join(failed))
    return 0
