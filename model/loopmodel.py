# ---------------------------------------------------------------------------------------------
# loopmodel.py: charge-pump loop equations, continuous and sampled
# ---------------------------------------------------------------------------------------------
"""Loop of Jolt-Replica in the architecture's symbols.

p: dict with icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v (magnitude), n, fref_hz; optional g_shunt_s,
the conductance that everything else on vctrl puts in parallel (0 if absent), and optional
q_curve, the PFD and pump's charge a cycle against the phase offset (charge_curve), which the
sampled model then uses in place of Icp times the offset.

    Y(s) = s C2 + G + 1 / (R + 1 / (s C1)),   Z = 1 / Y
           (G = 0: Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))))
    A(s) = Icp / (2 pi) * Z(s) * Kvco_rad / s / N,   Kvco_rad = 2 pi Kvco
    H(s) = N A / (1 + A)          reference phase to output phase
"""
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "fref_hz")


def check(p):
    """Every key present, every value a positive finite number (c2 and the shunt may be 0)."""
    missing = [k for k in KEYS if k not in p]
    if missing:
        raise ValueError(f"loop parameters missing: {missing}")
    for k in KEYS + (("g_shunt_s",) if "g_shunt_s" in p else ()):
        v = float(p[k])
        if not math.isfinite(v) or v < 0 or (v == 0 and k not in ("c2_f", "g_shunt_s")):
            raise ValueError(f"loop parameter {k} = {p[k]!r} is not a positive number")


def shunt(p):
    return float(p.get("g_shunt_s", 0.0))


def z_filter(p, s):
    """Filter impedance Z(s) at vctrl, Ohm."""
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    return 1 / (s * c2 + shunt(p) + 1 / (r + 1 / (s * c1)))


def loop_gain(p, f_hz):
    """Open-loop gain A(j 2 pi f), dimensionless (array or scalar)."""
    check(p)
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    kvco_rad = 2 * np.pi * p["kvco_hz_per_v"]
    return p["icp_a"] / (2 * np.pi) * z_filter(p, s) * kvco_rad / s / p["n"]


def closed_loop(p, f_hz):
    """H(j 2 pi f) / N = A / (1 + A): 1 at DC."""
    a = loop_gain(p, f_hz)
    return a / (1 + a)


def _grid(p):
    # from far below the zero to far above the pole
    return np.logspace(3, np.log10(50 * p["fref_hz"]), 4000)


def peaking_db(p):
    """Largest gain of H/N above its DC value, dB (0 if none)."""
    f = _grid(p)
    return max(0.0, float(np.max(20 * np.log10(np.abs(closed_loop(p, f))))))


def bandwidth_hz(p):
    """Closed-loop -3 dB frequency: where |H/N| last falls through 1/sqrt(2)."""
    f = _grid(p)
    g = np.abs(closed_loop(p, f)) - 1 / math.sqrt(2)
    above = np.nonzero(g >= 0)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("closed loop has no -3 dB point on the grid")
    i = above[-1]
    return brentq(lambda x: abs(closed_loop(p, x)) - 1 / math.sqrt(2), f[i], f[i + 1], xtol=1e-3)


def unity_gain_hz(p):
    """Open-loop unity-gain frequency, Hz."""
    f = _grid(p)
    m = np.abs(loop_gain(p, f)) - 1
    i = np.nonzero(m >= 0)[0][-1]
    return brentq(lambda x: abs(loop_gain(p, x)) - 1, f[i], f[i + 1], xtol=1e-3)


def phase_margin_deg(p):
    """180 degrees plus the open-loop phase at the unity-gain frequency."""
    return 180.0 + math.degrees(float(np.angle(loop_gain(p, unity_gain_hz(p)))))


def scaled(p, k):
    """The same loop with its gain Icp R Kvco / N times k (the pump current, and its charge
    curve if it has one, scaled)."""
    return dict(p, icp_a=k * p["icp_a"], q_scale=k * float(p.get("q_scale", 1.0)))


# ---- the PFD and pump as measured: charge a cycle against the phase offset --------------------
# d: reference leading fb (s); q: charge a cycle in the model's sign (UP positive, C). The loop
# rests at d0, where q(d0) = 0; a deviation x from it pumps q(d0 + x). Between the points q is
# linear, past the ends it follows the end segments. Its slope at d0 is the pump's gain at lock.

