* ----------------------------------------------------------------------------------------------
* vwin: window comparators on vctrl, with hysteresis
* ----------------------------------------------------------------------------------------------
.subckt vwin vctrl vlo vhi below above vdd vss

* ---- bias: I = (vdd - Vgs) / R, about 1.7 uA
*      spread moves speed only
XRB1 vdd rb1 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB4 rb3 nb  vss sky130_fd_pr__res_high_po w=0.35 l=160
XNB  nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NMOS gate line nb, 1.7 uA per square
XNPB pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy into the PMOS diode
XPB  pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; PMOS gate line pb, 0.25 uA per square

* ---- "above" = 1 when vctrl > vhi: NMOS pair (vhi 1.00 V is above a PMOS pair's range)
*      pair, mirror, trip stage, inverter
*      hysteresis: 1/25 of the tail
XAT  ta nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail 1.7 uA
XA1  a1 vctrl ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input (weak inversion: gm/I high)
XA2  a2 vhi   ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference side
XA3  a2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load
XA4  a1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror: a1 falls when vctrl > vhi
XA5  a5 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the load: the tail current at balance
XA6  a5 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail-sized sink: trips at balance
XAHc ha nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.07 uA (1/25 of the tail)
XAHs a1 a5 ha vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while above: holds a1 low
XAI1 ab a5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAI2 ab a5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAO1 above ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAO2 above ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- "below" = 1 when vctrl < vlo: PMOS pair (vlo 0.50 V is under an NMOS pair's Vgs)
*      bulk on its tail: no body effect
XBT  tb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail 1.7 uA; weak inversion: 0.1 V headroom
XB1  b1 vctrl tb tb sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; input, bulk at the tail node
XB2  b2 vlo   tb tb sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; reference side
XB3  b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load
XB4  b1 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror: b1 rises when vctrl < vlo
XB5  b5 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the load: the tail current at balance
XB6  b5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail-sized source: trips at balance
XBHc hb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.07 uA (1/25 of the tail; narrow pfet carries more)
XBHs b1 b5 hb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while below (b5 low): holds b1 high
XBO1 below b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBO2 below b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- wire loads until drawn
Cw_nb nb vss 2f
Cw_pb pb vss 2f
Cw_ta ta vss 2f
Cw_a1 a1 vss 2f
Cw_a2 a2 vss 2f
Cw_a5 a5 vss 2f
Cw_ha ha vss 2f
Cw_ab ab vss 2f
Cw_tb tb vss 2f
Cw_b1 b1 vss 2f
Cw_b2 b2 vss 2f
Cw_b5 b5 vss 2f
Cw_hb hb vss 2f
Cw_rb1 rb1 vss 2f
Cw_rb2 rb2 vss 2f
Cw_rb3 rb3 vss 2f
.ends vwin
