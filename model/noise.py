# ---------------------------------------------------------------------------------------------
# noise.py: phase noise and jitter of the loop, by source
# ---------------------------------------------------------------------------------------------
"""Noise budget of Jolt-Replica at one corner.

Spectra are one-sided phase spectra S_phi (rad^2/Hz); L = S_phi / 2 (dBc/Hz, small angle);
jitter = sqrt(integral of S_phi from 10 kHz to 25 MHz) / (2 pi f0).

Oscillator (Hajimiri): a charge q on a node shifts the phase by h(x) q, x the phase of the cycle
(0 = rising mid-swing crossing of n1), h in rad/C from kicks in one transient.  For a noise current
of the cycle's bias point x with white part W(x) and flicker part F(x, f) (A^2/Hz):
    S_phi(f) = [ <h^2 W> + <h sqrt(F(f))>^2 ] / (2 pi f)^2        < > the mean over one cycle
three stages alike; a ring PMOS (from vr to its node) sees h_node - h_vr.  The feed of vr (fixed
mirror, tuning PMOS, resistor, bias) enters through h_vr, whose mean is 2 pi dF/dI.
Loop:   vco, x 1/(1+A);  ref and div, x N A/(1+A);  pump current i, x (2 pi/Icp) N A/(1+A);
        filter R (4kTR), vctrl = v C1/(C1+C2+sRC1C2), x (2 pi Kvco/s)/(1+A).
"""
import csv
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

import loopmodel
import spice

K_B = 1.380649e-23
F_LO, F_HI = 1e4, 25e6                 # integration band
REF_L = ((1e3, -130.0), (1e4, -150.0))  # crystal reference (assumed), flat above 10 kHz
KICK_Q = 2e-15                         # kick charge: about 1% of a node's swing charge
KICKS_N1, KICKS_VR = 40, 20            # kicks on ring node n1 and on the ring supply vr
KICK_GAP = 6                           # cycles between kicks
KICK_SKIP = 3.0                        # cycles after a kick before its shift is read
STEPS = 200                            # time steps a cycle (jitter)
WARM = 20e-9                           # ring start-up
PHASES = 24                            # bias points of the cycle for .noise
# the loop's static phase error, fb leading positive (measured: bench loop, phase_error_ps, design
# runs on the pump of 7f911b1); DN runs this much longer than UP each cycle (UP when negative)
LOOP_OFFSET_S = {"tt": -31.8e-12, "ss_hot": -53.2e-12, "ss_cold": -25.1e-12, "ff_cold": -6.5e-12,
                 "ff_hot": -17.0e-12}
DIV_DV = 0.02                          # rail step for the divider's delay slope, +-V
REF_PERIOD = 3e-9                      # reference buffer runs: each edge settles well within
REF_KICKS = 24                         # kicks on each node of the buffer, one an edge
REF_Q = 0.2e-15                        # kick charge: about 2% of the output's swing charge
REF_STEP = 2e-12                       # time step of the buffer runs
REP_DI = 0.4e-6                        # current step into the replica's vr (5% of its feed)
RIPPLE_V, RIPPLE_HZ = 0.02, 10e6       # supply ripple of the stretch row
SOURCES = ("vco", "r", "pump", "ref", "refbuf", "div")
LABELS = {"vco": "oscillator (ISF transient and .noise)",
          "r": "filter R (4kTR of the fitted R)",
          "pump": "pump (.noise, on for the reset overlap and the loop's offset)",
          "ref": "reference crystal (assumed: -130 dBc/Hz at 1 kHz, -150 above 10 kHz)",
          "refbuf": "reference buffer (kicks and .noise over its edge)",
          "div": "divider (delay slope from its cells, vdiv's .noise with the regulator and vrep)"}


class NoiseError(ValueError):
    """Missing or garbled input to the budget."""


# ---- measurement pieces --------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise NoiseError("crossings: time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise NoiseError("crossings: non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise NoiseError("crossings: time not increasing")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def kick_shifts(tc, kicks, skip):
    """Fit t_n = a + n T + b2 u^2 + b3 u^3 + sum of steps s_k after kick k (u = n / count: the
    slow settling of the bias).

    tc: every rising crossing in order; kicks: kick times; crossings within skip periods after a
    kick are left out.  Returns (a, T, s, rms residual)."""
    tc = np.asarray(tc, float)
    kicks = np.sort(np.asarray(kicks, float))
    if len(tc) < 4 or len(kicks) < 1:
        raise NoiseError("kick fit: too few crossings or kicks")
    if kicks[0] < tc[1] or kicks[-1] > tc[-2]:
        raise NoiseError("kick fit: kicks outside the crossings")
    t0 = float(np.median(np.diff(tc)))
    n = np.arange(len(tc))
    keep = np.ones(len(tc), bool)
    for tk in kicks:
        keep &= ~((tc > tk - 0.05 * t0) & (tc < tk + skip * t0))
    after = (tc[:, None] > kicks[None, :]).astype(float)
    for k in range(len(kicks)):
        seg = keep & (tc > kicks[k]) & ((tc < kicks[k + 1]) if k + 1 < len(kicks) else True)
        if not np.any(seg):
            raise NoiseError(f"kick fit: no crossing read after kick {k}")
    u = n / len(tc)
    m = np.column_stack([np.ones(len(tc)), n, u ** 2, u ** 3, after])[keep]
    if m.shape[0] < m.shape[1] + 2:
        raise NoiseError("kick fit: fewer crossings than unknowns")
    sol, *_ = np.linalg.lstsq(m, tc[keep], rcond=None)
    res = tc[keep] - m @ sol
    return sol[0], sol[1], sol[4:], float(np.sqrt(np.mean(res ** 2)))


def isf_from_kicks(tc, kicks, q, skip=KICK_SKIP):
    """Phase of each kick in the cycle (0..1, from the rising crossing) and h = dphi/q (rad/C).

    A kick that delays the crossings (s > 0) is a negative phase shift."""
    if q == 0 or not math.isfinite(q):
        raise NoiseError("isf: kick charge must be finite and non-zero")
    kicks = np.sort(np.asarray(kicks, float))
    a, period, s, res = kick_shifts(tc, kicks, skip)
    tc = np.asarray(tc, float)
    prev = tc[np.searchsorted(tc, kicks) - 1]          # the last crossing before each kick
    x = np.mod((kicks - prev) / period, 1.0)
    h = -2 * np.pi * s / period / q
    return x, h, period, res


def periodic_interp(x, y, grid):
    """Linear interpolation of y(x) on a 1-periodic x."""
    x = np.mod(np.asarray(x, float), 1.0)
    y = np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    xx = np.concatenate([x - 1, x, x + 1])
    yy = np.concatenate([y, y, y])
    return np.interp(np.mod(grid, 1.0), xx, yy)


def l_to_sphi(l_dbc):
    """SSB L (dBc/Hz) to one-sided S_phi (rad^2/Hz)."""
    return 2 * 10 ** (np.asarray(l_dbc, float) / 10)


