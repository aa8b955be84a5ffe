"""Lock measurement of a loop run, from the waveforms ngspice wrote (wrdata).

The definitions are the ones of the loop bench (issue: whole loop on first-cut transistors):
over the last `cycles` reference cycles,
  locked          1 only if the ref-to-fb time at the PFD inputs spreads by less than 50 ps peak to
                  peak and the mean output frequency is N x f_ref within 100 ppm; else 0
  vctrl_v         mean control voltage
  phase_error_ps  magnitude of the mean ref-to-fb time (fb rising edge minus ref rising edge)
  spur_dbc        the f_ref line of clk_out's edge-time deviation, as a sideband in dBc
  duty_pct        clk_out's duty cycle
Edges are the rising (and for duty, falling) crossings of half the swing, linearly interpolated
between the simulator's time points.
"""
import numpy as np

SPREAD_PS = 50.0      # ref-to-fb spread allowed when locked, peak to peak
FREQ_PPM = 100.0      # output frequency error allowed when locked


def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    t = np.asarray(t)
    v = np.asarray(v) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def pair_edges(tref, tfb):
    """For every ref edge, the fb edge nearest to it: the signed time fb - ref."""
    j = np.clip(np.searchsorted(tfb, tref), 1, len(tfb) - 1)
    before, after = tfb[j - 1], tfb[j]
    near = np.where(np.abs(after - tref) < np.abs(tref - before), after, before)
    return near - tref


def spur_dbc(tout, fref):
    """Sideband at fref of the output phase, from the output's rising edge times (dBc)."""
    k = np.arange(len(tout))
    period, t0 = np.polyfit(k, tout, 1)
    dev = tout - (t0 + k * period)                    # edge-time deviation, s
    phase = 2 * np.pi * dev / period                  # phase deviation, rad
    # amplitude of the fref component of the phase (sampled at the output edges)
    c = np.exp(-2j * np.pi * fref * tout)
    beta = 2 * abs(np.sum((phase - phase.mean()) * c)) / len(phase)
    return 20 * np.log10(max(beta / 2, 1e-12)), period


def measure(t, vref, vfb, vctrl, vout, vdd, n, fref, cycles=40):
    """The loop bench's figures over the last `cycles` reference cycles; raises if edges are missing."""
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
    win = (t >= t_start)
    tw = t[win]
    rise = crossings(tw, vout[win], half)
    fall = crossings(tw, vout[win], half, rising=False)
    if len(rise) < 10 * cycles:
        raise RuntimeError(f"too few output edges in the window: {len(rise)}")
    spur, period = spur_dbc(rise, fref)
    fout = 1.0 / period
    ppm = 1e6 * (fout / (n * fref) - 1)
    spread_ps = 1e12 * (dt.max() - dt.min())
    locked = int(spread_ps < SPREAD_PS and abs(ppm) < FREQ_PPM)
    # duty: high time over period, from rising edges and the falling edge after each
    fall_after = fall[np.searchsorted(fall, rise[:-1])[np.searchsorted(fall, rise[:-1]) < len(fall)]]
    m = min(len(fall_after), len(rise) - 1)
    duty = 100 * np.mean((fall_after[:m] - rise[:m]) / np.diff(rise)[:m])
    vmean = np.trapezoid(vctrl[win], tw) / (tw[-1] - tw[0])
    return {
        "locked": locked,
        "vctrl_v": vmean,
        "phase_error_ps": abs(1e12 * dt.mean()),
        "ref_fb_spread_ps": spread_ps,
        "freq_error_ppm": ppm,
        "fout_ghz": fout / 1e9,
        "spur_dbc": spur,
        "duty_pct": duty,
    }
