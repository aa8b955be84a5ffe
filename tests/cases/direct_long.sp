* direct deck case: fb every 28 inputs
Vdd vdd 0 {vdd}
Rload vdd 0 {vdd/137u}
Vout out 0 pulse(0 {vdd} 51.13n 50p 50p 13.95n 28n)
Vfb fb 0 pulse(0 {vdd} 51.2n 50p 50p 13.95n 28n)
