# ---------------------------------------------------------------------------------------------
# loop_bench.py: whole transistor loop, phase step from a preset
# ---------------------------------------------------------------------------------------------
import concurrent.futures
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import lock  # noqa: E402
import loopmodel  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ICP_TABLE = ROOT / "rtl" / "icp_table.mem"

# frequency plan
FREF = 50e6                # reference, Hz
N = 20                     # divide ratio (p = 4)
ICP_UNIT = 5e-6            # pump current a code step, A


# phase step
STEP = 0.5e-9              # reference leads fb, s
T_LOOP = 1.6e-6            # step to the window's last edge, s
T_TAIL = 10e-9             # half a cycle past it
WINDOW = 40                # reference cycles judged

# preset
WIN_V = (0.40, 1.10)       # control window, V
COARSE_DV = 0.05           # tuning curve step, V
SLOPE_DV = 0.025           # local slope, +-V
RAIL_IC = 1.16             # replica and divider rails, DC start
T_SETTLE = 150e-9          # rails and divider settle, pump off
T_SAVE = 45e-9             # state kept: two fb edges
T_AFTER = 2e-9             # restart this long after an fb edge
T_TRIM = 45e-9             # each trim settle, filter moved
TRIM_PPM = 50              # trim goal before the step
T_SKIP = 10e-9             # restart transient, not timed
TRIM_MAX = 3               # trim steps at most

# transient
MAX_STEP = 20e-12          # 50 points a 1 GHz cycle
OPTIONS = "method=trap reltol=2e-3"
KLU = True                 # sparse solver, checked at tt
RSHUNT = 1e12              # DC start only: 1 pA a volt, 1 ms on 1 fF
# no DC point: a 10 ps transient fallback, not 10 us, and the log says so (runlog fails it)
OPTRAN = "optran 0 1 1 2e-13 1e-11 0"

# the PFD and pump's charge a cycle: offsets about the step's path (reference leading positive)
CHARGE_OFFSETS = tuple(x * 1e-12 for x in (-300, -60, -30, -15, 0, 15, 30, 60, 150, 350, 700))


def icp_code(band):
    """Pump code of a band, from the table the logic reads."""
    rows = [r.split("//")[0].strip() for r in ICP_TABLE.read_text().splitlines()]
    rows = [r for r in rows if r]
    if len(rows) != 32:
        raise ValueError(f"{ICP_TABLE}: {len(rows)} rows, want 32")
    return int(rows[band], 16)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def lock_point(curve, f_target):
    """Control voltage where a tuning curve meets f_target (linear between points)."""
    v = np.array([p[0] for p in curve])
    f = np.array([p[1] for p in curve])
    order = np.argsort(v)
    v, f = v[order], f[order]
    s = f - f_target
    hit = np.nonzero(s[:-1] * s[1:] <= 0)[0]
    if len(hit) == 0:
        raise RuntimeError(f"band does not reach {f_target / 1e9:.4f} GHz inside "
                           f"{v[0]:.3f}..{v[-1]:.3f} V (f {f.min() / 1e9:.4f}..{f.max() / 1e9:.4f} GHz)")
    i = hit[0]
    return v[i] + (f_target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])