def sphi_to_l(s_phi):
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def loglog(f, s, fq):
    """Log-log interpolation of a positive spectrum s(f) at fq (inside f's span)."""
    f, s, fq = np.asarray(f, float), np.asarray(s, float), np.asarray(fq, float)
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise NoiseError("spectrum not positive and finite")
    if np.min(fq) < f[0] * (1 - 1e-9) or np.max(fq) > f[-1] * (1 + 1e-9):
        raise NoiseError("spectrum does not cover the band asked")
    return np.exp(np.interp(np.log(fq), np.log(f), np.log(s)))


def rms_jitter(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of a one-sided S_phi(f) (rad^2/Hz) integrated f_lo..f_hi, log-log."""
    f = np.asarray(f, float)
    s_phi = np.asarray(s_phi, float)
    if f.ndim != 1 or f.shape != s_phi.shape or len(f) < 2:
        raise NoiseError("jitter: frequency and spectrum must be equal 1-D arrays")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("jitter: frequency not increasing")
    if not f0 > 0:
        raise NoiseError("jitter: carrier must be positive")
    fg = np.logspace(math.log10(f_lo), math.log10(f_hi), 4001)
    sg = loglog(f, s_phi, fg)
    return math.sqrt(np.trapezoid(sg, fg)) / (2 * math.pi * f0)


def read_raw(path):
    """{name: array} of an ngspice ASCII raw file (real data)."""
    text = Path(path).read_text()
    m = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not m or "\nVariables:" not in text or "\nValues:" not in text:
        raise NoiseError(f"{path}: not an ngspice ASCII raw file")
    nv, npts = int(m.group(1)), int(m.group(2))
    head, body = text.split("\nValues:\n", 1)
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines():
        parts = line.split()
        if len(parts) >= 2:
            names.append(parts[1])
    tokens = body.split()
    if len(names) != nv or len(tokens) != npts * (nv + 1):
        raise NoiseError(f"{path}: {len(names)} names, {len(tokens)} values for {nv} x {npts}")
    try:
        data = np.array(tokens, float).reshape(npts, nv + 1)[:, 1:]
    except ValueError as err:
        raise NoiseError(f"{path}: garbled values ({err})") from None
    return {n: data[:, i] for i, n in enumerate(names)}


_MOS = re.compile(r"^onoise\.m\.(.+)\.m(sky130_\w+)(\.\w+)?$")
_RES = re.compile(r"^onoise_r\.(.+)\.(rbody|rhead)(_1overf|_thermal)?$")


def by_device(raw):
    """{device path: (total, flicker)} power spectra (A^2/Hz or V^2/Hz) of an output's contributions."""
    out = {}
    for name, vec in raw.items():
        m = _MOS.match(name)
        if m:
            dev, part = m.group(1), m.group(3)
            if part not in (None, ".1overf"):
                continue
            kind = 0 if part is None else 1
        else:
            m = _RES.match(name)
            if not m or m.group(3) == "_thermal":
                continue
            dev, kind = m.group(1), (0 if m.group(3) is None else 1)
        tot, fl = out.get(dev, (0.0, 0.0))
        if kind == 0:
            tot = tot + vec ** 2
        else:
            fl = fl + vec ** 2
        out[dev] = (tot, fl)
    if not out:
        raise NoiseError("no device contributions in the noise output")
    return out


# ---- decks ---------------------------------------------------------------------------------

def _bits(band):
    band = int(band)
    if not 0 <= band <= 31:
        raise NoiseError(f"band {band} outside 0..31")
    return [(band >> k) & 1 for k in range(5)]


def _osc(p, riding=False):
    """Oscillator with its bias block, as in the vco bench (30 fF on out)."""
    bits = _bits(p["band"])
    if riding:      # vctrl through the filter and the band and enable bits follow vdd
        lines = [f"Vctrl vdd vctrl dc {{vdd - {p['vctrl_v']:.6f}}}", "Ven en vdd 0"]
        lines += [f"Vb{k} b{k} {'vdd' if b else 'vss'} 0" for k, b in enumerate(bits)]
    else:
        lines = [f"Vctrl vctrl 0 dc {p['vctrl_v']:.6f} ac 1", "Ven en 0 {vdd}"]
        lines += [f"Vb{k} b{k} 0 {{vdd * {b}}}" for k, b in enumerate(bits)]
    lines += [
        "Vss vss 0 0",
        "Xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss bias",
        "Vcp irefcp_s 0 {vdd}", "Rcp irefcp irefcp_s 1k noisy=0",   # other outputs into a rail
        "Vrep irefrep_s 0 {vdd}", "Rrep irefrep irefrep_s 1k noisy=0",
        "Vldo irefldo_s 0 {vdd}", "Rldo irefldo irefldo_s 1k noisy=0",
        "Xvco vctrl ivco b0 b1 b2 b3 b4 en out vdd vss vco",
        "Cload out vss 30f",
    ]
    return lines


def _pulse_train(times, q, width=10e-12, edge=5e-12):
    """PWL of current pulses of charge q (flat width plus linear edges) at the given centres."""
    amp = q / (width + edge)
    pts = ["0 0"]
    for t in times:
        t1 = t - width / 2 - edge
        pts += [f"{t1:.5e} 0", f"{t1 + edge:.5e} {amp:.5e}", f"{t1 + edge + width:.5e} {amp:.5e}",
                f"{t1 + 2 * edge + width:.5e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def _kick_plan(t0):
    """Kick times: KICK_GAP cycles and 1/count of a cycle apart, so the phases step evenly."""
    start = WARM + 12 * t0
    kn1 = [start + k * (KICK_GAP + 1 / KICKS_N1) * t0 for k in range(KICKS_N1)]
    start = kn1[-1] + (KICK_GAP + 1) * t0
    kvr = [start + k * (KICK_GAP + 1 / KICKS_VR) * t0 for k in range(KICKS_VR)]
    return kn1, kvr, kvr[-1] + (KICK_GAP + 1) * t0


def period_run(corner, p):
    """Free-running period after the warm-up (pilot for the kick times)."""
    step = 1 / float(p["f0_hz"]) / STEPS
    tend = WARM + 14 / float(p["f0_hz"])
    lines = ["Vdd vdd 0 {vdd}"] + _osc(p) + [
        ".ic v(xvco.n1)=0", f".tran {step:.4e} {tend:.5e} 0 {step:.4e}", ".options method=trap",
        f".meas tran tp trig v(out) val={{vdd/2}} td={WARM:.4e} rise=1 "
        f"targ v(out) val={{vdd/2}} td={WARM:.4e} rise=11"]
    return spice.run(corner, "noise_period", "\n".join(lines), want=("tp",))["tp"] / 10


RING = ("xrn1", "xrn2", "xrn3", "xrp1", "xrp2", "xrp3")


def check_ring(netlist):
    """The oscillator's ring as this budget reads it: nodes n1 n2 n3 vr, devices XRN1..3, XRP1..3."""
    text = Path(netlist).read_text().lower()
    m = re.search(r"^\.subckt\s+vco\b(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise NoiseError(f"{netlist}: no vco subcircuit")
    body = m.group(1)
    for dev in RING:
        if not re.search(rf"^{dev}\s", body, re.M):
            raise NoiseError(f"{netlist}: vco has no ring device {dev}")
    for node in ("n1", "n2", "n3", "vr"):
        if not re.search(rf"\s{node}\s", body):
            raise NoiseError(f"{netlist}: vco has no ring node {node}")


def isf_run(corner, p):
    """One transient with kicks on n1 and vr; returns the ISFs and the bias points of one cycle."""
    check_ring(corner.netlist)
    t0 = period_run(corner, p)
    f0 = 1 / t0
    kn1, kvr, tend = _kick_plan(t0)
    step = t0 / STEPS
    lines = ["Vdd vdd 0 {vdd}"] + _osc(p) + [
        ".ic v(xvco.n1)=0",
        f"Ikn1 0 xvco.n1 {_pulse_train(kn1, KICK_Q)}",
        f"Ikvr 0 xvco.vr {_pulse_train(kvr, KICK_Q)}",
        f".tran {step:.4e} {tend:.5e} 0 {step:.4e}",
        ".options method=trap",
        ".save v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vr)",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata isf.txt v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vr)", "quit", ".endc"]
    spice.run(corner, "noise_isf", "\n".join(lines))
    cols = np.loadtxt(corner.dir / "noise_isf" / "isf.txt", skiprows=1, ndmin=2)
    if cols.shape[1] != 5 or cols.shape[0] < STEPS * 10:
        raise spice.SimError("noise_isf: waveform file short or garbled")
    t, n1, n2, n3, vr = cols.T
    keep = np.concatenate([[True], np.diff(t) > 0])      # drop repeated time points
    t, n1, n2, n3, vr = t[keep], n1[keep], n2[keep], n3[keep], vr[keep]
    clean = (t > WARM) & (t < kn1[0] - 0.5 / f0)
    level = 0.5 * (np.max(n1[clean]) + np.min(n1[clean]))
    tc = crossings(t, n1, level)
    tc = tc[tc > WARM]
    x1, h1, period, res1 = isf_from_kicks(tc[tc < kvr[0] - 0.5 / f0], kn1, KICK_Q)
    xv, hv, period_v, resv = isf_from_kicks(tc[tc > kn1[-1] + KICK_SKIP / f0], kvr, KICK_Q)
    # bias points: the last clean cycle before the first kick
    c0 = tc[(tc > WARM) & (tc < kn1[0] - 1.2 / f0)][-1]
    xs = np.arange(PHASES) / PHASES
    ts = c0 + xs * period
    bias = {k: np.interp(ts, t, w) for k, w in (("n1", n1), ("n2", n2), ("n3", n3), ("vr", vr))}
    bias["vr_mean"] = float(np.mean(vr[clean]))
    return dict(x_n1=x1, h_n1=h1, x_vr=xv, h_vr=hv, period=period, period_vr=period_v,
                res_n1=res1, res_vr=resv, level=level, xs=xs, bias=bias)


NOISE_SWEEP = "dec 10 1e3 1e10"


def ring_noise_run(corner, p, bias):
    """.noise of the current into n1 with n1, n2, n3 and vr held at each bias point; and the
    current into vr with the ring's nodes all at vr (ring PMOS off: the feed alone)."""
    hold = ["Vdd vdd 0 {vdd}"] + _osc(p) + [
        "Vh1 xvco.n1 h1 0", "Vh1s h1 0 dc 0",
        "Vh2 xvco.n2 0 dc 0", "Vh3 xvco.n3 0 dc 0",
        "Vhr xvco.vr hr 0", "Vhrs hr 0 dc 0",
        "H1 o1 0 Vh1 1", "Hr or 0 Vhr 1",
        ".control", "set filetype=ascii"]
    b = bias
    for j in range(PHASES):
        hold += [f"alter vh1s dc = {b['n1'][j]:.6f}", f"alter vh2 dc = {b['n2'][j]:.6f}",
                 f"alter vh3 dc = {b['n3'][j]:.6f}", f"alter vhrs dc = {b['vr'][j]:.6f}",
                 f"noise v(o1) Vctrl {NOISE_SWEEP} 1", f"write ring{j:02d}.raw noise1.all",
                 "destroy all"]
    vm = b["vr_mean"]
    hold += [f"alter vh1s dc = {vm:.6f}", f"alter vh2 dc = {vm:.6f}", f"alter vh3 dc = {vm:.6f}",
             f"alter vhrs dc = {vm:.6f}",
             f"noise v(or) Vctrl {NOISE_SWEEP} 1", "write feed.raw noise1.all", "destroy all",
             f"dc Vctrl {p['vctrl_v'] - 0.01:.5f} {p['vctrl_v'] + 0.01:.5f} 0.01",
             "print i(Vhr)", "quit", ".endc"]
    spice.run(corner, "noise_ring", "\n".join(hold))
    work = corner.dir / "noise_ring"
    rings = [read_raw(work / f"ring{j:02d}.raw") for j in range(PHASES)]
    seen = {d.split(".")[-1] for d in by_device(rings[0]) if d.startswith("xvco.")}
    if not {"xrn3", "xrp3"} <= seen:
        raise spice.SimError("noise_ring: the held node n1 does not see the ring's devices")
    feed = read_raw(work / "feed.raw")
    log = (work / "noise_ring.log").read_text()
    cur = [float(v) for v in re.findall(r"^\d+\s+[-+.\deE]+\s+([-+.\deE]+)\s*$", log, re.M)]
    if len(cur) != 3:
        raise spice.SimError("noise_ring: tuning current sweep not printed")
    return rings, feed, (cur[2] - cur[0]) / 0.02


def pump_noise_run(corner, p, offset_s):
    """.noise of the pump's output current, vctrl held at the lock point: with UP and DN both on
    (the reset overlap) and with the leading side alone (the loop's offset: DN when fb leads,
    offset_s > 0); and the PFD's overlap at zero phase error (transient).
    Returns [(raw, seconds on a reference cycle)] and the overlap."""
    # the table's code; else the DC current in 5 uA steps (the gain at lock is no code)
    code = int(p["icp_code"]) if "icp_code" in p else int(round(p.get("icp_dc_a", p["icp_a"]) / 5e-6))
    if not 1 <= code <= 15:
        raise NoiseError(f"pump current {p.get('icp_dc_a', p['icp_a'])} A is no code of 5 uA steps")
    if not math.isfinite(offset_s):
        raise NoiseError(f"loop offset {offset_s!r} is not a number")
    bits = [(code >> k) & 1 for k in range(4)]
    common = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}",
              "Xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss bias",
              "Vvc ivco_s 0 {vdd}", "Rvc ivco ivco_s 1k noisy=0",
              "Vrep irefrep_s 0 {vdd}", "Rrep irefrep irefrep_s 1k noisy=0",
              "Vldo irefldo_s 0 {vdd}", "Rldo irefldo irefldo_s 1k noisy=0",
              "Vh0 hold0 0 0", "Vh1 hold1 0 0"]
    common += [f"Vi{k} icp{k} 0 {{vdd * {b}}}" for k, b in enumerate(bits)]
    cp = "Xcp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vmid vfast vslow irefcp vctrl vdd vss cp"
    # UP on: up high, upb low; DN on: dn high, dnb low
    states = {"both": (1, 1), "up": (1, 0), "dn": (0, 1)}
    lead = "dn" if offset_s > 0 else "up"
    runs = {}
    for tag in ("both", lead):
        u, d = states[tag]
        deck = common + [
            f"Vup up 0 dc {{vdd * {u}}} ac 1", f"Vupb upb 0 {{vdd * {1 - u}}}",
            f"Vdn dn 0 {{vdd * {d}}}", f"Vdnb dnb 0 {{vdd * {1 - d}}}", cp,
            "Vhc vctrl hc 0", f"Vhcs hc 0 dc {p['vctrl_v']:.6f}", "Hc oc 0 Vhc 1",
            ".control", "set filetype=ascii", f"noise v(oc) Vup {NOISE_SWEEP} 1",
            f"write pump_{tag}.raw noise1.all", "quit", ".endc"]
        spice.run(corner, f"noise_pump_{tag}", "\n".join(deck))
        runs[tag] = read_raw(corner.dir / f"noise_pump_{tag}" / f"pump_{tag}.raw")
    tref = 1 / p["fref_hz"]
    tpfd = 5e-9                 # the overlap does not depend on the period: a short one
    tran = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Vref ref 0 pulse(0 {{vdd}} 2n 100p 100p {tpfd / 2:.4e} {tpfd:.4e})",
        f"Vfb fb 0 pulse(0 {{vdd}} 2n 100p 100p {tpfd / 2:.4e} {tpfd:.4e})",
        "Xpfd ref fb up upb dn dnb vdd vss pfd",
        "Cup up 0 10f", "Cupb upb 0 10f", "Cdn dn 0 10f", "Cdnb dnb 0 10f",  # pump switch gates
        f".tran 5p {2 * tpfd + 4e-9:.4e} 0 5p", ".options method=trap",
        f".meas tran tup trig v(up) val={{vdd/2}} rise=2 targ v(up) val={{vdd/2}} fall=2",
        f".meas tran tdn trig v(dn) val={{vdd/2}} rise=2 targ v(dn) val={{vdd/2}} fall=2"]
    pfd = spice.run(corner, "noise_pfd", "\n".join(tran), want=("tup", "tdn"))
    t_on = 0.5 * (pfd["tup"] + pfd["tdn"])
    if not 20e-12 < t_on < 0.2 * tref:
        raise spice.SimError(f"noise_pfd: overlap {t_on:.3e} s out of range")
    return [(runs["both"], t_on), (runs[lead], abs(offset_s))], t_on