def charge_curve(d_s, q_c):
    """A measured charge curve, checked: at least five points, offsets rising, charge rising with
    the offset (UP for a leading reference), and a zero crossing inside."""
    d = np.asarray(d_s, dtype=float)
    q = np.asarray(q_c, dtype=float)
    if d.ndim != 1 or d.shape != q.shape or len(d) < 5:
        raise ValueError(f"charge curve: {d.size} offsets and {q.size} charges, want five or more of each")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(q))):
        raise ValueError("charge curve holds a value that is not finite")
    if np.any(np.diff(d) <= 0):
        raise ValueError("charge curve: offsets not rising")
    if np.any(np.diff(q) <= 0):
        raise ValueError("charge curve: charge does not rise with the offset (sign or order wrong)")
    if not q[0] < 0 < q[-1]:
        raise ValueError("charge curve: no zero crossing inside the offsets")
    d0 = float(np.interp(0.0, q, d))
    return {"d": d, "q": q, "d0": d0}


def curve_charge(curve, x):
    """Charge a cycle for a deviation x (s) from the rest offset d0."""
    d, q = curve["d"], curve["q"]
    at = curve["d0"] + x
    if at < d[0]:
        return float(q[0] + (at - d[0]) * (q[1] - q[0]) / (d[1] - d[0]))
    if at > d[-1]:
        return float(q[-1] + (at - d[-1]) * (q[-1] - q[-2]) / (d[-1] - d[-2]))
    return float(np.interp(at, d, q))


def curve_gain(curve, half=15e-12):
    """The pump's gain at lock: the charge curve's secant over d0 +- half, A (the curve kinks
    where the inputs' order changes; 15 ps spans the loop's small excursions)."""
    return (curve_charge(curve, half) - curve_charge(curve, -half)) / (2 * half)


def lock_params(p):
    """The linear loop at lock: Icp replaced by the charge curve's slope at its rest offset."""
    if "q_curve" not in p:
        return dict(p)
    return dict(p, icp_a=float(p.get("q_scale", 1.0)) * curve_gain(p["q_curve"]))


def _pulse_current(p, x):
    """Pump current over a pulse of deviation x (s, positive UP): Icp, or the charge curve's
    charge spread over the pulse."""
    if "q_curve" not in p:
        return p["icp_a"] if x > 0 else -p["icp_a"]
    if x == 0:
        return 0.0
    return float(p.get("q_scale", 1.0)) * curve_charge(p["q_curve"], x) / abs(x)


# ---- sampled model: tristate PFD, pump pulses, filter and oscillator, solved exactly ----------
# pump current i into vctrl's node (sign: up raises frequency); w = C2 v + C1 z the filter's charge,
# u = v - z the voltage across R, th the fb advance (s): the fb edge k falls at k T - th.
#   dw/dt = i,   du/dt = i / C2 - u / tau (tau = R C1 C2 / Ct),   dth/dt = g v,  g = Kvco / (N fref)
#   v = (w + C1 u) / Ct
# A reference step of step_s moves the reference edges to k T - step_s.

class _Loop:
    def __init__(self, p):
        r, self.c1, self.c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
        if self.c2 <= 0:
            raise ValueError("the sampled model needs C2 > 0")
        if shunt(p) != 0:
            raise ValueError("_Loop has no shunt: use _ShuntLoop")
        self.ct = self.c1 + self.c2
        self.tau = r * self.c1 * self.c2 / self.ct
        self.g = p["kvco_hz_per_v"] / (p["n"] * p["fref_hz"])

    def advance(self, x, i, dt):
        """State (w, u, th) after dt seconds at a constant pump current i."""
        w0, u0, th0 = x
        if dt <= 0:
            return x
        uinf = i * self.tau / self.c2
        decay = math.exp(-dt / self.tau)
        u = uinf + (u0 - uinf) * decay
        w = w0 + i * dt
        th = th0 + self.g / self.ct * (w0 * dt + i * dt * dt / 2
                                       + self.c1 * (uinf * dt + (u0 - uinf) * self.tau * (1 - decay)))
        return (w, u, th)

    def vctrl(self, x):
        return (x[0] + self.c1 * x[1]) / self.ct

    def fb_edge(self, x, t0, i, t_nom):
        """Time of the fb edge (t = t_nom - th(t)) from state x at t0 under current i."""
        t = t_nom - x[2]
        for _ in range(100):
            t_new = t_nom - self.advance(x, i, max(t - t0, 0.0))[2]
            if abs(t_new - t) <= 1e-18:
                return t_new
            t = t_new
        raise ValueError("fb edge did not converge")


