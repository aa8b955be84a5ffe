# ---------------------------------------------------------------------------------------------
# divider_count.py: the divider's count deck, for the model bench
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

N_MAIN = 20                                  # as benches/divider.cir: N = 20
UA_PER_GHZ = 34e-6                           # cells' rail load a GHz (34.5 uA at 1 GHz, tt)
PASS_ID = "@m.xdiv.xldo.xpass.msky130_fd_pr__pfet_01v8[id]"
TOL_N = 0.25                                 # count tolerance, input periods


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
