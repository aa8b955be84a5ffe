* div_head: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt div_head clk p0 p1 mod2 ck2 out vdiv vss
.ends div_head
