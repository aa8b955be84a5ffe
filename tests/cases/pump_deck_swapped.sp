* pump deck case: reset 230 and 240 ps, UP and DN swapped, vctrl down then up, 400 uA
Vdp vdp 0 {vdd}
Rdp vdp 0 {vdd/400u}
Vvc vctrl 0 pwl(0 0.75 60n 0.75 70n 0.70 100n 0.70 110n 0.80)
Vu0 ul u1 pulse(0 {vdd} 30.2n 10p 10p 0.22n 1)   $ cycle 1: 230 ps
Vu1 u1 u2 pulse(0 {vdd} 70.2n 10p 10p 5.24n 1)   $ cycle 3, offset -5 ns
Vu2 u2 u3 pulse(0 {vdd} 110.2n 10p 10p 0.24n 1)   $ cycle 5, offset 5 ns
Vu3 u3 u4 pulse(0 {vdd} 130.2n 10p 10p 0.24n 1)   $ cycle 6, offset 1 ns
Vu4 u4 u5 pulse(0 {vdd} 150.2n 10p 10p 1.24n 1)   $ cycle 7, offset -1 ns
Vu5 u5 u6 pulse(0 {vdd} 170.2n 10p 10p 0.24n 1)   $ cycle 8, offset 0.3 ns
Vu6 u6 0 pulse(0 {vdd} 190.2n 10p 10p 0.54n 1)   $ cycle 9, offset -0.3 ns
Vd0 dl d1 pulse(0 {vdd} 30.2n 10p 10p 0.23n 1)   $ cycle 1: 240 ps
Vd1 d1 d2 pulse(0 {vdd} 70.2n 10p 10p 0.24n 1)   $ cycle 3
Vd2 d2 d3 pulse(0 {vdd} 110.2n 10p 10p 5.24n 1)   $ cycle 5
Vd3 d3 d4 pulse(0 {vdd} 130.2n 10p 10p 1.24n 1)   $ cycle 6
Vd4 d4 d5 pulse(0 {vdd} 150.2n 10p 10p 0.24n 1)   $ cycle 7
Vd5 d5 d6 pulse(0 {vdd} 170.2n 10p 10p 0.54n 1)   $ cycle 8
Vd6 d6 0 pulse(0 {vdd} 190.2n 10p 10p 0.24n 1)   $ cycle 9
