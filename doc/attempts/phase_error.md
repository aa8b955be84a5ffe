# phase_error: the loop's static phase error (stretch)

Row phase_error (specification, stretch; bench loop): the untrimmed static phase error at lock,
limit 100 ps. Before: 91.6 ps at tt, 120.4 at ss_hot, 105.7 at ss_cold, 58.8 at ff_cold, 75.1 at
ff_hot, fb leading (sign-off runs at 0af7851 and f8ecada); about 68 ps of tt's was the pump's net
charge while UP and DN were both on (review G7; doc/attempts/pump_net_charge.md).

| attempt | change | figure (bench loop) | outcome |
|---|---|---|---|
| 1 | PFD outputs cut (pump pulses 100 to 180 ps), DN outputs from the inverted flip-flop, dummy switches, mirror units at L = 4 um (c91c006) | tt: -23.7 ps | met at tt |
| 2 | DN side's first inverter 1.44 um, the net charge centred over the corners (7f911b1) | tt -31.8 ps, ss_cold -25.1 (7f911b1); ss_hot -53.2 (6dbad0f); ff_hot -17.0 (0af0912); ff_cold -6.5 (cbd6c06) | met at all five corners; ss_hot over the plan's 50 ps |

At tt the pump's own share at the lock point (0.886 V) is about -0.7 fC, -16 ps (bench pump at
7f911b1, between its 0.75 and 1.00 V figures); the rest, about -16 ps, is not the pump and is not
split. Attempt 2 traded 8 ps at tt for a net charge within 2.25 fC at ss_cold and ff_cold. At
ss_hot the loop runs code 8 at 34.1 uA and locks at 0.851 V, where the pump gives about -0.9 fC
(between its 0.75 and 1.00 V figures), about -26 ps of the -53.2 ps.

Commits 6dbad0f, 0af0912 and cbd6c06 hold the same circuit as 7f911b1 (an l=6 trial taken back,
then comments and records only). The row is met at every corner and is off the open list.