def rail_noise_run(corner, vrep, load_a):
    """.noise of the divider's rail vdiv from the regulator and its bias, vrep a quiet source at
    its measured level and the cells a noiseless load of their measured current; and vdiv's gain
    from vrep (AC). Returns (noise raw, vdiv, frequency, |vdiv / vrep|)."""
    body = ["Vdd vdd 0 dc {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}",
            "Xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss bias",
            "Vcp irefcp_s 0 {vdd}", "Rcp irefcp irefcp_s 1k noisy=0",
            "Vvc ivco_s 0 {vdd}", "Rvc ivco ivco_s 1k noisy=0",
            "Rrp irefrep vdd 1k noisy=0", f"Vrep vrep 0 dc {vrep:.5f} ac 1",
            "xldo vrep en irefldo vdiv vdd vss ldo",
            f"Iload vdiv vss {load_a:.4e}",
            ".control", "set filetype=ascii", f"noise v(vdiv) Vrep {NOISE_SWEEP} 1",
            "write rail.raw noise1.all", "destroy all", f"ac {NOISE_SWEEP}",
            "wrdata gain.txt v(vdiv)", "op", "print v(vdiv)", "quit", ".endc"]
    spice.run(corner, "noise_rail", "\n".join(body))
    work = corner.dir / "noise_rail"
    m = re.search(r"^v\(vdiv\)\s*=\s*([-+.\deE]+)", (work / "noise_rail.log").read_text(), re.M)
    if not m:
        raise spice.SimError("noise_rail: v(vdiv) not printed")
    g = np.loadtxt(work / "gain.txt", ndmin=2)
    if g.ndim != 2 or g.shape[1] != 3 or g.shape[0] < 20:
        raise spice.SimError("noise_rail: gain.txt short or garbled")
    return read_raw(work / "rail.raw"), float(m.group(1)), g[:, 0], np.hypot(g[:, 1], g[:, 2])


