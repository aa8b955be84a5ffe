# pump_net_charge: the PFD and pump's charge at zero offset (G7)

Row pump_net_charge (own, bench pump): the net charge that the PFD and pump put into vctrl in one
20 ns cycle with ref and fb edges together, at code 9 and vctrl pinned at 0.50, 0.75 and 1.00 V;
the figure is the largest magnitude, into vctrl positive. The loop cancels a net charge Q with a
static phase error Q / Icp, so the plan's 50 ps at 45 uA bounds Q to 2.25 fC.

## Cause

Before (review G7, commit b4b319a): the UP switch passed 12.47 fC and DN 9.13 fC a cycle at 0.886 V
(tt), -3.08 fC, 68 ps of the loop's 91.6 ps. A trial deck (PFD, bias and pump, code 9, vctrl held
by a source, switch currents sensed; design states not committed, so these figures name no run)
gave -3.32 fC, UP 13.03 and DN 9.44 fC, with pulses of 252 and 247 ps at 0.9 V.

Each steering pair conducts to vctrl from the moment its idle switch turns off until its main switch
turns off (while both are off the source node takes the current, and gives it back through the
switch that turns on). UP's window runs from upb's fall to up's fall, DN's from dn's rise to dnb's
rise. upb and dnb come through the PFD's TG path, up and dn through its inverter pair; the TG path
led by 12 ps when q rose and by 27 to 33 ps when it fell, so UP gained and DN lost that lead: about
40 ps of the 73 ps equivalent. Gate kicks on a held vctrl cancel over a cycle (charge is a function
of the node voltages), so neither resizing nor dummy switches on vctrl move the net charge.

## Attempts

| step | change | net charge (fC) | outcome |
|---|---|---|---|
| 1 | output cut by rstb (NAND of q and rstb): pulses 172 ps | -4.59 at 0.886 V, tt (trial deck) | DN's window shrank faster than UP's: cut alone is worse |
| 2 | DN outputs from the inverted flip-flop output: DN's window runs over the same edge kinds as UP's | +0.56 tt, +2.36 ss_cold, +0.18 ff_hot at 0.886 V (trial deck) | the extra inverter's rise and fall set DN's width: sized 1.26 um, -0.87, +0.44, -0.95 |
| 3 | step 2 with the output cut by an own NAND of both flip-flops through two inverters (the first at L = 0.25 um), so rstb keeps its load | -0.74 tt, +0.61 ss_cold, -0.43 ff_cold at 0.886 V (trial deck); pulses 132, 174, 99 ps | two inverters at L = 0.15 um left no pulse at all at tt and ss_cold (dead zone): the first inverter is long |
| 4 | half-size dummy switches on vctrl (upb on the UP dummy, dn on the DN dummy) | -0.77 at tt, 0.886 V (trial deck) | kept for the kicks on vctrl; the net charge is the same, as expected |
| 5 | mirror units at L = 4 um, vbuf follower at longer lengths (its offset 48 to -27 mV over the window now 17 to -9 mV, tt) | bench pump at c91c006: 1.82 tt, 1.88 ss_hot, 2.63 ss_cold, 2.43 ff_cold, 3.42 ff_hot (all at 0.50 V) | misses at ss_cold, ff_cold, ff_hot: everything reads DN-heavy at 0.50 V |
| 6 | DN side's first inverter 1.44 um (net charge about 0.5 fC lower at each level) | bench pump at 7f911b1: 1.24 tt, -1.28 ss_hot (1.00 V), 2.05 ss_cold, 1.84 ff_cold, 2.80 ff_hot | met at four corners; ff_hot misses by the clamp's leak (below) |

A trial with four times the vbuf follower's tail current moved no figure by more than 0.1 fC (trial
deck), so the follower's offset is not what slopes the net charge over the window; its cause is not
split yet.

At ff_hot the clamp's catch leaks into vctrl with the pump idle: 142 nA at 0.50 V, 62 nA at 0.75 V,
2 nA at 1.00 V (a DC sweep of the pump with its switches idle; removing the catch's Xk1 leaves under
1 nA), 2.84 fC a cycle at 0.50 V, more than the whole limit. The clamp waits for the divider's
redesign (rows r6_clamp_level and r6_clamp_response); the row stays pending until the clamp leaks
under about 20 nA at 0.50 V.

Loop (bench loop, tt, row phase_error): static offset -31.8 ps at 7f911b1 (-23.7 ps at c91c006),
against -91.6 ps before; fb leads.
