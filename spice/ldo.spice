* ldo: two-stage Miller-compensated regulator, vdiv follows vrep; on-chip decoupling only (MIM).
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation" (regulator design: two stages,
* Miller compensated, no external capacitor): stage 1 an NMOS pair with a PMOS mirror load, stage 2 the
* PMOS pass device, Cc across it.  NMOS pair because its inputs sit at 1.0 to 1.35 V, out of reach of a
* PMOS pair's tail at 1.71 V.  Unity feedback: vdiv on the mirror's diode side, vrep on the output side
* (vdiv up -> gate up -> less pass current).
* Current: 5 uA diode at ibias + 10 uA bias branch + 20 uA tail = 35 uA (63 uW at 1.8 V).
* en = 0: the pass gate is pulled to vdd and the bias branch is cut.
.subckt ldo vrep en ibias vdiv vdd vss
* bias: diode at ibias (the bias block sinks 5 uA), mirrored x2 into an NMOS diode, x2 into the tail
* (20 uA: the tail over Cc sets the pass gate's slew, about 10 mV/ns)
* PMOS at L 0.5 um: at L >= 1 the kit's pfet |Vth| nears 1 V at ss_cold, which left the bias
* block's sink 0.55 V of compliance at 1.71 V
XPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XPM nb0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2
XEN nb0 en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XNT tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
* input pair, 10 uA a side, long for offset and gain (gm about 150 uS)
XIN1 d1 vdiv tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XIN2 g vrep tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
* mirror load 8/0.3 um at low current density: Vsg stays near |Vth| so d1 sits high enough for the
* pair's common mode (vrep up to 1.3 V at 1.71 V).  2/0.5 um loads left the pair out of saturation at
* ss_cold (the rail went to vdd); 4/0.15 um loads held it but gave too little gain (vdiv moved 10 mV
* over 0.3 V of vdd, which the bench reads as dropout).  8/0.3 um is the compromise (swept at tt and
* ss_cold, 200 uA load).
XL1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3
XL2 g d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3
* pass device, 30 um: at 0.3 mA and 0.2 V Vsd it needs only about 0.8 V Vsg; the gate swings to 0.4 V
XPASS vdiv g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6
* en = 0 pulls the gate up
XOFF g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* Miller capacitor (about 2 pF) from vdiv to the pass gate: unity gain near gm1/Cc = 12 MHz, below the
* output pole gm_pass/C_L, which is lowest at the lightest load (about 30 MHz at 40 uA: weak inversion)
XCC g vdiv sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* decoupling: about 6 pF (55 x 55 um).  Kept small on purpose: 24 pF put the output pole at 7 MHz
* at a 40 uA load, below the unity gain, and the rail rang at 11 MHz (a design failure, noted).
* 6 pF holds the cells' charge per input cycle (20 to 60 fC) to 3 to 10 mV of ripple.
XCL vdiv vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* wire load until drawn
Cw_d1 d1 vss 1f
Cw_g g vss 2f
Cw_tail tail vss 1f
.ends ldo