def preset(corner):
    """Band, lock voltage and local gain at the corner, from the measured bands."""
    f_target = N * FREF
    code, visited = blocks.pick_band(corner, n=N)
    for c, f in visited:
        print(f"preset: search visits band {c:2d}, {f / 1e9:.4f} GHz at vmid", file=sys.stderr)
    print(f"preset: band {code} from blocks.pick_band (binary search, bands measured at vmid "
          f"at {corner.name})", file=sys.stderr)
    nv = int(round((WIN_V[1] - WIN_V[0]) / COARSE_DV)) + 1
    coarse = blocks.tuning(corner, code, [round(WIN_V[0] + k * COARSE_DV, 3) for k in range(nv)])
    v0 = lock_point(coarse, f_target)
    fine = blocks.tuning(corner, code, [v0 - SLOPE_DV, v0, v0 + SLOPE_DV])
    v_lock = lock_point(sorted(coarse + fine), f_target)
    (va, fa), _, (vb, fb) = sorted(fine)
    kvco = abs((fb - fa) / (vb - va))
    for v, f in sorted(coarse + fine):
        print(f"preset: band {code} tuning {v:.4f} V {f / 1e9:.5f} GHz", file=sys.stderr)
    print(f"preset: lock voltage {v_lock:.4f} V, local Kvco {kvco / 1e9:.4f} GHz/V "
          f"(blocks.tuning at {corner.name})", file=sys.stderr)
    return code, v_lock, kvco


def pump_current(corner, icp, v):
    """Mean of UP and DN currents of the pump's code at v, A."""
    code = " ".join("vdd" if b else "0" for b in bits(icp, 4))
    body = ["vdd vdd 0 {vdd}", "ven ben 0 {vdd}", f"vsw vsw 0 {v:.5f}"]
    for side, sw in (("u", "vdd 0 0 vdd"), ("d", "0 vdd vdd 0")):
        body += [f"xb{side} ben ib{side} ivco{side} irep{side} ildo{side} vmid{side} vfast{side} "
                 f"vslow{side} vlo{side} vhi{side} vdd 0 bias",
                 f"vb{side}a ivco{side} vdd 0", f"vb{side}b irep{side} vdd 0",
                 f"vb{side}c ildo{side} vdd 0",
                 f"xcp{side} {sw} {code} 0 0 vmid{side} vfast{side} vslow{side} ib{side} "
                 f"vc{side} vdd 0 cp",
                 f"v{side} vsw vc{side} 0                   $ pump current"]
    body += [f".dc vsw {v - 0.01:.5f} {v + 0.01:.5f} 0.01",
             f".meas dc iu find i(vu) at={v:.5f}", f".meas dc idn find i(vd) at={v:.5f}"]
    r = spice.run(corner, "pump", "\n".join(body), want=["iu", "idn"])
    print(f"preset: pump code {icp} at {v:.4f} V: UP {abs(r['iu']) * 1e6:.2f} uA, "
          f"DN {abs(r['idn']) * 1e6:.2f} uA", file=sys.stderr)
    return (abs(r["iu"]) + abs(r["idn"])) / 2


BIAS_RAMP = ["vdd vdd 0 pwl(0 0 1u {vdd})                     $ supply ramp from 0 V",
             "ven en 0 pwl(0 0 1u {vdd})",
             "xbias en icp ivco irep ibias vmid vfast vslow vlo vhi vdd 0 bias",
             "ricp vdd icp 1", "rivco vdd ivco 1", "rirep vdd irep 1", "ribias vdd ibias 1",
             ".options method=trap klu", ".tran 10n 20u 0 10n",
             ".meas tran ng avg v(xbias.ng) from=18u to=20u",
             ".meas tran ngpp pp v(xbias.ng) from=18u to=20u"]


def bias_ng(corner):
    """The bias core's OTA output where the block settles alone from a supply ramp, V."""
    v = spice.run(corner, "bias_ramp", "\n".join(BIAS_RAMP), want=["ng", "ngpp"])
    if v["ngpp"] > 1e-5:
        raise spice.SimError(f"bias_ramp: ng still moves {v['ngpp']:.2e} V in the last 2 us")
    return v["ng"]


