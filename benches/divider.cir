* ---------------------------------------------------------------------------------------------
* divider.cir: replica-biased divider, its rail and speed
* ---------------------------------------------------------------------------------------------
.include $ROOT/spice/divider.spice
* a deck with .if keeps every kit model
.include $ROOT/benches/kit_unused.spice
* circuit: 1 replica alone, 2 oscillator at the clamp, 3 regulator alone, 4 divider
.param part=4
* delay and current: N = 20 at 1.0 GHz
.param fmain=1e9 nmain=20
* pump clamp, lowest level held
.param vclamp=0.38
* divider input and ratio, N = 16 + p3..p0
.param fin=1e9 n=20
.param pn={n-16}
.param b0={pn-2*floor(pn/2)} b1={floor(pn/2)-2*floor(pn/4)}
.param b2={floor(pn/4)-2*floor(pn/8)} b3={floor(pn/8)}
* fb load: PFD input, logic clock pin
.param cfb=5f
* divider's start: replica alone, regulator at its load
.param vrep0=1.1 icvdiv=1.1 icg=0.7
* regulator alone: input and load
.param vreg=1.1 iload=10u
* cells' rail load a GHz (34.5 uA at 1 GHz, tt)
.param ua_ghz=34u
* count tolerance, input periods
.param tol=0.25
* fmax: grid upward to its first miss, then two bisections (0.2 GHz)
.param halvings=2
* fb threshold, fixed
.param vfb=0.9
.csparam vsup={vdd} fmain={fmain} nmain={nmain} ua_ghz={ua_ghz} tol={tol} vfb={vfb}
.csparam halvings={halvings}

* every part: options stay set across reset; klu about 1.2 times faster
.options method=trap klu

.if (part == 1)
* ---- replica alone, on the bias block's irep
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Venb enb 0 {vdd}
Xbias enb icp ivco irep ibias vmid vfast vslow vlo vhi vddb 0 bias
Ricp vddb icp 1
Rivco vddb ivco 1
xrep irep vrep vdd 0 replica
* ring starts mid-swing
.ic v(xrep.n1)=0 v(xrep.n2)=1.2 v(xrep.n3)=0

.elseif (part == 2)
* ---- oscillator on code 0 at the clamp
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vct vctrl 0 {vclamp}
Xbias en icp ivco irep ibias vmid vfast vslow vlo vhi vdd 0 bias
Ricp vdd icp 1
Rirep vdd irep 1
Ribias vdd ibias 1
Xvco vctrl ivco 0 0 0 0 0 en out vdd 0 vco
Cout out 0 20f

.elseif (part == 3)
* ---- regulator alone: vrep held, rail loaded; bias block on its own supply
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Venb enb 0 {vdd}
Xbias enb icp ivco irep ibias vmid vfast vslow vlo vhi vddb 0 bias
Ricp vddb icp 1
Rivco vddb ivco 1
Ven en 0 {vdd}
Vrep vrep 0 {vreg}
xldo vrep en ibias vdiv vdd 0 ldo
Iload vdiv 0 {iload}

.else
* ---- divider on its rail: replica, regulator, four 2/3 cells, shifter
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vck clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
Vp3 p3 0 {b3*vdd}
Vddb vddb 0 {vdd}
Venb enb 0 {vdd}
Xbias enb icp ivco irep ibias vmid vfast vslow vlo vhi vddb 0 bias
Ricp vddb icp 1
Rivco vddb ivco 1
xdiv clk p0 p1 p2 p3 en irep ibias fb vdiv vrep vdd 0 divider
Cfb fb 0 {cfb}
* rail at its rest point
.ic v(vdiv)={icvdiv} v(vrep)={vrep0} v(xdiv.xrep.vr)={vrep0} v(xdiv.xldo.g)={icg}
* ring starts mid-swing
.ic v(xdiv.xrep.n1)=0 v(xdiv.xrep.n2)={vrep0} v(xdiv.xrep.n3)=0
.endif

.control
* ---- results kept across circuits, in the const plot
setplot const
* fmax grid, Hz
compose grid values 1.6e9 2.4e9 3.2e9 4.0e9
* cell 1 swallows at full rate with p0 set
compose nclamp values 17 19 20
let vhalf = vsup / 2
let vrep0 = 0
let fclamp = 0
let job = 0
let gi = 0
let halved = 0
let fin = 0
let n = 0
let td = 0
let tstop = 0
let tstep = 0
let wfrom = 0
let wto = 0
let il = 0
let ok = 0
let ipass_c = 0
let delay = 0
let current = 0
let cells = 0
let vrep_v = 0
let vdiv_v = 0
let count_ok = 0
let clamp_n17 = 0
let clamp_n19 = 0
let clamp_n20 = 0
let iclamp = 0
let lo = 0
let hi = 0

