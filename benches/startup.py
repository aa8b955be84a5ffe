"""Bench startup: time from en until the bias levels and the divider rail have settled.

The sequencer waits a fixed time for bias and regulator before the band search (shared
architecture, "Control logic": 1 us), and the cold-lock budget counts that wait. This bench
measures it on transistors at the corner it is given (second review of the plan, case 1): the
supply is up, en rises at 20 ns, and the bench records the five window and hold levels of the bias
block, the replica's vrep and the regulated divider rail vdiv while the divider counts a 1 GHz
clock at N = 20. A node has settled once it stays within SETTLE_FRACTION of its final value (taken
over the last 50 ns of the run) to the end.

Figures: settle_us (the slowest node), and settle_vdiv_us, settle_vrep_us, settle_levels_us.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

T_EN = 20e-9            # en rises here
T_STOP = 1.5e-6         # the slowest node settles in 0.3 us at tt; the row allows 1 us
SETTLE_FRACTION = 0.01  # within 1% of the final value
LEVELS = ["vmid", "vfast", "vslow", "vlo", "vhi"]

BODY = f"""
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
xmlcp irefcp irefcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xmlvco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
.options method=trap
.tran 10p {T_STOP:.4g} 0 50p uic
.control
run
wrdata startup.dat v(en) v(vdiv) v(vrep) {' '.join(f'v({n})' for n in LEVELS)}
quit
.endc
"""


def settle_time(t, v, t_from):
    """Time after t_from from which v stays within SETTLE_FRACTION of its final value."""
    final = np.mean(v[t >= t[-1] - 50e-9])
    band = SETTLE_FRACTION * max(abs(final), 0.05)
    outside = np.nonzero((np.abs(v - final) > band) & (t >= t_from))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        raise spice.SimError("a node had not settled by the end of the run")
    return t[outside[-1] + 1] - t_from


def main():
    corner = spice.Corner()
    spice.run(corner, "startup", BODY, parents=("divider",))
    cols = spice.read_wrdata(corner.dir / "startup" / "startup.dat")
    t = np.array(cols[0])
    series = {name: np.array(cols[2 * i + 1])
              for i, name in enumerate(["en", "vdiv", "vrep"] + LEVELS)}
    times = {k: settle_time(t, series[k], T_EN) for k in ["vdiv", "vrep"] + LEVELS}
    spice.figure("settle_vdiv_us", times["vdiv"] * 1e6)
    spice.figure("settle_vrep_us", times["vrep"] * 1e6)
    spice.figure("settle_levels_us", max(times[k] for k in LEVELS) * 1e6)
    spice.figure("settle_us", max(times.values()) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as err:
        print(f"startup bench failed: {err}", file=sys.stderr)
        sys.exit(1)
