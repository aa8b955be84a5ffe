"""Bench divider: the replica-biased divider (spice/divider.spice) at one corner, N = 20.

Decks (all through model/spice.py, the corner's header and the listed cells):
  rep      the replica ring with the bias block, alone: its settled vrep
  clampf   bias + vco at code 0, vctrl 0.40 V: fclamp_ghz (1.6 GHz while vco.spice is a PLACEHOLDER)
  ldo_op   the regulator at that vrep, DC-swept in load current: the rail's rest point, from which
           every divider deck starts (.ic), so that none waits for the rail to slew from a wrong load
  main     1.0 GHz input (0 to vdd, 50 ps edges), bias block feeding irep and ibias with en high, on
           its own supply: delay_ps, current_ua (whole divide cycles), vrep_v, vdiv_v, count_ok
  count_F  the divider at F GHz: three fb rises after settling, two whole periods of 20 inputs each?
           a grid, then two bisection steps (fmax_ghz), and 1.2 x fclamp (clamp_count_ok)
  drop     the regulator (vrep held at the measured value) swept down in vdd at the divider's load at
           1.2 x fclamp (all of its mean current, an upper bound on the cells'): dropout, headroom_mv
The divider's waveforms are read from wrdata files (a .control block that ends in quit, so batch mode
runs each deck once); a count that fails is a 0, never a failed measure.
Figures go to stdout through spice.figure only; chatter goes to stderr.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
N = 20
P = {"p0": 0, "p1": 0, "p2": 1, "p3": 0}          # N = 16 + p, p = 4


def log(msg):
    print(f"[divider] {msg}", file=sys.stderr, flush=True)


def placeholder(cell):
    return "PLACEHOLDER" in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines()[0]


def bias_lines(c, vco=False):
    """Bias block on its own supply (vddb), or ideal sinks while it is a placeholder.
    With vco, ivco is left to the VCO (clamp deck); else it and irefcp sink from vddb."""
    if placeholder("bias"):
        log("bias.spice is a PLACEHOLDER: ideal 20 uA / 5 uA sinks stand in")
        return "Irep irep 0 20u\nIldo ibias 0 5u\n"
    return ("Vddb vddb 0 {vdd}\nVenb enb 0 {vdd}\n"
            "Xbias enb icp ivco irep ibias vmid vfast vslow vlo vhi vddb 0 bias\n"
            "Ricp vddb icp 1\n" + ("" if vco else "Rivco vddb ivco 1\n"))  # unused sinks


def divider_deck(c, fin, tstop, ic, meas):
    pv = "\n".join(f"V{k} {k} 0 {'{vdd}' if v else 0}" for k, v in P.items())
    step = 1.0 / fin / 50
    return f"""
.param fin={fin}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vck clk 0 pulse(0 {{vdd}} 0 50p 50p {{0.5/fin-50p}} {{1/fin}})
{pv}
{bias_lines(c)}
xdiv clk p0 p1 p2 p3 en irep ibias fb vdiv vrep vdd 0 divider
* fb load: a PFD input and the logic's clock pin
Cfb fb 0 5f
Bhalf half 0 v=0.5*v(vdiv)
.ic v(vdiv)={ic['vdiv']:.5g} v(vrep)={ic['vrep']:.5g} v(xdiv.xrep.vr)={ic['vrep']:.5g} v(xdiv.xldo.g)={ic['g']:.5g}
* the replica ring starts mid-swing (an inconsistent state) so it oscillates at once
.ic v(xdiv.xrep.n1)=0 v(xdiv.xrep.n2)={ic['vrep']:.5g} v(xdiv.xrep.n3)=0
.options method=trap
.tran {step:.4g} {tstop:.4g} 0 {step:.4g}
{meas}
"""


def wave_lines(vectors):
    """Write the waveforms to wave.txt and quit (so that batch mode does not run the deck twice)."""
    return f".control\nrun\nwrdata wave.txt {' '.join(vectors)}\nquit\n.endc"


def rises(t, y, level, after):
    """Times at which y rises through level (a number or a sampled list), interpolated, after a time."""
    lev = level if isinstance(level, list) else [level] * len(t)
    out = []
    for i in range(1, len(t)):
        d0, d1 = y[i - 1] - lev[i - 1], y[i] - lev[i]
        if d0 < 0 <= d1 and t[i] > after:
            out.append(t[i - 1] + d0 / (d0 - d1) * (t[i] - t[i - 1]))
    return out


def count_ok(c, name, fin, td):
    """fb from the deck's wave.txt: the first three rises after td, two whole periods of N inputs."""
    cols = spice.read_wrdata(c.dir / name / "wave.txt")
    t, fb = cols[0], cols[1]
    r = rises(t, fb, 0.9, td)
    if len(r) < 3:
        return False, (len(r), "fb rises")
    n1 = (r[1] - r[0]) * fin
    n2 = (r[2] - r[1]) * fin
    return abs(n1 - N) < 0.25 and abs(n2 - N) < 0.25, (round(n1, 3), round(n2, 3))


