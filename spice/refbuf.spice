* refbuf: Schmitt-trigger input buffer for the 50 MHz reference (helper C)
* Six-transistor Schmitt inverter (feedback devices Xpf/Xnf move the thresholds apart by about
* 0.3 V), then one inverter: out has the polarity of in and a clean 1.8 V edge for the PFD and
* the logic (ref_clk). Small devices: the input edge is 500 ps long, so the Schmitt stage's
* crossbar current, not the load, sets most of the power (target about 0.1 mW at 50 MHz).
.subckt refbuf in out vdd vss
* Schmitt stage: in -> sx (inverted)
Xp1 pa in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xp2 sx in pa  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xpf pa sx vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15     $ pulls pa down while sx is low: raises the falling threshold
Xn1 na in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xn2 sx in na  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xnf na sx vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     $ pulls na up while sx is high: raises the rising threshold
* output inverter (two inversions in all: out has the polarity of in)
Xi2p out sx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15      $ drives the PFD and the logic's clock pin
Xi2n out sx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
* wire loads until drawn
Cw_sx sx vss 1f
Cw_pa pa vss 1f
Cw_na na vss 1f
.ends refbuf
