* ---------------------------------------------------------------------------------------------
* phase_offset.cir: static phase error of the PFD and pump
* ---------------------------------------------------------------------------------------------
* lead: fb edge before the ref edge, s; vc: vctrl held, V
.param lead=0 vc=0.75 tper=20n tedge=100p
Vdd vdd 0 {vdd}
Ven ben 0 {vdd}
* ref and fb at 50 MHz, equal edges
Vref ref 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
Vfb fb 0 pulse(0 {vdd} {2n-lead} {tedge} {tedge} {tper/2-tedge} {tper})
Xpfd ref fb up upb dn dnb vdd 0 pfd
* bias block: pump reference into ib; other outputs to vdd
Xbias ben ib ivco irep ildo vmid vfast vslow vlo vhi vdd 0 bias
Vivco ivco vdd 0
Virep irep vdd 0
Vildo ildo vdd 0
* code 9 (band 6, locks at tt), hold off
Xcp up upb dn dnb vdd 0 0 vdd 0 0 vmid vfast vslow ib vctrl vdd 0 cp
* vctrl held at vmid
Vc vctrl 0 {vc}
* PFD starts reset: a latch set at power-up drains vbuf for 100 ns
.ic v(xpfd.uq)=0 v(xpfd.dq)=0
.options method=trap

* net charge into vctrl over the second cycle: DN positive
* zero: offsets 0 and 100 ps, their line's zero, one secant step
* each tran makes a new plot: values kept in variables
.control
alterparam lead = 0
reset
tran 10p 42n
meas tran q integ i(vc) from=22n to=42n
set qa = "$&q"
alterparam lead = 100e-12
reset
tran 10p 42n
meas tran q integ i(vc) from=22n to=42n
set qb = "$&q"
* gain: charge a second of lead (the pump current)
let gain = ($qb - $qa) / 100e-12
if gain > 1e-6
  let d2 = -$qa / gain
  set d2 = "$&d2"
  alterparam lead = $d2
  reset
  tran 10p 42n
  meas tran q integ i(vc) from=22n to=42n
  set qc = "$&q"
  * partner: the first two's nearer zero
  if abs($qa) < abs($qb)
    set dp = 0
    set qp = "$qa"
  else
    set dp = 100e-12
    set qp = "$qb"
  end
  let phase_offset_ps = 1e12 * ($d2 - $qc * ($d2 - $dp) / ($qc - $qp))
  let secant_step_ps = phase_offset_ps - 1e12 * $d2
  let icp_ua = 1e6 * ($qb - $qa) / 100e-12
  echo "icp_ua = $&icp_ua"
  echo "secant_step_ps = $&secant_step_ps"
  echo "phase_offset_ps = $&phase_offset_ps"
else
  * no figure: an offset that adds no DN charge
  echo "phase_offset: net charge falls or stays with fb's lead"
end
quit
.endc
.end