class _ShuntLoop(_Loop):
    """The same loop with a shunt G on vctrl: state x = (v2, v1, th), v2 = vctrl on C2, v1 on C1.

        C2 dv2/dt = i - G v2 - (v2 - v1) / R,   C1 dv1/dt = (v2 - v1) / R,   dth/dt = g v2
    solved exactly at a constant i by the matrix exponential of the state with i appended."""

    def __init__(self, p):
        r, c1, c2, gs = p["r_ohm"], p["c1_f"], p["c2_f"], shunt(p)
        if c2 <= 0:
            raise ValueError("the sampled model needs C2 > 0")
        self.g = p["kvco_hz_per_v"] / (p["n"] * p["fref_hz"])
        self.m = np.array([[-(gs + 1 / r) / c2, 1 / (r * c2), 0.0, 1 / c2],
                           [1 / (r * c1), -1 / (r * c1), 0.0, 0.0],
                           [self.g, 0.0, 0.0, 0.0],
                           [0.0, 0.0, 0.0, 0.0]])

    def advance(self, x, i, dt):
        if dt <= 0:
            return x
        y = expm(self.m * dt) @ np.array([x[0], x[1], x[2], i])
        return (y[0], y[1], y[2])

    def vctrl(self, x):
        return x[0]


def step_response(p, step_s, cycles):
    """fb phase error (s, positive = reference leading) at each reference edge after a
    reference phase step of step_s (positive: the reference edges move earlier)."""
    check(p)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    loop = _ShuntLoop(p) if shunt(p) else _Loop(p)
    tref = 1 / p["fref_hz"]
    x = (0.0, 0.0, 0.0)
    t = -tref + min(0.0, -abs(step_s))          # loop at rest before the first edge
    out = []
    for k in range(cycles):
        t_r = k * tref - step_s
        t_f = loop.fb_edge(x, t, 0.0, k * tref)
        if t_f <= t_r:
            # fb first: DN (frequency down) from the fb edge to the ref edge
            x = loop.advance(x, 0.0, t_f - t)
            x = loop.advance(x, _pulse_current(p, t_f - t_r), t_r - t_f)
            t = t_r
        else:
            # ref first: UP (frequency up) from the ref edge until the fb edge; with a charge
            # curve the current hangs on the pulse's length, found by iteration
            x = loop.advance(x, 0.0, t_r - t)
            i = p["icp_a"] if "q_curve" not in p else _pulse_current(p, t_f - t_r)
            t_f = loop.fb_edge(x, t_r, i, k * tref)
            if "q_curve" in p:
                for _ in range(50):
                    i_new = _pulse_current(p, t_f - t_r)
                    if abs(i_new - i) <= 1e-9 * max(abs(i), 1e-12):
                        break
                    i = i_new
                    t_f = loop.fb_edge(x, t_r, i, k * tref)
                else:
                    raise ValueError("pump pulse did not converge")
            x = loop.advance(x, i, t_f - t_r)
            t = t_f
        out.append(t_f - t_r)
    return np.array(out)


def step_response_continuous(p, step_s, cycles):
    """The same error from the continuous-time loop, step_s / (1 + A(s)), sampled at k T."""
    from scipy import signal
    check(p)
    r, c1, c2, n = p["r_ohm"], p["c1_f"], p["c2_f"], p["n"]
    k = p["icp_a"] * p["kvco_hz_per_v"] / n          # A(s) = k Z(s) / s
    ct = c1 + c2
    tp = r * c1 * c2 / ct
    # A = k (1 + s R C1) / (s^2 Ct (1 + s tp));  E/step = 1/(1+A) = den / (den + num)
    num = np.array([0, 0, k * r * c1, k])
    den = np.array([ct * tp, ct, 0, 0])
    sys_e = signal.lti(den, den + num)
    tgrid = np.arange(cycles) / p["fref_hz"]
    _, y = signal.step(sys_e, T=tgrid)
    return step_s * y


