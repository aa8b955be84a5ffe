* ---------------------------------------------------------------------------------------------
* divider_stub.sp: stand-ins for the divider decks' cells
* ---------------------------------------------------------------------------------------------
* A case sets fo, vrstub, vrslope, drop, rload, dly, fedge17, fedge19 and fedge20.

* bias block: every output a resistor
.subckt bias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss
R1 irefcp vss 1meg
R2 ivco vss 1meg
R3 irefrep vss 1meg
R4 irefldo vss 1meg
R5 vmid vss 1meg
R6 vfast vss 1meg
R7 vslow vss 1meg
R8 vlo vss 1meg
R9 vhi vss 1meg
.ends bias

* replica: vrep at vrstub, drifting vrslope V/s; ring nodes for the .ic
.subckt replica irep vrep vdd vss
Vs vs vss pwl(0 {vrstub} 1u {vrstub+1u*vrslope})
Rs vs vr 1
Rf vr vrep 1
Rn1 n1 vss 1k
Rn2 n2 vss 1k
Rn3 n3 vss 1k
.ends replica

* regulator: vdiv follows vrep down to drop below vdd; pass gate at 0.5 V
.subckt ldo vrep en ibias vdiv vdd vss
Vg gs vss 0.5
Rg gs g 1
xpass vdiv g vdd vdd sky130_fd_pr__pfet_01v8
Bout vdiv vss v=min(v(vrep), v(vdd)-drop)
.ends ldo

* pass device: level 1, 2.5 uA saturated at 0.5 V overdrive
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b pstub w=1u l=1u
.model pstub pmos level=1 vto=-0.8 kp=20u lambda=0
.ends sky130_fd_pr__pfet_01v8

* oscillator: fo, whatever its control
.subckt vco vctrl ivco b0 b1 b2 b3 b4 en out vdd vss
Vo out vss pulse(0 {vdd} 0 20p 20p {0.5/fo-20p} {1/fo})
.ends vco

* divider: counts n inputs up to its edge for that n, one more above it; out rises dly after
* a clock rise (its 50% at 25 ps), every 20 inputs
.subckt divider clk p0 p1 p2 p3 en irep ibias fb vdiv vrep vdd vss
xrep irep vrep vdd vss replica
xldo vrep en ibias vdiv vdd vss ldo
Rload vdd vss {rload}
Vfb fb vss pulse(0 {vdd} 1n 20p 20p {0.5*nfb/fin} {nfb/fin})
Vout out vss pulse(0 {vrstub} {1/fin+15p+dly} 20p 20p {10/fin} {20/fin})
.param fedge={n == 17 ? fedge17 : (n == 19 ? fedge19 : fedge20)}
.param nfb={fin < fedge ? n : n+1}
.ends divider
