* pump charge case: 100 ps pulse at 30 ns of (vstart - 0.6) x 100 uA/V; -1, 1.5, 4 fC at 0.50, 0.75, 1.00 V
Vpin vpin 0 {vstart}
Rpin vpin vctrl {rpin}
Vsense vcp vctrl 0
Iq 0 vcp pulse(0 {(vstart - 0.6) * 100u} 30n 10p 10p 90p 1)
