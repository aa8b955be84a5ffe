"""Jolt-Replica loop script: the command benches `loop` (and, later, `model`).

    python3 model/jolt.py loop     whole transistor loop at the corner signoff gives

Bench loop (issue: whole loop on first-cut transistors, build step 7), at the corner it is given:
 1. band search as the plan's logic does it, in one run of the oscillator with its loads and vctrl
    held at the bias block's vmid (band_search says why not the whole loop): a 5-bit successive
    approximation on the band code, each step judged by the count of fb edges in a 32-cycle
    reference window (count = floor(32 f / (N fref)); keep the bit, i.e. go slower, while the
    count is 32 or more), and a sixth step at the final code;
 2. the whole transistor loop at N = 20 from that band, from its DC point with vctrl at vmid and
    the hold off, for T_LOOP, with the reference of the plan (0 to 1.8 V, 500 ps edges, behind
    50 Ohm and 1 pF) and 200 fF on clk_out;
 3. over the last 40 reference cycles (model/lock.py): locked, vctrl_v, phase_error_ps, spur_dbc,
    duty_pct, and power_mw (mean power from the supply).
The model part (bench `model`: block measurements, loop model, noise budget, phase-step comparison)
is not built yet; its rows are on signoff/pending.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lock  # noqa: E402
import spice  # noqa: E402

FREF = 50e6            # reference, Hz
N = 20                 # divide ratio of the loop run (p = 4)
COUNT_CYCLES = 32      # reference cycles in one count window of the band search
WINDOW = 40            # reference cycles judged at the end of the loop run
T_LOOP = 4.2e-6        # loop run length, s: from a band up to one step (2 to 6%) fast, the ref-to-fb
                       # spread of a 40-cycle window falls 0.56 times every 0.4 us (tt, run of 3.6 us
                       # at commit dac697e: 70 ps at 3.6 us); 4.2 us leaves it near 30 ps at tt
T_BAND_START = 20e-9   # band search: from the DC point, the ring's start before the first step, s
T_STEP = 60e-9         # one search step, s: the oscillator settles after a band change, then
T_STEP_WAIT = 30e-9    # 10 periods are timed from T_STEP_WAIT into the step
RAIL_IC = 1.16         # starting value of vrep and vdiv for the DC point (bench divider: 1.16 V at tt)
MAX_STEP = 20e-12      # 50 time points a cycle at 1 GHz
# reltol 2e-3: the step is then bound by MAX_STEP (about 20 ps) rather than by truncation error
# (12 ps at the default 1e-3), which halves the run; trap integration as the plan asks
OPTIONS = "method=trap reltol=2e-3"
VMID = 0.75            # planned hold level for the search; the bias block makes the real one
# Pump current code by band (4-bit, Icp = code x 5 uA). First cut: 40 uA for every band; the
# fixed table that takes out Kvco's band dependence comes with the loop model.
ICP_TABLE = [8] * 32


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def pll_deck(code, icp, t_stop, record):
    """Deck body: the whole loop (spice/jolt_pll.spice) with the bench's sources.

    The run starts from the DC operating point, as after the sequencer's start-up wait (bench
    startup: bias, vrep and vdiv settle in 0.3 us at tt): both filter nodes at vmid, one node of
    each ring held low so that the rings start at once, and the replica's and the regulator's
    rails given a starting value (RAIL_IC) so that the DC point converges; the rails settle from
    it within tens of ns. The hold is off (hold = 00): the loop acquires from the preset band.
    """
    p = N - 16
    src = ["vdd vdd 0 {vdd}",
           "* reference of the plan: 0 to 1.8 V, 50 MHz, 500 ps edges, behind 50 Ohm and 1 pF",
           "vrefsrc refsrc 0 pulse(0 1.8 2n 0.5n 0.5n 9.5n 20n)",
           "rref refsrc ref_in 50",
           "cref ref_in 0 1p",
           "* control words (the logic's outputs, held by the bench)"]
    ctl = {}
    ctl.update({f"b{i}": v for i, v in enumerate(bits(code, 5))})
    ctl.update({f"icp{i}": v for i, v in enumerate(bits(icp, 4))})
    ctl.update({f"p{i}": v for i, v in enumerate(bits(p, 4))})
    ctl.update({"hold0": 0, "hold1": 0, "en": 1})
    src += [f"v{k} {k} 0 {'{vdd}' if v else 0}" for k, v in ctl.items()]
    src += ["xpll ref_in clk_out ref_clk fb below above b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3",
            "+ p0 p1 p2 p3 hold0 hold1 en vdd 0 jolt_pll",
            "* the core clock load",
            "cload clk_out 0 200f",
            "* DC start: filter at vmid, rings kicked, rails given a starting value",
            f".ic v(xpll.vctrl)={VMID} v(xpll.xlpf.nz)={VMID} v(xpll.xvco.n1)=0",
            f"+ v(xpll.xdiv.xrep.n1)=0 v(xpll.xdiv.xrep.n2)={RAIL_IC} v(xpll.xdiv.xrep.n3)=0",
            f"+ v(xpll.vrep)={RAIL_IC} v(xpll.xdiv.xrep.vr)={RAIL_IC} v(xpll.vdiv)={RAIL_IC}",
            f".options {OPTIONS}",
            f".tran 5p {t_stop:.4g} 0 {MAX_STEP:.3g}"]
    return "\n".join(src + record)


def band_search(corner):
    """The plan's binary band search, in one run; returns (code, [(trial, frequency), ...]).

    vctrl is held at the bias block's own vmid. The search holds it there through the pump's hold
    driver, which the hold bench shows within 10 mV of the level; here an ideal follower stands
    in for it, so that the search costs one run of the oscillator and not runs of the whole loop.
    The run starts from the DC point (bias settled) with one ring node pulled low so that the ring
    starts at once. out drives the output buffer into 200 fF, the wire load of jolt_pll and the
    divider's two fastest cells; these sit on an ideal rail at the typical vrep (bench divider)
    because the regulated rail has no DC point: a load on out delays the level restorer but does
    not set the ring's frequency. Each step sets the trial code, waits T_STEP_WAIT, and times 10
    output periods; its count in a 32-cycle reference window is floor(32 f / (N fref)), and the bit
    is kept (slower) while the count is 32 or more. A sixth step measures the final code.
    """
    ctl = {f"p{i}": v for i, v in enumerate(bits(N - 16, 4))}
    src = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}"]
    src += [f"v{k} {k} 0 {'{vdd}' if v else 0}" for k, v in ctl.items()]
    src += [f"vb{i} b{i} 0 0" for i in range(5)]
    src += ["xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd 0 bias",
            "* vctrl held at vmid (stands in for the hold driver)",
            "evctrl vctrl 0 vmid 0 1",
            "xvco vctrl ivco b0 b1 b2 b3 b4 en vco_out vdd 0 vco",
            "xout vco_out clk_out vdd 0 outbuf",
            "cload clk_out 0 200f",
            "* the divider's clock input: its two fastest cells on an ideal rail at the typical vrep",
            "vrail vdiv 0 1.16",
            "xhead vco_out p0 p1 mod2 ck2 dout vdiv 0 div_head",
            "xtail ck2 p2 p3 mod2 vdiv 0 div_tail",
            "* the same wire load as on vco_out in spice/jolt_pll.spice",
            "cw_vco vco_out 0 15f",
            ".ic v(xvco.n1)=0",
            f".options {OPTIONS}",
            f".tran 5p {T_BAND_START + 6 * T_STEP:.4g} 0 {MAX_STEP:.3g}",
            ".control",
            "* successive approximation: stop, measure, set the next trial, resume",
            "let code = 0",
            "let bit = 16",
            "let step = 0",
            f"let tseg = {T_BAND_START:.4g}",
            "stop when time > $&tseg",
            "run",
            "while step < 6",
            "  if step < 5",
            "    let trial = code + bit",
            "  else",
            "    let trial = code",
            "  end",
            "  let tb = trial"]
    for i in range(5):
        src += [f"  let q{i} = floor(tb / {2 ** i}) - 2 * floor(tb / {2 ** (i + 1)})",
                f"  alter vb{i} dc = {corner.vdd} * q{i}"]
    src += [f"  let tseg = tseg + {T_STEP:.4g}",
            f"  let tm = tseg - {T_STEP - T_STEP_WAIT:.4g}",
            "  delete all",
            "  stop when time > $&tseg",
            "  resume",
            f"  meas tran tpa when v(clk_out)={corner.vdd / 2:.4g} rise=1 td=$&tm",
            f"  meas tran tpb when v(clk_out)={corner.vdd / 2:.4g} rise=11 td=$&tm",
            "  let f = 10 / (tpb - tpa)",
            f"  let cnt = floor({COUNT_CYCLES} * f / {N * FREF:.6g})",
            "  echo \"sar: trial $&trial f $&f count $&cnt\"",
            "  if step < 5",
            f"    if cnt >= {COUNT_CYCLES}",
            "      let code = trial",
            "    end",
            "  end",
            "  let bit = floor(bit / 2)",
            "  let step = step + 1",
            "end",
            "echo \"sar: code $&code\"",
            "* quit: in batch mode a deck with a .control block would otherwise run once more",
            "quit",
            ".endc"]
    spice.run(corner, "search", "\n".join(src))
    log = (corner.dir / "search" / "search.log").read_text()
    steps = [(int(float(t)), float(f)) for t, f in re.findall(r"^sar: trial (\S+) f (\S+) count", log, re.M)]
    final = re.findall(r"^sar: code (\S+)", log, re.M)
    if len(steps) != 6 or len(final) != 1:
        raise spice.SimError("band search: the run did not finish its six steps; see search.log")
    for trial, f in steps:
        print(f"search: code {trial:2d}  f {f / 1e9:.4f} GHz", file=sys.stderr)
    return int(float(final[0])), steps


def loop_run(corner, code):
    """The locked loop run and its figures."""
    tw0 = T_LOOP - WINDOW / FREF
    rec = [f".meas tran idd avg i(vdd) from={tw0:.4g} to={T_LOOP:.4g}",
           ".control",
           "run",
           "wrdata loop.dat v(ref_clk) v(fb) v(xpll.vctrl) v(clk_out)",
           "* quit: with a .meas line, batch mode would run the whole transient a second time",
           "quit",
           ".endc"]
    v = spice.run(corner, "loop", pll_deck(code, ICP_TABLE[code], T_LOOP, rec),
                  parents=("divider", "pll"), want=["idd"])
    d = np.loadtxt(corner.dir / "loop" / "loop.dat")
    t, vref, vfb, vctrl, vout = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    m = lock.measure(t, vref, vfb, vctrl, vout, corner.vdd, N, FREF, WINDOW)
    m["power_mw"] = -v["idd"] * corner.vdd * 1e3
    # a small trace of vctrl for the lock-transient plot (one point a nanosecond)
    grid = np.arange(0, t[-1], 1e-9)
    np.savetxt(corner.dir / "lock_vctrl.csv", np.column_stack([grid, np.interp(grid, t, vctrl)]),
               delimiter=",", header="t_s,vctrl_v", comments="")
    return m


def main(argv):
    if argv[1:] != ["loop"]:
        print("usage: python3 model/jolt.py loop", file=sys.stderr)
        return 2
    corner = spice.Corner()
    code, steps = band_search(corner)
    spice.figure("band", code)
    spice.figure("icp_code", ICP_TABLE[code])
    spice.figure("band_f_vmid_ghz", steps[-1][1] / 1e9)
    m = loop_run(corner, code)
    for k in ("locked", "vctrl_v", "phase_error_ps", "spur_dbc", "power_mw", "duty_pct",
              "ref_fb_spread_ps", "freq_error_ppm", "fout_ghz"):
        spice.figure(k, m[k])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimError, RuntimeError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
