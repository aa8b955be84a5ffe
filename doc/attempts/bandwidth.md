# bandwidth: the loop at the pump's gain at lock

Row bandwidth (locked, bench model): the closed-loop -3 dB bandwidth at vlo and vhi of every band
in use, at each divide ratio that band locks; 1.3 to 3 MHz at every corner.

## Before

Clean-clone sign-off run at c19d184: 3.64 to 4.38 MHz over the five corners, judged at the pump's
gain at lock (the slope of its charge curve about the rest offset, 1.5 to 2.1 times the DC
current, doc/attempts/model_match.md); rtl/icp_table.mem chosen from the DC current (codes 6 to 11).

## Attempts

| step | change | figure | outcome |
|---|---|---|---|
| 1 | pump table made by model/icp_table.py from the DC current times one ratio a corner and level (code 8's gain at lock over its DC current), codes 2 to 11 measured | table of codes 4 to 7; the model's worst 1.50 to 2.59 MHz by band, peaking at most 1.37 dB (design runs of bench model at five corners, commit c704583) | not kept: the ratio is not one number. Charge sweeps at tt, vctrl 0.501 V, offsets -30 to 90 ps: gain at lock 26.18 uA on code 4 (DC 18.82 uA, 1.39 times), 43.15 uA on code 6 (29.06 uA, 1.49 times), 59.59 uA on code 8 (34.46 uA, 1.73 times); the table's estimate ran up to 20% high on the low codes (band 24's 1.50 MHz would be about 1.2). The gain at lock is close to a line in code (26.18, 43.15, 59.59 uA: 0.6% from the line at code 6), so two codes' sweeps interpolate it. Lower codes also move the rest offset out (41.6 ps on code 4 against 18.6 on code 8, tt), and the loop's static phase error with it: phase_error is 67.4 ps at ss_hot on code 9 and would pass 100 on code 5 |

## Where it stands

Open on signoff/pending. The reset charge sets a rest offset of charge / gain, so the pump's
current cannot fall far without the static phase error passing 100 ps; the loop's gain comes down
with R at about the same current (Icp x R sized for the redesigned oscillator's Kvco), and the table
is then chosen from the gain at lock interpolated over code from two codes' charge sweeps.
