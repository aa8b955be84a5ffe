# jolt_ctrl: control logic of Jolt-Replica

Synthesisable SystemVerilog (rtl/jolt_ctrl.sv, jolt_fb_domain.sv, jolt_sync.sv, jolt_rstsync.sv).
It takes the buffered reference (ref_clk), the divided clock (fb) and the window comparators
(below, above), and drives the band, pump current, divide ratio, hold level and enable of
spice/jolt_pll.spice. Two clock domains: ref_clk (50 MHz) for the sequencer and registers, fb (up
to 167 MHz) for the fb counter and the reference-loss watchdog.

## Ports

| port | dir | width | function |
|---|---|---|---|
| ref_clk | in | 1 | buffered reference, 50 MHz; the sequencer's and the register port's clock |
| fb | in | 1 | divider output (lvlup), counted in its own domain |
| rst_n | in | 1 | asynchronous reset, active low; released through a two-flop synchroniser in each domain |
| below, above | in | 1 each | vwin: vctrl under vlo, over vhi; two-flop synchronised |
| addr, wdata, we | in | 3, 8, 1 | register write, sampled on the rising edge of ref_clk |
| rdata | out | 8 | register read, combinational from addr |
| band | out | 5 | b4..b0 of the oscillator; code 0 fastest |
| icp | out | 4 | icp3..icp0 of the pump, Icp = code x 5 uA |
| p | out | 4 | p3..p0 of the divider, N - 16 |
| hold | out | 2 | hold1, hold0 of the pump's hold driver (codes below) |
| en | out | 1 | bias, oscillator and regulator enable |

## Hold codes

| hold[1:0] | level | used in |
|---|---|---|
| 00 | off: pump drives vctrl, loop closed | acquire, lock wait, locked; disabled |
| 01 | vmid (0.75 V) | start wait, band search, time-out failure, reference lost |
| 10 | vfast (0.40 V) | range check at code 0; kept after a range failure there |
| 11 | vslow (1.10 V) | range check at code 31; kept after a range failure there |

## Registers

| addr | name | access | bits |
|---|---|---|---|
| 0 | CONTROL | rw | [0] enable; [1] clear lock_lost, ref_lost, n_err (write 1); [2] restart search (write 1 with enable) |
| 1 | DIVIDE | rw | [4:0] N, 16 to 20, reset 16; any other value is refused, N kept, n_err set; an accepted N starts the search again |
| 2 | STATUS | ro | [0] locked, [1] lock_lost (sticky), [2] search_fail, [3] ref_lost (sticky, and live while the reference is missing), [4] n_err (sticky), [7:5] state |
| 3 | BAND | ro | [4:0] band in use, [6:5] retries |
| 4 | MANUAL | rw | [4:0] manual band, [7] override: band and icp from registers 4 and 5, no search, no drift tracking; turning it on or off starts the search again |
| 5 | ICP | rw | [3:0] manual icp; [7:4] icp in use (ro) |
| 6, 7 | - | ro | 0 |

State codes: 0 idle, 1 start wait, 2 search, 3 range check, 4 acquire, 5 lock wait, 6 locked,
7 failed. All registers reset to 0 except N (16), the manual band (16) and the manual icp (9).

## Behaviour

