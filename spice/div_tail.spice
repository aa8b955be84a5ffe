* -------------------------------------------------------------------------------------------------
* div_tail: 2/3 cells 3 and 4 on the vdiv rail
* -------------------------------------------------------------------------------------------------
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation"; the modular 2/3 cell after
* Vaucher et al. (2000): QA <= NOT QA OR (QB AND p), QB <= mi AND NOT QA; N = 16 + p3..p0.
* Flip-flops: Yuan-Svensson positive-edge TSPC, L 0.15 um as in the replica ring.
.subckt dt_c23 ci mi p co mo vdd vss
* ci: previous cell's co
* flip-flop A (prescaler), stage 1: xa = NAND(qa, sb)
* PMOS 2x: in series with the clock PMOS
XA1 xa ci n1a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA2 n1a qa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA3 n1a sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA4 xa qa m1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA5 m1a sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2: precharged y
XA6 ya ci vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XA7 ya xa m2a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XA8 m2a ci vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* stage 3: qa at the rising edge
XA9 qa ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pull-down 0.64 < 1.26 um: y falls first
XA10 qa ci m3a vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XA11 m3a ya vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* qba to flip-flop B; co drives eight clocked gates
XA12 qba qa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XA13 qba qa vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XA14 co qba vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XA15 co qba vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* sb = NAND(mo, p)
XS1 sb mo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS2 sb p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS3 sb mo ms vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS4 ms p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* flip-flop B (end of cycle): xb = NAND(mi, qba)
XB1 xb ci n1b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB2 n1b mi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB3 n1b qba vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB4 xb mi m1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB5 m1b qba vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB6 yb ci vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XB7 yb xb m2b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XB8 m2b ci vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XB9 qbb yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB10 qbb ci m3b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XB11 m3b yb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XB12 mo qbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XB13 mo qbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* wire load until drawn
Cw_xa xa vss 1f
Cw_ya ya vss 1f
Cw_qa qa vss 1f
Cw_qba qba vss 1f
Cw_xb xb vss 1f
Cw_yb yb vss 1f
Cw_qbb qbb vss 1f
Cw_sb sb vss 1f
.ends dt_c23

.subckt div_tail ck2 p2 p3 mod2 vdiv vss
* cells at half rate or less; cell 4's mod input tied high
XC3 ck2 m3 p2 c3 mod2 vdiv vss dt_c23
XC4 c3 vdiv p3 c4 m3 vdiv vss dt_c23
* wire load until drawn
Cw_c3 c3 vss 2f
Cw_c4 c4 vss 2f
Cw_m3 m3 vss 2f
Cw_mod2 mod2 vss 2f
.ends div_tail
