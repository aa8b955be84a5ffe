# jolt_ctrl on sky130hd: the control logic's OpenROAD flow

The control logic (rtl/jolt_ctrl.sv and its modules, table rtl/icp_table.mem) taken from RTL to a
checked layout with the stock OpenROAD flow ($FLOW_HOME, platform sky130hd), then timed, powered
and checked by the project's own runs of OpenSTA, Magic and Netgen.

Run: `make flow` (or `python3 flow/flow.py` from any directory); bench `flow` of
signoff/jolt.toml. Work folder build/flow/ (emptied at every run, not committed).

## 1 Settings

| item | setting | file |
|---|---|---|
| synthesis | Yosys with read_slang, flat, sky130_fd_sc_hd at tt 25 C 1.80 V | flow/config.mk |
| adders | from ABC, not the platform's ripple chains of fa cells (ADDER_MAP_FILE empty): with the chains the band-pair test missed its 10 ns half cycle by 0.15 ns at the slow corner | flow/config.mk |
| corners of the flow's repair | CORNERS = slow fast | flow/config.mk |
| slow Liberty | sky130_fd_sc_hd__ss_n40C_1v60: ss, 1.60 V (under 1.71 V), -40 C (slower than 100 C at 1.60 V: the dfrtp_1 clock to output 0.594 ns against 0.572 ns at 100 C, smallest load and slew) | flow/config.mk |
| fast Liberty | sky130_fd_sc_hd__ff_n40C_1v95: ff, 1.95 V (over 1.89 V), -40 C (fastest flip-flop: dfrtp_1 0.176 ns against 0.188 ns at 100 C) | flow/config.mk |
| floorplan | core utilisation 35%, aspect 1, 2 um margin, placement density 0.55 | flow/config.mk |
| clock tree | clkbuf_2, clkbuf_4, clkbuf_8; timing repaired after the tree with the port budgets of the built tree | flow/config.mk, flow/post_cts.tcl |
| margins | setup and hold 0.1 ns in the flow's repair | flow/config.mk |
| cells left out | a2111oi_0, buf_16, clkdlybuf4s15_1, clkdlybuf4s18_1: the kit's layouts of these break licon.8a in Magic's full deck | flow/config.mk |

## 2 Constraints (flow/jolt_ctrl.sdc)

| item | value | reason |
|---|---|---|
| ref_clk | 20.0 ns (50 MHz) | buffered reference |
| fb | 6.0 ns (167 MHz) | above 1.2 x 133 MHz (160 MHz), the oscillator on code 0 at 2.13 GHz over N = 16 (design review F7) |
| derate | 0.95 early, 1.05 late, cells and nets | |
| register port | addr, wdata, we in; all outputs out: 4.0 ns max, 0.5 ns (in) and 0.0 ns (out) min, from the registers' mean clock arrival (as signoff's own timing constraints set them) | ref_clk's buffer also clocks the port's other side |
| drive, load | buf_4 on every input and both clocks; 10 fF on every output | |
| crossings fb to ref_clk, ref_clk to fb | set_max_delay 6.0 ns, clock latency ignored; no hold check | Gray count, reference Gray count, loss flag and its acknowledge, each on two flip-flops |
| loss flag to the outputs | set_max_delay 10.0 ns, port budget included | hold and STATUS show the reference loss at once |
| rst_n, below, above | no budget outside; set_max_delay 6.0 ns; no hold check | asynchronous, each synchronised on two flip-flops |

## 3 Figures

Run: the clean-clone sign-off run at c19d184 (`.ci/run`, bench flow inside `make test`, 4.3
minutes beside the rest of the sign-off), on the RTL with the lock's signed sum, the 64-cycle final
count and the search's end decided in one place; it judged flow_setup_slack, flow_hold_slack,
flow_drc, flow_route and flow_lvs met. The layout figures and the slack by corner below are from
`make flow` at commit 62e60eb, on the RTL before those changes.

| figure | value | limit (signoff/jolt.limits.toml) | how |
|---|---|---|---|
| setup_slack_ns | 1.7630 | >= 0 | OpenSTA on 6_final.odb and 6_final.spef, slow Liberty alone, then fast alone; worst of both |
| hold_slack_ns | 0.1367 | >= 0 | as above |
| drc_violations | 0 | <= 0 | Magic, kit deck sky130A, style drc(full), on 6_final.gds |
| route_violations | 0 (router 0, antennas 0) | <= 0 | detailed router's last count plus check_antennas (nets and pins) |
| lvs_errors | 0 (Circuits match uniquely) | <= 0 | Magic extracts 6_final.gds; Netgen (sky130A_setup.tcl) against the final netlist with power pins and the kit's cell SPICE |
| power_mw | 1.6239 | (stretch) | report_power at tt 25 C 1.80 V, ref_clk 50 MHz, fb 167 MHz, OpenSTA's default activity |

Slack by corner (62e60eb): slow, setup 2.6751 ns and hold 0.1926 ns; fast, setup 5.0430 ns and hold 0.1368 ns.

Power by group (tt, c19d184): sequential 0.645 mW, combinational 0.617 mW, clock tree 0.362 mW, leakage 5 nW.

| layout | value |
|---|---|
| die | 165.7 x 165.7 um (0.027 mm^2) |
| cells | 1,060 logic cells (23 clock buffers and 41 hold delay cells among them); 2,827 fill and tap cells |
| flip-flops | 172 (16 on ref_clk's falling edge before the window count, 25 with it) |
| cell area | 10,603 um^2, 41% of the core |
| flow time | 4 min 7 s, two threads, the machine shared |

![Final layout, li1 and met1 to met5](plots/flow_layout.png)

Drawn by `$PYTHON_EXE flow/plot_layout.py` on build/flow/results/sky130hd/jolt_ctrl/base/6_final.gds
of the run above.

## 4 Against the plan

- Power: 1.62 mW (c19d184) against the plan's 0.2 mW for the logic (shared architecture, "Budgets"). The
  flip-flops (0.65 mW, nearly all internal power) and the clock tree (0.36 mW) make 62% of it;
  the RTL gates no clock.
  With the loop's 6.118 mW (bench loop, tt, sign-off run at 0af7851) the total is 7.69 mW against
  the goal's 14 mW.
- RTL: the window count (fb edges in a window, and the test of the final band against the next
  slower one) is registered on ref_clk's falling edge, the edge its Gray count is already sampled
  on. The subtraction from the Gray count and the sequencer's decision then no longer share one
  10 ns half cycle: before, that path was 3.6 ns short at the slow corner (with ripple adders). The values reach the
  sequencer at the same rising edge as before: `python3 tb/logic.py` prints every scenario's line
  as it does on the RTL of 192d5d6 (failures = 0, lock_time_us = 7.501), and with the fault
  tests/faults/logic_rising_window.patch applied (`signoff sim signoff/jolt.toml logic --corner tt`
  on a patched copy of 62e60eb) it prints failures = 1 (phase_step loses lock).
