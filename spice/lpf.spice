* ----------------------------------------------------------------------------------------------
* lpf: second-order passive loop filter, returned to vdd
* ----------------------------------------------------------------------------------------------
.subckt lpf vctrl vdd vss

* ---- R 12.5 kOhm at tt: res_high_po like the bias R and the VCO's RT (Icp x R, Kvco track)
*      w = 2 for matching and low 1/f; spread about +-17%; zero 196 kHz, pole 10.2 MHz
XR vctrl nz vss sky130_fd_pr__res_high_po w=2 l=75.8

* ---- C1 65 pF to vdd: vctrl follows vdd, so the tuner's Vsg ignores supply ripple
*      36 pieces 29.9 um (1.806 pF), 6 x 6 array; bottom plate (c0) on the quiet vdd
XC1 vdd nz sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9 m=36

* ---- C2 1.6 pF to vdd, one piece 28.14 um
XC2 vdd vctrl sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14

* ---- wire load until drawn
Cw_nz nz vss 2f
.ends lpf
