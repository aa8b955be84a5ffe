# Design review: findings and the tests that show their fixes

Two reviews of the plan were made before circuits existed. The first (shared design review, findings
R1 to R10) fixed the plan in the shared architecture; the second (issue 4, cases 1 to 4) came later
from reading the plan and the specification. Each finding or case below names the test or run that
shows its fix, as a row of signoff/jolt.toml (the project's own rows, beside the locked ones) where
signoff judges it, and says plainly what is not built yet. Rows not built or not met stand in
signoff/pending.

## First review (shared design review)

| id | finding (short) | test or run that shows the fix | state |
|---|---|---|---|
| R1 | Kvco of a bare PMOS at vctrl varies 3.5x over the window | bench vco prints local Kvco at vlo, vmid, vhi for every band; row `r1_kvco_flat` (vco.kvco_spread_pct at most 15%). Bandwidth and peaking at vlo and vhi: the model | vco part built; model part not built (pending `model`) |
| R2 | window referred to ground while the tuning PMOS works against VDD | bench vco at ss_cold and ss_hot: row `r1_kvco_flat` holds Kvco at vhi within 15% of that at vlo and vmid, and the bench prints kvco_vhi_min; the tuner is an lvt PMOS because pfet_01v8 is off at Vsg 0.61 V at ss_cold (docs/failures.md) | built |
| R3 | lock windows count fb edges that sit on ref edges | logic bench scenario with a 3 ns fb excursion; drift ramp in the model | not built (pending `logic`, `model`) |
| R4 | search judges range at vmid, coverage is promised at the window edges | bench vco prints the vmid coverage: rows `r4_vmid_low` (slowest band at vmid at most 0.76 GHz) and `r4_vmid_high` (fastest at least 1.05 GHz); the logic bench's range-end references | vco part built; logic part not built |
| R5 | hold cannot settle the filter before the first count | bench hold at every corner: row `r5_hold_settle` (vctrl within 10 mV of vmid, vfast and vslow 320 ns after starting at VDD) | built |
| R6 | no way out when the loop or reference misbehaves | bench divider: rows `r6_clamp_count` (the divider counts 20 at 1.2 times the VCO at the clamp on code 0) and the pump bench's clamp (`r6_clamp_level`); logic bench timeouts, lost reference, stuck divider | divider and clamp built; logic part not built |
| R7 | divider rail range breaks the delay goal and the regulator's headroom | bench divider prints vrep_v and headroom_mv at every corner: rows `r7_vrep` (0.94 to 1.27 V) and `r7_headroom` (at least 150 mV) | built |
| R8 | jitter budget's VCO line does not follow from its phase noise | noise budget by source at each corner | not built (pending `model`) |
| R9 | a buffer cannot correct the duty cycle it is given | bench loop prints clk_out duty: row `r9_duty` (45 to 55%) | built |
| R10 | the logic had no clock or fb port | spice/jolt_pll.spice has ref_clk and fb as ports; the loop bench probes them at the PFD inputs; the logic bench uses them | parent built; logic not built |

## Second review (issue 4)

| case | what it says | state and test |
|---|---|---|
| 1 | the 1 us wait for bias and regulator is assumed, not measured | bench startup measures, at every corner, the time from en until the five bias levels, vrep and vdiv settle within 1%: row `c1_startup` (at most 1 us, the sequencer's planned wait). The sequencer and the model's lock time that must use the measured wait are not built yet (pending `logic`, `model`) |
| 2 | divider spread benched with an ideal replica current | the divider bench feeds irep and the regulator's bias from the bias block, at every corner, so the delay and current goals judge the divider on its real bias |
| 3 | the real logic never runs with corner parameters | not built: the model script must run the RTL with each corner's measured parameters for cold_lock and drift, and take the Icp table from the RTL (pending `model`, `logic`) |
| 4 | the drift ramp has no measured temperature dependence | not built: the drift ramp must measure the band table, Kvco and the vlo and vhi levels at -40, 27 and 100 C at the corner's process and supply, and interpolate (pending `model`) |
