* pump stand-in: garbled source line
Bcode codev 0 v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)/v(vdd)
Bp vdd vctrl i=5u*v(codev)*(1.02*v(dn)-v(up))/v(vdd)
