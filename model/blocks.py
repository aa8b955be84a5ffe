# ---------------------------------------------------------------------------------------------
# blocks.py: oscillator, bias, pump and filter block measurements
# ---------------------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

FREF = 50e6
COUNT_CYCLES = 32        # reference cycles in one search count
NBANDS = 32
TSTEP = 8e-12            # at most 8 ps a step: 50 a cycle up to 2.5 GHz
OPTIONS = "method=trap"

# search run: ring start, then six steps (band set, wait, time whole periods)
T_START = 20e-9
T_WAIT = 20e-9           # restorer's RC (5 ns) settles after a band change
NPER = 8                 # periods timed a step
T_STEP = 60e-9           # wait plus 8 periods down to 0.25 GHz

# tuning run: each level settles, then whole periods in a window
T0 = 8e-9                # ring start from the operating point
SETTLE = 6e-9            # after a 25 mV step: tuning path and vr settle
SETTLE_BIG = 12e-9       # after the start or a larger step
WINDOW = 6e-9            # 3 or more whole periods down to 0.6 GHz
NMAX = 10                # rises measured a level (9 periods up to 1.5 GHz)
NLAST = 6                # rises measured at the last level: all inside the run down to 0.4 GHz
TAIL = 9e-9              # after the last level's window


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def temp_line(temp):
    """Override of the header's temperature (the later .temp is the one ngspice uses)."""
    return [] if temp is None else [f".temp {temp:g}"]


def osc_lines():
    """Oscillator with the bias block and its loads; vctrl and b0..b4 come from the caller."""
    return [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd 0 bias",
        "* other bias outputs sink into the supply (1 kOhm: 10 mV at their 10 uA)",
        "rcp vdd irefcp 1k", "rrep vdd irefrep 1k", "rldo vdd irefldo 1k",
        "xvco vctrl ivco b0 b1 b2 b3 b4 en vco_out vdd 0 vco",
        "xout vco_out clk_out vdd 0 outbuf",
        "cload clk_out 0 200f",
        "* divider clock input: eight clocked gates, 9.7 um at L 0.15",
        "cdiv vco_out 0 16f",
        "* wire load of vco_out in jolt_pll",
        "cw_vco vco_out 0 15f",
        ".ic v(xvco.n1)=0",
        f".options {OPTIONS}",
    ]


def pick_band(corner, n=20, name=None, temp=None):
    """Binary band search at the bias block's vmid; returns (code, [(code, f_hz), ...]).

    5-bit successive approximation: keep the bit (go slower) while the 32-cycle count
    floor(32 f / (N fref)) is 32 or more; a sixth count at the final code.
    """
    name = name or f"search_n{n}"
    vdd = corner.vdd
    src = osc_lines() + temp_line(temp)
    src += [f"vb{i} b{i} 0 0" for i in range(5)]
    src += ["* vctrl held at the bias block's own vmid (block bench: a follower holds it)",
            "evctrl vctrl 0 vmid 0 1",
            f".tran 5p {T_START + 6 * T_STEP:.4g} 0 {TSTEP:.3g}",
            ".control",
            "let code = 0",
            "let bit = 16",
            "let step = 0",
            f"let tseg = {T_START:.4g}",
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
                f"  alter vb{i} dc = {vdd} * q{i}"]
    src += [f"  let tseg = tseg + {T_STEP:.4g}",
            f"  let tm = tseg - {T_STEP - T_WAIT:.4g}",
            "  delete all",
            "  stop when time > $&tseg",
            "  resume",
            f"  meas tran tpa when v(vco_out)={vdd / 2:.4g} rise=1 td=$&tm",
            f"  meas tran tpb when v(vco_out)={vdd / 2:.4g} rise={NPER + 1} td=$&tm",
            f"  let f = {NPER} / (tpb - tpa)",
            f"  let cnt = floor({COUNT_CYCLES} * f / {n * FREF:.6g})",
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
            "quit",
            ".endc"]
    spice.run(corner, name, "\n".join(src))
    log = (corner.dir / name / f"{name}.log").read_text()
    return parse_search(log, n)


def parse_search(log, n):
    """(code, [(trial, f_hz), ...]) from a search log; checks the plan's rule step by step."""
    steps = [(int(round(float(t))), float(f))
             for t, f in re.findall(r"^sar: trial (\S+) f (\S+) count", log, re.M)]
    final = re.findall(r"^sar: code (\S+)", log, re.M)
    if len(steps) != 6 or len(final) != 1:
        raise spice.SimError("band search: the run did not give six counts and a code")
    code = int(round(float(final[0])))
    want, bit = 0, 16
    for trial, f in steps[:5]:
        if trial != want + bit:
            raise spice.SimError(f"band search: trial {trial} out of order")
        if count(f, n) >= COUNT_CYCLES:
            want = trial
        bit //= 2
    if steps[5][0] != want or code != want:
        raise spice.SimError("band search: final code does not follow its counts")
    return code, steps


