* pump charge case: 100 ps pulse at 30 ns of (0.9 - vstart) x 100 uA/V; 4, 1.5, -1 fC at 0.50, 0.75, 1.00 V
Vpin vpin 0 {vstart}
Rpin vpin vctrl {rpin}
Vsense vcp vctrl 0
Iq 0 vcp pulse(0 {(0.9 - vstart) * 100u} 30n 10p 10p 90p 1)
