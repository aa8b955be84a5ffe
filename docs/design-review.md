# Design review: findings and the tests that show their fixes

Two reviews of the plan were made before circuits existed. The first (shared design review, findings
R1 to R10) fixed the plan in the shared architecture; the second (issue 4, cases 1 to 4) came later
from reading the plan and the specification. Each finding or case below names the test or run that
shows its fix, as a row of signoff/jolt.toml (the project's own rows, beside the locked ones) where
signoff judges it, and says plainly what is not built yet. Rows not built or not met stand in
signoff/pending. Figures below are from `signoff run signoff/jolt.toml` on a clean clone at commit
dac697e (the run behind the README's table).

## First review (shared design review)

| id | finding (short) | test or run that shows the fix | state |
|---|---|---|---|
| R1 | Kvco of a bare PMOS at vctrl varies 3.5x over the window | bench vco prints local Kvco at vlo, vmid, vhi for every band; row `r1_kvco_flat` (vco.kvco_spread_pct at most 15%): 5.9% (ff_cold) to 12.5% (ff_hot). Bandwidth and peaking at vlo and vhi: the model | vco part built and met; model part not built (pending `review_R1_model`) |
| R2 | window referred to ground while the tuning PMOS works against VDD | bench vco at ss_cold and ss_hot: row `r1_kvco_flat` holds Kvco at vhi within 15% of that at vlo and vmid, and the bench prints kvco_vhi_min (0.27 GHz/V at ss_cold, 0.25 at ss_hot, for the slowest band in use); the tuner is an lvt PMOS because pfet_01v8 is off at Vsg 0.61 V at ss_cold (docs/failures.md) | built, met |
| R3 | lock windows count fb edges that sit on ref edges | logic bench scenario with a 3 ns fb excursion; drift ramp in the model | not built (pending `logic`, `model`) |
| R4 | search judges range at vmid, coverage is promised at the window edges | bench vco prints the vmid coverage: rows `r4_vmid_low` (slowest band at vmid at most 0.76 GHz: 0.29 to 0.67) and `r4_vmid_high` (fastest at least 1.05 GHz: 1.10 at ss_cold to 1.96 at ff_hot); the logic bench's range-end references | vco part built and met; logic part not built (pending `review_R4_logic`) |
| R5 | hold cannot settle the filter before the first count | bench hold at every corner: row `r5_hold_settle` (vctrl within 10 mV of vmid, vfast and vslow 320 ns after starting at VDD): at most 5.9 mV (ss_cold) | built, met |
| R6 | no way out when the loop or reference misbehaves | bench divider: row `r6_clamp_count` (the divider counts 20 at 1.2 times the VCO at the clamp on code 0; fclamp 1.24 to 2.11 GHz, fmax 2.2 to 2.8 GHz); bench pump: row `r6_clamp_level` (vctrl at or above 0.38 V under a sustained UP); logic bench timeouts, lost reference, stuck divider | divider met at every corner; clamp level not met (dips to 0.14 to 0.19 V for 20 to 30 ns, settles at 0.382 to 0.393 V; pending); logic part not built (pending `review_R6_logic`) |
| R7 | divider rail range breaks the delay goal and the regulator's headroom | bench divider prints vrep_v and headroom_mv at every corner: rows `r7_vrep` (0.94 to 1.27 V: 1.058 at ff_hot to 1.275 at ss_cold) and `r7_headroom` (at least 150 mV: 162 at ss_cold) | built; r7_headroom met; r7_vrep not met at ss_cold (1.2747 V, 5 mV over, +10% of the typical 1.158 V; pending) |
| R8 | jitter budget's VCO line does not follow from its phase noise | noise budget by source at each corner | not built (pending `model`) |
| R9 | a buffer cannot correct the duty cycle it is given | bench loop prints clk_out duty: row `r9_duty` (45 to 55%); the VCO's restorer gives 49.5 to 51.3% into 30 fF (bench vco) | built; in the run at dac697e the loop bench printed nothing (see README), and the waveforms gave 50.2 to 50.8% at clk_out |
| R10 | the logic had no clock or fb port | spice/jolt_pll.spice has ref_clk and fb as ports; the loop bench probes them at the PFD inputs; the logic bench uses them | parent built; logic not built |

## Second review (issue 4)

| case | what it says | state and test |
|---|---|---|
| 1 | the 1 us wait for bias and regulator is assumed, not measured | bench startup measures, at every corner, the time from en until the five bias levels, vrep and vdiv settle within 1%: row `c1_startup` (at most 1 us, the sequencer's planned wait): 0.22 (ff_cold) to 0.43 us (ss_cold), met. The sequencer and the model's lock time that must use the measured wait are not built yet (pending `logic`, `model`) |
| 2 | divider spread benched with an ideal replica current | fixed: the divider bench feeds irep and the regulator's bias from the bias block at every corner, so the delay and current goals judge the divider on its real bias. irefrep stays a 1/R copy: a resistor-free current (an NMOS on a level) spread worse (-24% to +35%), since the slow corners make R high and the MOS weak at once. Measured delay spread -17.0% (ff_cold) to +15.8% (ss_hot) against the locked 25%; current max/min 1.25 against 1.6 |
| 3 | the real logic never runs with corner parameters | not built: the model script must run the RTL with each corner's measured parameters for cold_lock and drift, and take the Icp table from the RTL (pending `model`, `logic`) |
| 4 | the drift ramp has no measured temperature dependence | not built: the drift ramp must measure the band table, Kvco and the vlo and vhi levels at -40, 27 and 100 C at the corner's process and supply, and interpolate (pending `model`) |