def count(f_hz, n):
    """The logic's 32-cycle count of fb edges."""
    return int(np.floor(COUNT_CYCLES * f_hz / (n * FREF) + 1e-9))


def settle(order, i):
    """Wait before timing level i of a falling sequence of vctrl levels."""
    return SETTLE_BIG if i == 0 or abs(order[i] - order[i - 1]) > 0.05 else SETTLE


def level_start(order, i, window=WINDOW):
    return T0 + sum(settle(order, k) + window for k in range(i))


def tuning(corner, code, volts, temp=None, name=None, tstep=TSTEP, window=WINDOW, tail=TAIL):
    """[(v, f_hz)] of band `code` at the given vctrl values (a vctrl source steps through them);
    the run ends `tail` after the last level's window."""
    vdd = corner.vdd
    order = sorted(volts, reverse=True)          # slowest first, fastest last
    name = name or f"tune_b{code:02d}" + ("" if temp is None else f"_t{temp:+04.0f}")
    pwl = [f"0 {order[0]}"]
    for i in range(1, len(order)):
        ts = level_start(order, i, window)
        pwl.append(f"{ts:.4e} {order[i - 1]} {ts + 0.2e-9:.4e} {order[i]}")
    tend = level_start(order, len(order), window) + tail
    src = osc_lines() + temp_line(temp)
    src += [f"vb{i} b{i} 0 {vdd * b}" for i, b in enumerate(bits(code, 5))]
    src += [f"vctrl vctrl 0 pwl {' '.join(pwl)}",
            f".tran {tstep:.3e} {tend:.4e} 0 {tstep:.3e}"]
    names = []
    last = len(order) - 1
    for i in range(len(order)):
        t1 = level_start(order, i, window) + settle(order, i)
        for k in range(1, (NMAX if i < last else NLAST) + 1):
            src.append(f".meas tran r{i}_{k} when v(vco_out)={vdd / 2:.4g} rise={k} td={t1:.4e}")
            names.append(f"r{i}_{k}")
    vals = spice.run(corner, name, "\n".join(src), may_fail=names)
    out = {}
    for i, v in enumerate(order):
        t1 = level_start(order, i, window) + settle(order, i)
        t2 = t1 + window
        rises = []
        for k in range(1, (NMAX if i < last else NLAST) + 1):
            t = vals.get(f"r{i}_{k}")
            if t is None or t > t2:
                break
            rises.append(t)
        if len(rises) < 3:
            raise spice.SimError(f"{name}: fewer than 2 whole periods at vctrl {v} V")
        out[v] = (len(rises) - 1) / (rises[-1] - rises[0])
    return [(v, out[v]) for v in volts]


def levels(corner, temp=None, name=None):
    """Bias block's window and hold levels at its operating point: dict of vmid, vfast, ..."""
    name = name or ("levels" if temp is None else f"levels_t{temp:+04.0f}")
    src = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}",
           "xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd 0 bias",
           "* consumers' diode loads at the current ports",
           "xlcp irefcp irefcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
           "xlvc ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
           "xlrp irefrep irefrep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58",
           "xlld irefldo irefldo vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
           ] + temp_line(temp)
    # from a supply ramp, as at power-up: the start-up device leaves the zero-current state
    src[0] = "vdd vdd 0 pwl(0 0 1u {vdd})"
    src[1] = "ven en 0 pwl(0 0 1u {vdd})"
    src += [".options method=trap", ".tran 10n 6u 0 10n"]
    keys = ["vmid", "vfast", "vslow", "vlo", "vhi"]
    src += [f".meas tran {k} avg v({k}) from=5u to=6u" for k in keys]
    vals = spice.run(corner, name, "\n".join(src), want=keys)
    return {k: vals[k] for k in keys}


# ---- loop filter -----------------------------------------------------------------------------

FIT_MAX = 0.02           # worst relative gap of the fitted admittance


def fit_filter(f_hz, z_ohm):
    """R, C1, C2 fitted to Y = j w C2 + 1 / (R + 1 / (j w C1)); (r, c1, c2, worst gap)."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    z = np.asarray(z_ohm, dtype=complex)
    if w.shape != z.shape or len(w) < 3 or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise spice.SimError("filter: impedance points missing or not finite")
    y = 1 / z

    def model(x):
        r, c1, c2 = x[0] * 1e4, x[1] * 1e-11, x[2] * 1e-12
        return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))

    def resid(x):
        d = (model(x) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])
    sol = least_squares(resid, [1.25, 6.5, 1.6])
    worst = float(np.max(np.abs(model(sol.x) - y) / np.abs(y)))
    if worst > FIT_MAX:
        raise spice.SimError(f"filter: R, C1, C2 fit off by {100 * worst:.1f}% at some frequency")
    return sol.x[0] * 1e4, sol.x[1] * 1e-11, sol.x[2] * 1e-12, worst