* ---- replica alone: settled from 200 to 300 ns
alterparam part=1
reset
tran 10p 300n 0 10p
meas tran vrep_late avg v(vrep) from=200n to=300n
meas tran vrep_early avg v(vrep) from=100n to=200n
if abs(vrep_early - vrep_late) > 0.003
  echo "replica still settling: $&vrep_early then $&vrep_late V"
  quit 1
end
let const.vrep0 = vrep_late

* ---- oscillator on code 0 at the clamp: mean rate after 10 ns
alterparam part=2
reset
tran 5p 40n 0 5p
let x = v(out) - vhalf
let t = time
let k = 1
let nr = 0
let first = 0
let last = 0
while k < length(t)
  if t[k] > 10n & x[k - 1] < 0 & x[k] >= 0
    let last = t[k - 1] + x[k - 1] / (x[k - 1] - x[k]) * (t[k] - t[k - 1])
    if nr = 0
      let first = last
    end
    let nr = nr + 1
  end
  let k = k + 1
end
if nr < 10
  echo "oscillator at the clamp: only $&nr edges in 30 ns"
  quit 1
end
let const.fclamp = (nr - 1) / (last - first)

* ---- divider runs: job 0 the main point, 1 to 3 the clamp counts, 4 the fmax search
setplot const
while job < 5
  * input, ratio, settling
  if job = 0
    let fin = fmain
    let n = nmain
    let td = 40n
    let tstop = td + (3 * n + 5) / fin
    let wfrom = td
  else
    if job < 4
      let fin = 1.2 * fclamp
      let n = nclamp[job - 1]
    else
      let n = nmain
      if halved = 0
        let fin = grid[gi]
      else
        let fin = (lo + hi) / 2
      end
    end
    * rail settles from its .ic
    let td = 30n + 10 / fin
    let tstop = td + (3 * n + 4) / fin
    let wfrom = td + 2 / fin
  end
  let tstep = 1 / fin / 50
  let wto = wfrom + 2 * n / fin

  * regulator's rest point at the cells' load
  let il = ua_ghz * fin / 1e9 * vrep0 / 1.1
  if il < 10u
    let il = 10u
  end
  if il > 400u
    let il = 400u
  end
  alterparam part=3
  alterparam vreg=$&vrep0
  alterparam iload=$&il
  reset
  * no earlier result stands in for a failed one
  destroy all
  op
  let icvdiv = v(vdiv)
  let icg = v(xldo.g)

  * the divider from that point
  alterparam part=4
  alterparam fin=$&fin
  alterparam n=$&n
  alterparam vrep0=$&vrep0
  alterparam icvdiv=$&icvdiv
  alterparam icg=$&icg
  reset
  save v(fb) v(clk) v(xdiv.out) v(vrep) v(vdiv) i(Vdd) @m.xdiv.xldo.xpass.msky130_fd_pr__pfet_01v8[id]
  tran $&tstep $&tstop 0 $&tstep
  delete all
  let ipass = @m.xdiv.xldo.xpass.msky130_fd_pr__pfet_01v8[id]
  meas tran ipass_avg avg ipass from=$&wfrom to=$&wto
  let const.ipass_c = ipass_avg

  * count: two whole fb periods of n inputs after td
  let x = v(fb) - vfb
  let t = time
  let k = 1
  let nr = 0
  let r1 = 0
  let r2 = 0
  let r3 = 0
  while k < length(t)
    if t[k] > td & x[k - 1] < 0 & x[k] >= 0
      let nr = nr + 1
      let r3 = t[k - 1] + x[k - 1] / (x[k - 1] - x[k]) * (t[k] - t[k - 1])
      if nr = 1
        let r1 = r3
      end
      if nr = 2
        let r2 = r3
      end
      if nr = 3
        break
      end
    end
    let k = k + 1
  end
  let const.ok = 0
  if nr = 3
    let n1 = (r2 - r1) * fin
    let n2 = (r3 - r2) * fin
    let const.ok = (abs(n1 - n) lt tol) & (abs(n2 - n) lt tol)
    echo "count: N $&n at $&fin Hz, periods of $&n1 and $&n2 inputs"
  else
    echo "count: N $&n at $&fin Hz, only $&nr fb rises"
  end

  if job = 0
    * delay: first out rise after td through half the rail, from the clock rise before it
    let x = v(xdiv.out) - v(vdiv) / 2
    let k = 1
    let tout = 0
    while k < length(t)
      if t[k] > td & x[k - 1] < 0 & x[k] >= 0
        let tout = t[k - 1] + x[k - 1] / (x[k - 1] - x[k]) * (t[k] - t[k - 1])
        break
      end
      let k = k + 1
    end
    if tout = 0
      echo "main: div_head's out never rose after the settling time"
      quit 1
    end
    * clock rises repeat every 1/fin from the first
    meas tran tclk0 when v(clk)=$&vhalf rise=1
    let const.delay = tout - tclk0 - floor((tout - tclk0) * fin) / fin
    meas tran iavg avg i(Vdd) from=$&wfrom to=$&wto
    meas tran vrep_avg avg v(vrep) from=$&wfrom to=$&wto
    meas tran vdiv_avg avg v(vdiv) from=$&wfrom to=$&wto
    let const.current = -iavg
    let const.cells = ipass_avg
    let const.vrep_v = vrep_avg
    let const.vdiv_v = vdiv_avg
    if abs(vdiv_avg - vrep_avg) > 0.03
      echo "vdiv $&vdiv_avg V not regulated to vrep $&vrep_avg V"
    end
  end

  * what the count decides, in the const plot
  setplot const
  if job = 0
    let count_ok = ok
    let job = 1
  else
    if job < 4
      * clamp counts; the regulator's highest load
      if n = 17
        let clamp_n17 = ok
      end
      if n = 19
        let clamp_n19 = ok
      end
      if n = 20
        let clamp_n20 = ok
      end
      if ipass_c > iclamp
        let iclamp = ipass_c
      end
      let job = job + 1
    else
      * fmax: grid upward to its first miss, then bisections
      if halved = 0
        if ok
          let lo = fin
          let gi = gi + 1
          if gi = length(grid)
            let job = 5
          end
        else
          let hi = fin
          let halved = 1
          if gi = 0
            * below the grid: from the main point, if it counts
            let lo = fmain * count_ok
            if lo = 0
              let job = 5
            end
          end
        end
      else
        if ok
          let lo = fin
        else
          let hi = fin
        end
        let halved = halved + 1
        if halved > halvings
          let job = 5
        end
      end
    end
  end
