* outbuf: tapered CMOS clock buffer of Jolt-Replica into 200 fF (helper D)
*
* Four inverters (non-inverting), taper about 3 a stage: 0.6 -> 1.8 -> 5 -> 13 um of NMOS.
* The last stage sets the edges: 200 fF plus its own drain capacitance, 10-90% under 100 ps at
* ss (1.71 V) with about 20% margin.  PMOS about 2.7 to 3.2 times the NMOS (sky130's pfet carries
* about a third of the nfet's current per um at minimum length), which puts each stage's threshold
* near vdd/2; an even count of stages lets the rise/fall asymmetries of the two polarities cancel,
* so a 50% input comes out at 49.5..51% at 1 GHz at every corner.
* The first stage is small (about 4 fF of input) so as not to load the VCO's level restorer.
* Power at 1 GHz is about 1.15 mW typical, of which 0.65 mW is the 200 fF load itself.
.subckt outbuf in out vdd vss
XP1 n1  in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
XN1 n1  in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP2 n2  n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15
XN2 n2  n1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
XP3 n3  n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3     ; 15 um
XN3 n3  n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XP4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=6     ; 42 um in fingers
XN4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 m=2   ; 13 um

* wire loads until drawn
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
Cw_n3 n3 vss 2f
.ends outbuf
