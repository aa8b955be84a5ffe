* direct deck case: garbled source line
Vdd vdd 0 {vdd}
Rload vdd 0 {vdd/137u}
Vout out 0 pulse(0 {vdd 51.13n 50p 50p 9.95n 20n)
Vfb fb 0 pulse(0 {vdd} 51.2n 50p 50p 9.95n 20n)
