# head_margin: the drawn head's speed over 1.2 times the clamp frequency

Locked row head_margin (signoff/div_head.toml): the highest input frequency at which the drawn
head, on its rail from the replica and regulator schematics, counts N = 17, 19 and 20, over the
oscillator's frequency on code 0 at vctrl 0.38 V at the same corner; at least 1.2. Bench head,
ratio steps of 0.05 from 1.2 upward to the first miss. Design runs, `signoff sim
signoff/div_head.toml head --corner C` on each layout's extraction (capacitance).

| step | change | tt | ff_hot | outcome |
|---|---|---|---|---|
| 0 | schematic head with cells 2 to 4 mended (clock PMOS next to xa and xb) | 1.40 | - | N = 20 misses from 2.44 GHz: an extra out pulse two inputs after the real one |
| 1 | first drawn head and four re-placements (bench divider's clamp counts) | N = 20 misses at 1.2 | - | fb periods of 2 then 18: flip-flop B samples mih twice (doc/failures.md) |
| 2 | shifter's mib inverter 3x (XL5 2.52, XL6 1.26 um), mih pull-down 2x | 1.55 | 1.15 | ff_hot: m1 (cell 2's mo) now falls 0.6 input periods after qbb rises; mih falls after B's next evaluation starts |
| 3 | mib taken from cell 2's qbb, shifter inverter removed (trial, not kept) | 1.25 | 1.15 | all three N miss together: the extra load on qbb slows cell 2 |
| 4 | step 2, and cell 2's mo driver 3.36 / 2 x 1.26 um (was 2.52 / 1.26) | 1.55 | 1.55 | kept; N = 20 counts to 2.60 GHz at tt and 3.82 GHz at ff_hot |
| 5 | step 4, and cell 2's flip-flop B faster to qbb's rise (XB7, XB8 1.68; XB9 3.36 um; trial) | 1.20 | 1.10 | all three N miss together: m1's pulse now too short for B to capture at the fast corners (ff_cold 1.15) |
| 6 | step 4, and the shifter's mih pull-up XL4 0.84 or 1.26 um (was 0.42; trials) | - | - | ff_cold 1.05 both: mih rises sooner but falls later |

Step 4 at the other corners (same runs' code, kept): ss_hot 1.35, ss_cold 1.60, ff_cold 1.10 (N =
20 misses from 2.48 GHz: at 2.58 GHz m1 is high 2.4 input periods and mih 2.3, and xb, pulled
low as qba rises with mih still high, is not back up at B's next edge). Best at ff_cold: 1.10
against 1.2, the row's figure at that corner. The pulse's two edges set its two limits (B must
capture once and not twice) about two input periods apart at 2.5 GHz; the loop from the clock
through cell 1's co, cell 2 on the 1.15 V rail, m1 and the shifter is about that long. Not tried:
cell 2's flip-flops on vdd as cell 1's (its mo at 1.8 V needs no shifter; the rail then holds
only cell 1's output inverter and cells 3 and 4).


The path: clock, cell 1's qa, qba and co; cell 2's flip-flop B on vdiv (yb, qbb); its mo driver
into m1 with 5.5 um of shifter gate and 5 fF of wire; the shifter's mib and mih. m1's pulse lasts
two input periods plus the difference of its fall and rise delays, and mih's pulse that plus the
shifter's; it must end before flip-flop B's evaluation two input periods after the real capture.
The step-4 trial on the extracted netlist at ff_hot, 2.55 GHz, N = 20: m1 falls 9.92 input periods
after the window start against 9.98, and mih 10.37 against 10.45; with only the NMOS widened the
divider did not start counting at all (mih's pulse too short to capture), so both edges of m1 move
together.