def start_ic(netlist, ng):
    """.ic lines of the DC start's dynamic nodes, the same at every N and band: divider clock
    low, QA = QB = 0 in the four cells, the band plates at 0 V, the bias core's OTA at ng."""
    try:
        flat = "xc1_qa" in Path(netlist).read_text().lower()      # drawn head: flat names
    except OSError as e:
        raise spice.SimError(f"netlist: {e}") from None
    head = "xpll.xdiv.xhead.xc{}_" if flat else "xpll.xdiv.xhead.xc{}."
    c1, c2 = head.format(1), head.format(2)
    return ["* DC start: nodes that no device sets while the clock stands (doc/failures.md)",
            ".ic v(xpll.xvco.ra)=0 v(xpll.xvco.rb)=0              $ divider clock low",
            f"+ v({c1}qa)=0 v({c1}qbb)={{vdd}}                      $ cell 1: QA = QB = 0",
            f"+ v({c2}qa)=0 v({c2}qbb)={RAIL_IC}",
            f"+ v(xpll.xdiv.xtail.xc3.qa)=0 v(xpll.xdiv.xtail.xc3.qbb)={RAIL_IC}",
            f"+ v(xpll.xdiv.xtail.xc4.qa)=0 v(xpll.xdiv.xtail.xc4.qbb)={RAIL_IC}"] + \
        ["+ " + " ".join(f"v(xpll.xvco.c{i}_{k})=0" for k in range(5)) for i in (1, 2, 3)] + \
        [f"+ v(xpll.xbias.ng)={ng:.6g}                           $ bias core, settled alone"]


def pll_deck(code, icp, v0, t_ref, t_stop, record, state=None, t_save=0.0, start=None, n=N):
    """Deck body: jolt_pll from the preset at divide ratio n; t_ref None holds the reference low.

    state None: from the DC point (rails started, rings kicked, `start` the start_ic lines);
    else every node of `state` held at its value for the operating point, the filter at v0."""
    src = ["vdd vdd 0 {vdd}"]
    if t_ref is None:
        src += ["vrefsrc refsrc 0 0                               $ held low: PFD idle"]
    else:
        src += [f"vrefsrc refsrc 0 pulse(0 1.8 {t_ref:.6e} 0.5n 0.5n 9.5n 20n)   $ 50 MHz, 500 ps edges"]
    src += ["rref refsrc ref_in 50                            $ source impedance",
            "cref ref_in 0 1p                                 $ pad and trace"]
    ctl = {}
    ctl.update({f"b{i}": v for i, v in enumerate(bits(code, 5))})
    ctl.update({f"icp{i}": v for i, v in enumerate(bits(icp, 4))})
    ctl.update({f"p{i}": v for i, v in enumerate(bits(n - 16, 4))})
    ctl.update({"hold0": 0, "hold1": 0, "en": 1})
    src += ["* control words"]
    src += [f"v{k} {k} 0 {'{vdd}' if v else 0}" for k, v in ctl.items()]
    src += ["xpll ref_in clk_out ref_clk fb below above b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3",
            "+ p0 p1 p2 p3 hold0 hold1 en vdd 0 jolt_pll",
            "cload clk_out 0 200f                             $ core clock load"]
    if state is None:
        src += ["* DC start: filter at the lock voltage, rings kicked, rails started",
                f".ic v(xpll.vctrl)={v0:.5f} v(xpll.xlpf.nz)={v0:.5f} v(xpll.xvco.n1)=0",
                f"+ v(xpll.xdiv.xrep.n1)=0 v(xpll.xdiv.xrep.n2)={RAIL_IC} v(xpll.xdiv.xrep.n3)=0",
                f"+ v(xpll.vrep)={RAIL_IC} v(xpll.xdiv.xrep.vr)={RAIL_IC} v(xpll.vdiv)={RAIL_IC}"]
        if start is None:
            raise ValueError("DC start without its start_ic lines")
        src += start
    else:
        ic = {n: (v0 if n == "xpll.vctrl" or n.startswith("xpll.xlpf.") else x)
              for n, x in state.items()}
        src += ["* restart: settled state, filter at v0; PFD and pump free", ".ic"]
        src += [f"+ v({n})={x:.7g}" for n, x in sorted(ic.items())]
        # PFD reset: its latches take either state at the DC point
        src += ["+ v(xpll.xpfd.uq)=0 v(xpll.xpfd.uqb)={vdd} v(xpll.xpfd.dq)=0 v(xpll.xpfd.dqb)={vdd}"]
    options = OPTIONS + (" klu" if KLU else "")
    if state is None:
        options += f" rshunt={RSHUNT:.0e}"     # DC start
        record = [r + "\n" + OPTRAN if r == ".control" else r for r in record]
    src += [f".options {options}", f".tran 5p {t_stop:.6e} {t_save:.6e} {MAX_STEP:.3g}"]
    return "\n".join(src + record), ctl


