# ---------------------------------------------------------------------------------------------
# startup.py: start-up deck and its settling rule
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

T_EN = 20e-9            # en rises here
T_STOP = 1.0e-6         # longest run: shows settling to 0.78 us; slowest 0.56 (ss_cold)
SETTLE_FRACTION = 0.01  # within 1% of the final value
FINAL = 50e-9           # final value: mean of the last 50 ns
HOLD = 0.2e-6           # settled: in band this long before the end
FLAT = 0.25             # end drift over HOLD: within a quarter band
LEVELS = ["vmid", "vfast", "vslow", "vlo", "vhi"]
NODES = ["vdiv", "vrep"] + LEVELS
# stop: every node settled
CHECK_FROM = 0.3e-6     # first check: after T_EN + HOLD + FINAL
CHECK_EVERY = 10e-9     # later checks
MARGIN = 0.9            # the run's check is stricter than settle_time's


def stop_check(t_stop):
    """Control lines: run on in CHECK_EVERY steps until every node of NODES is settled (in its
    band since HOLD before the end, flat against the mean before HOLD), or to t_stop."""
    return f"""let tc = {CHECK_FROM:.4g}
let ok = 0
stop when time > $&tc
run
while ok < 1
  let ok = 1
  let tend = time[length(time) - 1]
  let mf = time ge (tend - {FINAL:.4g})
  let me = (time ge (tend - {HOLD + FINAL:.4g})) * (time lt (tend - {HOLD:.4g}))
  let mh = time ge (tend - {HOLD + 1e-9:.4g})
  foreach n {" ".join(NODES)}
    let x = v($n)
    let fin = mean(x * mf) / mean(mf)
    let band = {SETTLE_FRACTION:g} * abs(fin)
    if band < {SETTLE_FRACTION * 0.05:g}
      let band = {SETTLE_FRACTION * 0.05:g}
    end
    if abs(mean(x * me) / mean(me) - fin) > {MARGIN * FLAT:g} * band
      let ok = 0
    end
    if vecmax(abs(x - fin) * mh) > {MARGIN:g} * band
      let ok = 0
    end
  end
  if ok < 1
    let tc = tc + {CHECK_EVERY:.4g}
    delete all
    if tc < {t_stop:.4g}
      stop when time > $&tc
    else
      let ok = 2
    end
    resume
  end
end
let tend = time[length(time) - 1]
echo "startup: run ends at $&tend s"
"""


def deck(extra=(), t_stop=T_STOP):
    """The start-up deck, recording NODES and any extra nodes, run until settled or t_stop."""
    rec = " ".join(["v(en)"] + [f"v({n})" for n in NODES + list(extra)])
    return f"""
vdd vdd 0 {{vdd}}
* en steps up 20 ns after the supply
ven en 0 pwl(0 0 {T_EN:.4g} 0 {T_EN + 0.1e-9:.4g} {{vdd}})
xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd 0 bias
* 1 GHz clock into the divider, N = 20 (p2 = 1)
vclk clk 0 pulse(0 {{vdd}} 0.5n 50p 50p 450p 1n)
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {{vdd}}
vp3 p3 0 0
xdiv clk p0 p1 p2 p3 en irefrep irefldo fb vdiv vrep vdd 0 divider
* the other bias outputs feed their consumers' diode-connected PMOS loads
xmlcp irefcp irefcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlvco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.options method=trap klu
.tran 10p {t_stop:.4g} 0 50p uic
.save {rec}
.control
{stop_check(t_stop)}wrdata startup.dat {rec}
quit
.endc
"""



def settle_time(t, v, t_from):
    """Time after t_from from which v stays within SETTLE_FRACTION of its final value.

    Raises SimError unless the run shows the node settled: in its band for HOLD before the end,
    and its mean over FINAL at HOLD before the end within FLAT of a band of the final value."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise spice.SimError("settle: time and value are not two equal columns")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise spice.SimError("settle: time not rising or a value not finite")
    if t[-1] - HOLD - FINAL < t_from or t[0] > t_from:
        raise spice.SimError(f"settle: run {t[0]:.3g}..{t[-1]:.3g} s too short to show settling")
    final = np.mean(v[t >= t[-1] - FINAL])
    band = SETTLE_FRACTION * max(abs(final), 0.05)
    earlier = v[(t >= t[-1] - HOLD - FINAL) & (t < t[-1] - HOLD)]
    if len(earlier) == 0 or abs(np.mean(earlier) - final) > FLAT * band:
        raise spice.SimError("a node still drifts at the end of the run")
    outside = np.nonzero((np.abs(v - final) > band) & (t >= t_from))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1 or t[outside[-1] + 1] > t[-1] - HOLD:
        raise spice.SimError("a node had not settled by the end of the run")
    return t[outside[-1] + 1] - t_from


def figures(times):
    """Settle figures in us from {node: seconds}; every node of NODES must be there."""
    missing = [k for k in NODES if k not in times]
    if missing:
        raise spice.SimError(f"settle: no time for {missing}")
    return {"settle_vdiv_us": times["vdiv"] * 1e6,
            "settle_vrep_us": times["vrep"] * 1e6,
            "settle_levels_us": max(times[k] for k in LEVELS) * 1e6,
            "settle_us": max(times[k] for k in NODES) * 1e6}
