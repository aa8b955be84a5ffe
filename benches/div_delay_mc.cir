* ---------------------------------------------------------------------------------------------
* div_delay_mc.cir: divider delay on its replica rail
* ---------------------------------------------------------------------------------------------
.param fin=1e9
* N = 16 + p3..p0 = 20
.param n=20 b0=0 b1=0 b2=1 b3=0
* fb load: PFD input, logic clock pin
.param cfb=5f
* rail from its typical point: its offset there falls to 5% by 100 ns
.param tset=100n tstop={tset+21n} tstep={1/fin/50}
* count tolerance, input periods
.param tol=0.25

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vck clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
Vp3 p3 0 {b3*vdd}
* bias block on its own supply
Vddb vddb 0 {vdd}
Venb enb 0 {vdd}
Xbias enb icp ivco irep ibias vmid vfast vslow vlo vhi vddb 0 bias
Ricp vddb icp 1
Rivco vddb ivco 1
* rail: ring sets vrep, regulator copies it to vdiv
xrep irep vrep vdd 0 replica
xldo vrep en ibias vdiv vdd 0 ldo
* four 2/3 cells: cell 1 on vdd, the rest on vdiv; fb at 1.8 V
xhead clk p0 p1 mod2 ck2 out vdiv vdd 0 div_head
xtail ck2 p2 p3 mod2 vdiv 0 div_tail
xlvl out fb vdiv vdd 0 lvlup
Cfb fb 0 {cfb}
* out's threshold: half of vdiv
Bhalf half 0 v=0.5*v(vdiv)
* rail at its typical rest point (bench divider, tt)
.ic v(vrep)=1.12 v(xrep.vr)=1.12 v(vdiv)=1.122 v(xldo.g)=1.096
* ring starts mid-swing
.ic v(xrep.n1)=0 v(xrep.n2)=1.12 v(xrep.n3)=0

* klu: as the divider bench
.options method=trap klu
.tran {tstep} {tstop} 0 {tstep}

* two out rises from tset - 20 ns: the second lies after tset
.meas tran tout1 when v(out)=v(half) rise=1 td={tset-20n}
.meas tran tout2 when v(out)=v(half) rise=2 td={tset-20n}
.meas tran tclk0 when v(clk)={vdd/2} rise=1
* delay: from the clock rise before tout2; rises repeat every 1/fin from tclk0
.meas tran div_delay_ps param='(tout2 - tclk0 - floor((tout2 - tclk0) * fin) / fin) * 1e12'
* count: one out period of n inputs
.meas tran count_n param='(tout2 - tout1) * fin'
.meas tran count_ok param='abs(count_n - n) < tol'
* rail over that period
.meas tran vrep_v avg v(vrep) from={tset-20n} to={tset}
.meas tran vdiv_v avg v(vdiv) from={tset-20n} to={tset}

.control
run
quit
.endc
.end
