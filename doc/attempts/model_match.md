# model_match: the loop model against the transistor loop (G11, G17)

Row model_match (locked, bench loop): the larger of the largest gap between the transistor loop's
phase sequence after a 500 ps reference step and the model's, as a share of the applied step, and
100 |k - 1|, k one loop-gain factor fitted to the sequence; at most 20%.

## Before

Clean-clone sign-off run at d609690 (and the same figures again at ce82ad7): k 1.11 to 1.26 at the
five corners, model_match 26.15% at ss_hot (10.87 to 16.02% elsewhere), the fitted loop within 3.2
to 5.5%. The transistor loop was faster than the model everywhere. Design runs of the same
comparison before the pump's reset-charge work gave k 0.905 to 1.028.

## Cause

The model pumped Icp times the phase offset, with Icp the pump's DC current. A trial deck (PFD,
bias and pump on code 8, vctrl pinned at 0.8473 V, ss_hot, fb moved against the reference; the
charge into vctrl over one cycle) gives a charge curve that is not a line: over +-15 ps about its
rest offset (-11.5 ps) it rises at 65.3 uA, from -150 to -300 ps at 36.4 uA, against the DC
current of 34.06 uA. The same at tt and 0.75 V: 1.58 times the DC current on codes 5, 8 and 11
alike. Near zero the PFD's pulse widths differ by more than the offset (68 ps of width for 50 ps
of offset at ss_hot, 0.60 V): the output cut's NAND falls later when both flip-flops rise together
than when one was already high; and each short pulse ends before the switch's source node has
recovered. The loop spends most of a step's answer near zero, so it runs at up to twice the
model's gain.

## Attempts

| step | change | figure | outcome |
|---|---|---|---|
| 1 | PFD output drivers skewed so each steering pair makes before it breaks (UP's pair crossing high: strong PMOS, weak NMOS; DN's crossing low) | charge slope over 0 to +-20 ps 59 and 64 uA against 63 and 65 before (ss_hot, 0.60 V, code 8, trial deck); net charge at zero 2.27 fC against 0.43 | not kept: the gain hardly moves and the net charge grows |
| 2 | step 1 with the first output inverter four times stronger | switch source nodes no longer dip (nn 0.564 V at its lowest against 0.530; np 0.945 V at its highest against 1.006), slope 57 and 61 uA (same deck) | not kept: the dip is not the cause; the PFD's widths are |
| 3 | the model pumps the PFD and pump's measured charge curve (blocks.charge_sweep at the loop's code and trimmed voltage, 13 offsets from -300 to 700 ps (11 from c19d184), beside the loop transient); bandwidth and noise use the curve's slope at lock | 3.22% at ss_hot (k 0.989) against the sequence of the sign-off run at ce82ad7; 3.37% at tt (k 0.969) and 3.28% at ss_hot (k 0.988), design runs of bench loop at 66c3ac7 (ss_hot with the charge deck at 5 ps steps) | kept: the row is met where the model holds the pump as built; clean-clone sign-off run at c19d184: 3.80 tt, 3.27 ss_hot, 3.96 ss_cold, 1.75 ff_cold, 4.64 ff_hot (k 0.954 to 0.989) |

## What follows

The loop's bandwidth at lock follows the pump's gain at lock, not its DC current: 3.42 MHz at tt
(2.29 MHz with the DC current; bench loop, design run at 66c3ac7) and 3.58 MHz at ss_hot (1.88 MHz)
against the limit of 3 MHz. The model bench now judges bandwidth and peaking at the gain at lock
(the charge curve's slope at vlo and vhi, as a ratio to the DC current, on code 8), so row bandwidth
misses (3.87 MHz at tt, design run of bench model at 66c3ac7; 3.64 to 4.38 MHz over the five corners
in the clean-clone sign-off run at c19d184, gain at lock 1.54 to 2.12 times the DC current). The pump table was made from the DC
current; it is made again from the gain at lock with the oscillator's new Kvco (the loop's resize),
row bandwidth on signoff/pending until then.
