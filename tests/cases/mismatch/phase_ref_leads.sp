* PFD and pump stand-in: a leak into vctrl that needs ref to lead by 80 ps
Vwin win 0 pulse(0 1 0 1p 1p 9n 20n)
Bp vdd vctrl i=50u*(v(fb)-v(ref))/v(vdd)*v(win) + 50u*80p/20n
