* ---------------------------------------------------------------------------------------------
* head.cir: drawn divider head's speed over the clamp frequency
* ---------------------------------------------------------------------------------------------
* the head from the netlist (drawn, extracted); the rest from their schematics
.include $ROOT/spice/div_tail.spice
.include $ROOT/spice/lvlup.spice
.include $ROOT/spice/replica.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
* a deck with .if keeps every kit model
.include $ROOT/benches/kit_unused.spice
* circuit: 1 replica alone, 2 oscillator at the clamp, 3 regulator alone, 4 divider
.param part=4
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
* ratio search: 1.2 first, a 0.2 grid to the first change, halved twice (0.05)
.param start=1.2 halvings=2
* fb threshold, fixed
.param vfb=0.9
.csparam vsup={vdd} ua_ghz={ua_ghz} tol={tol} vfb={vfb} start={start} halvings={halvings}

* every part: options stay set across reset; klu about 1.2 times faster; reltol 1e-3 for counts
.options method=trap klu reltol=1e-3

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
* ratio grid upward to the first miss, downward to the first pass
compose up values 1.4 1.6 1.8 2.0
compose down values 1.0 0.8 0.6 0.4
let vhalf = vsup / 2
let vrep0 = 0
let fclamp = 0
let fin = 0
let n = 0
let td = 0
let tstop = 0
let tstep = 0
let il = 0
let ok = 0
let lo = 0
let hi = 0
let r = 0
let dir = 0
let gi = 0
let halved = 0
let done = 0
let hr17 = 0
let hr19 = 0
let hr20 = 0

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

* ---- highest ratio over fclamp that counts, for each N
foreach nn 17 19 20
  setplot const
  let n = $nn
  let r = start
  let lo = 0
  let hi = 0
  let dir = 0
  let gi = 0
  let halved = 0
  let done = 0
  while done = 0
    let fin = r * fclamp
    * rail settles from its .ic
    let td = 30n + 10 / fin
    let tstop = td + (3 * n + 4) / fin
    let tstep = 1 / fin / 50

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
    save v(fb)
    tran $&tstep $&tstop 0 $&tstep
    delete all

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
      echo "count: N $&n at $&r x fclamp, periods of $&n1 and $&n2 inputs"
    else
      echo "count: N $&n at $&r x fclamp, only $&nr fb rises"
    end

    * search: start, the grid to the first change, then halvings
    setplot const
    if dir = 0
      if ok
        let lo = r
        let dir = 1
        let r = up[0]
      else
        let hi = r
        let dir = -1
        let r = down[0]
      end
    else
      if dir = 1
        if ok
          let lo = r
          let gi = gi + 1
          if gi = length(up)
            * the grid's top: at least this
            let done = 1
          else
            let r = up[gi]
          end
        else
          let hi = r
          let dir = 2
        end
      else
        if dir = -1
          if ok
            let lo = r
            let dir = 2
          else
            let hi = r
            let gi = gi + 1
            if gi = length(down)
              * nothing counts: ratio 0
              let done = 1
            else
              let r = down[gi]
            end
          end
        else
          if ok
            let lo = r
          else
            let hi = r
          end
          let halved = halved + 1
        end
      end
    end
    if dir = 2 & done = 0
      if halved < halvings
        let r = floor(5e5 * (lo + hi) + 0.5) / 1e6
      else
        let done = 1
      end
    end
  end
  echo "N $&n: highest $&lo x fclamp"
  if n = 17
    let hr17 = lo
  end
  if n = 19
    let hr19 = lo
  end
  if n = 20
    let hr20 = lo
  end
end

* ---- figures
setplot const
* lowest over N of each N's highest ratio
let clamp_ratio = hr17
if hr19 < clamp_ratio
  let clamp_ratio = hr19
end
if hr20 < clamp_ratio
  let clamp_ratio = hr20
end
let fclamp_ghz = fclamp / 1e9
let fhigh_n17_ghz = hr17 * fclamp / 1e9
let fhigh_n19_ghz = hr19 * fclamp / 1e9
let fhigh_n20_ghz = hr20 * fclamp / 1e9
echo "clamp_ratio = $&clamp_ratio"
echo "fclamp_ghz = $&fclamp_ghz"
echo "fhigh_n17_ghz = $&fhigh_n17_ghz"
echo "fhigh_n19_ghz = $&fhigh_n19_ghz"
echo "fhigh_n20_ghz = $&fhigh_n20_ghz"
quit
.endc
.end
