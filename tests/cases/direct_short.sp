* direct deck case: fb every 19 inputs
Vdd vdd 0 {vdd}
Rload vdd 0 {vdd/137u}
Vout out 0 pulse(0 {vdd} 51.13n 50p 50p 9.45n 19n)
Vfb fb 0 pulse(0 {vdd} 51.2n 50p 50p 9.45n 19n)
