* vwin: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt vwin vctrl vlo vhi below above vdd vss
.ends vwin
