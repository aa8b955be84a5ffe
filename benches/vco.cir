* ---------------------------------------------------------------------------------------------
* vco.cir: every band across the control window
* ---------------------------------------------------------------------------------------------
* ---- supplies: the oscillator's own, for its power
Vddv vddv 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Vbias_en ben 0 {vdd}
Ven en 0 {vdd}

* ---- control voltage: twelve levels, falling (the fastest last, so its crossings exist before
*      the end); each settles, then holds a 12 ns window of two or more periods down to 0.25 GHz.
*      Settles: 12 ns from start-up and after 75 mV or more (vr settles in about 3 ns), 6 ns after
*      25 mV. Levels: vslow 1.10, vhi 1.00, vmid 0.75, vlo 0.50 (each +-25 mV for local Kvco),
*      vfast 0.40, and 0.38, the pump's clamp, where the divider counts code 0.
*      Times in this spelling: another spelling of the same instants moves crossings by fs.
Vctrl vctrl 0 pwl 0 1.10
+ 3.2000e-08 1.10  3.2200e-08 1.025
+ 5.6000e-08 1.025 5.6200e-08 1.00
+ 7.4000e-08 1.00  7.4200e-08 0.975
+ 9.2000e-08 0.975 9.2200e-08 0.775
+ 1.1600e-07 0.775 1.1620e-07 0.75
+ 1.3400e-07 0.75  1.3420e-07 0.725
+ 1.5200e-07 0.725 1.5220e-07 0.525
+ 1.7600e-07 0.525 1.7620e-07 0.50
+ 1.9400e-07 0.50  1.9420e-07 0.475
+ 2.1200e-07 0.475 2.1220e-07 0.40
+ 2.3600e-07 0.40  2.3620e-07 0.38

* ---- band code, five bits: set by the .control loop
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

* ---- bias block feeds ivco; its other outputs into 1k
Xbias ben irefcp ivco irefrep irefldo vmidb vfastb vslowb vlob vhib vddb vss bias
Vcp irefcp_s 0 {vdd}
Rcp irefcp irefcp_s 1k
Vrep irefrep_s 0 {vdd}
Rrep irefrep irefrep_s 1k
Vldo irefldo_s 0 {vdd}
Rldo irefldo irefldo_s 1k

* ---- oscillator under test
Xvco vctrl ivco b0 b1 b2 b3 b4 en out vddv vss vco
* load: outbuf and divider clock input (a literal: as a .param it reads 1 ulp off)
Cload out vss 30f
* ring held for the operating point
.ic v(xvco.n1)=0
.options method=trap

* ---- to the .control loop
.csparam vdd={vdd} half={vdd/2}

