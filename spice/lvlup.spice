* lvlup: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt lvlup in out vdiv vdd vss
.ends lvlup
