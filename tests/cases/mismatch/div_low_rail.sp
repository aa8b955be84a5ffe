* divider stand-in: rail 1.0 V, out's 1 ns edge crosses its half 200 ps after a clock rise
Vrep vrep 0 1.0
Vdiv vdiv 0 1.0
Vout out 0 pulse(0 1.0 4.725n 1n 1n 9n 20n)
