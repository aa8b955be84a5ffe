* pump charge case: UP-like 100 ps pulse at 30 ns of (0.9 - vstart) x 100 uA/V out of vctrl; -4 fC at 0.50 V
Vpin vpin 0 {vstart}
Rpin vpin vctrl {rpin}
Vsense vcp vctrl 0
Iq vcp 0 pulse(0 {(0.9 - vstart) * 100u} 30n 10p 10p 90p 1)
