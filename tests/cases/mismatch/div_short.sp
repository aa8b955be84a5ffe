* divider stand-in: out every 19 inputs
Vrep vrep 0 1.10
Vdiv vdiv 0 1.12
Vout out 0 pulse(0 1.12 5.15n 50p 50p 9.45n 19n)
