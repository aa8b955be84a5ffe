# jitter_vco_feed: the oscillator's feed noise

Noise budget at tt (model/noise.py outside the sign-off, band 7, vctrl 0.756 V, 1.0 GHz; "before"
is the oscillator of a commit not on main's history, "after" the change of this record).

| step | what | jitter, tt (ps rms) | L(1 MHz) (dBc/Hz) | outcome |
|---|---|---|---|---|
| 0 | fixed copy's gate on the diode (before) | 33.79 | -77.1 | bias block's 10 uA master copied x130 into vr dominates (XMNO 21.6 ps) |
| 1 | gate filter 1 MOhm, 20 pF MOS cap to vdd, bypass to 0.48 us | 9.35 | -88.6 | kept the filter; bypass opened with the diode still settling: gate 1.2 mV low, f +0.5% for 20 us |
| 2 | bypass to 0.85 us (timer 0.8 MOhm, 2.1 pF) | - | - | f within 0.04% of its end value from 0.7 us (tt) |
| 3 | tuning NMOS mirror L 0.5 to 2 (m 48) | 7.11 | -91.3 | stopped: tuning path -3 dB at 20.5 MHz at ss_cold (81 MHz before), lag at 2 MHz 7.8 deg (1.9 before) |
| 4 | tuning NMOS mirror L 0.5 to 1 (m 24) | 7.86 | -90.3 | kept: -3 dB 53 MHz at ss_cold, 77 MHz at tt; lag at 2 MHz 3.1 deg at ss_cold |
| 5 | pull-up of the filtered gate to vdd at en = 0 (PMOS 1 um) | - | - | removed: its leak through 1 MOhm held the gate 13 mV high at ff_hot (DC); the bypass's PMOS half pulls the gate up through ivco instead |
| 6 | final (steps 1, 2, 4, 5) | 7.82 | -90.3 | 12 ps row met at tt by the model; -95 dBc/Hz plan not met |

Left after the change (same run): tuning mirror XMNM 4.8 and XMND 4.7 ps (white and flicker about equal
at 1 MHz; weak inversion),
XMPTD 2.3, the filter resistor XRG 1.7, XMPO 1.1 ps; ring devices 1.4 ps.

Supply (20 mV at 10 MHz on vdd, vctrl riding, model/noise.py outside the sign-off): tt band 7
207 to 129 ps pp (188 MHz/V), ss_cold band 1 283 to 159 ps pp (232 MHz/V), against 20 ps pp.
The filter takes out the bias block's share (its ivco moves with vdd at 10 MHz); what is left is
the output conductance of the copies into vr (XMPO x26, XMPTO x10, L = 0.5). vdd minus vr is
0.26 V at the fast bands at 1.71 V, so neither copy can be cascoded. Tried on a copy: all four
PMOS of both mirrors at L = 1 and twice the width gave 102 ps pp at tt (148 MHz/V), 3.7% more
current into vr (a new frequency plan) and 4x the gate charge the bypass slews: not kept. Not tried: a
regulated vr (needs the headroom the ring does not leave at 1.71 V).

Start-up (transient of bias and oscillator from en at 20 ns, band 7, vctrl 0.756 V, outside the
sign-off): bypass off at 0.70 us (ff_hot), 0.85 us (tt), 1.02 us (ss_cold); the ring within 0.04%
of its settled frequency from 0.7 us at tt and ff_hot and from 0.9 us at ss_cold.

Oscillator rows after the change (bench vco, tree at a commit not on main's history with this
change): tt cover_low 0.402 GHz, cover_high 1.666 GHz, band_overlap 74.8%, r1_kvco_flat 3.98%,
r4_vmid_low 0.460 GHz, r4_vmid_high 1.493 GHz; ss_cold 0.262, 1.268 GHz, 75.5%, 6.77%, 0.303, 1.104
GHz; ff_hot (same change on a copy of the tree at a commit not on main's history) 0.616, 2.123 GHz,
72.5%, 11.29%, 0.684, 1.952 GHz.

Noise budget on the tree at a commit not on main's history with this change (model/noise.py outside
the sign-off, tt, band 7, vctrl 0.756 V): 7.82 ps rms (oscillator 7.70, filter R 0.79, pump 1.12),
L(1 MHz) -90.3 dBc/Hz.

Start-up bench at ss_cold on the same tree: c1_startup 0.558 us (at most 1; its cells hold no oscillator).
