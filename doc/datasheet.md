# Jolt-Replica datasheet: 0.8 to 1.0 GHz core-clock PLL, SKY130

## 1 Overview

Integer-N core-clock PLL for a many-core accelerator die: 0.8 to 1.0 GHz from a 50 MHz reference
(N = 16 to 20), 2 MHz loop bandwidth, on SKY130 at 1.8 V (1.71 to 1.89 V), -40 to 100 C. Its
divider, four TSPC 2/3 cells, runs on its own regulated rail whose voltage a current-starved replica
ring sets, after *Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital
Circuits* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation", ported from 1.2 V.

- Tristate PFD, current-steering pump with a current table by band, hold driver and clamp.
- Second-order passive filter (res_high_po, cap_mim_m3_1) returned to VDD.
- Current-fed three-stage ring: fixed ivco plus a degenerated PMOS at vctrl; 5-bit MIM bands.
- Replica-biased divider rail: replica ring, two-stage Miller regulator, no off-chip capacitor.
- Control logic in SystemVerilog: sequencer, band search, drift tracking, lock detect, registers.

State of this edition. Every block is a hand-written schematic, and every MOS carries its junction
areas (since commit 3010e1c); the divider head (2/3 cells 1 and 2) and the replica ring are drawn
(layout/), and every bench that holds them simulates their extracted capacitance; the other blocks
keep their wire loads. The control logic is placed and routed on sky130hd by OpenROAD's flow
(section 5.1). Every block bench is a plain ngspice deck. Sections 4.1, 4.2, 8, 9 and 10 are the
sign-off run at commit 33786a4 (`.ci/run` on a clean clone: `signoff run` on signoff/jolt.toml,
signoff/div_head.toml and signoff/replica.toml; verdicts SIGNOFF OPEN, OPEN and PASS: all that fails is on signoff/pending; faults 4 of 4 caught (three in jolt, one in replica)). Other figures are design
runs (`signoff sim` of one bench at one corner, or the block's own script), each named by its
bench, corner and commit; they are not sign-off figures. A figure marked "not run yet" has no run
behind it. Each figure is marked by what it comes from: **model** (the loop model or a
behavioural bench), **schematic** (transistors, schematic netlists with wire loads; "div_head and
replica extracted" where a bench holds the drawn cells), **extracted** (the drawn cells alone) or
**flow (gates)** (the logic's placed and routed netlist).

Runs named by a commit that is not on main's history (for example 3010e1c, 61bf6cb, ad8a0be,
f2e49b6, afae59b, 4dfaae9, cb2711a, 3697593) were made on the work that commits 48685e2 to
0550449 hold: those commits were not kept apart. Such a figure records its run; the sign-off runs
at bd3357e, 0af7851 and 33786a4 made every row's figure again (section 4), and where it differs the
table of section 4 stands.

Unmet in this edition (sign-off run at 33786a4; section 4.1 has the figures; each is on
signoff/pending with its reason):

- Drawn head's speed margin, head_margin: 1.10 at ff_cold against 1.2 (1.35 to 1.60 elsewhere),
  and r6_clamp_count at ff_cold with it (doc/attempts/head_margin.md).
- Drift tracking, drift_steps: no band step at ff_hot in any ramp (1 to 2 elsewhere).
- Clamp level, r6_clamp_level: vctrl dips to 0.287 to 0.322 V under a sustained UP (limit 0.38 V),
  and clamp response, r6_clamp_response: 3.67 to 10.09 ns against the own 5 ns, met at ff_cold
  only (doc/attempts/r6_clamp.md).
- Pump match under device mismatch, mm_pump_mismatch: 21 of 30 samples over 5% (section 12).
- Static phase error (stretch): 120.4 ps at ss_hot and 105.7 ps at ss_cold against 100; its
  spread under mismatch (stretch) reaches 108.5 ps at 3 sigma.
- Supply-induced jitter (stretch): 117 to 171 ps pp over the corners, against 20.
- Oscillator phase noise: -91.7 dBc/Hz at 1 MHz against the plan's -95 (bench model, tt); the
  total jitter, 8.67 ps, meets its 12 ps.
- Oscillator bench settling: the local Kvco spread reads up to about 1.8 points low (vco_settle).
- At the crossing corners (section 13): the divider near 2.0 GHz and the head at X1, vrep at X1
  and X2, hold settling at X1, the pump at X1, the clamp at X2.
- Logic power: 1.57 mW against the plan's 0.2 mW (no limit in the specification; total power
  within its goal).
- The window comparators' mismatch run is not built.

## 2 Block diagram

```
 ref 50 MHz    +------+ ref_clk +-----+ up/dn +----+ vctrl +-----+ vco_out +------+ clk_out
 50 R, 1 pF -->|refbuf|-------->| PFD |------>| CP |---+-->| VCO |-------->|outbuf|--> 200 fF
               +------+   +---->|     |       +----+   |   +-----+    |    +------+
                          |     +-----+  icp^ hold^  [LPF]   ^band    |
                          | fb                        to VDD          v
                          |  +-----+  +-----------------------------------------+
                          +--|lvlup|<-| divider: div_head (cells 1,2, drawn),    |
                             +-----+  | div_tail (3,4) on vdiv; cell 1 FFs: vdd |
                                      | replica ring (drawn) --vrep--> LDO -vdiv |
                                      +-----------------------------------------+
     bias: irefcp, ivco, irefrep, irefldo (~1/R of res_high_po); vmid, vfast, vslow, vlo, vhi
     vwin: vctrl against vlo and vhi (below, above)
     jolt_ctrl (rtl/, clocked by ref_clk, counts fb): en, band[4:0], icp[3:0], p[3:0], hold[1:0]
```

### 2.1 Pins (jolt_pll)

| pin | dir | what |
|---|---|---|
| ref_in | in | reference, 50 MHz, 0 to 1.8 V; the bench drives it through 50 Ohm with 1 pF |
| clk_out | out | core clock, 0.8 to 1.0 GHz, designed for 200 fF |
| ref_clk | out | buffered reference, clock of the control logic |
| fb | out | divider output at 1.8 V (also the PFD's feedback input) |
| below, above | out | vctrl below vlo (0.50 V) / above vhi (1.00 V), for drift tracking |
| b0..b4 | in | band code, binary, code 0 fastest |
| icp0..icp3 | in | pump current code, Icp = code x 5 uA (nominal, follows 1/R of res_high_po) |
| p0..p3 | in | N = 16 + p |
| hold0, hold1 | in | 00 loop closed; 01, 10, 11 hold vctrl at vmid, vfast, vslow |
| en | in | 1 runs; 0 turns off the bias and with it every current |
| vdd, vss | supply | 1.8 V nominal |

### 2.2 Blocks

| block | file | what it is | budget (plan) |
|---|---|---|---|
| refbuf | spice/refbuf.spice | Schmitt-trigger input buffer | 0.1 mW |
| pfd | spice/pfd.spice | tristate PFD of static NAND-latch flip-flops, reset delay 150 to 300 ps | 0.1 mW |
| cp | spice/cp.spice | current-steering pump with unity-gain dummy buffer; clamp: a slow amplifier sets the level near 0.38 V, a fast three-stage catch acts 30 mV under vfast; class-A hold driver (about 0.7 mA only while holding) | 0.5 mW |
| lpf | spice/lpf.spice | R 12.5 kOhm (res_high_po) + C1 65 pF, C2 1.6 pF (cap_mim_m3_1), returned to vdd; zero 196 kHz, pole 10.2 MHz | - |
| vco | spice/vco.spice | three-stage current-fed ring: ivco x 26 fixed plus an lvt PMOS at vctrl degenerated by res_high_po, folded and copied x10; 5-bit MIM bands; AC-coupled self-biased level restorer. Feed filter: the fixed x26 copy's gate through 1 MOhm (res_high_po) to 20 pF (MOS cap to vdd), shorted by a self-timed bypass for about 0.8 us after en | 4 mW |
| outbuf | spice/outbuf.spice | four-stage tapered buffer into 200 fF | 1.2 mW |
| div_head, div_tail | spice/div_head.spice, spice/div_tail.spice | four retimed Vaucher 2/3 cells in TSPC logic; cell 1 takes the 1.8 V clock, its flip-flops on vdd and its output inverter (the delay's last stage) on vdiv; cells 2 to 4 on vdiv | with replica and ldo 0.8 mW |
| replica | spice/replica.spice | three-stage ring of two-device stacks (half-width devices) fed 8 uA from a 2.5 uA diode, RC-filtered to vrep | 0.1 mW |
| ldo | spice/ldo.spice | two-stage regulator at 10 uA, 60 um pass device, 1 pF Miller capacitor, vdiv follows vrep, 6 pF on-chip decoupling | 0.1 mW |
| lvlup | spice/lvlup.spice | cross-coupled level shifter, vdiv swing to 1.8 V | - |
| bias | spice/bias.spice | I = Vgs/R core (res_high_po, zero-TC diode), cascoded sinks; levels as Vgs times a resistor ratio | with vwin 0.3 mW |
| vwin | spice/vwin.spice | two comparators with a few mV of hysteresis (4.4 to 5.4 mV, bench blocks) | 0.05 mW |
| jolt_ctrl | rtl/, flow/ | control logic (section 5), placed and routed on sky130hd by OpenROAD's flow (section 5.1) | 0.2 mW |

## 3 Frequency plan and loop

Measured figures are design runs (bench, commit); dac697e was the sign-off run before the junction areas, bd3357e the one before the drawn cells, 0af7851 the latest (section 4).

| item | plan | measured (bench, run; schematic unless marked model) |
|---|---|---|
| reference | 50 MHz, 0 to 1.8 V, 500 ps edges, behind 50 Ohm and 1 pF | refbuf thresholds 1.184 / 0.704 V, delay 362 ps at tt, 453 ps at ss_cold (blocks, f115336) |
| divide ratio | N = 16 + p, p = 0..4 (four 2/3 cells, Vaucher chain); N > 20 refused by the registers | counts N = 17, 19 and 20 at 1.2 times code 0 at the clamp, every corner (divider, 61bf6cb) |
| output | 0.8 to 1.0 GHz | covered at every corner: lowest 0.26 to 0.62 GHz, highest 1.26 to 2.13 GHz (vco, ad8a0be) |
| bands | 5 bits, binary MIM on each ring node, code 0 fastest | least overlap of adjacent bands 71.5 to 77.3% (vco, ad8a0be) |
| control window | vctrl 0.40 to 1.10 V; clamp just below (0.38 to 0.39 V) | clamp settles at 0.374 to 0.387 V, dips to 0.287 to 0.322 V first (pump, 4dfaae9): not met |
| drift thresholds | vlo 0.50 V, vhi 1.00 V | trips 0.496 to 0.510 V and 0.995 to 1.022 V, hysteresis 4.4 to 5.4 mV (blocks, dac697e) |
| hold levels | vmid 0.75 V, vfast 0.40 V, vslow 1.10 V | 0.745 to 0.766, 0.398 to 0.409, 1.093 to 1.124 V (bias, dac697e); settled within 5.90 mV (hold, 4dfaae9) |
| VCO gain | Kvco about -0.35 GHz/V at 1 GHz, within 15% over vlo..vhi | local Kvco spread 4.97 to 13.55% (vco, ad8a0be); with the feed filter 3.98% tt, 6.77% ss_cold, 11.29% ff_hot (vco, f2e49b6); at vhi at least 0.206 GHz/V (vco, dac697e) |
| pump | 4-bit code x 5 uA, table by band in rtl/icp_table.mem (plan 45 to 50 uA) | table at afae59b: codes 6 to 11 (30 to 55 uA) by band (section 6); mismatch 2.50 to 4.84% over codes 5 to 11 (pump, 4dfaae9) |
| filter | R 12.5 kOhm, C1 65 pF, C2 1.6 pF, returned to VDD | R 10.4 to 14.8 kOhm, C1 57.5 to 73.0 pF, C2 1.42 to 1.81 pF (blocks, dac697e) |
| bandwidth | 2.0 MHz nominal (1.5 to 2.7 MHz worst) | 1.578 to 2.536 MHz over every band in use, five corners (model, afae59b) |
| peaking | 0.8 dB nominal, at most 1.5 dB | 0.785 to 1.196 dB, worst of each corner (model, afae59b) |
| cold lock | start 1 us, search 4.4 us, acquire 1.5 us, one window 0.64 us: 7.5 us | start-up settles in 0.280 to 0.558 us (startup, 61bf6cb; 0.554 us at ss_cold with the 1 us run of 3c0b271); cold lock 7.50 us at every corner (model, afae59b) |

## 4 Electrical characteristics

Conditions: corners tt (1.8 V, 27 C), ss_hot and ss_cold (ss, 1.71 V, 100 and -40 C, res and cap
high), ff_cold and ff_hot (ff, 1.89 V, -40 and 100 C, res and cap low). Figures stand by corner;
tt is typical. Rows marked own are the project's tests of its plan and review.

### 4.1 Rows of the specification and the project

<!-- electrical:begin -->
Generated by doc/results.py from `signoff run signoff/jolt.toml` at commit 33786a4 (verdict SIGNOFF OPEN). From: model (loop model or behavioural bench), schematic (transistors, schematics with wire loads), extracted (drawn cells).

| parameter | row | min | typ (tt) | max | unit | limit | from | state |
|---|---|---|---|---|---|---|---|---|
| Lowest output frequency reached inside the control window, over all bands | cover_low | 0.2619 | 0.4023 | 0.6157 | GHz | <= 0.8 | schematic | met |
| Highest output frequency reached inside the control window, over all bands | cover_high | 1.268 | 1.666 | 2.132 | GHz | >= 1 | schematic | met |
| Least overlap of adjacent bands, as a share of the slower band's span inside the window | band_overlap | 71.73 | 74.84 | 77.68 | % | >= 10 | schematic | met |
| Whole transistor loop locks at typical from preset codes (first release) | first_lock | 1 | 1 | 1 |  | >= 1 | schematic, div_head and replica extracted | met |
| Whole transistor loop locks at both temperature ends of both process extremes | lock_corners | 1 | 1 | 1 |  | >= 1 | schematic, div_head and replica extracted | met |
| Control voltage at lock lies inside its window | vctrl_window | 0.7688 | 0.8857 | 0.8857 | V | >= 0.4 and <= 1.1 | schematic, div_head and replica extracted | met |
| Reference spur at 50 MHz offset, locked, N = 20 | ref_spur | -61.89 | -60.96 | -59.47 | dBc | <= -33 | schematic, div_head and replica extracted | met |
| Supply power of the whole transistor loop, locked at 1.0 GHz, output into 200 fF | power | 6.118 | 6.118 | 6.118 | mW | <= 14 | schematic, div_head and replica extracted | met |
| Largest gap between model and transistors on a reference phase step, as a share of the step | model_match | 6.488 | 8.762 | 9.007 | % | <= 20 | schematic, div_head and replica extracted | met |
| Untrimmed static phase error at lock, magnitude | phase_error | 58.82 | 91.59 | 120.4 | ps | <= 100 | schematic, div_head and replica extracted | not met (stretch) |
| Closed-loop -3 dB bandwidth, worst band and divide ratio | bandwidth | 1.578 | 2.264 | 2.536 | MHz | >= 1.3 and <= 3 | model | met |
| Closed-loop peaking, worst band and divide ratio | peaking | 0.7853 | 0.8914 | 1.196 | dB | <= 2 | model | met |
| Lock from cold start, band search included, worst divide ratio | cold_lock | 7.501 | 7.501 | 7.501 | us | <= 10 | model | met |
| Loss-of-lock events through a -40 to 100 C ramp and back | drift_no_loss | 0 | 0 | 0 |  | <= 0 | model | met |
| Band steps made by drift tracking through the ramp | drift_steps | 0 | 2 | 2 |  | >= 1 | model | not met, pending |
| Integrated jitter 10 kHz to 25 MHz, estimate from the noise budget | jitter | 8.667 | 8.667 | 8.667 | ps | <= 12 | model | met |
| Peak-to-peak jitter for 20 mV supply ripple at 10 MHz | supply_jitter | 117.3 | 139.7 | 170.9 | ps | <= 20 | model | not met (stretch) |
| Divider clock-to-output delay, typical | div_delay_tt | 155.6 | 155.6 | 155.6 | ps | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider clock-to-output delay, slow hot | div_delay_ss_hot | 189.7 | - | 189.7 | ps | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider clock-to-output delay, slow cold | div_delay_ss_cold | 180.8 | - | 180.8 | ps | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider clock-to-output delay, fast cold | div_delay_ff_cold | 122.8 | - | 122.8 | ps | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider clock-to-output delay, fast hot | div_delay_ff_hot | 132.1 | - | 132.1 | ps | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider supply current (cells, replica and regulator), typical | div_current_tt | 155.8 | 155.8 | 155.8 | uA | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider supply current, slow hot | div_current_ss_hot | 151.7 | - | 151.7 | uA | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider supply current, slow cold | div_current_ss_cold | 146.7 | - | 146.7 | uA | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider supply current, fast cold | div_current_ff_cold | 160.8 | - | 160.8 | uA | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Divider supply current, fast hot | div_current_ff_hot | 167.6 | - | 167.6 | uA | recorded | schematic, div_head and replica extracted | recorded (stretch) |
| Failed assertions and scenarios of the logic bench around real-number block models | logic_failures | 0 | 0 | 0 |  | <= 0 | model (RTL) | met |
| Scenarios run by the logic bench: cold start at N = 16 to 20, drift ramp, register access, out-of-range reference | logic_scenarios | 19 | 19 | 19 |  | >= 4 | model (RTL) | met |
| An out-of-range reference makes the band search flag failure | search_flags_range | 1 | 1 | 1 |  | >= 1 | model (RTL) | met |
| Worst setup slack of the control logic, slow and fast corners | flow_setup_slack | 2.675 | 2.675 | 2.675 | ns | >= 0 | flow (gates) | met |
| Worst hold slack of the control logic, slow and fast corners | flow_hold_slack | 0.1368 | 0.1368 | 0.1368 | ns | >= 0 | flow (gates) | met |
| DRC violations of the control logic's GDS, kit deck | flow_drc | 0 | 0 | 0 |  | <= 0 | flow (gates) | met |
| Router violations and antenna violations of the control logic | flow_route | 0 | 0 | 0 |  | <= 0 | flow (gates) | met |
| LVS mismatches of the control logic (Magic and Netgen) | flow_lvs | 0 | 0 | 0 |  | <= 0 | flow (gates) | met |
| Power of the control logic from the flow at 50 MHz | logic_power | 1.573 | 1.573 | 1.573 | mW | recorded | flow (gates) | recorded (stretch) |
| R1 and R2: local Kvco within 15% over vlo..vhi (so still conducting at vhi), worst band in use | r1_kvco_flat | 4.151 | 4.151 | 11.31 | % | <= 15 | schematic | met |
| R4: bands reach down to 0.76 GHz at vmid | r4_vmid_low | 0.3032 | 0.4597 | 0.6836 | GHz | <= 0.76 | schematic | met |
| R4: bands reach up to 1.05 GHz at vmid | r4_vmid_high | 1.104 | 1.493 | 1.952 | GHz | >= 1.05 | schematic | met |
| R5: hold settles vctrl from VDD to vmid, vfast and vslow within 10 mV in 16 reference cycles | r5_hold_settle | 0.7508 | 1.908 | 5.904 | mV | <= 10 | schematic | met |
| R6: the divider counts N = 17, 19 and 20 at 1.2 times the VCO on code 0 at vctrl 0.38 V, the lowest clamp level | r6_clamp_count | 0 | 1 | 1 |  | >= 1 | schematic, div_head and replica extracted | not met, pending |
| R7: replica rail within 15% of 1.1 V at every corner | r7_vrep | 1.022 | 1.12 | 1.236 | V | >= 0.94 and <= 1.27 | schematic, div_head and replica extracted | met |
| R7: supply less vrep less the regulator's dropout | r7_headroom | 442.8 | 649.2 | 838 | mV | >= 150 | schematic, div_head and replica extracted | met |
| R7: regulator dropout at the divider's highest load (1.2 times the VCO on code 0 at the clamp) | r7_dropout | 30.44 | 31.26 | 34.71 | mV | <= 200 | schematic, div_head and replica extracted | met |
| R9: clk_out duty cycle in the locked loop (plan budget 45 to 55%) | r9_duty | 49.96 | 50.21 | 50.54 | % | >= 45 and <= 55 | schematic, div_head and replica extracted | met |
| Second review case 1: bias levels, vrep and vdiv settle within 1% before the sequencer's 1 us wait ends | c1_startup | 0.2859 | 0.3665 | 0.5637 | us | <= 1 | model | met |
| Plan: UP/DN mismatch at most 5% over the window, at every code of the band table (rtl/icp_table.mem) | pump_mismatch | 2.436 | 2.436 | 4.399 | % | <= 5 | schematic | met |
| Plan: UP pulls vctrl down (ref leading raises frequency) | pump_polarity | 1 | 1 | 1 |  | >= 1 | schematic | met |
| R6: under a sustained UP at code 15 the clamp holds vctrl at or above 0.38 V, just below the window | r6_clamp_level | 0.2869 | 0.3079 | 0.3216 | V | >= 0.38 | schematic | not met, pending |
| F5: the clamp acts within a few ns (from vctrl falling through vfast until it falls at under a tenth of that rate) | r6_clamp_response | 3.67 | 5.859 | 10.09 | ns | <= 5 | schematic | not met, pending |
| Behavioural loop (ideal PFD, pump, divider; behavioural oscillator; kit filter) locks | behav_lock | 1 | 1 | 1 |  | >= 1 | model | met |
| Plan: output buffer duty 45 to 55% at 1 GHz into 200 fF | outbuf_duty | 49.73 | 50.39 | 51.22 | % | >= 45 and <= 55 | schematic | met |
| Plan: output buffer edges under 100 ps into 200 fF | outbuf_edges | 58.09 | 70.8 | 87.21 | ps | <= 100 | schematic | met |
| Plan: bias block within the 0.3 mW budget of bias and window comparators | bias_power | 0.06056 | 0.07547 | 0.09481 | mW | <= 0.3 | schematic | met |
| The direct-supply divider counts N = 20 at 1.0 GHz (two fb periods), so its delay and current are of the same pattern | direct_count | 1 | 1 | 1 |  | >= 1 | schematic, div_head extracted | met |
| Divider clock-to-output delay on the direct supply, typical | direct_delay_tt | 91.21 | 91.21 | 91.21 | ps | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider clock-to-output delay on the direct supply, slow hot | direct_delay_ss_hot | 120.2 | - | 120.2 | ps | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider clock-to-output delay on the direct supply, slow cold | direct_delay_ss_cold | 109.7 | - | 109.7 | ps | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider clock-to-output delay on the direct supply, fast cold | direct_delay_ff_cold | 69.66 | - | 69.66 | ps | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider clock-to-output delay on the direct supply, fast hot | direct_delay_ff_hot | 78.23 | - | 78.23 | ps | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider supply current on the direct supply (cells and level shifter), typical | direct_current_tt | 163.4 | 163.4 | 163.4 | uA | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider supply current on the direct supply, slow hot | direct_current_ss_hot | 159.1 | - | 159.1 | uA | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider supply current on the direct supply, slow cold | direct_current_ss_cold | 149.7 | - | 149.7 | uA | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider supply current on the direct supply, fast cold | direct_current_ff_cold | 167.4 | - | 167.4 | uA | recorded | schematic, div_head extracted | recorded (stretch) |
| Divider supply current on the direct supply, fast hot | direct_current_ff_hot | 181.3 | - | 181.3 | uA | recorded | schematic, div_head extracted | recorded (stretch) |
| Pump UP/DN mismatch under device mismatch, at every sample, every code of the band table and over the window (0.40, 0.75, 1.10 V) | mm_pump_mismatch | 200 | 200 | 200 | % | <= 5 (every sample of 30 samples) | schematic | not met, pending |
| Static phase error of the PFD and pump alone (code 9, vctrl held at vmid), fb ahead positive: fb's advance at zero net charge | mm_phase_offset | 108.5 | 108.5 | 108.5 | ps | >= -100 and <= 100 (3sigma of 30 samples) | schematic | not met (stretch) |
| Divider clock-to-output delay on its replica rail (1.0 GHz, N = 20), spread over samples | mm_div_delay | 0.03828 | 0.03828 | 0.03828 |  | recorded (sigma/mean of 25 samples) | schematic, div_head and replica extracted | recorded (stretch) |
<!-- electrical:end -->

### 4.2 Figures by bench and corner

Each bench's figures as it printed them at each corner in the sign-off run at 0af7851.

<!-- figures:begin -->
Generated by doc/results.py from `signoff run signoff/jolt.toml` at commit 33786a4 (verdict SIGNOFF OPEN). From: model (loop model or behavioural bench), schematic (transistors, schematics with wire loads), extracted (drawn cells). Per-band and per-code lists are in the run's logs.

#### bench vco (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cover_min_ghz | 0.4023 | 0.3016 | 0.2619 | 0.5528 | 0.6157 |
| cover_max_ghz | 1.666 | 1.328 | 1.268 | 2.132 | 2.123 |
| overlap_min_pct | 74.84 | 71.73 | 75.47 | 77.68 | 72.49 |
| vmid_min_ghz | 0.4597 | 0.3431 | 0.3032 | 0.6333 | 0.6836 |
| vmid_max_ghz | 1.493 | 1.191 | 1.104 | 1.911 | 1.952 |
| kvco_spread_pct | 4.151 | 5.849 | 6.894 | 6.492 | 11.31 |
| kvco_vhi_min | 0.253 | 0.2506 | 0.2944 | 0.2646 | 0.2132 |
| fclamp_ghz | 1.676 | 1.336 | 1.277 | 2.144 | 2.132 |
| power_mw | 3.949 | 3.115 | 2.828 | 5.072 | 5.469 |
| duty_pct | 50.2 | 51.07 | 50.28 | 49.17 | 49.81 |

#### bench divider (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vrep_late | 1.119 | 1.111 | 1.236 | 1.151 | 1.022 |
| vrep_early | 1.119 | 1.11 | 1.234 | 1.151 | 1.022 |
| ipass_avg | 9.945e-05 | 9.46e-05 | 7.519e-05 | 8.6e-05 | 0.0001277 |
| tclk0 | 2.5e-11 | 2.5e-11 | 2.5e-11 | 2.5e-11 | 2.5e-11 |
| iavg | -0.0001558 | -0.0001517 | -0.0001467 | -0.0001608 | -0.0001676 |
| vrep_avg | 1.12 | 1.111 | 1.236 | 1.151 | 1.022 |
| vdiv_avg | 1.122 | 1.11 | 1.239 | 1.157 | 1.029 |
| delay_ps | 155.6 | 189.7 | 180.8 | 122.8 | 132.1 |
| current_ua | 155.8 | 151.7 | 146.7 | 160.8 | 167.6 |
| cells_ua | 40.44 | 41.79 | 42.18 | 39.48 | 39.23 |
| overhead_ua | 115.4 | 109.9 | 104.5 | 121.3 | 128.4 |
| vrep_v | 1.12 | 1.111 | 1.236 | 1.151 | 1.022 |
| vdiv_v | 1.122 | 1.11 | 1.239 | 1.157 | 1.029 |
| dropout_mv | 31.26 | 34.71 | 31.2 | 33.75 | 30.44 |
| rail_load_ua | 79.58 | 65.76 | 65.1 | 102 | 96.47 |
| headroom_mv | 649.2 | 564.2 | 442.8 | 705.3 | 838 |
| fmax_ghz | 2.6 | 2.6 | 2.4 | 2.2 | 3.8 |
| fclamp_ghz | 1.68 | 1.336 | 1.299 | 2.153 | 2.125 |
| clamp_count_n17 | 1 | 1 | 1 | 1 | 1 |
| clamp_count_n19 | 1 | 1 | 1 | 1 | 1 |
| clamp_count_n20 | 1 | 1 | 1 | 0 | 1 |
| clamp_count_ok | 1 | 1 | 1 | 0 | 1 |
| count_ok | 1 | 1 | 1 | 1 | 1 |

#### bench divider_direct (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tout | 4.312e-08 | 4.315e-08 | 4.313e-08 | 4.309e-08 | 4.31e-08 |
| tclk0 | 2.5e-11 | 2.5e-11 | 2.5e-11 | 2.5e-11 | 2.5e-11 |
| delay_ps | 91.21 | 120.2 | 109.7 | 69.66 | 78.23 |
| iavg | -0.0001634 | -0.0001591 | -0.0001497 | -0.0001674 | -0.0001813 |
| current_ua | 163.4 | 159.1 | 149.7 | 167.4 | 181.3 |
| fb1 | 4.317e-08 | 4.322e-08 | 4.321e-08 | 4.314e-08 | 4.315e-08 |
| fb2 | 6.317e-08 | 6.322e-08 | 6.321e-08 | 6.314e-08 | 6.315e-08 |
| fb3 | 8.317e-08 | 8.322e-08 | 8.321e-08 | 8.314e-08 | 8.315e-08 |
| count_n1 | 20 | 20 | 20 | 20 | 20 |
| count_n2 | 20 | 20 | 20 | 20 | 20 |
| count_ok | 1 | 1 | 1 | 1 | 1 |

#### bench pump (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ip | -0.0004232 | -0.0003605 | -0.0003691 | -0.0004984 | -0.0004923 |
| ur | 2.437e-10 | 3.194e-10 | 2.896e-10 | 1.877e-10 | 2.119e-10 |
| dr | 2.432e-10 | 3.19e-10 | 2.892e-10 | 1.873e-10 | 2.115e-10 |
| v0 | 0.7492 | 0.7496 | 0.7491 | 0.7492 | 0.7497 |
| v1 | 0.8228 | 0.8113 | 0.8156 | 0.8379 | 0.8335 |
| v2 | 0.6852 | 0.6967 | 0.6932 | 0.6713 | 0.6747 |
| su | 3.987e-10 | 5.012e-10 | 4.503e-10 | 3.193e-10 | 3.652e-10 |
| sd | 9.612e-10 | 1.043e-09 | 1.008e-09 | 9.027e-10 | 9.463e-10 |
| cp_power_uw | 761.8 | 616.5 | 631.1 | 942 | 930.5 |
| pfd_reset_ps | 243.2 | 319 | 289.2 | 187.3 | 211.5 |
| pfd_ok | 1 | 1 | 1 | 1 | 1 |
| pol_ok | 1 | 1 | 1 | 1 | 1 |
| iu | -5.531e-05 | -4.684e-05 | -4.979e-05 | -6.586e-05 | -6.304e-05 |
| id | 5.5e-05 | 4.671e-05 | 4.966e-05 | 6.55e-05 | 6.275e-05 |
| mismatch_pct | 2.436 | 3.152 | 2.623 | 2.588 | 4.399 |
| clamp_v | 0.3079 | 0.2917 | 0.3216 | 0.3205 | 0.2869 |
| clamp_settled_v | 0.3819 | 0.3739 | 0.3837 | 0.3868 | 0.3855 |
| clamp_resp_ns | 5.859 | 10.09 | 5.899 | 3.67 | 7.255 |

#### bench pump_match (schematic)

no figures in this run (see its log)

#### bench phase_offset (schematic)

no figures in this run (see its log)

#### bench div_delay_mc (schematic)

no figures in this run (see its log)

#### bench bias (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| icp | 1.007e-05 | 8.538e-06 | 9.155e-06 | 1.2e-05 | 1.144e-05 |
| ivco | 5.036e-05 | 4.269e-05 | 4.577e-05 | 6.002e-05 | 5.719e-05 |
| irep | 2.324e-06 | 1.98e-06 | 2.037e-06 | 2.774e-06 | 2.729e-06 |
| ildo | 2.324e-06 | 1.98e-06 | 2.037e-06 | 2.774e-06 | 2.729e-06 |
| idd | -4.193e-05 | -3.542e-05 | -3.796e-05 | -5.017e-05 | -4.785e-05 |
| vmid_v | 0.7514 | 0.7454 | 0.7479 | 0.7525 | 0.766 |
| vfast_v | 0.4007 | 0.3976 | 0.3989 | 0.4013 | 0.4086 |
| vslow_v | 1.102 | 1.093 | 1.097 | 1.104 | 1.124 |
| vlo_v | 0.5009 | 0.497 | 0.4986 | 0.5017 | 0.5107 |
| vhi_v | 1.002 | 0.9939 | 0.9973 | 1.003 | 1.021 |
| irefcp_ua | 10.07 | 8.538 | 9.155 | 12 | 11.44 |
| ivco_ua | 50.36 | 42.69 | 45.77 | 60.02 | 57.19 |
| irefrep_ua | 2.324 | 1.98 | 2.037 | 2.774 | 2.729 |
| irefldo_ua | 2.324 | 1.98 | 2.037 | 2.774 | 2.729 |
| power_mw | 0.07547 | 0.06056 | 0.06492 | 0.09481 | 0.09044 |
| idd_off | -4.309e-11 | -3.826e-10 | -3.618e-11 | -4.313e-11 | -4.486e-10 |
| iddl_off | -1.606e-10 | -7.282e-10 | -1.293e-11 | -1.549e-11 | -9.518e-10 |
| off_ua | 0.0002036 | 0.001111 | 4.911e-05 | 5.862e-05 | 0.0014 |

#### bench blocks (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| duty_pct | 50.39 | 49.73 | 50.46 | 51.22 | 50.4 |
| rise_ps | 70.8 | 85.43 | 87.21 | 58.09 | 67.15 |
| fall_ps | 68.9 | 88.67 | 73.28 | 49.38 | 70.45 |
| power_mw | 1.216 | 1.112 | 1.079 | 1.322 | 1.386 |
| vtr | 1.184 | 1.135 | 1.176 | 1.248 | 1.239 |
| vtf | 0.7037 | 0.718 | 0.5484 | 0.6981 | 0.816 |
| dr | 3.369e-10 | 4.022e-10 | 3.862e-10 | 2.914e-10 | 3.082e-10 |
| df | 3.622e-10 | 4.089e-10 | 4.526e-10 | 3.322e-10 | 3.078e-10 |
| ibr | -3.95e-06 | -3.595e-06 | -3.435e-06 | -4.409e-06 | -4.828e-06 |
| refbuf_vth_rise_v | 1.184 | 1.135 | 1.176 | 1.248 | 1.239 |
| refbuf_vth_fall_v | 0.7037 | 0.718 | 0.5484 | 0.6981 | 0.816 |
| refbuf_delay_ps | 362.2 | 408.9 | 452.6 | 332.2 | 308.2 |
| refbuf_power_mw | 0.00711 | 0.006148 | 0.005874 | 0.008334 | 0.009125 |
| vhr | 1.003 | 0.995 | 0.9982 | 1.004 | 1.022 |
| vhf | 0.9968 | 0.9891 | 0.9928 | 0.9981 | 1.016 |
| vlf | 0.5004 | 0.4963 | 0.4981 | 0.5013 | 0.5102 |
| vlr | 0.506 | 0.5011 | 0.5057 | 0.5067 | 0.5147 |
| vhilev | 1.002 | 0.9939 | 0.9973 | 1.003 | 1.021 |
| vlolev | 0.5009 | 0.497 | 0.4986 | 0.5017 | 0.5107 |
| iddw | -8.304e-06 | -6.895e-06 | -6.709e-06 | -1.015e-05 | -1.023e-05 |
| vwin_lo_trip_v | 0.5004 | 0.4963 | 0.4981 | 0.5013 | 0.5102 |
| vwin_hi_trip_v | 1.003 | 0.995 | 0.9982 | 1.004 | 1.022 |
| vwin_hyst_hi_mv | 5.913 | 5.858 | 5.364 | 5.969 | 6.611 |
| vwin_hyst_lo_mv | 5.596 | 4.76 | 7.615 | 5.447 | 4.581 |
| vwin_hyst_mv | 5.596 | 4.76 | 5.364 | 5.447 | 4.581 |
| vwin_power_mw | 0.01495 | 0.01179 | 0.01147 | 0.01919 | 0.01933 |
| lpf_r_kohm | 12.51 | 14.77 | 13.76 | 10.42 | 11.18 |
| lpf_c1_pf | 65.03 | 72.96 | 72.96 | 57.51 | 57.51 |
| lpf_c2_pf | 1.609 | 1.807 | 1.807 | 1.422 | 1.422 |

#### bench hold (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vstart_mid | 1.799 | 1.709 | 1.71 | 1.888 | 1.883 |
| vc_mid | 0.7519 | 0.745 | 0.7505 | 0.7542 | 0.7659 |
| vl_mid | 0.7515 | 0.7456 | 0.7481 | 0.7526 | 0.7661 |
| hold_err_mid_mv | 0.3819 | 0.565 | 2.432 | 1.665 | 0.173 |
| vstart_fast | 1.799 | 1.709 | 1.71 | 1.888 | 1.883 |
| vc_fast | 0.402 | 0.397 | 0.3981 | 0.4055 | 0.4132 |
| vl_fast | 0.4008 | 0.3977 | 0.3991 | 0.4014 | 0.4086 |
| hold_err_fast_mv | 1.172 | 0.7508 | 0.9862 | 4.063 | 4.612 |
| vstart_slow | 1.799 | 1.709 | 1.71 | 1.888 | 1.883 |
| vc_slow | 1.104 | 1.094 | 1.103 | 1.107 | 1.122 |
| vl_slow | 1.102 | 1.093 | 1.097 | 1.104 | 1.124 |
| hold_err_slow_mv | 1.908 | 0.573 | 5.904 | 2.963 | 1.578 |
| hold_err_max_mv | 1.908 | 0.7508 | 5.904 | 4.063 | 4.612 |

#### bench behav (model)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 |
| vctrl_v | 0.7071 | 0.7071 | 0.7071 | 0.7072 | 0.7072 |
| phase_error_ps | 35.67 | 52.33 | 46.26 | 13.65 | 20.12 |
| ref_fb_spread_ps | 5.627 | 20.65 | 14.6 | 2.101 | 8.016 |
| freq_error_ppm | 7.427 | 26.45 | 17.77 | -2.694 | -10.28 |

#### bench loop (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| band | 6 | 2 | 1 | 14 | 15 |
| icp_code | 9 | 8 | 7 | 9 | 9 |
| icp_ua | 45.29 | 34.1 | 31.71 | 53.79 | 51.64 |
| vpreset_v | 0.8825 | 0.8435 | 0.7997 | 0.7669 | 0.8726 |
| kvco_ghz_per_v | 0.363 | 0.3348 | 0.4018 | 0.3576 | 0.2894 |
| vtrim_v | 0.8841 | 0.8477 | 0.8055 | 0.7669 | 0.8722 |
| preset_error_ppm | 374.6 | 1072 | 2388 | -179.3 | -615.2 |
| trim_error_ppm | 37.01 | 22.48 | 7.206 | 252.4 | -5.596 |
| step_ps | 503.9 | 503 | 503.2 | 501.2 | 503.3 |
| locked | 1 | 1 | 1 | 1 | 1 |
| vctrl_v | 0.8857 | 0.8513 | 0.8077 | 0.7688 | 0.8735 |
| spur_dbc | -60.96 | -61.88 | -61.5 | -59.47 | -61.89 |
| duty_pct | 50.21 | 50.54 | 50.03 | 49.96 | 50.01 |
| ref_fb_spread_ps | 22.11 | 22.19 | 23.87 | 32.07 | 32.18 |
| freq_error_ppm | -27.31 | -27.64 | -28.17 | -41.61 | -38.07 |
| fout_ghz | 1 | 1 | 1 | 1 | 1 |
| power_mw | 6.118 | 5.07 | 4.8 | 7.781 | 8.032 |
| phase_error_ps | 91.59 | 120.4 | 105.7 | 58.82 | 75.13 |
| phase_tail_ps | -23.47 | -32.47 | -32.85 | -21.99 | -27.85 |
| model_error_pct | 8.762 | 9.007 | 7.904 | 6.488 | 8.578 |
| run_minutes | 9.205 | 8.556 | 9.424 | 9.476 | 8.481 |

#### bench model (model)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bw_mhz | 2.264 | 1.592 | 2.536 | 2.534 | 1.578 |
| bw_min_mhz | 1.845 | 1.592 | 1.786 | 1.908 | 1.578 |
| bw_max_mhz | 2.264 | 2.104 | 2.536 | 2.534 | 2.099 |
| peaking_db | 0.8914 | 0.8102 | 0.7853 | 1.09 | 1.196 |
| bands_in_use | 9 | 6 | 7 | 13 | 13 |
| settle_vdiv_us | 0.3665 | 0.4784 | 0.5637 | 0.2859 | 0.2902 |
| settle_vrep_us | 0.3274 | 0.4006 | 0.4497 | 0.2544 | 0.2487 |
| settle_levels_us | 0.2854 | 0.3724 | 0.4215 | 0.2357 | 0.2239 |
| settle_us | 0.3665 | 0.4784 | 0.5637 | 0.2859 | 0.2902 |
| div_clamp_ratio | 1.2 | 1.2 | 1.2 | 1 | 1.2 |
| drift_losses | 0 | 0 | 0 | 0 | 0 |
| drift_pe_max_ns | 3.918 | 6.822 | 6.667 | 2.874 | 0.209 |
| drift_steps | 2 | 1 | 1 | 1 | 0 |
| drift_steps_n16_cold | 0 | 0 | 0 | 0 | 0 |
| drift_steps_n16_hot | 0 | 0 | 0 | 0 | 0 |
| drift_steps_n17_cold | 1 | 0 | 0 | 0 | 0 |
| drift_steps_n17_hot | 0 | 0 | 0 | 0 | 0 |
| drift_steps_n18_cold | 1 | 0 | 0 | 0 | 0 |
| drift_steps_n18_hot | 0 | 0 | 0 | 0 | 0 |
| drift_steps_n19_cold | 0 | 0 | 0 | 1 | 0 |
| drift_steps_n19_hot | 0 | 0 | 0 | 0 | 0 |
| drift_steps_n20_cold | 0 | 1 | 1 | 0 | 0 |
| drift_steps_n20_hot | 0 | 0 | 0 | 0 | 0 |
| lock_time_n16_us | 6.861 | 6.861 | 6.861 | 7.501 | 7.501 |
| lock_time_n17_us | 7.501 | 6.861 | 7.501 | 7.501 | 7.501 |
| lock_time_n18_us | 7.501 | 6.861 | 6.861 | 6.861 | 7.501 |
| lock_time_n19_us | 7.501 | 7.501 | 6.861 | 7.501 | 7.501 |
| lock_time_n20_us | 7.501 | 6.861 | 6.861 | 6.861 | 6.861 |
| lock_time_phases_us | 7.501 | 7.501 | 7.501 | 7.501 | 7.501 |
| lock_time_us | 7.501 | 7.501 | 7.501 | 7.501 | 7.501 |
| logic_assertions_failed | 0 | 0 | 0 | 0 | 0 |
| jitter_div_ps | 0.01977 | - | - | - | - |
| jitter_pump_ps | 1.075 | - | - | - | - |
| jitter_r_ps | 0.7641 | - | - | - | - |
| jitter_ref_ps | 0.2253 | - | - | - | - |
| jitter_vco_ps | 8.563 | - | - | - | - |
| jitter_ps | 8.667 | - | - | - | - |
| supply_jitter_pp_ps | 139.7 | 141 | 170.9 | 138.3 | 117.3 |

#### bench logic (model (RTL))

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| failures | 0 | - | - | - | - |
| listed_misses | 0 | - | - | - | - |
| scenarios | 19 | - | - | - | - |
| range_fail_flagged | 1 | - | - | - | - |
| lock_time_us | 7.501 | - | - | - | - |

#### bench flow (flow (gates))

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| setup_slack_ns | 2.675 | - | - | - | - |
| hold_slack_ns | 0.1368 | - | - | - | - |
| drc_violations | 0 | - | - | - | - |
| route_violations | 0 | - | - | - | - |
| lvs_errors | 0 | - | - | - | - |
| power_mw | 1.573 | - | - | - | - |

<!-- figures:end -->


## 5 Control logic and registers

<!-- registers:begin -->
Read from rtl/jolt_ctrl.sv at commit b52bf83 (8-bit registers, 3-bit address, write enable,
read data; clocked by ref_clk, reset by rst_n). Ports, hold codes, timing rules and the logic
bench's scenarios are in rtl/jolt_ctrl.md. An accepted N starts the search again.

| address | register | access | bits | reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | [0] enable; [1] clear sticky bits (write 1); [2] restart search (write 1, with enable) | 0 |
| 1 | DIVIDE | rw | [4:0] N, 16 to 20; any other value is refused, N kept, n_err set | N = 16 |
| 2 | STATUS | ro | [0] locked; [1] lock_lost (sticky); [2] search_fail; [3] ref_lost; [4] n_err; [7:5] state | - |
| 3 | BAND | ro | [4:0] band in use; [6:5] retries | - |
| 4 | MANUAL | rw | [4:0] manual band; [7] override (band and icp from registers 4 and 5, no search); turning override on or off starts again from search | band 16, override 0 |
| 5 | ICP | rw / ro | [3:0] manual icp (rw); [7:4] icp in use (ro) | icp 9 |
| 6, 7 | - | ro | read 0 | - |

States (STATUS[7:5]): 0 idle, 1 start wait, 2 search, 3 range check, 4 acquire, 5 lock wait,
6 locked, 7 search failed. Outputs to the loop: en, band[4:0] (code 0 fastest), icp[3:0] (from
the table rtl/icp_table.mem by band, or the manual code), p[3:0] = N - 16, hold[1:0] (00 off,
01 vmid, 10 vfast, 11 vslow; vmid while the reference is lost). The start wait is 50 reference
cycles (1 us), above the slowest measured settling (0.564 us, ss_cold, bench model's start-up
run, sign-off run at 0af7851).
<!-- registers:end -->

Sequence (rtl/jolt_ctrl.sv): reset; wait for bias and regulator (1 us, above the slowest measured settling of
0.558 us at ss_cold); binary band search over 5 bits with vctrl held at vmid (16-cycle first wait,
4-cycle waits, 32-cycle counts, a sixth count at the final code); acquire; lock wait; locked. A loss
of lock or a write of N starts again from search; acquire and lock wait time out after 128 cycles,
and after two retries search_fail is set. fb is counted by a Gray counter in its own domain and read
into ref_clk through two flip-flops. A reference-loss watchdog in the fb domain clears locked, holds
vctrl at vmid and sets ref_lost. Drift tracking steps one band after 64 cycles beyond vlo or vhi,
then waits 256 cycles. Timing: ref_clk 50 MHz, fb 167 MHz (6.0 ns) in the flow (section 5.1).

Logic bench (model (RTL) around real-number block models, hand-written typical parameters,
`signoff sim signoff/jolt.toml logic --corner tt` at commit 48adcde): 19 scenarios, 0 failures,
out-of-range reference flagged; cold lock at N = 16 to 20 in 6.86 to 7.50 us; drift ramp with no
loss. Scenario drift_f11 (a hand-written slow cold table with 7.5 to 9% band steps) lost lock
once with the 25 to 55 uA table of 8a7755b (peak phase error 9.99 ns against the 10 ns count
margin); with the table of afae59b (30 uA on the fast bands) it holds lock, peak 9.37 ns
(`signoff sim signoff/jolt.toml logic --corner tt`, cb2711a with the bench's ICP reset check read
from the table file): 19 scenarios, 0 failures, no listed miss. The RTL at each corner's measured
parameters (bench model, design runs at afae59b): cold lock 7.50 us and no loss on the drift ramp
at every N from both temperature ends, five corners (section 6).

### 5.1 Implementation: OpenROAD flow on sky130hd

`make flow` (flow/flow.py; bench flow of signoff/jolt.toml, rows flow_* and logic_power) takes
rtl/ through the stock OpenROAD flow with CORNERS = slow fast (ss -40 C 1.60 V and ff -40 C 1.95 V
Liberty, bracketing 1.71 to 1.89 V), ref_clk at 20 ns and fb at 6.0 ns (design review F7), a 5%
derate, the crossings between the two clocks bounded by set_max_delay; then OpenSTA on the final
layout with one corner's Liberty loaded at a time, report_power at tt, Magic's DRC (kit deck, full
style) on the GDS and Netgen's LVS against the final netlist. Settings, constraints and the layout
plot: doc/flow.md.

| figure | value | limit | from |
|---|---|---|---|
| setup slack, worst of slow and fast | 2.675 ns (slow 2.675, fast 5.043) | >= 0 | flow (gates) |
| hold slack, worst of slow and fast | 0.137 ns (slow 0.193, fast 0.137) | >= 0 | flow (gates) |
| DRC violations (Magic, sky130A) | 0 | 0 | flow (gates) |
| router and antenna violations | 0 | 0 | flow (gates) |
| LVS (Netgen) | circuits match uniquely, 0 errors | 0 | flow (gates) |
| power at tt, 50 / 167 MHz | 1.573 mW (sequential 0.636, combinational 0.513, clock tree 0.424) | stretch | flow (gates) |
| die, cells | 165.7 x 165.7 um; 1,060 logic cells, 172 flip-flops, cell area 10,603 um^2 | - | flow (gates) |

Run: `make flow` and `signoff sim signoff/jolt.toml flow --corner tt` at commit 70a9144 (the same
six figures); the sign-off run behind section 4 made them again. The logic draws 1.57 mW against the
plan's 0.2 mW: flip-flops and clock tree make 67% of it and no clock is gated; total power with the
loop stays under the 14 mW goal (section 9).

## 6 Loop equations

Symbols: Icp pump current (A), R, C1, C2 the filter, G the shunt on vctrl, Kvco the oscillator's
gain (Hz/V, magnitude), N the divide ratio, fref the reference. The same equations are
model/loopmodel.py; the sampled loop (tristate PFD, pump pulses, filter and oscillator solved
exactly between edges) is its step_response.

```
Y(s)  = s C2 + G + 1 / (R + 1 / (s C1))                                 admittance on vctrl
Z(s)  = 1 / Y(s)          (G = 0: (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))))
A(s)  = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N                        open-loop gain
H(s)  = N A(s) / (1 + A(s))                                             reference to output phase
fz    = 1 / (2 pi R C1)                                                 zero
fp    = (C1 + C2) / (2 pi R C1 C2)                                      pole
K     = Icp R Kvco / N                                                  loop gain, held within 25%
PM    = 180 deg + arg A(j 2 pi fu),  |A(j 2 pi fu)| = 1                 phase margin
```

The filter as the loop sees it. R, C1, C2 and G are fitted (model/blocks.py, fit_vctrl, within 2%
from 1 kHz to 5 MHz, the loop's band) to the impedance of vctrl on the assembled blocks at the lock voltage: the
pump idle on its code (UP and DN off, hold off), the oscillator on its band, the window
comparators, the bias block, the filter and vctrl's 20 fF of wire (vctrl_deck). Bench model fits
at vlo and vhi of every band in use, bench loop at its preset's lock voltage, with the same deck
and fit. Above 10 MHz (5 MHz at ss_cold) the load turns resistive (a series RC in it), and at
ff_hot near vhi an element of about a millisecond shows below 100 Hz; neither is in the loop's
band, so the sweep leaves them out. The lpf alone is fitted too and printed, but no longer used.
Runs at 38da4aa (bench model):

| corner | lpf alone R / C1 / C2 | on vctrl at vlo: R / C1 / C2 / shunt | on vctrl at vhi: R / C1 / C2 / shunt |
|---|---|---|---|
| tt | 12.505 kOhm / 65.03 pF / 1.609 pF | 12.443 kOhm / 65.08 pF / 2.562 pF / 13.8 MOhm | 12.422 kOhm / 65.11 pF / 2.555 pF / 36.1 MOhm |
| ss_hot | 14.766 kOhm / 72.96 pF / 1.807 pF | 14.689 kOhm / 73.01 pF / 2.807 pF / 4.6 MOhm | 14.668 kOhm / 73.05 pF / 2.893 pF / 8.0 MOhm |
| ss_cold | 13.758 kOhm / 72.96 pF / 1.807 pF | 13.680 kOhm / 73.02 pF / 2.895 pF / 73.7 MOhm | 13.669 kOhm / 73.03 pF / 2.938 pF / 169.6 MOhm |
| ff_cold | 10.419 kOhm / 57.51 pF / 1.422 pF | 10.363 kOhm / 57.56 pF / 2.309 pF / 79.1 MOhm | 10.348 kOhm / 57.60 pF / 2.248 pF / 489.8 MOhm |
| ff_hot | 11.182 kOhm / 57.51 pF / 1.422 pF | 11.132 kOhm / 57.55 pF / 2.226 pF / 1.7 MOhm | 11.106 kOhm / 57.61 pF / 2.241 pF / 2.2 to 2.3 MOhm |

The band and the pump's code do not move the fit (the same figures at every band in use but for
ff_hot's shunt near vhi). vctrl carries 0.80 to 1.13 pF more than the lpf's C2 and a shunt of
1.7 to 490 MOhm (the hot corners lowest); at tt this raises the bandwidth by about 5% and lowers
the phase margin from about 72 to 67 degrees (tests/test_loopmodel.py,
test_shunt_filter_and_phase_margin).

| quantity | plan (typ, N = 18, mid band) | model run (bench model, 38da4aa, filter fitted on vctrl) |
|---|---|---|
| zero fz | 196 kHz (12.5 kOhm, 65 pF) | 197 kHz at tt (12.44 kOhm, 65.1 pF at vlo) |
| pole fp | 10.2 MHz | 5.19 MHz at tt (C2 2.562 pF on vctrl at vlo; 8.11 MHz with lpf alone) |
| -3 dB bandwidth | 2.0 MHz | 1.625 to 2.661 MHz over every band in use and N, five corners |
| peaking | 0.8 dB | 0.871 to 1.272 dB, worst of each corner |
| phase margin | - | at least 62.7 degrees (ss_cold), 66.1 at tt |
| loop gain spread over bands, N, vlo..vhi, corners | within 25% | not run yet |

By corner (bench model, `signoff sim` at 38da4aa, the filter fitted on vctrl; drift every N from
both temperature ends). The loop is judged at vlo and vhi of every band in use. The bandwidth and
peaking with the filter of lpf alone (afae59b) follow in brackets.

| corner | bandwidth (MHz) | peaking (dB) | phase margin (deg, least) | cold lock (us) | drift losses | drift steps |
|---|---|---|---|---|---|---|
| tt | 1.941 to 2.377 (1.845 to 2.264) | 0.974 (0.891) | 66.1 | 7.50 | 0 | 2 |
| ss_hot | 1.666 to 2.185 (1.592 to 2.104) | 0.886 (0.810) | 64.2 | 7.50 | 0 | 1 |
| ss_cold | 1.879 to 2.611 (1.786 to 2.536) | 0.871 (0.785) | 62.7 | 7.50 | 0 | 1 |
| ff_cold | 1.996 to 2.661 (1.908 to 2.534) | 1.181 (1.090) | 67.3 | 7.50 | 0 | 1 |
| ff_hot | 1.625 to 2.185 (1.578 to 2.099) | 1.272 (1.196) | 67.9 | 7.50 | 0 | 0 |

The highest bandwidth, 2.661 MHz at ff_cold, keeps 11% to the 3 MHz limit (2.534 MHz with the
filter of lpf alone). ff_hot takes no band step on the drift ramps (row drift_steps, on
signoff/pending).

Drift steps: over the whole -40 to 100 C ramp the locked vctrl moves 0.21 to 0.24 V, and vlo and
vhi sit 0.25 V either side of vmid, where the search leaves the loop; a band step comes only where
the search's lock point starts off centre in the direction of the drift. At ff_cold and ff_hot the
one step is the N = 19 ramp from -40 C. The row is met with that margin only; a narrower drift
window or a lock point set against the drift's direction would make it robust (open).

Planted fault circuit_c2_tenfold (C2 ten times): jitter 14.57 ps at tt against 8.67 clean, and
peaking 4.73 dB against 0.89 (bench model, tt, the work of 6a8e2ef with the patch applied); the
sign-off's fault run judges the jitter row, which is checked at tt only, so the fault costs one
model run.

Pump table (rtl/icp_table.mem, generated by model/icp_table.py from bench model's runs at the
five corners at 24f9f24, committed at afae59b; Icp = code x 5 uA). Every band in use lies within
1.578 to 2.536 MHz and at most 1.2 dB over the five corners (model, afae59b). Bands 24 to 26 sit
at code 11, the highest code the pump bench measures; their worst corner is 1.78 to 1.80 MHz.

| bands | code | Icp (uA) |
|---|---|---|
| 0 | 6 | 30 |
| 1 | 7 | 35 |
| 2 to 5 | 8 | 40 |
| 6 to 15 | 9 | 45 |
| 16 to 23 | 10 | 50 |
| 24 to 31 (27 to 31 not in use) | 11 | 55 |

### 6.1 The model against the transistor loop

Bench loop starts the whole transistor loop from a preset with fb 500 ps behind the reference
(the applied step) and compares fb minus ref at every reference edge with the sampled model of
the same preset (model/loopmodel.py, compare_applied). The loop settles to a static offset o of
its own (the pump's charge while UP and DN are both on, which the model does not hold), so the
model answers the applied step about o, plus the preset's free-running fb drift as a reference
step every cycle; o makes the two window means equal. One loop-gain factor k (the model's Icp
times k) is fitted to the whole sequence by least squares.

```
model_k[j]      = o + e_k(step - o)[j] + drift sum_{i=1..j} u_k[j - i]
gap             = max_j |meas[j] - model_1[j]| / |step|          step = +500 ps as applied
model_error_pct = max(100 gap, 100 |k - 1|)                      row model_match, at most 20%
```

A flipped sign or a doubled step gives a gap of 200 or 100%; a loop gain 1.4 or 0.7 times the
model's gives k = 1.4 or 0.7, so 40 or 30% (tests/test_loopmodel.py: test_applied_step_flipped_sign_fails,
test_applied_step_doubled_fails, test_loop_gain_off_fails_by_the_fitted_factor; the sequences in
tests/cases/loop_step are the model's own). The bench prints the gap (model_gap_pct), k
(fit_gain), the model's bandwidth at the preset (model_bw_mhz) and the bandwidth k implies
(fit_bw_mhz).

Runs of bench loop (`signoff sim`, one corner each) at the commits named; the filter is fitted
on vctrl at each preset's lock voltage. At 51dd6ea (the 10 Hz to 10 MHz fit) tt read 4.26% with
k = 0.976.

| corner | commit | step at the PFD (ps) | static offset (ps, fb leading) | gap (% of 500 ps) | k | model bandwidth (MHz) | bandwidth from k (MHz) | model_error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 38da4aa | 503.9 | -91.85 | 4.27 | 0.975 | 2.288 | 2.227 | 4.27 |
| ss_hot | 43d21aa | 503.0 | -120.58 | 4.29 | 0.980 | 1.880 | 1.840 | 4.29 |
| ff_cold | 38da4aa | 501.2 | -59.04 | 2.63 | 0.997 | 2.194 | 2.186 | 2.63 |
| ss_cold | be17fec | 503.2 | -105.93 | 3.62 | 1.028 | 1.957 | 2.014 | 3.62 |
| ff_hot | be17fec | 503.3 | -75.35 | 6.25 | 0.905 | 1.816 | 1.643 | 9.48 |

At ff_hot the fitted factor, 0.905, sets the figure: the transistor loop's gain is about 10% under
the model's there (1.64 MHz against 1.82), inside the row's 20% but the largest of the corners run.

## 7 Noise budget by source

Integrated 10 kHz to 25 MHz, each line at the corner's lowest bandwidth (plan). Each line names
its source (model/noise.py, LABELS; the bench prints each line with its label):

| line | source |
|---|---|
| oscillator | impulse sensitivity from charge kicks in one transient, .noise of the ring's and the feed's devices at the cycle's bias points |
| filter R | 4kTR of the R fitted on vctrl (section 6) |
| pump | .noise of the pump's current at the lock point, with UP and DN both on for the PFD's reset overlap (a PFD transient at zero offset) and with the leading side alone (DN: fb leads) for the loop's static offset, 91.6 ps at tt (bench loop, phase_error_ps, sign-off run at 33786a4; a parameter named as measured) |
| reference crystal | assumed: -130 dBc/Hz at 1 kHz, -150 dBc/Hz at 10 kHz and above |
| reference buffer | ref_clk's shift for charge kicks on the Schmitt node sx and on ref_clk over the source's 500 ps edge, and .noise of the current into each, held at the edge's points: each edge's white variance and the flicker's slow part |
| divider | fb's delay slope against the cells' rail (head, tail and level shifter on vdiv +-20 mV at the lock frequency), sampled once a reference cycle, times vdiv's noise: the regulator's .noise at the measured vrep and cells' load, plus vrep's own .noise through the regulator's gain (the replica's feed and bias, its ring as its measured 28 kOhm on vr) |

| source | plan (ps rms) | before the feed filter, 79a6522 (ps rms) | after, f2e49b6 (ps rms) | bench model, tt, cb2711a (ps rms) | bench model, tt, 38da4aa (ps rms) |
|---|---|---|---|---|---|
| VCO | 4.8 | 33.76 | 7.70 | 8.56 | 9.02 |
| VCO phase noise at 1 MHz (dBc/Hz) | -95 at most | -77.1 | -90.3 (not met) | -91.7 (not met) | -91.7 (not met) |
| filter resistor | 1.0 | 0.79 | 0.79 | 0.76 | 0.76 |
| charge pump | 1.5 | 1.12 | 1.12 | 1.07 (overlap only) | 1.39 (overlap and the loop's offset) |
| reference crystal | 1.0 with refbuf | 0.23 (assumed crystal) | 0.23 (assumed crystal) | 0.23 (assumed crystal) | 0.23 (assumed) |
| reference buffer | (above) | - | - | - | 0.12 |
| divider and regulator | 1.0 | 0.02 | 0.02 | 0.02 (plan delay, noiseless vrep) | 0.25 |
| total (root sum of squares) | 5.4 | 33.79 (limit 12: not met) | 7.82 (limit 12: met) | 8.67 (limit 12: met) | 9.16 (limit 12: met) |
| supply-induced, 20 mV at 10 MHz (ps pp) | 20 (stretch limit) | 207 tt, 283 ss_cold | 129 tt, 159 ss_cold (not met) | 139.7 tt; 117 to 171 over five corners at afae59b (not met) | 138.1 tt (not met) |

Design runs of model/noise.py outside the sign-off (model), at tt, band 7, vctrl 0.756 V, 1.0 GHz;
the supply line also at ss_cold. The last two columns are bench model's own runs at tt (band 14,
vctrl 0.501 V, 0.800 GHz, the corner's lowest bandwidth; plot doc/plots/noise_tt.png), a
different band and vctrl from the columns before them, so they are not a like-for-like comparison with those. Before: the oscillator as at 79a6522, whose line was the bias
block's current noise copied into the ring's supply node about 130 times. After: the feed filter
of f2e49b6 on the fixed copy's gate (1 MOhm, 20 pF; section 2.2) and the tuning NMOS mirror at
L = 1. The oscillator's line is still the largest: -90.3 dBc/Hz at 1 MHz against the plan's -95,
most of it from the tuning mirror in weak inversion. The supply line stays over its stretch
limit: the copies into the ring's supply node cannot be cascoded in 0.26 V of headroom, and a
regulated ring supply is open. Causes and fixes: doc/failures.md (section 6 and the oscillator
feed filter).

At 38da4aa (bench model, tt; plot doc/plots/noise_tt.png) the pieces behind the lines: pump both on 246 ps a cycle and DN
alone 91.6 ps; the reference buffer 231 fs rms a edge (white), its kicks spanning 92 to 682 ps of
the source's edge; the divider's fb delay 334.8 ps on 1.125 V with a slope of -886 ps/V (its
delay goes as vdiv to the power -3.0, not the plan's -1.2), the cells' load 33.4 uA at 0.8 GHz,
vrep 1.119 V; vdiv's noise at 1 MHz 164 nV/rtHz, 152 of it from vrep (the plan's line held vrep
quiet). The oscillator and pump lines grew from cb2711a also through C2 fitted on vctrl (0.97 dB
of peaking against 0.89). Tests: tests/test_noise.py (test_budget_pump_at_the_loop_offset,
test_budget_reference_buffer_line, test_no_plan_constants_left, test_kick_edge_shifts_known_answer,
test_edge_timing_known_answer, test_budget_lines).

## 8 Divider rail: the port from 1.2 V

The divider follows *Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS
Digital Circuits* (Kathiah and Aniruddhan, 2014), sections "Proposed Implementation" and
"Results": four modular TSPC 2/3 cells on a rail that a current-starved three-stage ring sets at a
fixed current, copied to the cells by a two-stage Miller regulator with no external capacitor. The
original runs at 1.2 V (1.08 to 1.32 V) and 4.8 GHz; Jolt-Replica runs from 1.8 V (1.71 to
1.89 V) at 0.8 to 1.0 GHz. Both ways, over the five corners, from one sign-off run (bench divider:
the drawn head and ring, extracted, on the regulated rail; bench divider_direct: the same four
cells and the level shifter on the corner's supply, no replica and no regulator; delay from the
50% crossing of the clock edge that ends a divide cycle to the 50% crossing of div_head's out, at
1.0 GHz and N = 20; current all that the divider draws from VDD):

<!-- port:begin -->
Generated by doc/results.py from `signoff run signoff/jolt.toml` at commit 33786a4 (verdict SIGNOFF OPEN). From: model (loop model or behavioural bench), schematic (transistors, schematics with wire loads), extracted (drawn cells). Original: typed in from its published tables.

| way | figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | spread or ratio |
|---|---|---|---|---|---|---|---|
| replica rail | delay (ps) | 155.6 | 189.7 | 180.8 | 122.8 | 132.1 | -21.1% to +21.9% of tt |
| replica rail | current (uA) | 155.8 | 151.7 | 146.7 | 160.8 | 167.6 | max/min 1.143 |
| replica rail | cells (uA) | 40.44 | 41.79 | 42.18 | 39.48 | 39.23 | |
| replica rail | overhead (uA) | 115.4 | 109.9 | 104.5 | 121.3 | 128.4 | |
| replica rail | vrep (V) | 1.12 | 1.111 | 1.236 | 1.151 | 1.022 | |
| replica rail | dropout (mV) | 31.26 | 34.71 | 31.2 | 33.75 | 30.44 | |
| replica rail | headroom (mV) | 649.2 | 564.2 | 442.8 | 705.3 | 838 | |
| direct supply | delay (ps) | 91.2 | 120.2 | 109.7 | 69.7 | 78.2 | -23.6% to +31.8% of tt |
| direct supply | current (uA) | 163.4 | 159.1 | 149.7 | 167.4 | 181.3 | max/min 1.211 |
| original, replica rail (1.2 V) | delay (ps); current (mA) | min 305, typ 345, max 400; 1.2 to 1.5 | | | | | -11% to +19% as published; max/min 1.25 |
| original, direct supply (1.2 V) | delay (ps); current (mA) | min 145, typ 235, max 360; 1.5 to 2.51 | | | | | -39% to +50% as published; max/min 1.67 |
<!-- port:end -->

Both ways from the run above: the replica rail narrows the delay's spread over the corners from
-23.6% to +31.8% of tt on the direct supply to -21.0% to +21.9% (goal divider_delay_spread_pct,
25%: met), and the current's max/min from 1.21 to 1.14 (goal divider_current_ratio, 1.6: met),
while drawing 3 to 14 uA less at every corner (155.8 against 163.4 uA at tt). The cells on the
rail draw 39 to 42 uA over the corners; the overhead of 104 to 128 uA is mostly cell 1's
flip-flops on vdd (their current rises with the fast corners), with the ring's 10.5 uA and the
regulator's 10 uA. The rail costs speed: 155.6 ps at tt against 91.2 ps direct (1.7 times; the
original's 345 against 235 ps, 1.5 times). The original's spread, -11% to +19%, is narrower than
this port's: here cell 1's flip-flops and the shifter run from vdd and do not follow the rail, and
the ring's bias current is a 1/R copy that spreads with the resistor (bias block).

What changed from the original, and why:

- Headroom. 1.71 V less the highest vrep less the regulator's dropout must stay at least 150 mV
  (row r7_headroom); the original's 1.2 V left its rail at 0.77 to 1.0 V. Here the ring sits at
  1.02 to 1.24 V over the corners (rows r7_vrep, ring_vrep), so the cells run near the 1.1 V their
  delay was sized for, and the headroom row above gives the margin at each corner.
- Replica current. The original biases its ring at 100 uA; here the ring runs from a 2.5 uA diode
  copied 3.2 times (8 uA into the ring), and each stage is a stack of two 0.42/0.84 um devices
  standing for a half-width device below the kit's minimum width, so the ring's voltage is that of
  the cells' devices at a tenth of the original's current (finding F15).
- Regulator. Two stages as in the original (NMOS pair with a mirror load, then a 60 um PMOS pass
  device), 10 uA in all as in the original, a 1 pF Miller capacitor and 6 pF on vdiv; the pass
  device is sized for its dropout at the divider's current at 1.2 times the clamp frequency, so
  the headroom row holds at ss_cold.
- Cell 1 on the supply. The clamp margin (row r6_clamp_count, locked row head_margin) needs cell 1
  to count N = 17, 19 and 20 at up to 2.55 GHz (1.2 times code 0 at the clamp, ff_hot) on a
  1.02 V rail; its flip-flops run from vdd, its output inverter (the delay's last stage) from vdiv,
  and its modulus input is shifted up to 1.8 V (finding F12). Their current is booked as
  overhead: it does not follow the rail.
- Lower top frequency. The original's rail lowers its top frequency from 6.5 to 5.8 GHz; here the
  highest correct input frequency over 1.2 times the clamp frequency is the drawn head's row
  head_margin (signoff/div_head.toml), at every corner.
- Drawn cells. The head and ring are drawn (layout/), and every figure above is on their extracted
  capacitance; the head's wiring (section 10) slows its modulus path (doc/failures.md,
  "divider head speed").

Area: section 10 (the drawn cells' areas from their sign-off runs).

## 9 Power by block

Each block's power at tt from its own bench in the sign-off run (each at its own operating point,
not the locked loop's; the logic from the flow's tt Liberty), against the plan's budgets (shared
architecture, "Budgets": 7.2 mW in all):

<!-- power:begin -->
Generated by doc/results.py from `signoff run signoff/jolt.toml` at commit 33786a4 (verdict SIGNOFF OPEN). From: model (loop model or behavioural bench), schematic (transistors, schematics with wire loads), extracted (drawn cells).

| block | plan (mW) | at tt (mW) | bench, figure |
|---|---|---|---|
| vco | 4 | 3.949 | vco, power_mw |
| outbuf | 1.2 | 1.216 | blocks, power_mw |
| divider with replica and ldo | 0.8 | 0.281 | divider, current_ua |
| pfd and cp with its clamp | 0.6 | 0.762 | pump, cp_power_uw |
| refbuf | 0.1 | 0.007 | blocks, refbuf_power_mw |
| bias | 0.25 | 0.075 | bias, power_mw |
| vwin | 0.05 | 0.015 | blocks, vwin_power_mw |
| logic (flow, tt Liberty) | 0.2 | 1.573 | flow, power_mw |
| sum of the block benches | 7.2 | 7.878 | - |
<!-- power:end -->

The whole loop locked at 1.0 GHz into 200 fF is the row power (bench loop, section 4.1); the
goal total_power_mw adds the logic's power from the flow to it (section 4.1, goals), against 14 mW.
Over their plan: the PFD and pump with the clamp (the clamp's two paths), and the logic (1.57 mW
against 0.2 mW: flip-flops and clock tree, no clock gating; section 5.1).

## 10 Area

The drawn cells (div_head, replica) carry the area of their drawn boundary from their sign-off
runs; their DRC, LVS and rows stand with them:

<!-- drawn:begin -->
Generated by doc/results.py from `signoff run signoff/CELL.toml` for div_head and replica at commit 33786a4; figures on the extracted layout.

| cell | drc | lvs | area (um^2) | wiring (fF) | row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| div_head | pass | pass | 512.0 | 96.6 | head_margin | >= 1.2 | 1.55 | 1.35 | 1.6 | 1.1 | 1.55 | not met, pending |
| replica | pass | pass | 526.7 | 85.9 | ring_vrep | >= 0.94 and <= 1.27 | 1.119 | 1.111 | 1.236 | 1.151 | 1.022 | met |
<!-- drawn:end -->

The other blocks are estimated, not drawn. Device areas are summed from the schematics under spice/ as
they stood before the head and ring were drawn; the estimate takes 1.2 times the MIM area, twice the resistor area, three times
W (L + 0.6 um) of every MOS and 5 um^2 a device for contacts and wells.

| block | MIM (um^2) | resistor (um^2) | MOS W (um) | MOS W L (um^2) | MOS (with mult) | estimate (um^2) |
|---|---|---|---|---|---|---|
| lpf | 32976 | 152 | 0 | 0 | 0 | 39900 |
| bias | 1600 | 1000 | 565 | 643 | 67 | 7200 |
| cp (with hold driver and clamp) | 1280 | 0 | 861 | 763 | 237 | 6600 |
| vco | 1150 | 51 | 1406 | 513 | 198 | 6500 |
| ldo | 4049 | 0 | 65 | 15 | 13 | 5100 |
| vwin | 0 | 224 | 89 | 85 | 27 | 1000 |
| replica (drawn: see above) | 421 | 7 | 44 | 19 | 30 | 800 |
| pfd | 0 | 0 | 65 | 10 | 60 | 450 |
| outbuf | 0 | 0 | 84 | 13 | 16 | 270 |
| div_head (drawn: see above), div_tail | 0 | 0 | 82 | 12 | 64 | 510 |
| refbuf, lvlup | 0 | 0 | 15 | 2 | 16 | 120 |
| analog total | 41476 | 1434 | 3278 | 2075 | 728 | about 68000 (0.07 mm^2) |
| control logic (placed and routed, section 5.1) | - | - | - | - | - | 27460 (die 165.7 x 165.7 um) |

## 11 Plots

![VCO tuning curves, every band, tt](plots/tuning_tt.png)

VCO tuning curves at tt, every band (bench vco, sign-off run at 33786a4, schematic; `python3
benches/plot_tuning.py RUN/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png`).

![Lock from a 0.5 ns step at tt](plots/lock_tt.png)

Lock from a preset with a reference-leading step at tt (bench loop, `signoff sim` at 38da4aa,
schematic with div_head and replica extracted; `python3 model/plot_lock.py RUN/spec/loop/tt
doc/plots/lock_tt.png`): the applied step 500 ps, 592 ps about the settled offset; locked, model
error 4.3% (largest gap against the applied step; loop-gain factor fitted 0.975), static phase
error -91.8 ps (fb leading; the row's figure is its magnitude, 91.8 ps).

![Logic bench: cold start to lock at N = 20](../tb/plots/logic_cold_n20.png)

Cold start to lock at N = 20 (bench logic, model (RTL) around real-number block models, commit
e25b3f3): locked about 7 us after reset. Its block parameters are hand-written
(tests/cases/logic_params_tt.txt), not yet a corner's measured ones.

![Logic bench: drift ramp](../tb/plots/logic_drift.png)

Drift ramp -40 to 100 C and back at 1 C/us, N = 20 (bench logic, model (RTL), hand-written
parameters, commit e25b3f3): locked throughout, five band steps.

![Phase noise by source at tt](plots/noise_tt.png)

Phase noise by source at the output, 10 kHz to 25 MHz (bench model, `signoff sim` at 38da4aa, tt,
band 14 at vctrl 0.501 V, 0.8 GHz, as the bench takes it; `python3 model/plot_noise.py
RUN/spec/model/tt doc/plots/noise_tt.png`): 9.16 ps rms against 12, the oscillator 9.02 ps of it;
L(1 MHz) -91.7 dBc/Hz against the plan's -95; each line labelled with its source (section 7).

![Control logic, placed and routed](plots/flow_layout.png)

The control logic on sky130hd after OpenROAD's flow (`$PYTHON_EXE flow/plot_layout.py`, make flow
at 70a9144; doc/flow.md).

![Drawn divider head](plots/div_head_layout.png)

Drawn divider head, 2/3 cells 1 and 2 (layout/div_head.py; `python3 layout/div_head.py --png
doc/plots/div_head_layout.png`): NMOS row below, PMOS row above, cell 1's flip-flops in the nwell
on vdd at the left, its output driver and cell 2 in the nwell on vdiv at the right.

![Drawn replica ring](plots/replica_layout.png)

Drawn replica ring (layout/replica.py; `python3 layout/replica.py --png
doc/plots/replica_layout.png`): the three stacked stages at the lower left, the mirror's 21
units in a row across, the filter resistor above them, all under the two MIM capacitors.

## 12 Mismatch

Device mismatch with fixed seeds at tt, one short deck a row (signoff/jolt.toml, section
"Mismatch"); the row's figure in section 4.1 is its statistic over the samples. Samples and
statistics:

| row | bench | samples | statistic | limit | what the deck measures |
|---|---|---|---|---|---|
| mm_pump_mismatch | pump_match | 30 | every sample | <= 5% | UP and DN currents at every code of the band table (6 to 11) at vctrl 0.40, 0.75 and 1.10 V; worst 200 x abs(Iup - Idn) / (Iup + Idn) |
| mm_phase_offset | phase_offset | 30 | 3 sigma about the mean | -100 to 100 ps (stretch, as phase_error) | PFD and pump at code 9, vctrl held at vmid; fb's lead at zero net charge a cycle, from two offsets and a secant step |
| mm_div_delay | div_delay_mc | 25 | sigma / mean | recorded (stretch) | the four cells and the shifter on the replica rail and regulator, 1.0 GHz, N = 20; clock-to-output delay |

Design runs at commit 70ffd0c (`signoff sim signoff/jolt.toml BENCH --corner tt --samples N`):

- Pump: 21 of 30 samples over 5% (2.48 to 200%, nominal 2.44%); in 8 the UP current reverses at
  0.40 V: the clamp's onset follows vfast, which spreads with sigma 17.9 mV (mean 0.4075 V), so
  the clamp conducts inside the window. At 0.75 and 1.10 V alone: 1.44 to 6.72% (mean 3.90, sigma
  1.70), 10 samples over 5%. Not met (signoff/pending).
- PFD and pump: 9.0 to 93.5 ps, mean 52.4, sigma 18.7; 3 sigma reaches 108.5 ps against 100
  (stretch). Nominal 45.2 ps at vmid and 65.7 ps at the loop's 0.886 V, about 72% of the loop's
  91.6 ps at tt: net charge -2.26 fC a cycle, nearly all while UP and DN are both on.
- Divider delay: 141.5 to 165.8 ps, mean 153.6, sigma 5.88 ps (sigma / mean 0.038; nominal
  154.7 ps); vrep's sigma 20.1 mV. It moves clk_out against the reference, not the phase error at
  the PFD; the specification bounds no output-to-reference skew.

## 13 Crossing corners

Outside the sign-off, `make crossings` runs each block's shortest bench at X1 (ss, -40 C, 1.71 V,
res and cap low) and X2 (ff, 100 C, 1.71 V, res and cap high): doc/crossings.md holds the table
(make crossings at commit 209a4a9) and the causes. Held at both: the oscillator's coverage,
overlap and Kvco rows, the divider's delay, headroom and dropout, the direct divider's count, the
bias block. Missed (each on signoff/pending as crossing_*): the divider on its rail and the drawn
head stop counting near 2.0 GHz at X1; vrep 1.308 V at X1 and 0.936 V at X2 against 0.94 to
1.27 V; hold settling 17.6 mV at X1; the clamp at X2 (0.262 V, 16.4 ns); the pump and blocks benches
gave no figure at X1 (the clamp conducts at 0.40 V; the window comparators' ramp stopped below
vhi, since mended in the bench: both rows met at X1 in a design run at c3d66a1).
The bias levels follow Vgs over R, so at the crossings the devices and resistors no longer cancel:
every level 4% over the sign-off range at X1 and 7% under at X2.

## 14 Planted faults

Each is a patch the sign-off applies to a copy (tests/faults/; its first lines say it is a
deliberate test bug) and must turn a passing item into a failing one.

| fault | slip | caught by | configuration |
|---|---|---|---|
| circuit_c2_tenfold | loop filter C2 ten times too large | row jitter (bench model with the patch, design run at 6a8e2ef: 14.6 ps, peaking 4.7 dB at tt) | jolt |
| circuit_hold_levels_crossed | the hold mux's fast and slow levels crossed | row r5_hold_settle (bench hold with the patch, design runs at bdf65b9: 703 mV at tt, 713 mV at ff_hot) | jolt |
| logic_rising_window | the fb count sampled on ref_clk's rising edge (R3) | row logic_failures (bench logic) | jolt |
| layout_replica_open_head | the filter resistor's vr head without its contact | LVS of the drawn ring | replica |

