# ---------------------------------------------------------------------------------------------
# lock.py: lock, spur, duty and phase-step figures
# ---------------------------------------------------------------------------------------------
import numpy as np

SPREAD_PS = 50.0      # ref-to-fb spread when locked, pp
FREQ_PPM = 100.0      # output frequency error when locked


def crossings(t, v, level, rising=True):
    """Edge times at level, linear between points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def pair_edges(tref, tfb):
    """fb minus ref, nearest fb edge to each ref edge."""
    tref = np.asarray(tref, dtype=float)
    tfb = np.asarray(tfb, dtype=float)
    if len(tfb) < 2:
        raise RuntimeError(f"too few fb edges: {len(tfb)}")
    j = np.clip(np.searchsorted(tfb, tref), 1, len(tfb) - 1)
    before, after = tfb[j - 1], tfb[j]
    near = np.where(np.abs(after - tref) < np.abs(tref - before), after, before)
    return near - tref


def spur_dbc(tout, fref):
    """fref sideband of the output phase, dBc."""
    tout = np.asarray(tout, dtype=float)
    k = np.arange(len(tout))
    period, t0 = np.polyfit(k, tout, 1)
    dev = tout - (t0 + k * period)                    # edge-time deviation
    phase = 2 * np.pi * dev / period                  # rad
    c = np.exp(-2j * np.pi * fref * tout)
    beta = 2 * abs(np.sum((phase - phase.mean()) * c)) / len(phase)   # modulation index
    return 20 * np.log10(max(beta / 2, 1e-12)), period


def duty_pct(rise, fall):
    """High time over period, each rise to its next fall."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    j = np.searchsorted(fall, rise[:-1])
    ok = j < len(fall)
    high = fall[j[ok]] - rise[:-1][ok]
    period = np.diff(rise)[ok]
    if len(high) < 2:
        raise RuntimeError(f"too few output edges for duty: {len(high)}")
    return 100 * np.mean(high / period)


def measure(t, vref, vfb, vctrl, vout, vdd, n, fref, cycles=40):
    """Figures over the last `cycles` reference cycles."""
    t = np.asarray(t, dtype=float)
    half = vdd / 2
    t_end = t[-1]
    t_start = t_end - cycles / fref
    tref = crossings(t, vref, half)
    tfb = crossings(t, vfb, half)
    tref = tref[(tref >= t_start) & (tref <= t_end - 0.25 / fref)]
    tfb = tfb[(tfb >= t_start - 0.5 / fref) & (tfb <= t_end)]
    if len(tref) < cycles - 2 or len(tfb) < 2:
        raise RuntimeError(f"too few edges in the window: ref {len(tref)}, fb {len(tfb)}")
    dt = pair_edges(tref, tfb)
    win = t >= t_start
    tw = t[win]
    rise = crossings(tw, np.asarray(vout)[win], half)
    fall = crossings(tw, np.asarray(vout)[win], half, rising=False)
    if len(rise) < 10 * cycles:
        raise RuntimeError(f"too few output edges in the window: {len(rise)}")
    spur, period = spur_dbc(rise, fref)
    ppm = 1e6 * (1.0 / period / (n * fref) - 1)
    spread_ps = 1e12 * (dt.max() - dt.min())
    vw = np.asarray(vctrl, dtype=float)[win]
    return {
        "locked": int(spread_ps < SPREAD_PS and abs(ppm) < FREQ_PPM),
        "vctrl_v": np.trapezoid(vw, tw) / (tw[-1] - tw[0]),
        "phase_ps": 1e12 * dt.mean(),                # signed, fb after ref
        "phase_error_ps": abs(1e12 * dt.mean()),      # window mean, tail not removed
        "ref_fb_spread_ps": spread_ps,
        "freq_error_ppm": ppm,
        "fout_ghz": 1e-9 / period,
        "spur_dbc": spur,
        "duty_pct": duty_pct(rise, fall),
    }


def step_sequence(t, vref, vfb, vdd):
    """fb minus ref at every reference edge from the first."""
    tref = crossings(t, vref, vdd / 2)
    tfb = crossings(t, vfb, vdd / 2)
    if len(tref) < 2 or len(tfb) < 2:
        raise RuntimeError(f"too few edges for the step: ref {len(tref)}, fb {len(tfb)}")
    tref = tref[tref <= tfb[-1]]
    return pair_edges(tref, tfb)


def drift_response(unit, drift):
    """Model's answer to a free-running fb drift of `drift` a cycle (fb period less T).

    The drift is a reference step of `drift` at every edge from the second:
        d[k] = drift sum_{j=1..k} unit[k - j]"""
    unit = np.asarray(unit, dtype=float)
    c = np.concatenate([[0.0], np.cumsum(unit)[:-1]])
    return drift * c


def compare_step(meas, unit, window, extra=None):
    """Step response about its settled value, against the model's.

    meas: fb minus ref a reference cycle, from the step's edge, s. unit: the model's response to a
    unit reference step at the same edges (its first value a little under 1: the pump acts within
    the first pulse). extra: the model's part that does not scale with the step (the preset's
    frequency error), zero if None. The loop settles to a static offset and answers a step s:
        model = s unit + extra,   offset = mean_w(meas) - mean_w(model)
        meas[0] - offset = model[0]  gives  s = (meas[0] - mean_w(meas) + mean_w(extra) - extra[0])
                                                / (unit[0] - mean_w(unit))"""
    meas = np.asarray(meas, dtype=float)
    unit = np.asarray(unit, dtype=float)
    extra = np.zeros_like(unit) if extra is None else np.asarray(extra, dtype=float)
    if len(meas) != len(unit) or len(extra) != len(unit):
        raise ValueError(f"sequences differ in length: {len(meas)}, {len(unit)}, {len(extra)}")
    if len(meas) < 2 * window:
        raise RuntimeError(f"too few cycles for the comparison: {len(meas)}, want {2 * window}")
    if not (np.all(np.isfinite(meas)) and np.all(np.isfinite(unit)) and np.all(np.isfinite(extra))):
        raise ValueError("sequence holds a value that is not finite")
    if not 0.5 < unit[0] <= 1.0:
        raise ValueError(f"unit response starts at {unit[0]:.6g}, not near 1")
    uw, ew = unit[-window:].mean(), extra[-window:].mean()
    step = (meas[0] - meas[-window:].mean() + ew - extra[0]) / (unit[0] - uw)
    if step == 0:
        raise ValueError("no step at the first edge")
    model = step * unit + extra
    tail = model[-window:].mean()                    # model's tail in the window
    offset = meas[-window:].mean() - tail            # static phase error
    settled = meas - offset
    gap = np.abs(settled - model)
    return {"meas": settled, "model": model, "step": step, "tail": tail, "offset": offset,
            "error_pct": 100 * gap.max() / abs(step), "worst_cycle": int(np.argmax(gap))}
