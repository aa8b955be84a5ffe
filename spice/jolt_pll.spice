* ----------------------------------------------------------------------------------------------
* jolt_pll: the whole loop, parent of the leaf blocks
* ----------------------------------------------------------------------------------------------
* ref_clk, fb: ports for the logic (R10)
.subckt jolt_pll ref_in clk_out ref_clk fb below above b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3
+ p0 p1 p2 p3 hold0 hold1 en vdd vss
* reference input: Schmitt buffer; its output is ref_clk
xref ref_in ref_clk vdd vss refbuf
* phase-frequency detector: ref leading gives UP
xpfd ref_clk fb up upb dn dnb vdd vss pfd
* charge pump with hold driver and clamp; UP pulls vctrl down (faster)
xcp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vmid vfast vslow irefcp vctrl vdd vss cp
* loop filter, returned to vdd
xlpf vctrl vdd vss lpf
* oscillator: fixed ivco plus the degenerated PMOS at vctrl, 5-bit bands
xvco vctrl ivco b0 b1 b2 b3 b4 en vco_out vdd vss vco
* output buffer into the core clock load
xout vco_out clk_out vdd vss outbuf
* replica-biased divider (div_head, div_tail, replica, ldo, lvlup) on its own rail vdiv
xdiv vco_out p0 p1 p2 p3 en irefrep irefldo fb vdiv vrep vdd vss divider
* bias: reference currents and the window and hold levels
xbias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss bias
* window comparators for drift tracking
xwin vctrl vlo vhi below above vdd vss vwin
* wire loads until drawn
* vco_out 150 um, vctrl 200 um
* ref_clk and fb 60 um each
Cw_vco vco_out vss 15f
Cw_vctrl vctrl vss 20f
Cw_ref ref_clk vss 6f
Cw_fb fb vss 6f
.ends jolt_pll