| step | rule | reference cycles |
|---|---|---|
| start wait | after enable, hold vmid while bias and regulator settle (slowest measured 0.564 us, ss_cold, bench model's start-up run, sign-off run at 0af7851) | 1 + 50 (1.02 us) |
| band search | binary over 5 bits from code 16, vctrl held at vmid; each trial: wait, then count fb edges in 32 cycles; the bit stays set when the count is 32 or more (not slow) or under 4 (divider stopped: too fast) | 16 + 32, then 4 x (4 + 32) |
| sixth count | at the final code c; if c < 31 the search also holds the count of c + 1 (the last trial cleared), and moves to c + 1 when count(c) + count(c+1) > 64, the nearer of the two | 4 + 32 |
| range check | final code 0 and slow at vmid: hold vfast, count; 30 or fewer sets search_fail. Final code 31 and fast: hold vslow, count; 34 or more (or divider stopped) sets search_fail. On failure the loop stays open at that band and level | 16 + 32 |
| acquire | hold off; back-to-back 32-cycle windows; a window of exactly 32 with neither comparator firing moves on | time-out 128 |
| lock wait | one more such window sets locked | time-out 128 |
| retries | a time-out searches again; the third time-out sets search_fail and holds vmid | 2 retries |
| loss | locked: a window off by two or more, or off by one in two windows running, sets lock_lost (sticky) and searches again | 32 a window |
| drift | locked: below for 64 cycles running steps the band one code faster, above one code slower; then 256 cycles with no step | 64, 256 |
| watchdog | fb domain: no reference edge in 8 fb cycles sets ref_lost, forces hold vmid and clears locked at once (ref_clk is frozen); the sequencer waits in search and starts again when the reference returns | 8 fb cycles |
| Icp | icp = rtl/icp_table.mem[band] ($readmemh, one hex code a line for band 0..31) | - |

Counting (finding R3): fb clocks an 8-bit Gray counter; ref_clk's falling edge samples it through
two flip-flops, 10 ns away from the aligned rising edges, so a locked loop reads exactly 32 while
its fb edges stay within 10 ns of the reference edges. Reference activity crosses into the fb
domain as a 4-bit Gray count (no aliasing while ref/fb is under 16), and the loss flag returns to
the fb domain through an acknowledge, so a reference that comes back is never missed.

Cold lock, typical, no retry: 1 + 50 + 228 + 32 + 32 = 343 cycles, 6.86 us; 7.50 us when the first
acquire window sees the comparator fire on the release of the hold.

## Bench (tb/)

`python3 tb/logic.py` compiles tb/*.sv and rtl/*.sv with Icarus 13 and runs each scenario in its
own vvp run on tests/cases/logic_params_tt.txt, a hand-written typical corner (bands 1.15 GHz at
code 0 to 0.60 GHz at code 31 at vmid, -0.12%/C). The block models: tristate PFD (200 ps reset),
pump (code x 5 uA, 2% mismatch, idle until the bias settles), hold driver (5 mS, 0.7 mA), clamp
(vclamp), filter (R, C1, C2 to VDD; pump charge exact edge by edge, 1 ns steps), oscillator
(per-band table piecewise linear in vctrl, linear in temperature), divider (16 + p, stops above
its fmax; phase integrated, fb edges placed inside the step), window comparators (5 mV
hysteresis). Plots: tb/plot_logic.py (run at e25b3f3). Checks run all the time: at every lock,
fb frequency within 2%, phase within 10 ns and vctrl within vlo..vhi; at every band move, a
binary step during search, the nearest band at vmid (or a neighbour) at the hand-over, and in
lock one code toward the comparator that fired, 64 cycles after it fired and 320 cycles after
the last step.

Run: `signoff sim signoff/jolt.toml logic --corner tt`, commit 48adcde (about 70 s of one core).

| scenario | checks | result |
|---|---|---|
| cold_n16 .. cold_n20 | lock from cold (vctrl at VDD) within 10 us, held 4 us, phase under 2 ns | pass; 7.50, 6.86, 6.86, 7.50, 6.86 us |
| cold_phases | the five cold starts again at divider start phases 0.1, 0.3, 0.5, 0.7, 0.9 of 16 cycles | pass; worst 7.50 us |
| range_30mhz | 30 MHz, N = 16 (0.48 GHz): search_fail, band 31, hold vslow, no lock | pass |
| range_70mhz | 70 MHz, N = 20 (1.40 GHz): search_fail, band 0, hold vfast, no lock | pass |
| range_end_61mhz | 61 MHz, N = 20 (1.22 GHz): code 0 reads 30 at vmid (the R4 case), passes at vfast, locks at code 0, no search_fail | pass; 423 cycles |
| range_end_35mhz | 35 MHz, N = 16 (0.56 GHz): code 31 fast at vmid, passes at vslow, locks at code 31 | pass; 423 cycles |
| drift | N = 20, -40 to 100 to -40 C at 1 C/us: no loss, steps both ways | pass; 5 steps, 0 losses, phase peak 2.61 ns |
| drift_f11 | as drift, on tests/cases/logic_params_f11.txt (hand-written slow cold table, first loop's ss_cold bands at vmid, 7.5 to 9% steps at codes 0 to 2, Kvco/f 0.40/V): no loss | pass at 48adcde; 1 step, 0 losses, phase peak 6.71 ns. Since the 25 to 55 uA pump table (8a7755b): one loss, phase peak 9.99 ns against the 10 ns margin, a listed miss (tb/misses) |
| phase_step | locked at N = 18, fb 3 ns late for 1 us (R3): no loss | pass; phase peak 3.18 ns |
| ref_lost | reference stopped 2 us: watchdog in 8 to 11 fb cycles, hold vmid, locked 0, ref_lost 1; relock when it returns; sticky bit and its clear | pass; relock 5.94 us |
| stuck_div | 40 MHz, N = 16, divider stops above 1.15 x target: code 16 stops it in the search and the search still ends at the nearest band; then the divider stops for 1.3 us in lock: loss seen, relock | pass; relock 8.50 us |
| stuck_latch | divider stops 2% above the target (below the lock band's clamp frequency, against R6): within 80 us the logic is locked or has failed with vmid held, never hung | pass; locked |
| no_lock | pump wired backwards: three searches, retries 2, search_fail, hold vmid, never locked | pass; failed at 22.4 us |
| n_refused | N = 15, 21, 255 refused in lock (N kept, n_err set, lock kept); N = 16 taken, search again, lock | pass |
| registers | reset values, every N 16..20, read-only registers, override on the outputs and lock on the manual band, restart bit, override off searches again, disable | pass |

Figures at 48adcde: failures = 0, scenarios = 19, range_fail_flagged = 1, lock_time_us = 7.501.
The same RTL on each corner's measured parameters (bench model, design runs at five corners;
drift at f9aca32, every N from both temperature ends): lock_time_us 7.50, drift_losses 0,
drift_steps 1 to 5.

The range references flag only on a table narrower than the first loop's: that one reaches 0.40
to 1.67 GHz at the window edges (bench vco at ad8a0be, tt, design run) and covers both 0.48 and
1.40 GHz.

Model mode: `python3 tb/logic.py --params FILE --model` runs the five cold starts at the file's own
temperature, the same at five divider start phases, and the drift ramp (N = 20, starting cold at
-40 C), and prints lock_time_us (worst of all cold starts, N = 16 to 20), lock_time_n16_us ..
lock_time_n20_us, lock_time_phases_us, drift_losses, drift_steps, drift_pe_max_ns and
logic_assertions_failed. A start that does not lock prints the 40 us limit. About 46 s.

![Cold start at N = 20](../tb/plots/logic_cold_n20.png)
![Drift ramp](../tb/plots/logic_drift.png)

Reset: tests/test_rtl_reset.py runs Icarus on tests/cases/logic_reset_tb.sv: no X or Z on any
output at any address, in reset with and without a clock, and after it with fb idle and running.

Fault: tests/faults/logic_rising_window.patch samples the fb count on ref_clk's rising edge; the
bench fails it (phase_step: the 3 ns excursion loses lock; failures = 1), checked on a patched
copy of commit 48adcde.

## Synthesis

OpenROAD's flow on sky130hd (`make flow`, ref_clk 20 ns, fb 6.0 ns; doc/flow.md): 1,060 logic
cells, 172 flip-flops (25 on ref_clk's falling edge: the Gray count's sampling and the window
count), setup slack 2.675 ns and hold slack 0.137 ns, worst of the slow and fast corners, DRC,
routing and LVS clean, 1.57 mW at tt (make flow at 70a9144).
