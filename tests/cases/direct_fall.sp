* direct deck case: out falls 75 ps after a clock rise, rises 130 ps after the next
Vdd vdd 0 {vdd}
Rload vdd 0 {vdd/137u}
Vout out 0 pulse({vdd} 0 51.075n 50p 50p 10.005n 20n)
Vfb fb 0 pulse(0 {vdd} 51.2n 50p 50p 9.95n 20n)