def read_raw(path):
    """Names and values of an ngspice binary raw file."""
    data = Path(path).read_bytes()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise spice.SimError(f"{path}: not a binary raw file")
    lines = head.decode().splitlines()
    nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
    npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
    k = lines.index("Variables:")
    names = [lines[k + 1 + i].split("\t")[2] for i in range(nvar)]
    if len(body) < 8 * nvar * npts:
        raise spice.SimError(f"{path}: {len(body)} bytes, want {8 * nvar * npts}")
    return names, np.frombuffer(body[:8 * nvar * npts], dtype="<f8").reshape(npts, nvar)


def held(name):
    """Nodes kept from the settled state: the loop's blocks but the PFD, pump and filter."""
    if not name.startswith("v(") or "#" in name:
        return False
    node = name[2:-1]
    if node in ("clk_out", "fb", "above", "below"):
        return True
    free = ("xpll.xpfd.", "xpll.xcp.", "xpll.xref.", "xpll.xlpf.")
    return node.startswith("xpll.") and not node.startswith(free) and \
        node not in ("xpll.up", "xpll.upb", "xpll.dn", "xpll.dnb", "xpll.vctrl")


def ref_delay(corner):
    """Reference source start to ref_clk's edge at the PFD input, s."""
    t0 = 2e-9
    body = ["vdd vdd 0 {vdd}",
            f"vrefsrc refsrc 0 pulse(0 1.8 {t0:.4g} 0.5n 0.5n 9.5n 20n)",
            "rref refsrc ref_in 50", "cref ref_in 0 1p",
            "xref ref_in ref_clk vdd 0 refbuf",
            "xpfd ref_clk 0 up upb dn dnb vdd 0 pfd          $ the PFD input as load",
            "cw ref_clk 0 6f                                  $ wire load as in jolt_pll",
            f".meas tran tref when v(ref_clk)={corner.vdd / 2:.4g} rise=1",
            ".options method=trap",
            ".tran 1p 6n 0 2p"]
    v = spice.run(corner, "refdelay", "\n".join(body), want=["tref"])
    return v["tref"] - t0


def timed_run(corner, name, body, **kw):
    """spice.run with its core time (minutes of the ngspice child)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    v = spice.run(corner, name, body, **kw)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return v, cpu, (time.monotonic() - wall) / 60


def edge_rate_ppm(edges, period):
    """Rate of a train of rising edges against 1/period, ppm (slope of a line through them)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 8 or np.any(np.diff(edges) <= 0):
        raise spice.SimError(f"{len(edges)} edges, or out of order: no rate")
    k = np.arange(len(edges))
    slope = np.polyfit(k, edges, 1)[0]
    return 1e6 * (period / slope - 1)