def replica_run(corner):
    """The replica with the bias block: vrep's level and vr's small-signal resistance (a 5%
    current step into vr, the ring oscillating). Returns (vrep, vr, r_vr)."""
    t1, t2, tw = 0.35e-6, 0.6e-6, 0.1e-6
    body = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
            "Xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd 0 bias",
            "Rcp vdd irefcp 1k", "Rvc vdd ivco 1k", "Rld vdd irefldo 1k",
            "xrep irefrep vrep vdd 0 replica",
            f"Istep 0 xrep.vr pwl(0 0 {t1:.4e} 0 {t1 + 1e-9:.4e} {REP_DI:.4e})",
            ".ic v(xrep.n1)=0",
            ".options method=trap", f".tran 5p {t2:.4e} 0 5p",
            f".meas tran vr0 avg v(xrep.vr) from={t1 - tw:.4e} to={t1:.4e}",
            f".meas tran vr1 avg v(xrep.vr) from={t2 - tw:.4e} to={t2:.4e}",
            f".meas tran vrep0 avg v(vrep) from={t1 - tw:.4e} to={t1:.4e}"]
    v = spice.run(corner, "noise_replica", "\n".join(body), want=("vr0", "vr1", "vrep0"))
    r = (v["vr1"] - v["vr0"]) / REP_DI
    if not 1e3 < r < 1e8:
        raise spice.SimError(f"noise_replica: vr moves {r:.3g} Ohm with its current, out of range")
    return v["vrep0"], v["vr0"], r


def vrep_noise_run(corner, vr, r_vr):
    """.noise of vrep: the replica's feed and bias, its ring as its measured small-signal
    resistance r_vr at vr (noiseless; the ring's devices held off)."""
    body = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
            "Xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd 0 bias",
            "Rcp vdd irefcp 1k noisy=0", "Rvc vdd ivco 1k noisy=0", "Rld vdd irefldo 1k noisy=0",
            "xrep irefrep vrep vdd 0 replica",
            "* ring held off: its nodes at vr (PMOS Vgs 0); in its place its resistance",
            f"Vn1 xrep.n1 0 {vr:.5f}", f"Vn2 xrep.n2 0 {vr:.5f}", f"Vn3 xrep.n3 0 {vr:.5f}",
            f"Rring xrep.vr 0 {r_vr:.5g} noisy=0",
            f"Vh vh 0 {vr:.5f} ac 1", "Lh vh xrep.vr 1e12           $ vr's DC level, open to AC",
            ".control", "set filetype=ascii", f"noise v(vrep) Vh {NOISE_SWEEP} 1",
            "write vrep.raw noise1.all", "quit", ".endc"]
    spice.run(corner, "noise_vrep", "\n".join(body))
    return read_raw(corner.dir / "noise_vrep" / "vrep.raw")


