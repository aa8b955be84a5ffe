# mm_pump_mismatch: the pump's UP/DN match under device mismatch

Row mm_pump_mismatch (bench pump_match, tt, 30 samples with fixed seeds, every sample at most 5%):
UP and DN currents at every code of the band table (6 to 11) at vctrl 0.40, 0.75 and 1.10 V. The
deck also prints the figure at 0.75 and 1.10 V alone (mismatch_inner_pct), where the clamp's catch
is out of play: its onset follows vfast (sigma 17.9 mV under mismatch, review G8), so in some
samples it conducts at 0.40 V and reverses UP there (the figure reads 200%).

| attempt | pump mirrors | samples over 5% | at 0.75 and 1.10 V alone | run |
|---|---|---|---|---|
| 1 | units PMOS w=6 l=2, NMOS w=4 l=2 | 21 of 30 (2.48 to 200%; 8 reversed at 0.40 V) | 1.44 to 6.72% (mean 3.90, sigma 1.70), 10 over 5% | pump_match, tt, a commit not on main's history |
| 2 | units at l=4 (twice the area, more overdrive), with every current that copies them | 13 of 30 (1.52 to 200%; 9 reversed), all 13 at 0.40 V | 0.75 to 3.52% (mean 1.93, sigma 0.88), none over 5% | pump_match, tt, 7f911b1 |
| 3 | units at l=6 | 12 of 30 (1.23 to 200%; 9 reversed), all at 0.40 V | 0.51 to 2.39% (mean 1.32, sigma 0.59), none over 5% | pump_match, tt, 7ccea87 |

Attempt 2 is kept (spice/cp.spice at 7f911b1 and 6dbad0f); attempt 3 was taken back at 6dbad0f:
it meets no more samples, and its drain headroom at 1.10 V (0.51 V at ss_cold for an overdrive
near 0.45 V) was not run at the corners. Nominal figures: 1.79% at 7f911b1, 1.45% at 7ccea87
(code 6 at 0.40 V, tt).

The pump alone now meets 5% in every sample; what misses is the clamp conducting at 0.40 V. The
row stays pending with the clamp, which waits for the divider's redesign (review G8: an onset from
a level that does not track vfast, or no clamp once the divider counts at vctrl 0 V).
