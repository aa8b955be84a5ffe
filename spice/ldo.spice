* ldo: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt ldo vrep en ibias vdiv vdd vss
.ends ldo
