# mm_phase_offset: the PFD and pump's static phase error under mismatch (stretch)

Row mm_phase_offset (bench phase_offset, tt, 30 samples with fixed seeds, 3 sigma about the mean
within -100 to 100 ps, stretch): fb's lead at zero net charge a cycle, code 9, vctrl held at vmid.

| attempt | design | samples | 3 sigma band | run |
|---|---|---|---|---|
| 1 | PFD reset about 250 ps, DN outputs on the TG path | 9.0 to 93.5 ps, mean 52.4, sigma 18.7 | -3.7 to 108.5 ps: missed | phase_offset, tt, a commit not on main's history |
| 2 | pump pulses cut to 100 to 180 ps, DN outputs from the inverted flip-flop, mirror units at l=4 (doc/attempts/pump_net_charge.md) | -21.1 to 29.7 ps, mean 5.1, sigma 13.7 | -36.0 to 46.2 ps: met | phase_offset, tt, 7f911b1 |

The mean moved by the net charge's fix (G7); sigma fell with the shorter pulses (less time for the
current mismatch to act) and the larger mirror devices.
