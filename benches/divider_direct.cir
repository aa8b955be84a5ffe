* ---------------------------------------------------------------------------------------------
* divider_direct.cir: divider cells on the direct supply
* ---------------------------------------------------------------------------------------------
* bench divider's definitions; vdiv tied to vdd
.param fin=1e9
* N = 16 + p3..p0 = 20
.param n=20 b0=0 b1=0 b2=1 b3=0
* fb load: PFD input, logic clock pin
.param cfb=5f
* settle two divide cycles; current over the next two
.param tset=40n tcur={2*n/fin}
* three fb periods, and room for a long count to read as a miss
.param tstop={tset+(4*n+5)/fin} tstep={1/fin/50}
* count tolerance, input periods
.param tol=0.25

Vdd vdd 0 {vdd}
Vck clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
Vp3 p3 0 {b3*vdd}

* four 2/3 cells, all on vdd
xhead clk p0 p1 mod2 ck2 out vdd vdd 0 div_head
xtail ck2 p2 p3 mod2 vdd 0 div_tail
* shifter kept: same load on out, same fb drive
xlvl out fb vdd vdd 0 lvlup
Cfb fb 0 {cfb}

* klu: as the divider bench
.options method=trap klu
.tran {tstep} {tstop} 0 {tstep}

* delay: first out rise after settling, from the clock rise before it
.meas tran tout when v(out)={vdd/2} rise=1 td={tset}
.meas tran tclk0 when v(clk)={vdd/2} rise=1
* clock rises repeat every 1/fin from tclk0
.meas tran delay_ps param='(tout - tclk0 - floor((tout - tclk0) * fin) / fin) * 1e12'
* current: all that the cells draw from vdd
.meas tran iavg avg i(Vdd) from={tset} to={tset+tcur}
.meas tran current_ua param='-iavg * 1e6'
* count: two fb periods of n inputs
.meas tran fb1 when v(fb)={vdd/2} rise=1 td={tset}
.meas tran fb2 when v(fb)={vdd/2} rise=2 td={tset}
.meas tran fb3 when v(fb)={vdd/2} rise=3 td={tset}
.meas tran count_n1 param='(fb2 - fb1) * fin'
.meas tran count_n2 param='(fb3 - fb2) * fin'
.meas tran count_ok param='(abs(count_n1 - n) < tol) * (abs(count_n2 - n) < tol)'

* .meas prints each figure as name = value once the run ends
.control
run
quit
.endc
.end
