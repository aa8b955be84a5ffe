* replica: current-starved three-stage inverter ring that sets the divider's rail (vrep).
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation" (reference selection: an oscillating,
* current-starved inverter ring, not a static inverter, is the reference): a fixed current feeds the
* ring's supply node; the ring settles at the supply voltage where its mean current equals that
* current, i.e. where its inverters have a fixed delay at a fixed current.  Slow devices or heat raise
* that voltage, fast devices lower it; the divider, on a rail regulated to the same voltage, sees the
* same correction.  Inverters are the divider cells' devices (L 0.15 um, n 0.42 um, p 0.84 um units).
* Current: 20 uA in the reference diode + 20 uA in the ring = 40 uA (72 uW at 1.8 V).
.subckt replica irep vrep vdd vss
* diode at irep (the bias block sinks 20 uA): 5 units of 4/0.5 um; L 0.5 um keeps Vsg under 1 V at
* ss_cold (the kit's pfet |Vth| nears 1 V at L >= 1 there), leaving the bias block's sink its compliance
XPD irep irep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=5
* ring supply current, 5 units: 20 uA (1:1); the ring sits near 1.16 V at tt (1.06 to 1.27 V over
* corners), where the cells count 20 to 2.2 GHz or more; saturated to 0.3 V of Vsd (vdd 1.71 V)
XPS vr irep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=5
* three-stage ring on vr
XN1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n2 n1 vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 n3 n2 vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 n1 n3 vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* vr reservoir (about 0.45 pF): the ring's current pulses at about 2 GHz average here
XCR vr vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* RC filter to vrep: about 30 kOhm and 0.8 pF, corner near 7 MHz, far below the ring (about 2 GHz,
* some 45 dB down) and fast enough that vrep settles in well under the 1 us start-up wait;
* vrep only drives the ldo's gate
XRF vr vrep vss sky130_fd_pr__res_high_po w=0.35 l=10
XCF vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* wire load until drawn
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_n3 n3 vss 1f
.ends replica
