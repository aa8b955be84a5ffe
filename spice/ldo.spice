* -------------------------------------------------------------------------------------------------
* ldo: two-stage Miller regulator, vdiv follows vrep
* -------------------------------------------------------------------------------------------------
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation", regulator design: two stages,
* Miller compensated, no external capacitor; 10 uA in all, as in the original.
.subckt ldo vrep en ibias vdiv vdd vss
* bias: 2.5 uA diode, 1:1 into an NMOS diode
XPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM nb0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEN nb0 en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail x2, 5 uA; long: Vdsat near 0.1 V
XNT tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS pair: inputs 0.98 to 1.25 V, too high for a PMOS pair
XIN1 d1 vdiv tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2 g vrep tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load; 4/0.3 lets g swing to 0.6 V
XL1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 g d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass, 60 um: 0.09 V dropout at 150 uA, ss_cold
XPASS vdiv g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* en low: pass gate to vdd
XOFF g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Miller capacitor, 1 pF: 5 mV/ns slew, unity gain near 11 MHz
XCC g vdiv sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* decoupling, 6 pF: 3 to 10 mV ripple a cycle; 24 pF rang at 11 MHz
XCL vdiv vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* wire load until drawn
Cw_d1 d1 vss 1f
Cw_g g vss 2f
Cw_tail tail vss 1f
.ends ldo
