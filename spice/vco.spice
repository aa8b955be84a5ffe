* vco: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt vco vctrl ivco b0 b1 b2 b3 b4 en out vdd vss
.ends vco