def divider_delay_run(corner, p, vdiv):
    """The divider's cells (head, tail, level shifter) on an ideal rail at vdiv and vdiv +- DIV_DV,
    clocked at f0 with ratio N: fb's delay after its clock edge and the rail's current.
    Returns (delay at vdiv, d delay / d vdiv, current at vdiv)."""
    import divider_count
    f0, n = float(p["f0_hz"]), int(p["n"])
    pv = divider_count.pbits(n)
    tset = 40e-9
    tstop = tset + (2 * n + 4) / f0
    body = ["Vdd vdd 0 {vdd}", f"Vdiv vdiv 0 {vdiv:.5f}",
            f"Vck clk 0 pulse(0 {{vdd}} 0 50p 50p {0.5 / f0 - 50e-12:.5e} {1 / f0:.5e})"]
    body += [f"V{k} {k} 0 {'{vdd}' if b else 0}" for k, b in pv.items()]
    body += ["xhead clk p0 p1 mod2 ck2 out vdiv vdd 0 div_head",
             "xtail ck2 p2 p3 mod2 vdiv 0 div_tail",
             "xlvl out fb vdiv vdd 0 lvlup",
             "Cfb fb 0 11f                       $ PFD input and wire, as in jolt_pll",
             ".options method=trap", f".tran {1 / f0 / 50:.4e} {tstop:.4e} 0 {1 / f0 / 50:.4e}",
             ".control"]
    for k, v in enumerate((vdiv - DIV_DV, vdiv, vdiv + DIV_DV)):
        body += [f"alter vdiv dc = {v:.5f}", "run",
                 f"meas tran tfb{k} when v(fb)={{vdd/2}} rise=1 td={tset:.4e}",
                 f"meas tran iv{k} avg i(vdiv) from={tset:.4e} to={tset + n / f0:.4e}",
                 f"let dl{k} = tfb{k} - 25e-12 - floor((tfb{k} - 25e-12) * {f0:.6e}) / {f0:.6e}",
                 f"print dl{k} iv{k}", "destroy all"]
    body += ["quit", ".endc"]
    v = spice.run(corner, "noise_divider", "\n".join(body), parents=(),
                  want=["dl0", "dl1", "dl2", "iv1"])
    slope = (v["dl2"] - v["dl0"]) / (2 * DIV_DV)
    if not 0 < v["dl1"] < 1 / f0:
        raise spice.SimError(f"noise_divider: delay {v['dl1']:.3e} s outside a clock period")
    return v["dl1"], slope, abs(v["iv1"])


# ---- reference buffer: kicks and .noise over its rising edge ----------------------------------

def _refbuf_lines(t_edges, wave=None):
    """The reference source as in the loop bench (50 Ohm, 1 pF pad) into refbuf and the PFD's
    input; `wave` holds ref_in instead (noise runs)."""
    lines = ["Vdd vdd 0 {vdd}"]
    if wave is None:
        lines += [f"Vsrc src 0 pulse(0 1.8 {t_edges:.4e} 0.5n 0.5n {REF_PERIOD / 2 - 0.5e-9:.4e} "
                  f"{REF_PERIOD:.4e})", "Rsrc src ref_in 50", "Cpad ref_in 0 1p"]
    lines += ["Xref ref_in ref_clk vdd 0 refbuf",
              "Xpfd ref_clk 0 up upb dn dnb vdd 0 pfd",
              "Cw ref_clk 0 6f                     $ wire load as in jolt_pll"]
    return lines


def refbuf_edge(corner):
    """One clean rising edge: times and node voltages (ref_in, sx, ref_clk) through it."""
    t0 = 1e-9
    lines = _refbuf_lines(t0) + [
        ".options method=trap", f".tran {REF_STEP:.3e} {t0 + REF_PERIOD:.4e} 0 {REF_STEP:.3e}",
        ".control", "run", "set wr_singlescale", "wrdata edge.txt v(ref_in) v(xref.sx) v(ref_clk)",
        "quit", ".endc"]
    spice.run(corner, "noise_refedge", "\n".join(lines))
    d = np.loadtxt(corner.dir / "noise_refedge" / "edge.txt", ndmin=2)
    if d.ndim != 2 or d.shape[1] != 4 or d.shape[0] < 100:
        raise spice.SimError("noise_refedge: edge.txt short or garbled")
    keep = np.concatenate([[True], np.diff(d[:, 0]) > 0])
    return d[keep]


def edge_window(t, vin, sx, out, vdd):
    """From ref_in's first move (10%) to past 90% of ref_clk's rise: the edge's sensitive span
    (sx, the Schmitt's node, is sensitive from when the input nears its threshold)."""
    start = crossings(t, vin, 0.1 * vdd)
    fall = crossings(t, sx, 0.5 * vdd, rising=False)
    rise = crossings(t, out, 0.9 * vdd)
    if len(start) < 1 or len(fall) < 1 or len(rise) < 1 or not start[0] < fall[0] < rise[0]:
        raise NoiseError("reference edge: ref_in, sx and ref_clk do not move in that order")
    return start[0], rise[0] + 0.25 * (rise[0] - fall[0])


def refbuf_kicks(corner, times, node):
    """ref_clk's rise shift (s) for a kick of REF_Q on `node` at each time of one edge (relative to
    the source's edge), one kick an edge, against the unkicked edges between them."""
    t0 = 1e-9
    k = len(times)
    # edges 0 and 1 settle from the operating point (the PFD's state): left out;
    # 3, 5, ...: kicked; 2, 4, ...: clean
    kicks = [t0 + (2 * j + 3) * REF_PERIOD + times[j] for j in range(k)]
    tend = t0 + (2 * k + 3) * REF_PERIOD
    lines = _refbuf_lines(t0) + [
        f"Ik 0 {node} {_pulse_train(kicks, REF_Q, width=4e-12, edge=2e-12)}",
        ".options method=trap", f".tran {REF_STEP:.3e} {tend:.4e} 0 {REF_STEP:.3e}",
        ".control", "run", "set wr_singlescale", "wrdata kick.txt v(ref_clk)", "quit", ".endc"]
    name = "noise_refkick_" + node.split(".")[-1]
    spice.run(corner, name, "\n".join(lines))
    d = np.loadtxt(corner.dir / name / "kick.txt", ndmin=2)
    keep = np.concatenate([[True], np.diff(d[:, 0]) > 0])
    rise = crossings(d[keep, 0], d[keep, 1], corner.vdd / 2)
    return kick_edge_shifts(rise, t0, k)


