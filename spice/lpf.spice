* lpf: second-order passive loop filter of Jolt-Replica (helper D), returned to VDD on purpose
*
* vctrl -- R (12.5 kOhm) -- C1 (65 pF) -- vdd, and C2 (1.6 pF) from vctrl to vdd.
* The return to VDD holds the tuning PMOS's Vsg (vdd - vctrl) against supply ripple: C1 and C2
* carry vctrl along with vdd.  R is res_high_po, like the bias block's R1 and the VCO's
* degeneration, so Icp x R and Kvco follow together over corners (R spreads about +-17%).
* Both MIM capacitors have their bottom plate (c0, metal3, which carries the plate's parasitic to
* the substrate) on vdd, so that parasitic sits on the quiet supply and not on vctrl.
* Nominal (tt): R = 12.50 kOhm, C1 = 65.0 pF, C2 = 1.60 pF; zero 196 kHz, pole 10.2 MHz.
.subckt lpf vctrl vdd vss

* R: one res_high_po strip, w=2 (wide for matching and low 1/f), l=75.8: 12.5 kOhm at tt
XR vctrl nz vss sky130_fd_pr__res_high_po w=2 l=75.8

* C1: 36 pieces of 29.9 x 29.9 um (1.806 pF each, 65.0 pF), a 6 x 6 array about 180 x 180 um
XC1 vdd nz sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9 m=36

* C2: one piece 28.14 x 28.14 um, 1.60 pF
XC2 vdd vctrl sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14

* wire load until drawn
Cw_nz nz vss 2f
.ends lpf
