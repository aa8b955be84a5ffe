* pump charge case: 3.6 fC at 10 ns, outside the cycle read (22 to 42 ns), and 1.8 fC at 30 ns
Vpin vpin 0 {vstart}
Rpin vpin vctrl {rpin}
Vsense vcp vctrl 0
Iq 0 vcp pwl(0 0 10n 0 10.01n 40u 10.09n 40u 10.1n 0 30n 0 30.01n 20u 30.09n 20u 30.1n 0)