def settle(corner, code, v, state=None, name="settle"):
    """Pump off, reference low: rails, bias and divider settle with the filter at v.

    From the DC point the rails and bias settle first, so the loop starts from a settled state
    just after a full-count fb edge. state None: from the DC point for T_SETTLE; else from that
    state, the filter at v, for T_TRIM."""
    half = corner.vdd / 2
    t_end = T_SETTLE if state is None else T_TRIM
    rec = [".control", "set filetype=binary", "run", f"write {name}.raw", "quit", ".endc"]
    start = start_ic(corner.netlist, bias_ng(corner)) if state is None else None
    body, _ = pll_deck(code, 0, v, None, t_end, rec, state, t_save=t_end - T_SAVE, start=start)
    _, cpu, wall = timed_run(corner, name, body, parents=("divider", "pll"))
    names, d = read_raw(corner.dir / name / f"{name}.raw")
    t = d[:, names.index("time")]
    fb = lock.crossings(t, d[:, names.index("v(fb)")], half)
    if len(fb) < 2:
        raise spice.SimError(f"{name}: {len(fb)} fb edges in the last {T_SAVE * 1e9:.0f} ns")
    period = np.diff(fb)
    if np.any(np.abs(period * FREF - 1) > 0.1):
        raise spice.SimError(f"{name}: fb periods {np.round(period * 1e9, 3)} ns, not N cycles")
    i = int(np.searchsorted(t, fb[-2] + T_AFTER))
    new = {n[2:-1]: float(d[i, k]) for k, n in enumerate(names) if held(n)}
    new["xpll.vctrl"] = v
    new.update({n[2:-1]: v for n in names if n.startswith("v(xpll.xlpf.") and "#" not in n})
    if "xpll.xlpf.nz" not in new:
        raise spice.SimError(f"{name}: the filter's inner node is not in the saved state")
    t_next = fb[-1] - t[i]
    # oscillator's rate from every clk_out edge: the divider's delay moves with its rail
    out = lock.crossings(t, d[:, names.index("v(clk_out)")], half)
    ppm = edge_rate_ppm(out[out > t[0] + T_SKIP], 1 / (N * FREF))
    ppm_fb = 1e6 * (1 / (period[-1] * FREF) - 1)
    vdiv = d[i, names.index("v(xpll.vdiv)")]
    moved = d[-1, names.index("v(xpll.vdiv)")] - d[0, names.index("v(xpll.vdiv)")]
    print(f"{name}: filter at {v:.5f} V, pump off: clk_out {ppm:.0f} ppm from N x fref (line "
          f"through {np.sum(out > t[0] + T_SKIP)} edges); last fb period {1e-6 / period[-1]:.4f} "
          f"MHz, {ppm_fb:.0f} ppm", file=sys.stderr)
    print(f"{name}: {t_end * 1e9:.0f} ns, {cpu:.2f} core-min ({wall:.2f} min wall), "
          f"{cpu / (t_end * 1e6):.1f} core-min/us with the operating point; fb periods "
          f"{np.round(period * 1e9, 3)} ns; state at {t[i] * 1e9:.3f} ns ({len(new)} nodes), vdiv "
          f"{vdiv:.4f} V (moved {moved * 1e3:.1f} mV in the last {T_SAVE * 1e9:.0f} ns), next fb "
          f"edge {t_next * 1e9:.4f} ns later", file=sys.stderr)
    return new, t_next, period[-1] - 1 / FREF, ppm


def trim_step(v, ppm, slope):
    """Next filter voltage: the frequency error over the local slope (ppm a volt)."""
    if slope == 0:
        raise RuntimeError("trim: zero slope, frequency does not move with the filter")
    return v - ppm / slope


