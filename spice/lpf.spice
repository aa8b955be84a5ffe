* ----------------------------------------------------------------------------------------------
* lpf: second-order passive loop filter, returned to vdd
* ----------------------------------------------------------------------------------------------
.subckt lpf vctrl vdd vss

* ---- R 12.5 kOhm, res_high_po: tracks Kvco
*      w = 2: matching, low 1/f
XR vctrl nz vss sky130_fd_pr__res_high_po w=2 l=75.8

* ---- C1 65 pF to vdd: tuner's reference
*      6 x 6 pieces of 29.9 um
XC1 vdd nz sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9 m=36

* ---- C2 1.6 pF to vdd, one piece 28.14 um
XC2 vdd vctrl sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14

* ---- wire load until drawn
Cw_nz nz vss 2f
.ends lpf
