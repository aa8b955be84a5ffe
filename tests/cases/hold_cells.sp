* hold deck case: the pump drives vctrl to its level plus omid, ofast or oslow (1 ns)
.subckt bias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss
Vmid vmid vss 0.75
Vfast vfast vss 0.40
Vslow vslow vss 1.10
Vlo vlo vss 0.50
Vhi vhi vss 1.00
Rcp irefcp vss 1meg
Rvco ivco vss 1meg
Rrep irefrep vss 1meg
Rldo irefldo vss 1meg
.ends bias
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vmid vfast vslow ibias vctrl vdd vss
Bm sm vss V = u(v(hold0) - 0.9) * (1 - u(v(hold1) - 0.9))
Bf sf vss V = (1 - u(v(hold0) - 0.9)) * u(v(hold1) - 0.9)
Bs ss vss V = u(v(hold0) - 0.9) * u(v(hold1) - 0.9)
Bt t vss V = v(sm) * (v(vmid) + {omid}) + v(sf) * (v(vfast) + {ofast}) + v(ss) * (v(vslow) + {oslow})
Rt t vctrl 1k
Rib ibias vss 1meg
.ends cp
.subckt lpf vctrl vdd vss
Cf vctrl vdd 1p
.ends lpf
