* ---------------------------------------------------------------------------------------------
* hold.cir: hold driver settling from VDD (R5)
* ---------------------------------------------------------------------------------------------
* release at t0; read 320 ns (16 reference cycles) later
.param t0=5n tsettle=320n tedge=0.1n
.param tm={t0+tsettle}
* hold code: mid (1,0), fast (0,1), slow (1,1)
.param h0=1 h1=0
.csparam t0={t0} tm={tm}

* ---- bias block: levels, and the pump's 10 uA
Vdd vdd 0 {vdd}
Ven en  0 {vdd}
XB en ib b_ivco b_irep b_ildo vmid vfast vslow vlo vhi vdd 0 bias
Vba b_ivco vdd 0
Vbb b_irep vdd 0
Vbc b_ildo vdd 0

* ---- pump idle at code 8 (UP and DN off), as during the band search
Vh0 hold0 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd*h0})
Vh1 hold1 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd*h1})
XC 0 vdd 0 vdd 0 0 0 vdd hold0 hold1 vmid vfast vslow ib vctrl vdd 0 cp
XF vctrl vdd 0 lpf

* ---- precharge: vctrl (and through R, C1) at vdd until t0
Vsw swc 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0)
Ssw vctrl vdd swc 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e12

.tran 0.2n {tm+1n}

.control
set tags = ( mid fast slow )
set h0s  = ( 1 0 1 )
set h1s  = ( 0 1 1 )
set worst = 0
foreach k 1 2 3
  set tag = $tags[$k]
  alterparam h0 = $h0s[$k]
  alterparam h1 = $h1s[$k]
  reset
  run
  * vctrl against its level at tm
  meas tran vstart_$tag find v(vctrl) at=$&t0
  meas tran vc_$tag find v(vctrl) at=$&tm
  meas tran vl_$tag find v(v$tag) at=$&tm
  let err = abs(vc_$tag - vl_$tag) * 1e3
  let hold_err_{$tag}_mv = err
  print hold_err_{$tag}_mv
  * worst so far
  if err > $worst
    set worst = "$&err"
  end
end
let hold_err_max_mv = $worst
print hold_err_max_mv
quit
.endc
.end
