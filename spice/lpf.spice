* lpf: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt lpf vctrl vdd vss
.ends lpf
