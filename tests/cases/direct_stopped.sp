* direct deck case: divider stopped, out and fb low
Vdd vdd 0 {vdd}
Rload vdd 0 {vdd/137u}
Vout out 0 0
Vfb fb 0 0
