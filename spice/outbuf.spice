* ----------------------------------------------------------------------------------------------
* outbuf: tapered clock buffer into 200 fF
* ----------------------------------------------------------------------------------------------
.subckt outbuf in out vdd vss

* ---- four inverters, taper about 3
*      even count: duty asymmetries cancel
*      PMOS 2.7 to 3.2x: trip at vdd/2
XP1 n1  in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 4 fF input: light on the restorer
XN1 n1  in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 n2  n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XN2 n2  n1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP3 n3  n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 15 um
XN3 n3  n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=6 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 42 um: edges into 200 fF
XN4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 m=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; 13 um: 10-90% under 100 ps at ss

* ---- wire loads until drawn
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
Cw_n3 n3 vss 2f
.ends outbuf
