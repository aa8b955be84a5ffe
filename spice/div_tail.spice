* div_tail: Vaucher 2/3 cells 3 and 4 of the replica-biased divider, TSPC logic on the vdiv rail.
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation": the divider cells run from a rail
* that a current-starved ring of the same devices sets (replica.spice, through ldo.spice), so their delay
* follows the ring's at a fixed current instead of the process and temperature.  The 2/3 cell is
* Vaucher's modular cell (Vaucher et al., 2000), here as two TSPC flip-flops on the cell's input clock ci:
*   A (prescaler):     QA <= NAND(QA, NAND(QB, p))  = NOT QA OR (QB AND p)
*   B (end of cycle):  QB <= mi AND NOT QA
* QB (mod out) is high for the one input period that starts where QA rises, if mi is high; with p high
* the cell then holds QA high one more period (a 3-period output cycle).  mi comes from the next cell,
* which is clocked by this cell's QA: it is sampled a full output period after it was set (two input
* periods of set-up room), and changes only after this cell's own QA edge (hold by construction).
* N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.
* Flip-flop = Yuan-Svensson positive-edge TSPC: stage 1 a clocked-PMOS NAND (transparent while ci low),
* stage 2 precharged (y), stage 3 clocked (output = stage 1's NAND, taken at the rising edge).
* L is 0.15 um throughout, as in the replica ring.  Stage-3 pull-downs (0.64 um) are weaker than the
* stage-2 pull-downs (1.26 um) so that y falls before a held-high output can sag (the TSPC glitch).
.subckt dt_c23 ci mi p co mo vdd vss
* one 2/3 cell; ci is cell 1's 1.8 V clock or the previous cell's co (vdiv swing)
* flip-flop A (prescaler): stage 1 xa = NAND(qa, sb) while ci low
* stage 1 PMOS 2x the NMOS: the PMOS pair is in series with the clock PMOS
XA1 n1a ci vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XA2 xa qa n1a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XA3 xa sb n1a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XA4 xa qa m1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA5 m1a sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* stage 2: y precharged while ci low, y = NOT xa when ci high
XA6 ya ci vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XA7 ya xa m2a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XA8 m2a ci vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
* stage 3: qa = xa taken at the rising edge, held while ci low
XA9 qa ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XA10 qa ci m3a vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XA11 m3a ya vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* qba feeds flip-flop B; co (2.52/1.26) drives the next cell's eight clocked gates
XA12 qba qa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XA13 qba qa vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XA14 co qba vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XA15 co qba vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
* sb = NAND(mo, p)
XS1 sb mo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XS2 sb p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XS3 sb mo ms vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XS4 ms p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
* flip-flop B (end of cycle): xb = NAND(mi, qba); qbb = NOT QB
XB1 n1b ci vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XB2 xb mi n1b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XB3 xb qba n1b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XB4 xb mi m1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB5 m1b qba vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB6 yb ci vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XB7 yb xb m2b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XB8 m2b ci vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XB9 qbb yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XB10 qbb ci m3b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XB11 m3b yb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XB12 mo qbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XB13 mo qbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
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
* cells 3 and 4 are the same cell as cells 1 and 2 (same rail, same tracking); cell 4's mod input is
* tied to vdiv, so cell 4 sends a mod pulse back every one of its output periods.
XC3 ck2 m3 p2 c3 mod2 vdiv vss dt_c23
XC4 c3 vdiv p3 c4 m3 vdiv vss dt_c23
* wire load until drawn
Cw_c3 c3 vss 2f
Cw_c4 c4 vss 2f
Cw_m3 m3 vss 2f
Cw_mod2 mod2 vss 2f
.ends div_tail