# ---- the transistor loop's step against the model ---------------------------------------------
# The transistor loop starts with fb `step` behind the reference (the applied step, its size and
# sign as applied) and settles to a static offset o of its own (charge while UP and DN are both on,
# which the model does not hold). The model answers the step about that offset, plus the preset's
# free-running fb drift (a reference step of `drift` every cycle):
#     model_k[j] = o + e_k(step - o)[j] + drift sum_{i=1..j} u_k[j - i]
# e_k the sampled step response of the loop with its gain times k, u_k its unit response; o makes
# the window means equal. k is fitted to the whole sequence by least squares.

GAIN_RANGE = (0.2, 5.0)        # loop-gain factors searched


def drift_response(unit, drift):
    """Answer to a reference step of `drift` at every edge from the second."""
    unit = np.asarray(unit, dtype=float)
    return drift * np.concatenate([[0.0], np.cumsum(unit)[:-1]])


def _window_mean(x, window):
    return float(np.mean(np.asarray(x)[-window:]))


def model_sequence(p, step, cycles, window, meas_mean_w, drift=0.0):
    """(model, offset, tail) of the loop p for an applied step: the offset o makes the model's
    window mean equal meas_mean_w (the transistor loop's)."""
    o = meas_mean_w
    curved = "q_curve" in p
    # with a charge curve the step's answer is not linear in its size: the drift's answer comes
    # from the loop at lock (a small step)
    unit_small = (np.asarray(step_response(p, 1e-13, cycles), dtype=float) / 1e-13
                  if curved else None)
    for _ in range(6 if curved else 4):
        s = step - o
        if abs(s) < 1e-13:
            s = step
        resp = np.asarray(step_response(p, s, cycles), dtype=float)
        unit = unit_small if curved else resp / s
        moved = resp * (step - o) / s + drift_response(unit, drift)
        o_new = meas_mean_w - _window_mean(moved, window)
        if abs(o_new - o) < 1e-15:
            o = o_new
            break
        o = o_new
    return o + moved, o, _window_mean(moved, window)


def compare_applied(meas, p, step, window, drift=0.0):
    """The transistor sequence (fb minus ref at every reference edge from the step's, s) against
    the model p for the applied step (s, positive: reference leading).

    gap_pct: largest |meas - model| as a share of |step|; gain: the loop-gain factor k fitted to
    the sequence; error_pct: the larger of gap_pct and 100 |k - 1|."""
    meas = np.asarray(meas, dtype=float)
    check(p)
    if meas.ndim != 1 or len(meas) < 2 * window or window < 1:
        raise ValueError(f"too few cycles for the comparison: {meas.size}, want {2 * window}")
    if not np.all(np.isfinite(meas)):
        raise ValueError("sequence holds a value that is not finite")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"applied step {step!r} is not a non-zero number")
    if not math.isfinite(drift):
        raise ValueError(f"drift {drift!r} is not a number")
    n, mw = len(meas), _window_mean(meas, window)

    def cost(logk):
        model, _, _ = model_sequence(scaled(p, math.exp(logk)), step, n, window, mw, drift)
        return float(np.sum((meas - model) ** 2))
    lo, hi = (math.log(g) for g in GAIN_RANGE)
    fit = minimize_scalar(cost, bounds=(lo, hi), method="bounded", options={"xatol": 1e-4})
    k = math.exp(fit.x)
    model, offset, tail = model_sequence(p, step, n, window, mw, drift)
    gap = np.abs(meas - model)
    gap_pct = 100 * float(gap.max()) / abs(step)
    fitted, _, _ = model_sequence(scaled(p, k), step, n, window, mw, drift)
    return {"meas": meas - offset, "model": model - offset, "fitted": fitted - offset,
            "applied": step, "step": step - offset, "offset": offset, "tail": tail,
            "gap_pct": gap_pct, "gain": k, "at_bound": bool(min(abs(fit.x - lo), abs(fit.x - hi)) < 1e-3),
            "error_pct": max(gap_pct, 100 * abs(k - 1)), "worst_cycle": int(np.argmax(gap)),
            "fit_gap_pct": 100 * float(np.max(np.abs(meas - fitted))) / abs(step)}