def trim(corner, code, v0, ppm0, kvco, state):
    """Trim the filter by the loop's own fb rate until within TRIM_PPM, at most TRIM_MAX steps.

    The first step takes the band's slope from blocks.tuning (f falls as vctrl rises); each
    later one the slope measured between the last two settles."""
    slope = -kvco / (N * FREF) * 1e6          # ppm a volt
    v, ppm, t_fb, drift = v0, ppm0, None, None
    for k in range(1, TRIM_MAX + 1):
        if abs(ppm) <= TRIM_PPM and t_fb is not None:
            break
        v_new = trim_step(v, ppm, slope)
        state, t_fb, drift, ppm_new = settle(corner, code, v_new, state, f"trim{k}")
        print(f"preset: trim {k}: {v:.5f} V -> {v_new:.5f} V on a slope of {slope / 1e3:.2f} "
              f"ppm/mV: {ppm:.0f} ppm -> {ppm_new:.0f} ppm", file=sys.stderr)
        if v_new != v:
            measured = (ppm_new - ppm) / (v_new - v)
            # kept only with the band's sign and within 3x of it
            if 1 / 3 < measured / slope < 3:
                slope = measured
        v, ppm = v_new, ppm_new
    if abs(ppm) > TRIM_PPM:
        print(f"preset: trim left {ppm:.0f} ppm after {TRIM_MAX} steps (goal {TRIM_PPM} ppm)",
              file=sys.stderr)
    return v, ppm, (state, t_fb, drift)


def loop_run(corner, code, icp, v0, t_ref, state):
    """The loop after the step; returns mean power and run time."""
    t_stop = t_ref + T_LOOP + T_TAIL
    tw0 = t_stop - WINDOW / FREF
    _, ctl = pll_deck(code, icp, v0, t_ref, t_stop, [], state)
    high = ["vdd"] + [f"v{k}" for k, on in ctl.items() if on]    # words at 0 V draw no power
    rec = [f".meas tran i_{s} avg i({s}) from={tw0:.6e} to={t_stop:.6e}" for s in high]
    rec += [".control", "run",
            "wrdata loop.dat v(ref_clk) v(fb) v(xpll.vctrl) v(clk_out)",
            "quit", ".endc"]
    body, _ = pll_deck(code, icp, v0, t_ref, t_stop, rec, state)
    v, cpu, wall = timed_run(corner, "loop", body, parents=("divider", "pll"),
                             want=[f"i_{s}" for s in high])
    power = -corner.vdd * sum(v[f"i_{s}"] for s in high)
    return power, cpu, wall


def model_step(p, seq, drift):
    """The transistor sequence against the model for the step as applied (STEP, reference
    leading), with the preset's free-running fb drift (s a cycle); one loop-gain factor fitted."""
    return loopmodel.compare_applied(seq, p, STEP, WINDOW, drift)


def read_wave(corner):
    d = np.loadtxt(corner.dir / "loop" / "loop.dat")
    return {"t": d[:, 0], "ref": d[:, 1], "fb": d[:, 3], "vctrl": d[:, 5], "out": d[:, 7]}


