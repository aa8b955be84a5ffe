* pump stand-in: 6% at code 6 and 0.40 V, 3% at code 11 and 1.10 V, 1% elsewhere
Bcode codev 0 v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/v(vdd)
Ba a 0 v=(abs(v(codev)-6)<0.1 && abs(v(vctrl)-0.40)<1m) ? 0.06 : ((abs(v(codev)-11)<0.1 && abs(v(vctrl)-1.10)<1m) ? 0.03 : 0.01)
Bp vdd vctrl i=5u*v(codev)*((1+v(a))*v(dn)-v(up))/v(vdd)
