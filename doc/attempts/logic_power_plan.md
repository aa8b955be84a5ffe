# logic_power_plan: the control logic's power against the plan's 0.2 mW

Own open item logic_power_plan (signoff/pending): the flow's report_power at tt (25 C, 1.80 V)
on the final layout, ref_clk 50 MHz and fb 167 MHz as timed, OpenSTA's default activity; the
plan's budget for the logic is 0.2 mW (shared architecture, "Budgets"). Bench flow, `signoff sim
signoff/jolt.toml flow --corner tt`.

| step | change | power | outcome |
|---|---|---|---|
| 0 | logic before findings G4, G6, G18 (172 flip-flops, sign-off run at 33786a4) | 1.573 mW | sequential 0.636, combinational 0.513, clock tree 0.424 |
| 1 | lock sum, band-end rule, final pair, reference clear (177 flip-flops, 17b09ba) | 1.676 mW | sequential 0.657 (0.578 of it the flip-flops' internal power), combinational 0.634, clock tree 0.385 |

Where it goes: every flip-flop clocks every cycle, and a sky130_fd_sc_hd dfrtp_1 draws about
2.4 uW of internal power at 50 MHz on its clock alone (Yosys and OpenSTA on the RTL before place
and route, outside the sign-off: 0.43 mW for 177 flip-flops at 50 MHz). The fb domain's 35 are
powered at 167 MHz, the rate the flow times them at; locked, fb runs at 50 MHz.

Clock gating, judged before a change: OpenSTA's default activity gives a gated flip-flop about
half its clock power (32 flip-flops behind one dlclkp_1, outside the project: 46.7 uW against
68.5 uW). Idle while locked are about 80 of 177: the register port (17, already a block of its
own, gated by we), the search's state (16), the time-out, snapshot, band, guard and comparator
run counters (about 50, which need the sequencer written as next-state logic first). By that
estimate gating takes off about 0.2 mW, leaving over 1.4 mW; 0.2 mW needs far fewer flip-flops
clocked at all (the fb count's sampling only near a window's end, a smaller watchdog). Not tried
in the time.
