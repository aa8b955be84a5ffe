* cp: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vmid vfast vslow ibias vctrl vdd vss
.ends cp
