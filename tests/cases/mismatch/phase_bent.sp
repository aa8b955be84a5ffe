* PFD and pump stand-in: gain rises 10% a 100 ps of lead; zero near 47.7 ps
Vwin win 0 pulse(0 1 0 1p 1p 9n 20n)
Bp vdd vctrl i=50u*(v(fb)-v(ref))/v(vdd)*v(win)*(1+{lead}/1n) - 50u*50p/20n