.control
* bands; crossings timed a level; time steps a cycle
let nband = 32
let nmax = 8
let nsteps = 50
* first bands' step, in 0.1 ps: 50 a cycle up to 2.5 GHz
let kst0 = 80
* band k's step from band k - 2's fastest level: codes slow as they rise
let lag = 2
* each level's window: its start plus its settle
compose tw values 20n 44n 62n 80n 104n 122n 140n 164n 182n 200n 224n 242n
let twin = 12n
* level of duty and power: vmid
let imid = 5
let nlev = length(tw)
let fmax = vector(nband)
set wr_singlescale
let code = 0
while code < nband
  * ---- step in 0.1 ps, floored
  if code < lag
    let kst = kst0
  else
    let kst = floor(1 / (nsteps * fmax[code - lag]) / 1e-13)
  end
  let again = 1
  let tries = 0
  while again > 0
    * ---- fresh circuit, then the code's bits
    *      by alter: 1.71 reads as a literal does ({vdd*b} reads 1 ulp off)
    reset
    let bit = 0
    let div = 1
    while bit < 5
      let vb = vdd * (floor(code / div) - 2 * floor(code / (2 * div)))
      alter vb$&bit = $&vb
      let bit = bit + 1
      let div = 2 * div
    end
    * step as four digits and an exponent (8.000e-12 as 8000e-15): one spelling, one double
    if kst < 100
      let kdig = 100 * kst
      set ex = "e-15"
    else
      if kst < 1000
        let kdig = 10 * kst
        set ex = "e-14"
      else
        let kdig = kst
        set ex = "e-13"
      end
    end
    set kd = "$&kdig"
    set tstep = "$kd$ex"
    save v(out) i(vddv) v(vctrl)
    * stop: 8 crossings down to 0.29 GHz after the last window
    tran $tstep 2.7000e-07 0 $tstep
    * ---- frequency a level: whole periods from the first rise in the window
    *      (working measures print to /dev/null: the post script prints the figures)
    let lv = vector(nlev)
    let fr = vector(nlev)
    let i = 0
    while i < nlev
      let t1 = tw[i]
      let t2 = t1 + twin
      let vl = -1
      meas tran vl find v(vctrl) at=$&t1 > /dev/null
      let lv[i] = vl
      let r1 = -1
      meas tran r1 when v(out)=$&half rise=1 td=$&t1 > /dev/null
      if r1 < 0
        echo "Error: band $&code level $&i: no rising crossing"
        quit 1
      end
      let n = 2
      let nuse = 0
      let puse = 0
      while n <= nmax
        let pn = -1
        meas tran pn trig v(out) val=$&half rise=1 td=$&t1 targ v(out) val=$&half rise=$&n td=$&t1 > /dev/null
        if pn < 0
          echo "Error: band $&code level $&i: crossing $&n not measured"
          quit 1
        end
        if r1 + pn > t2
          break
        end
        let nuse = n
        let puse = pn
        let n = n + 1
      end
      if nuse < 3
        echo "Error: band $&code level $&i: fewer than 2 whole cycles"
        quit 1
      end
      let fr[i] = (nuse - 1) / puse
      let i = i + 1
    end
    * ---- 50 steps a cycle at the fastest level, else once more at a finer step
    let fbest = vecmax(fr)
    let kneed = floor(1 / (nsteps * fbest) / 1e-13)
    let again = 0
    if kst > kneed
      if tries > 0
        echo "Error: band $&code: fewer than 50 steps a cycle at $&fbest Hz"
        quit 1
      end
      echo "band $&code: $&fbest Hz, run again at a finer step"
      let kst = floor(1 / (nsteps * 1.02 * fbest) / 1e-13)
      let tries = 1
      let again = 1
    end
  end
  let fmax[code] = fbest
  * ---- duty and power at vmid
  let t1 = tw[imid]
  let t2 = t1 + twin
  let per = 1 / fr[imid]
  let rises = vector(nmax)
  let falls = vector(nmax)
  let nr = 0
  let nf = 0
  let n = 1
  while n <= nmax
    let tr = -1
    meas tran tr when v(out)=$&half rise=$&n td=$&t1 > /dev/null
    let tf = -1
    meas tran tf when v(out)=$&half fall=$&n td=$&t1 > /dev/null
    if tr > 0
      if tr <= t2
        let rises[nr] = tr
        let nr = nr + 1
      end
    end
    if tf > 0
      if tf <= t2
        let falls[nf] = tf
        let nf = nf + 1
      end
    end
    let n = n + 1
  end
  * high time: each rise but the last to the next fall, within a period
  let hsum = 0
  let nh = 0
  let k = 0
  while k < nr - 1
    let j = 0
    let found = 0
    while j < nf
      if found = 0
        if falls[j] > rises[k]
          let found = 1
          if falls[j] < rises[k] + per
            let hsum = hsum + falls[j] - rises[k]
            let nh = nh + 1
          end
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  if nh < 1
    echo "Error: band $&code: no falling edge at vmid"
    quit 1
  end
  let ivdd = 0
  meas tran ivdd avg i(vddv) from=$&t1 to=$&t2 > /dev/null
  * ---- tuning table, and duty and power, a row a band
  let band = code + 0 * lv
  setscale band
  wrdata vco_tuning.dat lv fr
  let bandm = code + vector(1)
  let duty = 100 * hsum / nh / per
  let power = -ivdd * vdd * 1e3
  setscale bandm
  wrdata vco_vmid.dat duty power
  set appendwrite
  let kps = kst / 10
  echo "band $&code: step $&kps ps"
  destroy all
  let code = code + 1
end
quit
.endc
.end