def kick_edge_shifts(rise, t0, k, period=REF_PERIOD):
    """Shift of each kicked edge (3, 5, ... 2k + 1 from t0) against the mean of its clean
    neighbours (2, 4, ... 2k + 2); edges 0 and 1, settling from the operating point, not used."""
    rise = np.asarray(rise, float)
    if len(rise) != 2 * k + 3 or not np.all(np.isfinite(rise)) or np.any(np.diff(rise) <= 0):
        raise NoiseError(f"reference kicks: {len(rise)} rising edges, want {2 * k + 3} in order")
    rel = rise - (t0 + period * np.arange(2 * k + 3))
    return rel[3::2] - 0.5 * (rel[2:-1:2] + rel[4::2])


def refbuf_noise_run(corner, edge, times):
    """.noise of the current into sx and into ref_clk, each held at its value at the given times
    of the edge (ref_in held too)."""
    t, vin, vsx, vout = edge.T
    t0 = 1e-9
    lines = _refbuf_lines(t0, wave=True) + [
        "Vin ref_in 0 dc 0 ac 1",
        "Vhs xref.sx hs 0", "Vhss hs 0 dc 0", "Vho ref_clk ho 0", "Vhos ho 0 dc 0",
        "Hs os 0 Vhs 1", "Ho oo 0 Vho 1", ".control", "set filetype=ascii"]
    for j, tj in enumerate(times):
        a, b, c = (float(np.interp(t0 + tj, t, w)) for w in (vin, vsx, vout))
        lines += [f"alter vin dc = {a:.6f}", f"alter vhss dc = {b:.6f}", f"alter vhos dc = {c:.6f}",
                  f"noise v(os) Vin {NOISE_SWEEP} 1", f"write sx{j:02d}.raw noise1.all", "destroy all",
                  f"noise v(oo) Vin {NOISE_SWEEP} 1", f"write out{j:02d}.raw noise1.all",
                  "destroy all"]
    lines += ["quit", ".endc"]
    spice.run(corner, "noise_refbuf", "\n".join(lines))
    work = corner.dir / "noise_refbuf"
    return ([read_raw(work / f"sx{j:02d}.raw") for j in range(len(times))],
            [read_raw(work / f"out{j:02d}.raw") for j in range(len(times))])


def edge_timing(times, h, raws, f):
    """Timing noise of one edge from its sensitivity h (s/C) at the given times and the noise
    current raws there: (variance of each edge from the white part, s^2; flicker S_t(f), s^2/Hz).
        var = sum h^2 W / 2 dt,   S_t,fl(f) = (sum h sqrt(F(f)) dt)^2"""
    times = np.asarray(times, float)
    h = np.asarray(h, float)
    if len(times) != len(h) or len(raws) != len(h) or len(h) < 3:
        raise NoiseError("edge timing: times, sensitivities and noise runs differ in number")
    if not (np.all(np.isfinite(h)) and np.all(np.diff(times) > 0)):
        raise NoiseError("edge timing: sensitivity not finite or times not increasing")
    dt = np.gradient(times)
    var, amp = 0.0, np.zeros(len(f))
    for j, raw in enumerate(raws):
        fr = raw["frequency"]
        tot = sum(t for t, _ in by_device(raw).values())
        fl = sum(x for _, x in by_device(raw).values())
        white = float(np.interp(1e9, fr, tot - fl))
        var += h[j] ** 2 * max(white, 0.0) / 2 * dt[j]
        amp += h[j] * np.sqrt(np.interp(f, fr, fl)) * dt[j]
    return var, amp ** 2


def refbuf_run(corner, f):
    """The reference buffer's edge timing noise: (variance a edge, flicker S_t(f), window)."""
    edge = refbuf_edge(corner)
    t0 = 1e-9
    a, b = edge_window(edge[:, 0], edge[:, 1], edge[:, 2], edge[:, 3], corner.vdd)
    times = np.linspace(a - t0, b - t0, REF_KICKS)
    h_sx = refbuf_kicks(corner, times, "xref.sx") / REF_Q
    h_out = refbuf_kicks(corner, times, "ref_clk") / REF_Q
    sx, out = refbuf_noise_run(corner, edge, times)
    v1, f1 = edge_timing(times, h_sx, sx, f)
    v2, f2 = edge_timing(times, h_out, out, f)
    return v1 + v2, f1 + f2, (a - t0, b - t0), (h_sx, h_out)


# ---- budget --------------------------------------------------------------------------------

def vco_phase_noise(isf, rings, feed, f):
    """Free-running S_phi(f) of the ring (three stages) and of its feed, h_vr's mean (rad/C), and
    the ring's white share."""
    grid = (np.arange(720) + 0.5) / 720
    h1 = periodic_interp(isf["x_n1"], isf["h_n1"], grid)
    hv = periodic_interp(isf["x_vr"], isf["h_vr"], grid)
    f0 = 1 / isf["period"]
    devs = {}
    for j, raw in enumerate(rings):
        fr = raw["frequency"]
        for dev, (tot, fl) in by_device(raw).items():
            w = float(np.interp(f0, fr, tot - fl))
            flk = np.interp(f, fr, fl)
            d = devs.setdefault(dev, (np.zeros(PHASES), np.zeros((PHASES, len(f)))))
            d[0][j], d[1][j] = max(w, 0.0), flk
    white = np.zeros(len(f))
    flick = np.zeros(len(f))
    for dev, (w, fl) in devs.items():
        h = h1 - hv if re.match(r"xvco\.xrp\d", dev) else h1
        wg = periodic_interp(np.arange(PHASES) / PHASES, w, grid)
        white += np.mean(h ** 2 * wg)
        amp = np.array([periodic_interp(np.arange(PHASES) / PHASES, np.sqrt(fl[:, i]), grid)
                        for i in range(len(f))])
        flick += np.mean(h[None, :] * amp, axis=1) ** 2
    ring = 3 * (white + flick) / (2 * np.pi * f) ** 2
    share = np.divide(white, white + flick, out=np.ones(len(f)), where=(white + flick) > 0)
    fr = feed["frequency"]
    s_feed = sum(tot for tot, _ in by_device(feed).values())
    s_base = np.interp(f, fr, s_feed)
    s_hf = float(np.interp(f0, fr, s_feed))
    c0 = float(np.mean(hv))
    var = float(np.mean(hv ** 2)) - c0 ** 2
    tune = (c0 ** 2 * s_base + var * s_hf) / (2 * np.pi * f) ** 2
    return ring, tune, c0, share


def _transfers(p, f):
    a = loopmodel.loop_gain(p, f)
    low = p["n"] * a / (1 + a)
    high = 1 / (1 + a)
    return low, high


