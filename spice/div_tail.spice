* div_tail: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt div_tail ck2 p2 p3 mod2 vdiv vss
.ends div_tail
