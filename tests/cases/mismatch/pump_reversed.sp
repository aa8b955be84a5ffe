* pump stand-in: a clamp sources 100 uA at 0.40 V, so the UP state's current reverses there
Bcode codev 0 v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/v(vdd)
Bp vdd vctrl i=5u*v(codev)*(v(dn)-v(up))/v(vdd) + (abs(v(vctrl)-0.40)<1m ? 100u : 0)