def budget(p, f, vco_free, pump_parts, ref_edge, div, temp_c):
    """Output S_phi(f) by source (rad^2/Hz), from the measured pieces.

    pump_parts: [(noise raw of the pump's current, seconds on a reference cycle)];
    ref_edge: (variance of each edge, s^2; flicker S_t on f, s^2/Hz) of the reference buffer;
    div: dict frequency, s_vdiv (V^2/Hz) and slope (delay over vdiv, s/V)."""
    low, high = _transfers(p, f)
    s = {"vco": vco_free * np.abs(high) ** 2}
    # filter R
    w = 2 * np.pi * f
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    vr = 4 * K_B * (temp_c + 273.15) * r * np.abs(c1 / (c1 + c2 + 1j * w * r * c1 * c2)) ** 2
    s["r"] = vr * (2 * np.pi * p["kvco_hz_per_v"] / w) ** 2 * np.abs(high) ** 2
    # pump: white part x duty, flicker part x duty^2 (the switching's mean), each state's duty
    fs = p["fref_hz"]
    white, amp = np.zeros(len(f)), np.zeros(len(f))
    for raw, t_on in pump_parts:
        d = t_on * fs
        fr = raw["frequency"]
        tot = sum(t for t, _ in by_device(raw).values())
        fl = sum(x for _, x in by_device(raw).values())
        white += d * np.interp(f, fr, tot - fl)
        amp += d * np.sqrt(np.interp(f, fr, fl))
    s["pump"] = (white + amp ** 2) * (2 * np.pi / p["icp_a"]) ** 2 * np.abs(low) ** 2
    # reference crystal (assumed)
    lref = np.where(f < REF_L[1][0],
                    np.interp(np.log10(f), np.log10([REF_L[0][0], REF_L[1][0]]),
                              [REF_L[0][1], REF_L[1][1]]), REF_L[1][1])
    s["ref"] = l_to_sphi(lref) * np.abs(low) ** 2
    # reference buffer: each edge's white variance spread over 0..fs/2, flicker as it is
    var, s_fl = ref_edge
    s["refbuf"] = (2 * np.pi * fs) ** 2 * (2 * var / fs + np.asarray(s_fl)) * np.abs(low) ** 2
    # divider: rail noise into the delay, sampled once a reference cycle
    fq, sv = div["frequency"], div["s_vdiv"]
    alias = np.zeros(len(f))
    for m in range(-200, 201):
        fa = np.abs(f + m * fs)
        alias += np.interp(fa, fq, sv, left=sv[0], right=0.0)
    s["div"] = (2 * np.pi * fs) ** 2 * div["slope"] ** 2 * alias * np.abs(low) ** 2
    return s


def offsets():
    return np.logspace(math.log10(F_LO), math.log10(F_HI), 121)


def _need(p, keys):
    missing = [k for k in keys if k not in p]
    if missing:
        raise NoiseError(f"noise budget: parameters missing {missing}")
    for k in keys:
        try:
            ok = math.isfinite(float(p[k]))
        except (TypeError, ValueError):
            ok = False
        if not ok:
            raise NoiseError(f"noise budget: {k} = {p[k]!r} is not a number")


