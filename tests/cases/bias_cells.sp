* bias deck case: port sinks 10, 50, 2.5 and 2.4 uA with en; own supply 40 uA with en, 0.1 uA always
.subckt bias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss
Gcp irefcp vss en vss {10u/vdd}
Gvco ivco vss en vss {50u/vdd}
Grep irefrep vss en vss {2.5u/vdd}
Gldo irefldo vss en vss {2.4u/vdd}
Gq vdd vss en vss {40u/vdd}
Rleak vdd vss {vdd/0.1u}
Vmid vmid vss 0.75
Vfast vfast vss 0.40
Vslow vslow vss 1.10
Vlo vlo vss 0.50
Vhi vhi vss 1.00
.ends bias
* consumers' loads: a resistor each
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 s d 10k
.ends sky130_fd_pr__pfet_01v8
