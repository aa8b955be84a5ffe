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

The sequencer's steps, each with its rule and its length in reference cycles.

| step | rule | reference cycles |
|---|---|---|
| start wait | after enable, or when the reference returns after a loss: hold vmid while bias and regulator settle (slowest measured 0.564 us, ss_cold, bench model, sign-off run at 33786a4) | 1 + 50 (1.02 us) |
| band search | binary over bits 4 to 1 from code 16, vctrl held at vmid; each trial: wait, then count fb edges in 32 cycles; the bit stays set when the count is 32 or more (not slow) or under 4 (divider stopped: too fast) | 16 + 32, then 3 x (4 + 32) |
| final pair | bit 0 is left to two 64-cycle counts (1.6% a count, finer than the 1.5 to 2.7% band steps): the code c the search left; if it reads 64 or more (or under 4) its slower neighbour c + 1, else its faster neighbour c - 1; the pair's counts summing to 128 or more pick the slower code (a tie to the slower), else the faster (finding G18) | 2 x (4 + 64) |
| range check | the final code is 0 and slow (under 64) at vmid: hold vfast, count; 30 or fewer sets search_fail. The final code is 31 and fast (over 64, or divider stopped): hold vslow, count; 34 or more (or divider stopped) sets search_fail. On failure the loop stays open at that band and level | 16 + 32 |
| acquire | hold off; back-to-back 32-cycle windows; a window of exactly 32 moves on. The count alone decides: the comparators are left to drift tracking (finding G18) | time-out 128 |
| lock wait | one more such window sets locked | time-out 128 |
| retries | a time-out searches again; the third time-out sets search_fail and holds vmid | 2 retries |
| loss | locked: a window off by two or more, or the signed sum of (count - 32) over the windows since lock reaching 2 in magnitude (a 31/33 pair from a drift step sums to zero), or below for 64 cycles running on code 0 (above on code 31); sets lock_lost (sticky) and searches again (finding G4) | 32 a window; 64 |
| drift | locked: below for 64 cycles running steps the band one code faster, above one code slower; then 256 cycles with no step | 64, 256 |
| watchdog | fb domain: no reference edge in 8 fb cycles sets the loss flag, forces hold vmid and clears locked at once (ref_clk is frozen). When the reference returns, the flag's rising edge in the ref_clk domain restarts through the start wait, and the ref_clk domain clears the fb-domain flag itself, with no fb edge needed (the divider may be stopped at vmid: finding G6) | 8 fb cycles |
| Icp | icp = rtl/icp_table.mem[band] ($readmemh, one hex code a line for band 0..31) | - |

