* vwin: window comparators of Jolt-Replica (helper D): below = 1 when vctrl < vlo, above = 1 when
* vctrl > vhi, each with a few mV of hysteresis.  vctrl, vlo and vhi see gates only (no current
* into the loop filter or the bias ladder).
*
* Levels: vlo = 0.50 V is too low for an NMOS pair here (Vgs 0.55..0.70 V at low density), so the
* "below" comparator has a PMOS pair (sources near 1.4..1.6 V, bulk tied to its own tail so the
* body effect does not add to |Vth|); vhi = 1.00 V is too high for a PMOS pair (|Vth| about 1 V)
* and takes an NMOS pair.  Each is pair + current-mirror load + a common-source stage sized to
* trip exactly at the first stage's balance + an inverter.
* Hysteresis: while a comparator's output is 1, a switched current of 1/25 of the tail is added to
* its output branch, so the input must come back a few mV (nkT/q x ln(1.04/0.96) in the pair, plus
* what the slow output node adds at the bench's 4 mV/us ramp): 4.5 to 7.5 mV
* measured at every corner, before it releases.  The trip on the way out of the window is at the
* level itself (within 1 mV); the trip on the way back in is those few mV inside.
* Bias: about 1.7 uA from a res_high_po resistor (0.6 MOhm) into an NMOS diode; it follows the
* supply and R (+-25% over corners), which moves only speed and not the trip points.
* Supply current 6.5 to 10 uA (0.012 to 0.019 mW).
.subckt vwin vctrl vlo vhi below above vdd vss

* ---- bias: I = (vdd - Vgs) / R, about 1.7 uA
XRB1 vdd rb1 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB4 rb3 nb  vss sky130_fd_pr__res_high_po w=0.35 l=160
XNB  nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2             ; NMOS gate line nb, 1.7 uA per square
XNPB pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2             ; copy into the PMOS diode
XPB  pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1             ; PMOS gate line pb, 0.25 uA per square

* ---- "above": NMOS pair, vctrl against vhi (1.00 V)
XAT  ta nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2             ; tail 1.7 uA
XA1  a1 vctrl ta vss sky130_fd_pr__nfet_01v8 w=4 l=1           ; input (weak inversion: gm/I high)
XA2  a2 vhi   ta vss sky130_fd_pr__nfet_01v8 w=4 l=1           ; reference side
XA3  a2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1             ; diode load
XA4  a1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1             ; mirror: a1 falls when vctrl > vhi
XA5  a5 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1             ; twice the load: the tail current at balance
XA6  a5 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2             ; tail-sized sink: trips at balance
XAHc ha nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12         ; 0.07 uA (1/25 of the tail)
XAHs a1 a5 ha vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5         ; on while above: holds a1 low
XAI1 ab a5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XAI2 ab a5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAO1 above ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XAO2 above ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- "below": PMOS pair, vctrl against vlo (0.50 V)
XBT  tb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1             ; tail 1.7 uA, weak inversion: works
*                                                                down to 0.1 V across it (ss_cold)
XB1  b1 vctrl tb tb sky130_fd_pr__pfet_01v8 w=16 l=0.5         ; input, bulk at the tail node
XB2  b2 vlo   tb tb sky130_fd_pr__pfet_01v8 w=16 l=0.5         ; reference side
XB3  b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1             ; diode load
XB4  b1 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1             ; mirror: b1 rises when vctrl < vlo
XB5  b5 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1             ; twice the load: the tail current at balance
XB6  b5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1             ; tail-sized source: trips at balance
XBHc hb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6           ; 0.07 uA (1/25 of the tail; narrow pfet carries more)
XBHs b1 b5 hb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5         ; on while below (b5 low): holds b1 high
XBO1 below b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XBO2 below b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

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
