# r6_clamp_level and r6_clamp_response: the pump's fast vctrl clamp

Rows r6_clamp_level (under a sustained UP at code 15 vctrl stays at or above 0.38 V) and
r6_clamp_response (F5: the clamp acts within 5 ns of vctrl falling through vfast), bench pump.
The clamp must also stay off at the window point 0.40 V, where vfast is 0.409 V at ff_hot and any
leak there costs pump_mismatch (5% at every code). Each step below is told in doc/failures.md
(sections 2 and 2.1) with its runs; figures from bench pump.

| step | clamp | level (V) | response | outcome |
|---|---|---|---|---|
| 1 | Miller-compensated amplifier onto a PMOS pair | dips to 0.14-0.19, settles 0.382-0.393 | 20-30 ns below | output slews 0.7 V first |
| 2 | current-mode (amplifier into a PMOS diode mirrored 16 to 64 times) | 0.27-0.53 (rings at 50 MHz, tt) | - | diode gate the slowest pole; removed |
| 3 | three resistor-loaded stages steering a standing current | settles 0.352 (tt), 0.363 (ss_cold) | about 3 ns | onset off at 0.40 V (ff_hot) cannot reach 75 uA by 0.38 V (ss_hot) |
| 4 | fast stages alone | settles 0.332 (ff_hot) | - | 6 uA at 0.40 V at ff_hot: pump_mismatch 27.8% |
| 5 | slow path (step 1's amplifier, onset 1.4 x under vfast) for the level, fast stages (onset 30 mV under vfast) to catch the dip | dips to 0.287-0.322, settles 0.374-0.387 | 3.7-10.1 ns | kept: pump_mismatch 4.84% worst (ff_hot); level and response open |

Analysis (step 3's runs): each stage's gain goes as It R / (2 n kT/q), so the stages are twice as
soft at 100 C as at -40 C; gain enough at the hot corners rings at ss_cold. vfast spreads 11 mV
over the corners, which leaves about 9 mV between "off at 0.40 V" and "75 uA at 0.38 V" for the
whole transfer of the catch. Open: a clamp reference with less spread than vfast, or UP gated by a
fast comparator.
