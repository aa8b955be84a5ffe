* replica: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt replica irep vrep vdd vss
.ends replica
