# ---------------------------------------------------------------------------------------------
# divider.py: replica-biased divider bench, one corner
# ---------------------------------------------------------------------------------------------
import concurrent.futures
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

N_MAIN = 20                                  # delay and current: 1.0 GHz, N = 20
N_CLAMP = (17, 19, 20)                       # cell 1 swallows at full rate with p0 set
F_MAIN = 1.0e9
VCLAMP = 0.38                                # pump clamp, lowest level held
GRID = [1.6e9, 2.4e9, 3.2e9, 4.0e9]          # fmax grid, then two bisections
FMAX_RES = 0.2e9                             # fmax resolution above the grid's first point
UA_PER_GHZ = 34e-6                           # cells' rail load a GHz (34.5 uA at 1 GHz, tt)
PASS_ID = "@m.xdiv.xldo.xpass.msky130_fd_pr__pfet_01v8[id]"
TOL_N = 0.25                                 # count tolerance, input periods


def log(msg):
    print(f"[{Path(sys.argv[0]).stem}] {msg}", file=sys.stderr, flush=True)


# ---- measurement ----------------------------------------------------------------------------

def _check_wave(t, y):
    if len(t) != len(y) or len(t) < 2:
        raise ValueError(f"waveform: {len(t)} times against {len(y)} values")
    for a, b in zip(t, t[1:]):
        if not b > a:
            raise ValueError("waveform: time not increasing")
    for v in y:
        if not math.isfinite(v):
            raise ValueError("waveform: value not finite")


def rises(t, y, level, after=-math.inf):
    """Interpolated times where y rises through level (a number or a sampled list), after a time."""
    _check_wave(t, y)
    lev = list(level) if isinstance(level, (list, tuple)) else [level] * len(t)
    if len(lev) != len(t):
        raise ValueError("level: length differs from the waveform")
    out = []
    for i in range(1, len(t)):
        d0, d1 = y[i - 1] - lev[i - 1], y[i] - lev[i]
        if d0 < 0 <= d1 and t[i] > after:
            out.append(t[i - 1] + d0 / (d0 - d1) * (t[i] - t[i - 1]))
    return out


def delay_from_edges(clk_rises, out_rise, period):
    """Clock-to-output delay: out_rise less the last clock rise before it, within one period."""
    before = [c for c in clk_rises if c < out_rise]
    if not before:
        raise ValueError("no clock edge before the output edge")
    d = out_rise - max(before)
    if not 0 < d < period:
        raise ValueError(f"delay {d:.4g} s outside one clock period")
    return d


def ring_frequency(t, y, level, after, least=10):
    """Mean frequency of an oscillator's rises through level after a time; at least that many."""
    r = rises(t, y, level, after)
    if len(r) < least:
        raise ValueError(f"only {len(r)} oscillator edges")
    return (len(r) - 1) / (r[-1] - r[0])


def count_periods(fb_rises, fin, n):
    """Two whole fb periods after the first rise, in input periods: (both equal n, (n1, n2))."""
    if fin <= 0 or n <= 0:
        raise ValueError("input frequency and ratio must be positive")
    if len(fb_rises) < 3:
        return False, (len(fb_rises), "fb rises")
    n1 = (fb_rises[1] - fb_rises[0]) * fin
    n2 = (fb_rises[2] - fb_rises[1]) * fin
    return abs(n1 - n) < TOL_N and abs(n2 - n) < TOL_N, (round(n1, 3), round(n2, 3))


# ---- decks ----------------------------------------------------------------------------------

def bias_lines(vco=False):
    """Bias block on its own supply vddb; with vco its ivco feeds the oscillator."""
    return ("Vddb vddb 0 {vdd}\nVenb enb 0 {vdd}\n"
            "Xbias enb icp ivco irep ibias vmid vfast vslow vlo vhi vddb 0 bias\n"
            "Ricp vddb icp 1\n" + ("" if vco else "Rivco vddb ivco 1\n"))


def pbits(n):
    p = n - 16
    if not 0 <= p <= 15:
        raise ValueError(f"N = {n} outside 16..31")
    return {f"p{k}": (p >> k) & 1 for k in range(4)}