def figures(corner, wave, p, drift, commit):
    """Lock figures and the step against the model; writes the plot data."""
    m = lock.measure(wave["t"], wave["ref"], wave["fb"], wave["vctrl"], wave["out"],
                     corner.vdd, N, FREF, WINDOW)
    seq = lock.step_sequence(wave["t"], wave["ref"], wave["fb"], corner.vdd)
    print(f"step: measured at the PFD inputs {seq[0] * 1e12:.1f} ps (ref leading)", file=sys.stderr)
    cmp = model_step(p, seq, drift)
    cmp["bw_hz"] = loopmodel.bandwidth_hz(loopmodel.lock_params(p))
    cmp["fit_bw_hz"] = loopmodel.bandwidth_hz(loopmodel.lock_params(loopmodel.scaled(p, cmp["gain"])))
    cmp["dc_bw_hz"] = loopmodel.bandwidth_hz(dict((k, v) for k, v in p.items() if k != "q_curve"))
    print(f"step: applied {cmp['applied'] * 1e12:.1f} ps (reference leading); static offset "
          f"{cmp['offset'] * 1e12:.2f} ps, step about it {cmp['step'] * 1e12:.1f} ps, model tail "
          f"in the window {cmp['tail'] * 1e12:.2f} ps; largest gap {cmp['gap_pct']:.2f}% of the "
          f"applied step at cycle {cmp['worst_cycle']}", file=sys.stderr)
    print(f"step: loop-gain factor fitted to the sequence k = {cmp['gain']:.4f}"
          f"{' (at the search bound)' if cmp['at_bound'] else ''} (gap of the fitted loop "
          f"{cmp['fit_gap_pct']:.2f}%): bandwidth {cmp['fit_bw_hz'] / 1e6:.3f} MHz against the "
          f"model's {cmp['bw_hz'] / 1e6:.3f} MHz; model_error_pct = max(gap, 100 |k - 1|) = "
          f"{cmp['error_pct']:.2f}", file=sys.stderr)
    print(f"step: bandwidth at lock (the charge curve's slope) {cmp['bw_hz'] / 1e6:.3f} MHz; with "
          f"the pump's DC current {cmp['dc_bw_hz'] / 1e6:.3f} MHz", file=sys.stderr)
    for k, (a, b, c) in enumerate(zip(cmp["meas"], cmp["model"], cmp["fitted"])):
        print(f"step: cycle {k:3d} fb {a * 1e12:9.2f} ps  model {b * 1e12:9.2f} ps  "
              f"fitted {c * 1e12:9.2f} ps", file=sys.stderr)
    grid = np.arange(0, wave["t"][-1], 1e-9)
    np.savetxt(corner.dir / "lock_vctrl.csv",
               np.column_stack([grid, np.interp(grid, wave["t"], wave["vctrl"])]),
               delimiter=",", header="t_s,vctrl_v", comments="")
    np.savetxt(corner.dir / "lock_step.csv",
               np.column_stack([np.arange(len(cmp["meas"])), cmp["meas"], cmp["model"]]),
               delimiter=",", header="cycle,fb_s,model_s", comments="")
    (corner.dir / "lock_run.json").write_text(json.dumps({
        "corner": corner.name, "commit": commit, "window_from_s": wave["t"][-1] - WINDOW / FREF,
        "step_ps": cmp["step"] * 1e12, "offset_ps": cmp["offset"] * 1e12,
        "model_error_pct": cmp["error_pct"], "gap_pct": cmp["gap_pct"], "gain": cmp["gain"],
        "model_bw_mhz": cmp["bw_hz"] / 1e6, "fit_bw_mhz": cmp["fit_bw_hz"] / 1e6,
        "dc_bw_mhz": cmp["dc_bw_hz"] / 1e6}))
    return m, seq, cmp


