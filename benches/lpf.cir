* ---------------------------------------------------------------------------------------------
* lpf.cir: loop filter's R, C1 and C2 as built
* ---------------------------------------------------------------------------------------------
Vdd vdd 0 {vdd}

* ---- lpf: unit AC current into vctrl, returned to vdd
Iin 0 lfctrl dc 0 ac 1
Rdc lfctrl vdd 1e12
XF lfctrl vdd 0 lpf

.control
* ---- lpf: Z at 1 kHz, 1 MHz and 100 MHz (points 0, 3 and 5)
ac dec 1 1e3 1e8
let y = 1 / v(lfctrl)
let w = 2 * pi * real(frequency)
let y_lo = y[0]
let y_mid = y[3]
let y_hi = y[5]
let w_lo = w[0]
let w_mid = w[3]
let w_hi = w[5]
* fit R + 1/sC1 beside 1/sC2: C2 from 100 MHz, C1 from 1 kHz, R from 1 MHz, in turn
let c2 = imag(y_hi) / w_hi
let c1 = 0
let rz = 0
repeat 200
  let z1_lo = 1 / (y_lo - j(w_lo * c2))
  let c1 = -1 / (w_lo * imag(z1_lo))
  let z1_mid = 1 / (y_mid - j(w_mid * c2))
  let rz = real(z1_mid)
  let g_hi = 1 / (rz + 1 / j(w_hi * c1))
  let c2 = imag(y_hi - g_hi) / w_hi
end
let lpf_r_kohm = rz / 1e3
let lpf_c1_pf = c1 * 1e12
let lpf_c2_pf = c2 * 1e12
print lpf_r_kohm lpf_c1_pf lpf_c2_pf
quit
.endc
.end
