"""Jolt-Replica loop script: the command benches `loop` (and, later, `model`).

    python3 model/jolt.py loop     whole transistor loop at the corner signoff gives

Bench loop (issue: whole loop on first-cut transistors, build step 7), at the corner it is given:
 1. band search as the plan's logic does it: the whole transistor loop with the hold driver holding
    vctrl at vmid (hold = 01), a 5-bit successive approximation on the band code, each step judged
    by the count of fb edges in a 32-cycle reference window (count = floor(32 f / (N fref)); keep
    the bit, i.e. go slower, while the count is 32 or more);
 2. the whole transistor loop at N = 20 from that band, hold released, vctrl starting at vmid, the
    reference of the plan (0 to 1.8 V, 500 ps edges, behind 50 Ohm and 1 pF), 200 fF on clk_out;
 3. over the last 40 reference cycles (model/lock.py): locked, vctrl_v, phase_error_ps, spur_dbc,
    duty_pct, and power_mw (mean power from the supply).
The model part (bench `model`: block measurements, loop model, noise budget, phase-step comparison)
is not built yet; its rows are on signoff/pending.
"""
import math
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
T_LOOP = 6e-6          # loop run length, s: lock within about 3 us at typical, then the window
T_BAND = 300e-9        # one band measurement with vctrl held, s
MAX_STEP = 20e-12      # 50 time points a cycle at 1 GHz
VMID = 0.75            # planned hold level for the search; the bias block makes the real one
# Pump current code by band (4-bit, Icp = code x 5 uA). First cut: 40 uA for every band; the
# fixed table that takes out Kvco's band dependence comes with the loop model.
ICP_TABLE = [8] * 32


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def pll_deck(code, icp, hold, t_stop, record):
    """Deck body: the whole loop (spice/jolt_pll.spice) with the bench's sources."""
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
    ctl.update({"hold0": hold & 1, "hold1": hold >> 1, "en": 1})
    src += [f"v{k} {k} 0 {'{vdd}' if v else 0}" for k, v in ctl.items()]
    src += ["xpll ref_in clk_out ref_clk fb below above b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3",
            "+ p0 p1 p2 p3 hold0 hold1 en vdd 0 jolt_pll",
            "* the core clock load",
            "cload clk_out 0 200f",
            f".ic v(xpll.vctrl)={VMID} v(xpll.xlpf.nz)={VMID}",
            ".options method=trap",
            f".tran 5p {t_stop:.4g} 0 {MAX_STEP:.3g} uic"]
    return "\n".join(src + record)


def band_frequency(corner, code):
    """clk_out frequency with vctrl held at vmid by the hold driver, at band `code` (Hz)."""
    t0 = T_BAND - 120e-9
    # 50 output periods, from the first rising edge after t0
    rec = [f".meas tran tpa when v(clk_out)={{vdd/2}} rise=1 td={t0:.4g}",
           f".meas tran tpb when v(clk_out)={{vdd/2}} rise=51 td={t0:.4g}"]
    v = spice.run(corner, f"band{code:02d}", pll_deck(code, ICP_TABLE[code], 1, T_BAND, rec),
                  parents=("divider", "pll"), want=["tpa", "tpb"])
    return 50.0 / (v["tpb"] - v["tpa"])


def band_search(corner):
    """The plan's binary search; returns (code, {code: frequency})."""
    seen = {}
    code = 0
    for b in range(4, -1, -1):
        trial = code | (1 << b)
        seen[trial] = band_frequency(corner, trial)
        count = math.floor(COUNT_CYCLES * seen[trial] / (N * FREF))
        print(f"search: code {trial:2d}  f {seen[trial] / 1e9:.4f} GHz  count {count}", file=sys.stderr)
        if count >= COUNT_CYCLES:
            code = trial
    return code, seen


def loop_run(corner, code):
    """The locked loop run and its figures."""
    tw0 = T_LOOP - WINDOW / FREF
    rec = [f".meas tran idd avg i(vdd) from={tw0:.4g} to={T_LOOP:.4g}",
           ".control",
           "run",
           "wrdata loop.dat v(ref_clk) v(fb) v(xpll.vctrl) v(clk_out)",
           ".endc"]
    v = spice.run(corner, "loop", pll_deck(code, ICP_TABLE[code], 0, T_LOOP, rec),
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
    code, seen = band_search(corner)
    spice.figure("band", code)
    spice.figure("icp_code", ICP_TABLE[code])
    if code not in seen:
        seen[code] = band_frequency(corner, code)
    spice.figure("band_f_vmid_ghz", seen[code] / 1e9)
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