def divider_deck(fin, tstop, ic, meas, n=N_MAIN):
    pv = "\n".join(f"V{k} {k} 0 {'{vdd}' if v else 0}" for k, v in pbits(n).items())
    step = 1.0 / fin / 50
    return f"""
.param fin={fin}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vck clk 0 pulse(0 {{vdd}} 0 50p 50p {{0.5/fin-50p}} {{1/fin}})
{pv}
{bias_lines()}
xdiv clk p0 p1 p2 p3 en irep ibias fb vdiv vrep vdd 0 divider
* fb load: PFD input, logic clock pin
Cfb fb 0 5f
Bhalf half 0 v=0.5*v(vdiv)
.ic v(vdiv)={ic['vdiv']:.5g} v(vrep)={ic['vrep']:.5g} v(xdiv.xrep.vr)={ic['vrep']:.5g} v(xdiv.xldo.g)={ic['g']:.5g}
* ring starts mid-swing
.ic v(xdiv.xrep.n1)=0 v(xdiv.xrep.n2)={ic['vrep']:.5g} v(xdiv.xrep.n3)=0
* klu: about 1.2 times faster
.options method=trap klu
.tran {step:.4g} {tstop:.4g} 0 {step:.4g}
{meas}
"""


def wave_lines(vectors):
    return f".control\nrun\nwrdata wave.txt {' '.join(vectors)}\nquit\n.endc"


def cname(f, n=N_MAIN):
    base = f"count_{f / 1e9:.3f}".replace(".", "p")
    return base if n == N_MAIN else f"{base}_n{n}"


def count_td(f):
    return 30e-9 + 10.0 / f                  # rail settles from .ic


def count_decks(c, freqs, ic, n=N_MAIN, schematics=()):
    """Counting decks at the given input frequencies: [(name, body, kwargs)]."""
    decks = []
    for f in freqs:
        td = count_td(f)
        tstop = td + (3 * n + 4) / f
        win = f"from={td + 2.0 / f:.4g} to={td + 2.0 / f + 2 * n / f:.4g}"
        meas = (f".save v(fb) i(Vdd) {PASS_ID}\n"    # only what is read: 11% faster
                + f".meas tran iavg avg i(Vdd) {win}\n"
                + f".meas tran ipass avg {PASS_ID} {win}\n"     # the regulator's load
                + wave_lines(["v(fb)"]))
        decks.append((cname(f, n), divider_deck(f, tstop, ic(f), meas, n),
                      dict(parents=("divider",), want=("iavg", "ipass"), schematics=schematics)))
    return decks


def count_ok(c, name, fin, td, n=N_MAIN):
    """fb of a counting deck: two whole periods of n inputs after td?"""
    cols = spice.read_wrdata(c.dir / name / "wave.txt")
    return count_periods(rises(cols[0], cols[1], 0.9, td), fin, n)


def judge_counts(c, res, freqs, n=N_MAIN):
    out = {}
    for f in freqs:
        ok, ns = count_ok(c, cname(f, n), f, count_td(f), n)
        log(f"N = {n} at {f / 1e9:.3f} GHz: {'ok' if ok else 'FAIL'} {ns}")
        out[f] = (ok, ns, res[cname(f, n)])
    return out


# ---- rail and clamp --------------------------------------------------------------------------

def replica_deck():
    return f"""
Vdd vdd 0 {{vdd}}
{bias_lines()}
xrep irep vrep vdd 0 replica
.options method=trap
.ic v(xrep.n1)=0 v(xrep.n2)=1.2 v(xrep.n3)=0
.tran 10p 300n 0 10p
* 200 to 300 ns: within 0.1 mV of 500 to 600 ns at every corner
.meas tran vrep0 avg v(vrep) from=200n to=300n
.meas tran vrep1 avg v(vrep) from=100n to=200n
"""


def clamp_deck():
    """Oscillator on code 0 at the clamp level."""
    return f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vct vctrl 0 {VCLAMP}