def jitter(corner, p):
    """Integrated output jitter at the lock point, by source; writes noise_<corner>.csv."""
    p = dict(p)
    _need(p, loopmodel.KEYS + ("band", "vctrl_v", "f0_hz"))
    p["kvco_hz_per_v"] = abs(float(p["kvco_hz_per_v"]))
    loopmodel.check(p)
    f = offsets()
    isf = isf_run(corner, p)
    rings, feed, didv = ring_noise_run(corner, p, isf["bias"])
    ring, tune, c0, share = vco_phase_noise(isf, rings, feed, f)
    feed_lines = feed_by_device(isf, feed, f, p)
    offset = float(p["phase_offset_s"]) if "phase_offset_s" in p else LOOP_OFFSET_S[corner.name]
    pump_parts, t_on = pump_noise_run(corner, p, offset)
    var_ref, fl_ref, span, _ = refbuf_run(corner, f)
    vrep, vr, r_vr = replica_run(corner)
    vrep_raw = vrep_noise_run(corner, vr, r_vr)
    vdiv_set = float(p.get("vdiv_v", vrep))
    delay, slope, load = divider_delay_run(corner, p, vdiv_set)
    rail, vdiv, fg, gain = rail_noise_run(corner, vrep, load)
    fq = rail["frequency"]
    s_ldo = sum(t for t, _ in by_device(rail).values())
    s_vrep = np.interp(fq, vrep_raw["frequency"], sum(t for t, _ in by_device(vrep_raw).values()))
    s_vdiv = s_ldo + np.interp(fq, fg, gain) ** 2 * s_vrep
    f0 = p["f0_hz"]
    s = budget(p, f, ring + tune, pump_parts, (var_ref, fl_ref),
               {"frequency": fq, "s_vdiv": s_vdiv, "slope": slope}, corner.temp)
    out = {f"jitter_{k}_ps": rms_jitter(f, s[k], f0) * 1e12 for k in SOURCES}
    out["jitter_ps"] = math.sqrt(sum(out[f"jitter_{k}_ps"] ** 2 for k in SOURCES))
    pn1 = float(sphi_to_l(np.interp(1e6, f, ring + tune)))
    out["pn_1mhz_dbc"] = pn1
    # the lines behind the figures
    kvco_feed = c0 / (2 * np.pi) * didv
    print(f"noise: f0 {1 / isf['period'] / 1e9:.4f} GHz free (lock {f0 / 1e9:.4f} GHz); ISF n1 "
          f"rms {np.sqrt(np.mean(isf['h_n1'] ** 2)):.3e} rad/C, fit residual "
          f"{isf['res_n1'] * 1e15:.1f} fs; vr mean {c0:.3e} rad/C = {c0 / 2 / np.pi / 1e9 * 1e-3:.3f} "
          f"GHz/mA")
    print(f"noise: tuning dI/dvctrl {didv * 1e6:.1f} uA/V, so Kvco through the feed "
          f"{kvco_feed / 1e9:.3f} GHz/V against {p['kvco_hz_per_v'] / 1e9:.3f} GHz/V measured")
    print(f"noise: oscillator L(1 MHz) {pn1:.1f} dBc/Hz (ring "
          f"{float(sphi_to_l(np.interp(1e6, f, ring))):.1f}, feed "
          f"{float(sphi_to_l(np.interp(1e6, f, tune))):.1f}; ring white share at 1 MHz "
          f"{float(np.interp(1e6, f, share)):.2f})")
    print(f"noise: pump: UP and DN both on {t_on * 1e12:.0f} ps a cycle (reset overlap, noise_pfd), "
          f"{'DN' if offset > 0 else 'UP'} alone {abs(offset) * 1e12:.1f} ps (the loop's offset, "
          f"{'given as measured' if 'phase_offset_s' in p else 'bench loop phase_error_ps, pump of 7f911b1'})")
    print(f"noise: reference buffer: {REF_KICKS} kicks of {REF_Q * 1e15:.1f} fC on sx and on ref_clk "
          f"over {span[0] * 1e12:.0f} to {span[1] * 1e12:.0f} ps of the source's edge, .noise held "
          f"there: {math.sqrt(var_ref) * 1e15:.1f} fs rms a edge (white)")
    print(f"noise: divider: vrep {vrep:.4f} V (replica run), vr's resistance {r_vr / 1e3:.1f} kOhm; "
          f"cells on {vdiv_set:.4f} V: fb delay {delay * 1e12:.1f} ps, slope {slope * 1e12:.1f} ps/V "
          f"(+-{DIV_DV * 1e3:.0f} mV), load {load * 1e6:.1f} uA; regulator's vdiv {vdiv:.4f} V; vdiv "
          f"noise at 1 MHz {math.sqrt(float(np.interp(1e6, fq, s_vdiv))) * 1e9:.1f} nV/rtHz (vrep's "
          f"share {math.sqrt(float(np.interp(1e6, fq, np.interp(fq, fg, gain) ** 2 * s_vrep))) * 1e9:.1f})")
    ring_ps = rms_jitter(f, ring * np.abs(_transfers(p, f)[1]) ** 2, f0) * 1e12
    print(f"noise: vco ring devices {ring_ps:.3f} ps; feed of vr "
          f"{math.sqrt(max(out['jitter_vco_ps'] ** 2 - ring_ps ** 2, 0)):.3f} ps, largest:")
    for dev, ps in feed_lines[:6]:
        print(f"noise:   feed {dev:24s} {ps:.3f} ps")
    for k in SOURCES:
        print(f"noise: jitter {k:6s} {out[f'jitter_{k}_ps']:.3f} ps rms (10 kHz to 25 MHz): {LABELS[k]}")
    print(f"noise: jitter total {out['jitter_ps']:.3f} ps rms")
    with open(corner.dir / f"noise_{corner.name}.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["f_hz", "vco_ring_free", "vco_feed_free"] + list(SOURCES))
        for i in range(len(f)):
            w.writerow([f"{f[i]:.6e}", f"{ring[i]:.6e}", f"{tune[i]:.6e}"]
                       + [f"{s[k][i]:.6e}" for k in SOURCES])
    (corner.dir / f"noise_{corner.name}.json").write_text(json.dumps(dict(
        out, corner=corner.name, commit=_commit(), run=_run_name(corner), band=int(p["band"]),
        vctrl_v=p["vctrl_v"], f0_hz=f0, ring_ps=ring_ps, pump_overlap_ps=t_on * 1e12,
        pump_offset_ps=offset * 1e12, div_delay_ps=delay * 1e12, div_slope_ps_per_v=slope * 1e12,
        div_load_ua=load * 1e6, vrep_v=vrep, vdiv_v=vdiv, labels=LABELS), indent=1))
    return out


def feed_by_device(isf, feed, f, p):
    """Output jitter (ps) of each device feeding vr, largest first."""
    grid = (np.arange(720) + 0.5) / 720
    hv = periodic_interp(isf["x_vr"], isf["h_vr"], grid)
    c0, var = float(np.mean(hv)), float(np.var(hv))
    fr = feed["frequency"]
    f0 = 1 / isf["period"]
    high = np.abs(_transfers(p, f)[1]) ** 2
    lines = []
    for dev, (tot, _) in by_device(feed).items():
        s = (c0 ** 2 * np.interp(f, fr, tot) + var * float(np.interp(f0, fr, tot))) / (2 * np.pi * f) ** 2
        lines.append((dev, rms_jitter(f, np.maximum(s * high, 1e-300), p["f0_hz"]) * 1e12))
    return sorted(lines, key=lambda kv: -kv[1])


def _run_name(corner):
    """The bench of the run folder (signoff's .../spec/BENCH/CORNER), else the script."""
    parts = corner.dir.resolve().parts
    if len(parts) > 3 and parts[-3] == "spec" and parts[-1] == corner.name:
        return f"bench {parts[-2]}"
    return "model/noise.py outside sign-off"


def _commit():
    """Short commit of the tree, marked when spice/ or model/ differ from it."""
    root = Path(__file__).resolve().parent.parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True).stdout.strip() or "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "model"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def supply_ripple_fit(tc, f_m):
    """Fit t_n = a + n T + c n^2 + A cos(2 pi f_m t) + B sin(2 pi f_m t); amplitude (s) and T."""
    tc = np.asarray(tc, float)
    if len(tc) < 20:
        raise NoiseError("supply fit: too few crossings")
    n = np.arange(len(tc))
    w = 2 * np.pi * f_m * tc
    m = np.column_stack([np.ones(len(tc)), n, n ** 2, np.cos(w), np.sin(w)])
    sol, *_ = np.linalg.lstsq(m, tc, rcond=None)
    return math.hypot(sol[3], sol[4]), sol[1]


def supply_jitter(corner, p):
    """Peak-to-peak output jitter for RIPPLE_V at RIPPLE_HZ on vdd (vctrl riding through the
    filter's VDD return), from one transient of the oscillator and the loop's 1/(1+A)."""
    p = dict(p)
    _need(p, loopmodel.KEYS + ("band", "vctrl_v", "f0_hz"))
    p["kvco_hz_per_v"] = abs(float(p["kvco_hz_per_v"]))
    loopmodel.check(p)
    f0 = float(p["f0_hz"])
    step = 1 / f0 / STEPS
    t_on = WARM
    tend = t_on + 1.5 / RIPPLE_HZ + 4e-9
    lines = [f"Vdd vdd 0 sin({{vdd}} {RIPPLE_V} {RIPPLE_HZ:.4e} {t_on:.4e} 0 0)"] + _osc(p, True) + [
        ".ic v(xvco.n1)=0",
        f".tran {step:.4e} {tend:.5e} 0 {step:.4e}", ".options method=trap",
        ".save v(out)", ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata sup.txt v(out)", "quit", ".endc"]
    spice.run(corner, "noise_supply", "\n".join(lines))
    cols = np.loadtxt(corner.dir / "noise_supply" / "sup.txt", skiprows=1, ndmin=2)
    if cols.shape[1] != 2 or cols.shape[0] < STEPS * 10:
        raise spice.SimError("noise_supply: waveform file short or garbled")
    t, v = cols.T
    keep = np.concatenate([[True], np.diff(t) > 0])
    tc = crossings(t[keep], v[keep], corner.vdd / 2)
    tc = tc[tc > t_on + 10e-9]
    amp, period = supply_ripple_fit(tc, RIPPLE_HZ)
    a = loopmodel.loop_gain(p, RIPPLE_HZ)
    pp = 2 * amp * abs(1 / (1 + a))
    dfdv = amp * 2 * np.pi * RIPPLE_HZ * f0 / RIPPLE_V           # |df| / V of vdd
    print(f"noise: supply {RIPPLE_V * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.0f} MHz: free-running "
          f"{2 * amp * 1e12:.2f} ps pp ({dfdv / 1e6:.1f} MHz/V), |1/(1+A)| "
          f"{abs(1 / (1 + a)):.3f}, output {pp * 1e12:.2f} ps pp")
    return pp * 1e12