end

* ---- dropout: regulator alone, vrep held, its load at 1.2 x fclamp
alterparam part=3
alterparam vreg=$&vrep_v
alterparam iload=$&iclamp
reset
let vstop = vrep_v + 0.02
* no earlier result stands in for a failed one
destroy all
dc Vdd $&vsup $&vstop -0.005
let e = abs(v(vdiv) - v(vdiv)[0])
let vd = v(vdd) - v(vdiv)
let k = 0
let dmin = vd[0]
while k < length(e)
  if e[k] < 0.010
    let dmin = vd[k]
  end
  let k = k + 1
end

* ---- figures
let delay_ps = delay * 1e12
let current_ua = current * 1e6
let cells_ua = cells * 1e6
let overhead_ua = (current - cells) * 1e6
let dropout_mv = dmin * 1000
let rail_load_ua = iclamp * 1e6
let headroom_mv = 1000 * (vsup - vrep_v - dmin)
let fmax_ghz = lo / 1e9
let fclamp_ghz = fclamp / 1e9
let clamp_count_ok = clamp_n17 & clamp_n19 & clamp_n20
echo "delay_ps = $&delay_ps"
echo "current_ua = $&current_ua"
echo "cells_ua = $&cells_ua"
echo "overhead_ua = $&overhead_ua"
echo "vrep_v = $&vrep_v"
echo "vdiv_v = $&vdiv_v"
echo "dropout_mv = $&dropout_mv"
echo "rail_load_ua = $&rail_load_ua"
echo "headroom_mv = $&headroom_mv"
echo "fmax_ghz = $&fmax_ghz"
echo "fclamp_ghz = $&fclamp_ghz"
echo "clamp_count_n17 = $&clamp_n17"
echo "clamp_count_n19 = $&clamp_n19"
echo "clamp_count_n20 = $&clamp_n20"
echo "clamp_count_ok = $&clamp_count_ok"
echo "count_ok = $&count_ok"
quit
.endc
.end