Xbias en icp ivco irep ibias vmid vfast vslow vlo vhi vdd 0 bias
Ricp vdd icp 1
Rirep vdd irep 1
Ribias vdd ibias 1
Xvco vctrl ivco 0 0 0 0 0 en out vdd 0 vco
Cout out 0 20f
.options method=trap
.tran 5p 40n 0 5p
.meas tran vout avg v(out) from=10n to=40n
{wave_lines(["v(out)"])}
"""


def rail_and_clamp(c, schematics=()):
    """Replica alone and the oscillator on code 0 at the clamp: (vrep, fclamp)."""
    res = spice.run_many(c, [("rep", replica_deck(), dict(want=("vrep0", "vrep1"),
                                                          schematics=schematics)),
                             ("clampf", clamp_deck(), dict(want=("vout",),
                                                           schematics=schematics))])
    vrep0 = res["rep"]["vrep0"]
    if abs(res["rep"]["vrep1"] - vrep0) > 0.003:
        raise spice.SimError(f"replica still settling: {res['rep']['vrep1']:.4f} then {vrep0:.4f} V")
    cols = spice.read_wrdata(c.dir / "clampf" / "wave.txt")
    try:
        fclamp = ring_frequency(cols[0], cols[1], c.vdd / 2, 10e-9)
    except ValueError as e:
        raise spice.SimError(f"clampf: {e} in 30 ns") from None
    log(f"replica alone: vrep {vrep0:.4f} V; code 0 at {VCLAMP} V: {fclamp / 1e9:.3f} GHz")
    return vrep0, fclamp


def rail_start(c, vrep0, schematics=()):
    """Regulator's rest point against load: the start point of every divider deck, by frequency."""
    ldo_op = f"""
Vdd vdd 0 {{vdd}}
{bias_lines()}
Ven en 0 {{vdd}}
Vrep vrep 0 {vrep0:.6g}
xldo vrep en ibias vdiv vdd 0 ldo
Iload vdiv 0 10u
"""
    spice.run_sweep(c, "ldo_op", ldo_op, """.dc Iload 10u 400u 5u
.control
run
wrdata wave.txt v(vdiv) v(xldo.g)
quit
.endc""", schematics=schematics)
    cols = spice.read_wrdata(c.dir / "ldo_op" / "wave.txt")
    iload, vdiv_i, g_i = cols[0], cols[1], cols[3]

    def ic_at(f):
        i = min(max(UA_PER_GHZ * (f / 1e9) * vrep0 / 1.1, iload[0]), iload[-1])
        k = min(max(j for j in range(len(iload)) if iload[j] <= i), len(iload) - 2)
        a = (i - iload[k]) / (iload[k + 1] - iload[k])
        return {"vrep": vrep0, "vdiv": vdiv_i[k] + a * (vdiv_i[k + 1] - vdiv_i[k]),
                "g": g_i[k] + a * (g_i[k + 1] - g_i[k])}
    return ic_at


# ---- bench ----------------------------------------------------------------------------------

