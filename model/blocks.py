# ---------------------------------------------------------------------------------------------
# blocks.py: oscillator, bias, pump and filter block measurements
# ---------------------------------------------------------------------------------------------
import math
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


# ---- everything on vctrl: the filter as the loop sees it --------------------------------------

VCTRL_F = (1e3, None, 5e6, 10)     # AC sweep: from, to, points a decade: the loop's band (zero
                                   # near 200 kHz, unity gain near 2 MHz); above 10 MHz vctrl's load
                                   # turns resistive (a series RC), below 100 Hz at ff_hot near vhi
                                   # a millisecond element shows: neither fits R, C1, C2 and a shunt
VCTRL_FIT_MAX = 0.02               # worst relative gap of the fitted admittance
L_HOLD = 1e12                      # holds vctrl at its DC level, open to AC above 1 Hz


def vctrl_deck(code, icp, v):
    """Every block on vctrl at the lock voltage v, as in jolt_pll: the pump idle on its code, the
    oscillator on its band, the window comparators, bias, the filter and the wire; an AC current in."""
    body = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}",
            "xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd 0 bias",
            "* divider's bias outputs sink into the supply (1 kOhm: 10 mV at their 2.3 uA)",
            "rrep vdd irefrep 1k", "rldo vdd irefldo 1k"]
    body += [f"vi{k} icp{k} 0 {'{vdd}' if b else 0}" for k, b in enumerate(bits(icp, 4))]
    body += [f"vb{k} b{k} 0 {'{vdd}' if b else 0}" for k, b in enumerate(bits(code, 5))]
    body += ["* pump idle: UP and DN off, hold off",
             "xcp 0 vdd 0 vdd icp0 icp1 icp2 icp3 0 0 vmid vfast vslow irefcp vctrl vdd 0 cp",
             "xlpf vctrl vdd 0 lpf",
             "xvco vctrl ivco b0 b1 b2 b3 b4 en vco_out vdd 0 vco",
             "cdiv vco_out 0 31f                   $ divider input and wire, as in osc_lines",
             "xwin vctrl vlo vhi below above vdd 0 vwin",
             "cw_vctrl vctrl 0 20f                 $ wire load as in jolt_pll",
             f"vhold vh 0 {v:.5f}", f"lhold vh vctrl {L_HOLD:.0e}",
             "iac 0 vctrl dc 0 ac 1",
             spice.STEPPING + "                $ the pump's logic: source stepping, checked below",
             f".ac dec {VCTRL_F[3]} {VCTRL_F[0]:g} {VCTRL_F[2]:g}",
             ".control", "run", "wrdata vctrl.txt v(vctrl)", "quit", ".endc"]
    return "\n".join(body)


