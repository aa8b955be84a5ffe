* pump stand-in: no current at all
Rp vdd vctrl 1e15
