* -------------------------------------------------------------------------------------------------
* replica: current-starved ring that sets the divider rail vrep
* -------------------------------------------------------------------------------------------------
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation", reference selection: an
* oscillating ring at a fixed current settles at the supply where its devices have a fixed delay.
* Stacks of two L 0.15 um devices stand for a half-width device, below the kit's minimum width: the
* ring holds the rail on 8 uA instead of 20 uA.
.subckt replica irep vrep vdd vss
* diode at irep (bias sinks 2.5 uA); 2/0.5 um units, Vsg well under 1 V at ss_cold
XPD irep irep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ring feed, 16 units: 8 uA (x3.2); sets vr near 1.24 V at ss_cold
XPS vr irep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 1: two-stacks of the cells' 0.42 / 0.84 um units
XN1a n2 n1 s1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1b s1n n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1a n2 n1 s1p vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1b s1p n1 vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2
XN2a n3 n2 s2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2b s2n n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2a n3 n2 s2p vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2b s2p n2 vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 3
XN3a n1 n3 s3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3b s3n n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3a n1 n3 s3p vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3b s3p n3 vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* vr reservoir, 0.45 pF: smooths the ring's pulses
XCR vr vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* filter to vrep, 20.9 kOhm (op, tt) and 0.39 pF: corner near 20 MHz
XRF vr vrep vss sky130_fd_pr__res_high_po w=0.35 l=20
XCF vrep vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends replica
