* pfd: tristate phase-frequency detector of static NAND latches (helper E)
* Each side is a rising-edge set, reset-dominant flip-flop with D tied high, built of two NAND latches
* (all nodes static, so any power-up state resolves at the next edges; no clocked transmission gates):
*   arm latch:  arm = NAND(clk, armb), armb = NAND(arm, rstb)
*               arm = 1 once clk has been low since the last reset; reset clears it while clk is high
*   q latch:    sb = NAND(clk, arm) (set, active low), q = NAND(sb, qb), qb = NAND(q, rstb)
* Reset: rstb = NAND(uq, dq) drives the flip-flops directly. q falls only after the reset has
* cleared arm (rstb -> armb -> arm -> sb -> q), so the reset pulse is self-timed: it cannot end
* before both flip-flops have let go, at any corner.
* UP/DN overlap at zero phase error = reset NAND + 4 gates: 165 ps at ff_cold, 274 ps at ss_hot
* (the reset path's falling edges ride on widened NMOS stacks, its rising edges on widened PMOS).
* Power-up: each q latch is skewed (qb's pull-up on q strong, q's holding pull-up weak) so a supply
* ramp or the DC point leaves both outputs low at every corner (design failure met: with the skew the
* other way the DC point had UP set, and an fb-leading offset read as ref leading by T - offset).
* From any other state no state sticks; a state with one output already set is a legitimate PFD
* state (an offset of +x read as x - T, a cycle slip), as in any tristate PFD.
* Outputs: up = q through two inverters, upb = q through an always-on transmission gate and one
* inverter, so the pair crosses together at the pump switches (same for dn, dnb).
* Design failure met (helper C's master-slave flip-flops of transmission gates): at a clock edge
* charge on the slave node flowed back into the master's output and flipped it (pol_ok = 0 at
* ss_hot and ff_hot). Fix: this latch structure, with no node shared through a clocked switch.
.subckt pfd ref fb up upb dn dnb vdd vss

* ---------------- UP flip-flop (clock ref) ----------------
* arm = NAND(ref, uarmb)
Xua1p uarm ref   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xua2p uarm uarmb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xua1n uarm ref   uax1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15   $ arm falls in the reset path
Xua2n uax1 uarmb vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
* armb = NAND(uarm, rstb)
Xub1p uarmb uarm vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xub2p uarmb rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15   $ reset path
Xub1n uarmb uarm ubx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xub2n ubx1  rstb vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* sb = NAND(ref, uarm): the set pulse
Xus1p usb ref  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xus2p usb uarm vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15    $ reset path
Xus1n usb ref  usx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xus2n usx1 uarm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* q = NAND(usb, uqb)   (q drives the reset NAND, qb and the output stage)
Xuq1p uq usb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xuq2p uq uqb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    $ weak: power-up resolves to q = 0
Xuq1n uq usb uqx1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15       $ q falls in the reset path
Xuq2n uqx1 uqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* qb = NAND(uq, rstb): one gate from rstb against three for sb, so minimum size
Xuc1p uqb uq   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15  $ strong: power-up resolves to qb = 1
Xuc2p uqb rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xuc1n uqb uq   ucx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xuc2n ucx1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---------------- DN flip-flop (clock fb) ----------------
Xda1p darm fb    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xda2p darm darmb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xda1n darm fb    dax1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
Xda2n dax1 darmb vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
Xdb1p darmb darm vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdb2p darmb rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xdb1n darmb darm dbx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xdb2n dbx1  rstb vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xds1p dsb fb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xds2p dsb darm vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xds1n dsb fb   dsx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xds2n dsx1 darm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xdq1p dq dsb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xdq2p dq dqb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    $ weak: power-up resolves to q = 0
Xdq1n dq dsb dqx1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xdq2n dqx1 dqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xdc1p dqb dq   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15  $ strong: power-up resolves to qb = 1
Xdc2p dqb rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdc1n dqb dq   dcx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdc2n dcx1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---------------- reset: NAND(uq, dq), two inverters (drive four gates, set the width) ----------------
Xr1p rstb uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xr2p rstb dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xr1n rstb uq rx  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15     $ rstb drives four NANDs; width sets the overlap
Xr2n rx dq vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15

* ---------------- outputs ----------------
Xou1p uo1 uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xou1n uo1 uq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xou2p up uo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xou2n up uo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xou3n uo2 vdd uq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15     $ always-on TG: matches one inverter delay
Xou3p uo2 vss uq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xou4p upb uo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xou4n upb uo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xod1p do1 dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xod1n do1 dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xod2p dn do1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xod2n dn do1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xod3n do2 vdd dq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xod3p do2 vss dq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xod4p dnb do2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xod4n dnb do2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* wire loads until drawn
Cw_uarm uarm vss 1f
Cw_uarmb uarmb vss 1f
Cw_usb usb vss 1f
Cw_uq uq vss 2f
Cw_uqb uqb vss 1f
Cw_darm darm vss 1f
Cw_darmb darmb vss 1f
Cw_dsb dsb vss 1f
Cw_dq dq vss 2f
Cw_dqb dqb vss 1f
Cw_rstb rstb vss 3f
.ends pfd
