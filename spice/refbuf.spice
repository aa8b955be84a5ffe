* ----------------------------------------------------------------------------------------------
* refbuf: Schmitt input buffer for the 50 MHz reference
* ----------------------------------------------------------------------------------------------
.subckt refbuf in out vdd vss

* ---- Schmitt inverter, 0.5 V hysteresis
*      small: light on the pad
Xp1 pa in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 sx in pa  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpf pa sx vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; raises the falling threshold
Xn1 na in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xn2 sx in na  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnf na sx vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; raises the rising threshold

* ---- output inverter
Xi2p out sx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; PFD and the logic's clock pin
Xi2n out sx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- wire loads until drawn
Cw_sx sx vss 1f
Cw_pa pa vss 1f
Cw_na na vss 1f
.ends refbuf