Counting (finding R3): fb clocks an 8-bit Gray counter (64 cycles at 167 MHz count 214, under
256); ref_clk's falling edge samples it through two flip-flops, 10 ns away from the aligned rising
edges, so a locked loop reads exactly 32 while its fb edges stay within 10 ns of the reference
edges. Windows follow one another with no gap, so the signed sum since lock is the count of fb
edges gained or lost against the reference: its magnitude reaches 2 only after two whole slips.
Reference activity crosses into the fb domain as a 4-bit Gray count (no aliasing while ref/fb is
under 16). The loss flag (rl_fb) crosses into ref_clk through two flip-flops; once seen there it is
cleared by an asynchronous clear from a ref_clk flip-flop (the watchdog's quiet count with it), so
a reference that comes back is never missed and the flag never waits for an fb edge.

Every state has a way out within the time-outs. Idle: enable. Start wait: 51 cycles. Search and
final pair: 292 cycles. Range check: 48. Acquire and lock wait: 128 each, then search again, and
the third time search_fail. Failed: a write of N, the restart bit, disable and enable, or the
reference lost and returned. Reset returns every state to idle, and a reference that stops in
any state (with fb running, which the watchdog counts on) holds vmid with locked clear until its
return restarts the sequence. From any of these
events the logic is locked or has set search_fail within 51 + 3 x (292 + 48 + 256) = 1839 cycles
(36.8 us). A loop that keeps slipping after each lock (dead pump, a band end out of reach) is
locked and lost again, each loss flagged (lock_lost), and never held locked through two slips.

Cold lock, typical, no retry: 1 + 50 + 156 + 136 + 32 + 32 = 407 cycles, 8.14 us; 8.78 us when the
first acquire window reads 31 or 33 while the phase pulls in after the hold's release.

## Bench (tb/)

`python3 tb/logic.py` compiles tb/*.sv and rtl/*.sv with Icarus 13 and runs each scenario in its
own vvp run on tests/cases/logic_params_tt.txt, a hand-written typical corner (bands 1.15 GHz at
code 0 to 0.60 GHz at code 31 at vmid, 3.0 to 1.5% steps, -0.12%/C). The block models: tristate
PFD (200 ps reset), pump (code x 5 uA, 2% mismatch, idle until the bias settles), hold driver (5 mS,
0.7 mA), clamp (vclamp), filter (R, C1, C2 to VDD; pump charge exact edge by edge, 1 ns steps),
oscillator (per-band table piecewise linear in vctrl, linear in temperature), divider (16 + p,
stops above its fmax; phase integrated, fb edges placed inside the step), window comparators (5 mV
hysteresis). Plots: tb/plot_logic.py.

Checks that run in every scenario:

| check | when | limit |
|---|---|---|
| fb frequency, phase | locked rises | within 2%; under 10 ns |
| vctrl | locked rises | within vlo..vhi (10 mV), except at a band end with its comparator on, where the band-end loss follows |
| reference edges less fb edges since lock | every fb edge while locked | within one (finding G5) |
| phase error, unwrapped, each fb edge against its own reference edge | every fb edge while locked | under 10 ns (finding G5) |
| window count | every locked window whose fb edges all came | exactly 32 (finding R3) |
| band end | every reference edge while locked | not 70 cycles on code 0 with below (code 31 with above) |
| band moves | every move | search: a binary step, or one code to the final pair's neighbour; hand-over: the nearest band at vmid or a neighbour; locked: one code toward the comparator that fired, 64 cycles after it fired and 320 after the last step |

In the two scenarios with a planted loop fault (dead_pump, band_end_hot) the loop slips whatever
the logic does, so the per-edge checks there allow slips while locked but not three: the logic
must call the loss by the second.

Run: `signoff sim signoff/jolt.toml logic --corner tt` at commit 17b09ba (about 60 s of one core):

| scenario | checks | result |
|---|---|---|
| cold_n16 .. cold_n20 | lock from cold (vctrl at VDD) within 10 us, held 4 us, phase under 2 ns | pass; 8.14, 8.78, 8.14, 8.78, 8.78 us |
| cold_phases | the five cold starts again at divider start phases 0.1, 0.3, 0.5, 0.7, 0.9 of 16 cycles | pass; worst 8.78 us |
| range_30mhz | 30 MHz, N = 16 (0.48 GHz): search_fail, band 31, hold vslow, no lock | pass |
| range_70mhz | 70 MHz, N = 20 (1.40 GHz): search_fail, band 0, hold vfast, no lock | pass |
| range_end_61mhz | 61 MHz, N = 20 (1.22 GHz): code 0 slow at vmid (the R4 case), passes at vfast, locks at code 0, no search_fail | pass; 387 cycles |
| range_end_35mhz | 35 MHz, N = 16 (0.56 GHz): code 31 fast at vmid, passes at vslow, locks at code 31 | pass; 487 cycles |
| drift | N = 20, -40 to 100 to -40 C at 1 C/us: no loss, steps both ways | pass; 5 steps, 0 losses, phase peak 2.88 ns |
| drift_f11 | as drift, on tests/cases/logic_params_f11.txt (hand-written slow cold table, 7.5 to 9% steps at codes 0 to 2, Kvco/f 0.40/V): no loss | pass; 1 step, 0 losses, phase peak 9.37 ns |
| slow_ramp | N = 20, 27 to 100 C at 0.2 C/us, then 40 us at 100 C: steps faster only, at most 4, no loss (no band chatter) | pass; 1 step |
| phase_step | locked at N = 18, fb 3 ns late for 1 us (R3): no loss | pass; phase peak 3.17 ns |
| fb_jitter | 400 ps of seeded fb jitter about the aligned edge (R3): lock within 10 us, no loss in 20 us | pass; 8.14 us |
| dead_pump | pump current zero, N = 18: vctrl floats at vmid, fb 0.9% fast on band 9 or 1.4% slow on band 10; each lock must end in a flagged loss by the second slip (G4) | pass; 3 locks, 3 losses, at most 1 slip while locked |
| band_end_hot | locked on code 0 at 61 MHz, N = 20, heated 27 to 75 C at 1 C/us, 20 us more: code 0 at the clamp out of reach; losses flagged, never locked through two slips or 70 cycles at the band end (G4) | pass; 8 losses, at most 1 slip while locked |
| ref_lost | reference stopped 2 us: watchdog in 8 to 11 fb cycles, hold vmid, locked 0, ref_lost 1; relock when it returns; sticky bit and its clear | pass; relock 8.16 us |
| ref_lost_stuck | 40 MHz, N = 16, divider stops above 736 MHz, locked on band 27; reference stopped 2 us and restored: relock within 500 cycles, fb-domain flag clear; then disable and enable lock again (G6) | pass; relock 11.00 us (440 cycles) |
| stuck_div | 40 MHz, N = 16, divider stops above 1.15 x target: lock within 500 cycles (10 us at 50 MHz) with the search meeting the stopped divider, nearest band; then the divider stops for 1.3 us in lock: loss seen, relock | pass; relock 10.10 us |
| stuck_latch | divider stops 2% above the target (below the lock band's clamp frequency, against R6): within 80 us the logic is locked or has failed with vmid held, never hung | pass; locked |
| no_lock | pump wired backwards: three searches, retries 2, search_fail, hold vmid, never locked | pass; failed at 26.2 us |
| reset_search | reset during the search's third trial: every output at its reset value, STATUS 0, idle; then enable locks within 10 us | pass; 8.14 us |
| n_refused | N = 15, 21, 255 refused in lock (N kept, n_err set, lock kept); N = 16 taken, search again, lock | pass |
| n_locked | N = 20, 16, 19, 17 written in turn while locked at N = 18: each searches again and locks within 10 us at the new frequency | pass; worst 7.75 us |
| registers | reset values, every N 16..20, read-only registers, override on the outputs and lock on the manual band, restart bit, override off searches again, disable | pass |
| g18_bands_lo, g18_bands_hi | tests/cases/logic_params_g18.txt (hand-written: 1.22 GHz at code 0 to 0.66 GHz at code 31 at vmid, 2.7 to 1.5% steps, Kvco/f 0.18/V, the G16 filter): targets 0.2, 0.5 and 0.8 of the way from each band to the next slower (past code 31 for code 31), N written each time: lock within 500 cycles, no search_fail, hand-over at the nearest band or a neighbour (G18) | pass; 96 targets, worst 436 cycles, 86 hand-overs at the nearest band of 95 |

Figures at 17b09ba: failures = 0, scenarios = 28, range_fail_flagged = 1, lock_time_us = 8.781, no
listed miss (tb/misses is empty). The same bench (at 0848f16, its final-pair band-move rule not tied to
the logic's pair state, which the old RTL lacks) on the RTL of b4b319a, in a copy: dead_pump, band_end_hot and ref_lost_stuck fail
(dead pump: locked through 23 slips; band end: locked through 16; reference back: still searching
40 us later, and disable then enable does not lock), and g18_bands_hi fails (search ended at 28,
nearest band 26).

Model mode: `python3 tb/logic.py --params FILE --model` runs the five cold starts at the file's own
temperature, the same at five divider start phases, and the drift ramp (N = 20, starting cold at
-40 C), and prints lock_time_us (worst of all cold starts, N = 16 to 20), lock_time_n16_us ..
lock_time_n20_us, lock_time_phases_us, drift_losses, drift_steps, drift_pe_max_ns and
logic_assertions_failed. A start that does not lock prints the 40 us limit. About 46 s. On the
typical corner's measured parameters (`signoff sim signoff/jolt.toml model --corner tt`, started
at 895b499, whose RTL differs from 17b09ba's in one comment): lock_time_us 8.781 (cold_lock met,
limit 10 us), N = 16 to 20 in 8.14 to 8.78 us, drift_losses 0, drift_steps 2, drift peak phase
error 3.92 ns.

![Cold start at N = 20](../tb/plots/logic_cold_n20.png)
![Drift ramp](../tb/plots/logic_drift.png)

Reset: tests/test_rtl_reset.py runs Icarus on tests/cases/logic_reset_tb.sv: no X or Z on any
output at any address, in reset with and without a clock, and after it with fb idle and running.

Faults, each checked with `signoff sim signoff/jolt.toml logic --corner tt` on a copy of commit
895b499 with the patch applied, and again on a copy of 3e1b64d with the same figures (the clean
copies: failures 0):

| fault | slip | caught by |
|---|---|---|
| tests/faults/logic_rising_window.patch | the fb count sampled on ref_clk's rising edge, where the locked fb edges sit (R3) | the 32-count check in every locked scenario and fb_jitter's lock time (failures = 26) |
| tests/faults/logic_sum_per_window.patch | the signed sum restarts at every window (the rule before G4): only a window two off is a loss | dead_pump: locked through three slips, no loss flagged (failures = 2) |

## Synthesis

OpenROAD's flow on sky130hd (`signoff sim signoff/jolt.toml flow --corner tt` at commit 17b09ba,
ref_clk 20 ns, fb 6.0 ns; doc/flow.md has the settings): 177 flip-flops (24 on ref_clk's falling
edge: the Gray count's sampling and the window count), 1,160 cells before fill (22 clock buffers,
41 delay cells), design area 11,232 um^2 in a 171.3 x 171.3 um die; setup slack 1.123 ns (slow;
fast 5.066) and hold slack 0.123 ns (fast; slow 0.147), DRC, routing, antennas and LVS clean;
1.676 mW at tt (sequential 0.657, combinational 0.634, clock tree 0.385 mW), against the plan's
0.2 mW: an open item (signoff/pending, logic_power_plan).
