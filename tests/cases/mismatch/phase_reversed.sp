* PFD and pump stand-in: polarity reversed (fb's lead sinks)
Vwin win 0 pulse(0 1 0 1p 1p 9n 20n)
Bp vdd vctrl i=-50u*(v(fb)-v(ref))/v(vdd)*v(win) - 50u*50p/20n
