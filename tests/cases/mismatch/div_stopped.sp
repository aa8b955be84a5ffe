* divider stand-in: out stops at 50 ns
Vrep vrep 0 1.10
Vdiv vdiv 0 1.12
Vout out 0 pwl(0 0 5.15n 0 5.2n 1.12 15.1n 1.12 15.15n 0 25.15n 0 25.2n 1.12 35.1n 1.12 35.15n 0 45.15n 0 45.2n 1.12 50n 1.12 50.05n 0)