def count_decks(c, freqs, ic):
    """Counting decks at the given input frequencies: [(name, body, kwargs)]."""
    decks = []
    for f in freqs:
        td = 30e-9 + 10.0 / f                # regulator settles from .ic; then three fb edges
        tstop = td + (3 * N + 4) / f
        meas = (f".meas tran iavg avg i(Vdd) from={td + 2.0 / f:.4g} to={td + 2.0 / f + 2 * N / f:.4g}\n"
                + wave_lines(["v(fb)"]))
        decks.append((cname(f), divider_deck(c, f, tstop, ic(f), meas),
                      dict(parents=("divider",), want=("iavg",))))
    return decks


def cname(f):
    return f"count_{f / 1e9:.3f}".replace(".", "p")


def judge_counts(c, res, freqs):
    out = {}
    for f in freqs:
        v = res[cname(f)]
        ok, ns = count_ok(c, cname(f), f, 30e-9 + 10.0 / f)
        log(f"count at {f / 1e9:.3f} GHz: {'ok' if ok else 'FAIL'} {ns}")
        out[f] = (ok, ns, v)
    return out


def main():
    c = spice.Corner()
    log(f"corner {c.name} vdd {c.vdd} temp {c.temp}")

    # --- the replica's rail alone (start point for the divider decks) and the VCO at the clamp ---
    rep = f"""
Vdd vdd 0 {{vdd}}
{bias_lines(c)}
xrep irep vrep vdd 0 replica
.options method=trap
.ic v(xrep.n1)=0 v(xrep.n2)=1.2 v(xrep.n3)=0
.tran 10p 400n 0 10p
.meas tran vrep0 avg v(vrep) from=300n to=400n
.meas tran vrep1 avg v(vrep) from=200n to=300n
"""
    decks = [("rep", rep, dict(want=("vrep0",)))]
    if placeholder("vco"):
        log("vco.spice is a PLACEHOLDER: fclamp_ghz = 1.6 GHz stands in")
        fclamp = 1.6e9
    else:
        clampf = f"""
Vddv vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vct vctrl 0 0.40
{bias_lines(c, vco=True).replace('vddb', 'vdd').replace('Vddb vdd 0 {vdd}', '')}
Xvco vctrl ivco 0 0 0 0 0 en out vdd 0 vco
Cout out 0 20f
.options method=trap
.tran 5p 40n 0 5p
.meas tran vout avg v(out) from=10n to=40n
{wave_lines(["v(out)"])}
"""
        decks.append(("clampf", clampf, dict(want=("vout",))))
    res = spice.run_many(c, decks)
    vrep0 = res["rep"]["vrep0"]
    if abs(res["rep"]["vrep1"] - vrep0) > 0.003:
        log(f"replica still settling: {res['rep']['vrep1']:.4f} then {vrep0:.4f} V")
    if "clampf" in res:
        cols = spice.read_wrdata(c.dir / "clampf" / "wave.txt")
        r = rises(cols[0], cols[1], c.vdd / 2, 10e-9)        # after the ring and restorer start
        if len(r) < 10:
            raise spice.SimError(f"clampf: only {len(r)} VCO edges in 30 ns")
        fclamp = (len(r) - 1) / (r[-1] - r[0])
    log(f"replica alone: vrep {vrep0:.4f} V; fclamp {fclamp / 1e9:.3f} GHz")

    # --- the regulator's operating point at that vrep against its load current (a DC sweep): each
    # divider deck starts from the point for the cells' expected current at its clock (.ic), as a
    # rail that has been up for a while would be, so that it need not slew from a wrong load
    ldo_op = f"""
Vdd vdd 0 {{vdd}}
{bias_lines(c)}
Ven en 0 {{vdd}}
Vrep vrep 0 {vrep0:.6g}
xldo vrep en ibias vdiv vdd 0 ldo
Iload vdiv 0 10u
.dc Iload 10u 600u 10u
.control
run
wrdata wave.txt v(vdiv) v(xldo.g)
quit
.endc
"""
    spice.run(c, "ldo_op", ldo_op)
    cols = spice.read_wrdata(c.dir / "ldo_op" / "wave.txt")
    iload, vdiv_i, g_i = cols[0], cols[1], cols[3]

    def ic_at(f):
        """Rail start point for a clock f: the cells draw about 60 uA per GHz at 1.17 V (tt)."""
        i = min(max(60e-6 * (f / 1e9) * vrep0 / 1.17, iload[0]), iload[-1])
        k = max(j for j in range(len(iload)) if iload[j] <= i)
        k = min(k, len(iload) - 2)
        a = (i - iload[k]) / (iload[k + 1] - iload[k])
        return {"vrep": vrep0, "vdiv": vdiv_i[k] + a * (vdiv_i[k + 1] - vdiv_i[k]),
                "g": g_i[k] + a * (g_i[k + 1] - g_i[k])}
    ic = ic_at(1e9)
    log(f"regulator at rest, 1 GHz load: vdiv {ic['vdiv']:.4f} V, pass gate {ic['g']:.4f} V")

    # --- main deck at 1.0 GHz, the clamp count and the fmax grid, in parallel ---
    fin = 1.0e9
    td = 40e-9
    tstop = td + (3 * N + 5) / fin      # the rail starts at rest (.ic); 40 ns to settle
    meas = "\n".join([
        f".meas tran current avg i(Vdd) from={td:.4g} to={td + 2 * N / fin:.4g}",
        f".meas tran vrep_v avg v(vrep) from={td:.4g} to={td + 2 * N / fin:.4g}",
        f".meas tran vdiv_v avg v(vdiv) from={td:.4g} to={td + 2 * N / fin:.4g}",
        wave_lines(["v(fb)", "v(xdiv.out)", "v(half)"]),
    ])
    fclamp12 = 1.2 * fclamp
    grid = [1.6e9, 2.4e9, 3.2e9, 4.0e9]
    main_deck = ("main", divider_deck(c, fin, tstop, ic, meas),
                 dict(parents=("divider",), want=("current", "vrep_v", "vdiv_v")))
    # the grid and the clamp count run beside the main deck
    freqs = sorted(set(grid + [fclamp12]))
    res = spice.run_many(c, [main_deck] + count_decks(c, freqs, ic_at))
    res_main = res["main"]
    counts = judge_counts(c, res, freqs)

    v = res_main
    if abs(v["vdiv_v"] - v["vrep_v"]) > 0.03:
        log(f"WARNING: vdiv {v['vdiv_v']:.4f} V is not regulated to vrep {v['vrep_v']:.4f} V")
    ok1, ns1 = count_ok(c, "main", fin, td)
    cols = spice.read_wrdata(c.dir / "main" / "wave.txt")
    outs = rises(cols[0], cols[3], cols[5], td)          # div_head's out through half of vdiv
    if not outs:
        raise spice.SimError("main: div_head's out never rose after the settling time")
    tout = outs[0]
    t_edge = math.floor((tout - 25e-12) * fin) / fin + 25e-12   # the clk 50% rise that ended the cycle
    delay = tout - t_edge
    current = -v["current"]

    # --- fmax: highest grid point below which all counted, then two bisection steps ---
    passing = [f for f in grid if all(counts[g][0] for g in grid if g <= f)]
    if not passing:
        lo, hi = 1.0e9 if ok1 else 0.0, grid[0]
    else:
        lo = max(passing)
        later = [f for f in grid if f > lo]
        hi = later[0] if later else None
    if hi is not None and lo > 0:
        for _ in range(2):
            mid = 0.5 * (lo + hi)
            r = judge_counts(c, spice.run_many(c, count_decks(c, [mid], ic_at)), [mid])
            counts.update(r)
            if r[mid][0]:
                lo = mid
            else:
                hi = mid
    fmax = lo
    clamp_ok, _, vcl = counts[fclamp12]
    iload = -vcl["iavg"] if "iavg" in vcl else current

    # --- dropout: regulator with vrep held, load = the divider's mean current at 1.2 x fclamp ---
    drop = f"""
Vdd vdd 0 {{vdd}}
{bias_lines(c)}
Ven en 0 {{vdd}}
Vrep vrep 0 {v['vrep_v']:.6g}
xldo vrep en ibias vdiv vdd 0 ldo
Iload vdiv 0 {iload:.6g}
.dc Vdd {c.vdd} {v['vrep_v'] + 0.02:.4f} -0.005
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
print dmin
echo "vdiv_at_vdd = $&v(vdiv)[0]"
.endc
"""
    # the DC sweep walks down from the corner's vdd; the last point still within 10 mV sets dropout
    rd = spice.run(c, "drop", drop.replace("print dmin", "echo \"dropout = $&dmin\""),
                   want=("dropout",))
    dropout = rd["dropout"]
    headroom = 1000.0 * (c.vdd - v["vrep_v"] - dropout)
    log(f"dropout {dropout * 1000:.1f} mV at {iload * 1e6:.1f} uA; counts 1 GHz {ns1}")

    spice.figure("delay_ps", delay * 1e12)
    spice.figure("current_ua", current * 1e6)
    spice.figure("vrep_v", v["vrep_v"])
    spice.figure("vdiv_v", v["vdiv_v"])
    spice.figure("headroom_mv", headroom)
    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("fclamp_ghz", fclamp / 1e9)
    spice.figure("clamp_count_ok", 1 if clamp_ok else 0)
    spice.figure("count_ok", 1 if ok1 else 0)


if __name__ == "__main__":
    main()