def main():
    c = spice.Corner()
    log(f"corner {c.name} vdd {c.vdd} temp {c.temp}")
    vrep0, fclamp = rail_and_clamp(c)
    ic_at = rail_start(c, vrep0)

    # main deck: delay, current and rail at 1 GHz
    td = 40e-9
    tstop = td + (3 * N_MAIN + 5) / F_MAIN
    win = f"from={td:.4g} to={td + 2 * N_MAIN / F_MAIN:.4g}"
    meas = "\n".join([
        f".save v(fb) v(xdiv.out) v(half) v(clk) v(vrep) v(vdiv) i(Vdd) {PASS_ID}",
        f".meas tran current avg i(Vdd) {win}",
        f".meas tran ipass avg {PASS_ID} {win}",
        f".meas tran vrep_v avg v(vrep) {win}",
        f".meas tran vdiv_v avg v(vdiv) {win}",
        wave_lines(["v(fb)", "v(xdiv.out)", "v(half)", "v(clk)"]),
    ])
    fc12 = 1.2 * fclamp

    def main_and_clamps():
        deck = divider_deck(F_MAIN, tstop, ic_at(F_MAIN), meas)
        out = {"main": spice.run(c, "main", deck, parents=("divider",),
                                 want=("current", "ipass", "vrep_v", "vdiv_v"))}
        cols = spice.read_wrdata(c.dir / "main" / "wave.txt")
        out["count_ok"], out["count_ns"] = count_periods(rises(cols[0], cols[1], 0.9, td),
                                                         F_MAIN, N_MAIN)
        for n in N_CLAMP:
            name, body, kw = count_decks(c, [fc12], ic_at, n)[0]
            out[name] = spice.run(c, name, body, **kw)
        return out

    def counts(f):
        name, body, kw = count_decks(c, [f], ic_at)[0]
        return judge_counts(c, {name: spice.run(c, name, body, **kw)}, [f])[f][0]

    def search():
        # fmax: the grid upward to its first miss (the points above it cannot count), then
        # two bisections; below the grid, the 1 GHz count of the main deck
        lo, hi = None, None
        for f in GRID:
            if not counts(f):
                hi = f
                break
            lo = f
        if lo is None:
            lo = F_MAIN if first.result()["count_ok"] else 0.0
        if hi is not None and lo > 0:
            for _ in range(2):
                mid = 0.5 * (lo + hi)
                if counts(mid):
                    lo = mid
                else:
                    hi = mid
        return lo

    # the search beside the main deck and the clamp counts, one deck at a time each
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, spice.jobs())) as pool:
        first = pool.submit(main_and_clamps)
        found = pool.submit(search)
        res = first.result()
        fmax = found.result()
    clamp = {n: judge_counts(c, res, [fc12], n)[fc12] for n in N_CLAMP}

    v = res["main"]
    if abs(v["vdiv_v"] - v["vrep_v"]) > 0.03:
        log(f"WARNING: vdiv {v['vdiv_v']:.4f} V not regulated to vrep {v['vrep_v']:.4f} V")
    cols = spice.read_wrdata(c.dir / "main" / "wave.txt")
    t = cols[0]
    ok1, ns1 = res["count_ok"], res["count_ns"]
    outs = rises(t, cols[3], cols[5], td)
    if not outs:
        raise spice.SimError("main: div_head's out never rose after the settling time")
    clk = rises(t, cols[7], c.vdd / 2, td - 2.0 / F_MAIN)
    delay = delay_from_edges(clk, outs[0], 1.0 / F_MAIN)
    current = -v["current"]
    cells = v["ipass"]

    clamp_ok = all(clamp[n][0] for n in N_CLAMP)
    # the regulator's highest load: its pass device at 1.2 x fclamp (cell 1's flip-flops draw
    # from vdd, not through it)
    iclamp = max(clamp[n][2]["ipass"] for n in N_CLAMP)

    # dropout: regulator, vrep held, its load at 1.2 x fclamp
    drop = f"""
Vdd vdd 0 {{vdd}}
{bias_lines()}
Ven en 0 {{vdd}}
Vrep vrep 0 {v['vrep_v']:.6g}
xldo vrep en ibias vdiv vdd 0 ldo
Iload vdiv 0 {iclamp:.6g}
"""
    sweep = f""".dc Vdd {c.vdd} {v['vrep_v'] + 0.02:.4f} -0.005
.control
run
let e = abs(v(vdiv) - v(vdiv)[0])
let vd = v(vdd) - v(vdiv)
let n = length(e)
let k = 0
let dmin = vd[0]
while k < n
  if e[k] < 0.010
    let dmin = vd[k]
  end
  let k = k + 1
end
echo "dropout = $&dmin"
quit
.endc
"""
    res_drop = spice.run_sweep(c, "drop", drop, sweep, ("dropout",))
    dropout = res_drop["dropout"]
    headroom = 1000.0 * (c.vdd - v["vrep_v"] - dropout)
    log(f"dropout {dropout * 1000:.1f} mV at {iclamp * 1e6:.1f} uA; 1 GHz count {ns1}")
    log(f"fmax {fmax / 1e9:.2f} GHz, resolution {FMAX_RES / 1e9:.2f} GHz")

    spice.figure("delay_ps", delay * 1e12)
    spice.figure("current_ua", current * 1e6)
    spice.figure("cells_ua", cells * 1e6)
    spice.figure("overhead_ua", (current - cells) * 1e6)
    spice.figure("vrep_v", v["vrep_v"])
    spice.figure("vdiv_v", v["vdiv_v"])
    spice.figure("dropout_mv", dropout * 1000)
    spice.figure("rail_load_ua", iclamp * 1e6)
    spice.figure("headroom_mv", headroom)
    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("fclamp_ghz", fclamp / 1e9)
    for n in N_CLAMP:
        spice.figure(f"clamp_count_n{n}", 1 if clamp[n][0] else 0)
    spice.figure("clamp_count_ok", 1 if clamp_ok else 0)
    spice.figure("count_ok", 1 if ok1 else 0)


if __name__ == "__main__":
    main()
