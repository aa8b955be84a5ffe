* pump charge case: no sense source, so no pump current to read
Vpin vpin 0 {vstart}
Rpin vpin vctrl {rpin}
Iq 0 vctrl pulse(0 10u 30n 10p 10p 90p 1)
