# r6_clamp_count, attempt 1: cell 1's flip-flops on vdd

Row r6_clamp_count: the divider counts N = 17, 19 and 20 at 1.2 times the oscillator on code 0 at
vctrl 0.38 V, at every corner. Before: missed at tt, ss_cold, ff_cold and ff_hot (bench divider at
a commit not on main's history: fmax 1.8 to 2.4 GHz against 1.52 to 2.55 GHz needed).

## Cause

Two paths of cell 1 on the 1.02 to 1.24 V rail were too slow at the input rate:
- the two-period loop: clock, cell 1's qa and co (two inverters), cell 2's flip-flop B, its mo,
  cell 1's xb before the edge two input periods on; 820 ps against 784 ps at 2.55 GHz (ff_hot,
  ideal rail at 1.027 V);
- flip-flop B's one-period path: clock, qa, qba, xb rising within the clock's low phase.
Widening cell 1 (2x to 3x) and a separate qba for B brought the two-period loop to about 690 ps
but left the one-period path about 100 ps short: N = 17 read 19 at 2.55 GHz (ff_hot).

## Design

Cell 1's two flip-flops, its co buffer and pb run from vdd; its output inverter (out) stays on
vdiv, so the delay's last stage still tracks vrep. mi (cell 2's mo, vdiv swing) is shifted to
1.8 V by a cross-coupled pair within the two-period budget. Stage 1 of both flip-flops has the
clock PMOS next to the output node: with the clock PMOS at the supply, charge sharing at 1.8 V
lifted xa above threshold while the clock was high and the cell ran through. co swings 1.8 V,
so cell 2's clocked NMOS get full drive. The clock input is 12.4 um of gate (11.4 um before).
The divider's port list is unchanged; div_head gains a vdd port.

Tracking: out's edge is cell 1's flip-flop B at 1.8 V (about 60 ps, untracked) and the vdiv
inverter (tracked); the delay is defined as before, clock 50% to out at 50% of vdiv.

## Figures (bench divider, working tree over a commit not on main's history)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| delay_ps | 128.2 | 149.9 | 149.7 | 105.1 | 108.7 |
| current_ua | 126.4 | 122.7 | 118.9 | 133.0 | 137.4 |
| cells_ua (rail) / overhead_ua | 31.1 / 95.3 | 31.1 / 91.6 | 33.3 / 85.5 | 32.9 / 100.1 | 30.3 / 107.1 |
| vrep_v | 1.1206 | 1.1120 | 1.2374 | 1.1524 | 1.0222 |
| dropout_mv / headroom_mv | 115.5 / 563.9 | 131.0 / 467.0 | 136.2 / 336.5 | 115.8 / 621.7 | 114.5 / 753.3 |
| fmax_ghz (N = 20) | 3.4 | 2.2 | 2.0 | 2.6 | 2.8 |
| fclamp_ghz (0.38 V) | 1.660 | 1.336 | 1.299 | 2.153 | 2.123 |
| count at 1.2 x fclamp, N = 17 / 19 / 20 | 1/1/1 | 1/1/1 | 1/1/1 | 1/1/1 | 1/1/1 |

Goals: delay spread 18.0% (ff_cold; ss_hot +16.9%), current ratio 1.16. The fclamp figures come
from the oscillator of the working tree at the time (spice/vco.spice modified, not committed).

Cost: cell 1's current moved off the rail: the cells draw about 31 uA from vdiv and cell 1 about
60 uA from vdd, which the bench books as overhead; the divider draws 119 to 137 uA against 93 to
96 uA before. The regulator's dropout is read with all of that current on the pass device, so it
is pessimistic.

Startup (bench startup, ss_cold, same tree): c1_startup 0.558 us (vdiv the slowest), met.

Open: fmax at N = 20 is not monotonic in the bench's grid (the ff corners fail at 3.2 GHz and
count at 4.0 GHz; fmax is read below the first failure).
