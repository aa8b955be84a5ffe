* lvlup: divider output (vdiv swing, about 1.0 to 1.35 V) to a 1.8 V clock (fb).
* Cross-coupled PMOS level shifter: the NMOS pull-downs, driven at vdiv, must beat the PMOS keepers at
* 1.8 V, so the NMOS are 3x wide and the keepers minimum.  The pulse it passes is one input period
* wide (0.36 ns at 2.8 GHz, the fastest count at ff_hot), so both sides are quick; no static current.
.subckt lvlup in out vdiv vdd vss
* inb on vdiv
XI1 inb in vdiv vdiv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI2 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* shifter: a = NOT in, b = in, at 1.8 V
XN1 a in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 b inb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter from a: out = in, drives the PFD and the logic
XO1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XO2 out a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* wire load until drawn
Cw_inb inb vss 1f
Cw_a a vss 1f
Cw_b b vss 1f
.ends lvlup