def run_commit():
    """Commit the run starts from; '+changes' if its sources differ."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "model", "rtl"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + ("+changes" if dirty else "")


def main():
    corner = spice.Corner()
    spice.NICE = 0           # longest path: full priority
    start = time.monotonic()
    commit = run_commit()
    code, v0, kvco = preset(corner)
    icp = icp_code(code)
    print(f"preset: pump code {icp} ({icp * ICP_UNIT * 1e6:.0f} uA nominal) from "
          f"rtl/{ICP_TABLE.name}", file=sys.stderr)
    icp_a = pump_current(corner, icp, v0)
    # the filter as the loop sees it: everything on vctrl at the lock voltage (as bench model)
    r, c1, c2, g, _ = blocks.vctrl_filter(corner, code, icp, v0)
    p = dict(icp_a=icp_a, r_ohm=r, c1_f=c1, c2_f=c2, g_shunt_s=g, kvco_hz_per_v=kvco, n=N,
             fref_hz=FREF)
    d_ref = ref_delay(corner)
    state, t_fb1, drift, ppm0 = settle(corner, code, v0)
    print(f"preset: filter {v0:.5f} V from blocks.tuning gives {ppm0:.0f} ppm in the loop's own "
          f"oscillator and divider", file=sys.stderr)
    v1, ppm1, kept = trim(corner, code, v0, ppm0, kvco, state)
    state, t_fb1, drift = kept
    print(f"step: the preset's fb drifts {drift * 1e12:.3f} ps a cycle with the pump off "
          f"(in the model as a reference step each cycle)", file=sys.stderr)
    (corner.dir / "loop_params.json").write_text(json.dumps(
        {"band": code, "icp_code": icp, "vpreset_v": v0, "vtrim_v": v1, "drift_s": drift, **p}))
    t_ref = t_fb1 - STEP - d_ref
    if t_ref < 1e-9:
        raise RuntimeError(f"fb's first edge at {t_fb1 * 1e9:.3f} ns leaves no room for the reference")
    print(f"step: reference path {d_ref * 1e12:.1f} ps, source starts at {t_ref * 1e9:.4f} ns",
          file=sys.stderr)
    # the PFD and pump's charge curve at the trimmed voltage, beside the loop transient
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        charge = pool.submit(blocks.charge_sweep, corner, icp, v1, CHARGE_OFFSETS)
        power, cpu, wall = loop_run(corner, code, icp, v1, t_ref, state)
        d_q, q_q = charge.result()
    print(f"run: loop transient {cpu:.2f} core-min ({wall:.2f} min wall)", file=sys.stderr)
    p["q_curve"] = loopmodel.charge_curve(d_q, q_q)
    gain = loopmodel.curve_gain(p["q_curve"])
    print(f"preset: PFD and pump at lock: rest offset {p['q_curve']['d0'] * 1e12:.2f} ps, gain "
          f"{gain * 1e6:.2f} uA against the DC current {icp_a * 1e6:.2f} uA ({gain / icp_a:.3f} "
          f"times); the model pumps the charge curve", file=sys.stderr)
    (corner.dir / "loop_params.json").write_text(json.dumps(
        {"band": code, "icp_code": icp, "vpreset_v": v0, "vtrim_v": v1, "drift_s": drift,
         **{k: v for k, v in p.items() if k != "q_curve"},
         "charge_offsets_s": list(map(float, d_q)), "charge_c": list(map(float, q_q))}))
    wave = read_wave(corner)
    m, seq, cmp = figures(corner, wave, p, drift, commit)
    total = (time.monotonic() - start) / 60
    print(f"run: bench loop, corner {corner.name}, commit {commit}; loop transient {cpu:.2f} "
          f"core-min ({wall:.2f} min wall), bench {total:.2f} min", file=sys.stderr)

    spice.figure("band", code)
    spice.figure("icp_code", icp)
    spice.figure("icp_ua", icp_a * 1e6)
    spice.figure("vpreset_v", v0)
    spice.figure("kvco_ghz_per_v", kvco / 1e9)
    spice.figure("vtrim_v", v1)
    spice.figure("preset_error_ppm", ppm0)
    spice.figure("trim_error_ppm", ppm1)
    spice.figure("step_ps", seq[0] * 1e12)
    for k in ("locked", "vctrl_v", "spur_dbc", "duty_pct", "ref_fb_spread_ps", "freq_error_ppm",
              "fout_ghz"):
        spice.figure(k, m[k])
    spice.figure("power_mw", power * 1e3)
    spice.figure("phase_error_ps", abs(cmp["offset"]) * 1e12)
    spice.figure("phase_tail_ps", cmp["tail"] * 1e12)
    spice.figure("model_error_pct", cmp["error_pct"])
    spice.figure("model_gap_pct", cmp["gap_pct"])
    spice.figure("fit_gain", cmp["gain"])
    spice.figure("model_bw_mhz", cmp["bw_hz"] / 1e6)
    spice.figure("dc_bw_mhz", cmp["dc_bw_hz"] / 1e6)
    spice.figure("pump_gain_ua", loopmodel.curve_gain(p["q_curve"]) * 1e6)
    spice.figure("rest_offset_ps", p["q_curve"]["d0"] * 1e12)
    spice.figure("fit_bw_mhz", cmp["fit_bw_hz"] / 1e6)
    spice.figure("c2_pf", c2 * 1e12)
    spice.figure("run_minutes", cpu)
    return 0