def fit_vctrl(f_hz, z_ohm):
    """R, C1, C2 and a shunt conductance G fitted to Y = j w C2 + G + 1 / (R + 1 / (j w C1));
    (r, c1, c2, g, worst relative gap)."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    z = np.asarray(z_ohm, dtype=complex)
    if (w.ndim != 1 or w.shape != z.shape or len(w) < 8 or not np.all(np.isfinite(w))
            or not np.all(np.isfinite(z)) or np.any(z == 0) or np.any(np.diff(w) <= 0)):
        raise spice.SimError("vctrl: impedance points missing, unordered or not finite")
    y = 1 / z

    def model(x):
        r, c1, c2, g = np.exp(x[0]) * 1e4, np.exp(x[1]) * 1e-11, np.exp(x[2]) * 1e-12, x[3] * 1e-8
        return 1j * w * c2 + g + 1 / (r + 1 / (1j * w * c1))

    def resid(x):
        d = (model(x) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])
    # start: C1 + C2 from the lowest points' susceptance, C2 from the highest, R from the middle
    ct = float(np.median(y.imag[:3] / w[:3]))
    c2 = float(y.imag[-1] / w[-1])
    if not (ct > 0 and c2 > 0):
        raise spice.SimError("vctrl: admittance is not capacitive at the sweep's ends")
    best = None
    for r0 in (3e3, 1e4, 3e4, 1e5):
        x0 = [math.log(r0 / 1e4), math.log(max(ct - c2, 0.1 * ct) / 1e-11), math.log(c2 / 1e-12),
              max(float(y.real[0]), 0.0) / 1e-8]
        sol = least_squares(resid, x0, bounds=([-10, -10, -10, 0], [10, 10, 10, np.inf]))
        if best is None or sol.cost < best.cost:
            best = sol
    x = best.x
    worst = float(np.max(np.abs(model(x) - y) / np.abs(y)))
    if worst > VCTRL_FIT_MAX:
        raise spice.SimError(f"vctrl: R, C1, C2, G fit off by {100 * worst:.1f}% at some frequency")
    return np.exp(x[0]) * 1e4, np.exp(x[1]) * 1e-11, np.exp(x[2]) * 1e-12, x[3] * 1e-8, worst


def vctrl_filter(corner, code, icp, v, name=None):
    """The filter as the loop sees it at the lock voltage v: (r, c1, c2, g, worst)."""
    name = name or f"vctrl_b{code:02d}_{round(v * 1e3):04d}mv"
    spice.run(corner, name, vctrl_deck(code, icp, v))
    log = (corner.dir / name / f"{name}.log").read_text()
    if re.search(r"stepping failed|not converge|timestep too small", log, re.I):
        raise spice.SimError(f"{name}: the operating point did not converge; see its log")
    rows = np.loadtxt(corner.dir / name / "vctrl.txt", ndmin=2)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 20:
        raise spice.SimError(f"{name}: vctrl.txt short or garbled")
    fit = fit_vctrl(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    r, c1, c2, g, worst = fit
    print(f"{name}: band {code}, pump code {icp}, vctrl {v:.4f} V: R {r / 1e3:.3f} kOhm, C1 "
          f"{c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, shunt "
          f"{(1 / g / 1e6 if g > 0 else math.inf):.1f} MOhm (fit within {100 * worst:.2f}%)",
          file=sys.stderr)
    return fit


# ---- the PFD and pump's charge a cycle against the phase offset ------------------------------
CHARGE_T = (22e-9, 42e-9)          # second reference cycle, as the pump bench's net charge
CHARGE_STEP = 5e-12                # at 10 ps, ss_hot's run with fb 15 ps late ended in a
                                   # timestep failure
CHARGE_PER = 20e-9                 # reference period
CHARGE_EDGE = 100e-12              # ref and fb rise and fall
CHARGE_FB_HIGH = 4.9e-9            # fb's falls clear of the reference's


def charge_fb_pwl(offsets_s):
    """fb's PWL points: a rise every period, offset i on cycles i + 1 (cycle 0 repeats offset 0)."""
    pts = [(0.0, 0)]
    for k, d in enumerate([offsets_s[0], *offsets_s]):
        t = CHARGE_T[0] - 12e-9 + k * CHARGE_PER + d
        if not t > pts[-1][0]:
            raise ValueError(f"charge: offset {d!r} puts fb's edge {k} out of order")
        pts += [(t, 0), (t + CHARGE_EDGE, 1), (t + CHARGE_EDGE + CHARGE_FB_HIGH, 1),
                (t + 2 * CHARGE_EDGE + CHARGE_FB_HIGH, 0)]
    return pts


def charge_deck(icp, v, offsets_s):
    """PFD and pump on code icp, vctrl pinned at v, fb behind the reference by offset i on cycle
    i + 1 of one run; the charge into vctrl over cycle i + 1, printed as qc<i> (C, into vctrl
    positive: DN)."""
    fb = " ".join(f"{t:.6e} {'{vdd}' if hi else 0}" for t, hi in charge_fb_pwl(offsets_s))
    body = ["vdd vdd 0 {vdd}", "ven ben 0 {vdd}",
            "vref ref 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)",
            f"vfb fb 0 pwl({fb})",
            "xpfd ref fb up upb dn dnb vdd 0 pfd",
            "xb ben ib ivco irep ildo vmid vfast vslow vlo vhi vdd 0 bias",
            "vba ivco vdd 0", "vbb irep vdd 0", "vbc ildo vdd 0"]
    body += [f"vi{k} icp{k} 0 {'{vdd}' if b else 0}" for k, b in enumerate(bits(icp, 4))]
    body += ["xcp up upb dn dnb icp0 icp1 icp2 icp3 0 0 vmid vfast vslow ib vcp vdd 0 cp",
             "vsense vcp vctrl 0                   $ pump current into vctrl",
             f"vpin vctrl 0 {v:.5f}", f".options {OPTIONS}", ".control",
             # ends clear of the last window
             f"tran {CHARGE_STEP:.3e} {CHARGE_T[1] + (len(offsets_s) - 1) * CHARGE_PER + 0.5e-9:.4e}"]
    for i in range(len(offsets_s)):
        t0 = CHARGE_T[0] + i * CHARGE_PER
        body.append(f"meas tran qc{i} integ i(vsense) from={t0:.4e} to={t0 + CHARGE_PER:.4e}")
    body += ["quit", ".endc"]
    return "\n".join(body)


def charge_sweep(corner, icp, v, offsets_s, name=None):
    """(offsets, charges) of the PFD and pump at code icp and vctrl v: offsets as given (s, the
    reference leading), charges in the loop model's sign (C, UP positive)."""
    name = name or f"charge_c{icp:02d}_{round(v * 1e3):04d}mv"
    want = [f"qc{i}" for i in range(len(offsets_s))]
    r = spice.run(corner, name, charge_deck(icp, v, offsets_s), want=want)
    q = np.array([-r[w] for w in want])
    print(f"{name}: pump code {icp}, vctrl {v:.4f} V: charge a cycle " + ", ".join(
        f"{d * 1e12:.0f} ps {c * 1e15:.3f} fC" for d, c in zip(offsets_s, q)), file=sys.stderr)
    return np.asarray(offsets_s, dtype=float), q
