* divider stand-in: out 150 ps after a clock rise, every 20 inputs, rail 1.12 V
Vrep vrep 0 1.10
Vdiv vdiv 0 1.12
Vout out 0 pulse(0 1.12 5.15n 50p 50p 9.95n 20n)
