* ---------------------------------------------------------------------------------------------
* pump.cir: charge pump, PFD and clamp
* ---------------------------------------------------------------------------------------------
* 50 MHz reference, 100 ps edges; ref rises 10 ns into each cycle
.param tper=20n tedge=100p thigh=9.9n tref=10n
* the plan's filter: R 12.5 kOhm to C1 65 pF, C2 1.6 pF, both to vdd
.param rfil=12.5k c1fil=65p c2fil=1.6p
* mid-window: filter start, DC point
.param vstart=0.75
* loaded PFD: outputs as the pump's switch gates
.param cgate=15f
* pump code (Icp = code x 5 uA): 8, the band table's middle
.param b0=0 b1=0 b2=0 b3=1
* fb schedule start; 1 s: fb stays low
.param tsched=0
* DC points: pin and input hold, 1 mOhm; open (1 TOhm) in transients
.param rpin=1e12 rhold=1e12
.csparam vddc={vdd}
.csparam vstartc={vstart}

Vdd vdd 0 {vdd}
* PFD and pump supply: the power figure
Vdp vdp 0 {vdd}
Ven ben 0 {vdd}

* ---- reference, and fb by the offset schedule (ref leads fb by the offset)
* cycle        0  1  2   3   4  5  6  7   8    9
* offset, ns   0  0  -5  -5  5  5  1  -1  0.3  -0.3
* read         power and reset width in 1; polarity in 2-3 and 4-5; offsets in 3, 5, 6-9
Vref ref 0 pulse(0 {vdd} {tref} {tedge} {tedge} {thigh} {tper})
Vfb fb 0 pwl(0 0
+ {tsched+10n} 0 {tsched+10.1n} {vdd} {tsched+20n} {vdd} {tsched+20.1n} 0
+ {tsched+30n} 0 {tsched+30.1n} {vdd} {tsched+40n} {vdd} {tsched+40.1n} 0
+ {tsched+45n} 0 {tsched+45.1n} {vdd} {tsched+55n} {vdd} {tsched+55.1n} 0
+ {tsched+65n} 0 {tsched+65.1n} {vdd} {tsched+75n} {vdd} {tsched+75.1n} 0
+ {tsched+95n} 0 {tsched+95.1n} {vdd} {tsched+105n} {vdd} {tsched+105.1n} 0
+ {tsched+115n} 0 {tsched+115.1n} {vdd} {tsched+125n} {vdd} {tsched+125.1n} 0
+ {tsched+131n} 0 {tsched+131.1n} {vdd} {tsched+141n} {vdd} {tsched+141.1n} 0
+ {tsched+149n} 0 {tsched+149.1n} {vdd} {tsched+159n} {vdd} {tsched+159.1n} 0
+ {tsched+170.3n} 0 {tsched+170.4n} {vdd} {tsched+180.3n} {vdd} {tsched+180.4n} 0
+ {tsched+189.7n} 0 {tsched+189.8n} {vdd} {tsched+199.7n} {vdd} {tsched+199.8n} 0)

* ---- front end: PFD, pump, filter; bias block on vdd
xpfd ref fb up upb dn dnb vdp 0 pfd
xbias ben ib ivco irep ildo vmid vfast vslow vlo vhi vdd 0 bias
* unused bias outputs sink from vdd
Vivco ivco vdd 0
Virep irep vdd 0
Vildo ildo vdd 0
Vc0 c0 0 {b0*vdd}
Vc1 c1 0 {b1*vdd}
Vc2 c2 0 {b2*vdd}
Vc3 c3 0 {b3*vdd}
* hold inputs 0: hold driver off
xcp up upb dn dnb c0 c1 c2 c3 0 0 vmid vfast vslow ib vcp vdp 0 cp
* pump current: into vctrl is positive
Vsense vcp vctrl 0
Rfil vctrl nf {rfil}
C1fil nf vdd {c1fil}
C2fil vctrl vdd {c2fil}
.ic v(vctrl)={vstart} v(nf)={vstart}

* ---- loaded PFD: the reset width and offsets without the pump
xpfdl ref fb ul ulb dl dlb vdd 0 pfd
Cul ul 0 {cgate}
Culb ulb 0 {cgate}
Cdl dl 0 {cgate}
Cdlb dlb 0 {cgate}

* ---- DC points: vctrl pinned, pump inputs held
Vpin vpin 0 {vstart}
Rpin vpin vctrl {rpin}
* hp high: UP held; hn high: DN held
Vhp hp 0 0
Vhn hn 0 0
Rhu hp up {rhold}
Rhdb hp dnb {rhold}
Rhub hn upb {rhold}
Rhd hn dn {rhold}

.options klu

.control
let vh = vddc / 2

* ---- front end at 10 ps: the reset width within 0.3% of a 4 ps step
tran 10p 204n
* PFD and pump, idle at code 8: one whole cycle after the first
meas tran ip avg i(Vdp) from=20n to=40n
let cp_power_uw = abs(ip) * vddc * 1e6
* reset width: the loaded PFD's pulses at zero offset
meas tran ur trig v(ul) val=$&vh rise=1 td=20n targ v(ul) val=$&vh fall=1 td=20n
meas tran dr trig v(dl) val=$&vh rise=1 td=20n targ v(dl) val=$&vh fall=1 td=20n
let pfd_reset_ps = 1e12 * ((ur lt dr) * ur + (ur ge dr) * dr)
* polarity: vctrl before and after two cycles each way
meas tran v0 find v(vctrl) at=43n
meas tran v1 find v(vctrl) at=83n
meas tran v2 find v(vctrl) at=123n
echo "polarity: fb leading $&v0 -> $&v1 V; ref leading $&v1 -> $&v2 V"
let pol_ok = (v1 gt v0 + 0.002) * (v2 lt v1 - 0.002)
* offsets: net UP-DN time over each cycle, within 20% + 50 ps of the offset
compose cyc values 3 5 6 7 8 9
let pfd_ok = 1
let k = 0
foreach off -5 5 1 -1 0.3 -0.3
  let o = $off
  let ta = 20n * cyc[k] + 3n
  let tb = ta + 20n
  meas tran su integ v(ul) from=$&ta to=$&tb
  meas tran sd integ v(dl) from=$&ta to=$&tb
  let net = (su - sd) / vddc * 1e9
  let good = ((net gt 0) eq (o gt 0)) * (abs(net - o) le 0.2 * abs(o) + 0.05)
  echo "pfd offset $&o ns: net up-dn $&net ns, good $&good"
  let pfd_ok = pfd_ok * good
  let k = k + 1
end
echo "cp_power_uw = $&cp_power_uw"
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_ok = $&pfd_ok"
echo "pol_ok = $&pol_ok"

* ---- clamp: ref rises once at 20 ns, fb stays low: UP held at code 15
alterparam tref=20n
alterparam thigh=1
alterparam tper=2
alterparam tsched=1
alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
* dip and response at 20 ps (the dip comes 21 to 25 ns after UP starts)
tran 20p 120n
wrdata clamp_fine.txt v(vctrl)
* settled level and vfast over 3 us; 1 ns steps: both as at 200 ps within 0.1 uV
tran 1n 3u
wrdata clamp_long.txt v(vctrl)
wrdata clamp_vfast.txt v(vfast)

* ---- net charge at zero offset: code 9, vctrl pinned, cycle 1 (edges at 30 ns)
* levels 0.50, 0.75, 1.00 V; figure: the largest magnitude, into vctrl positive
alterparam tref=10n
alterparam thigh=9.9n
alterparam tper=20n
alterparam tsched=0
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam rpin=1m
* each tran makes a new plot: the worst kept in a variable
set qworst = 0
foreach lvl 0.50 0.75 1.00
  alterparam vstart=$lvl
  reset
  tran 10p 42n
  meas tran qz integ i(Vsense) from=22n to=42n
  let qfc = qz * 1e15
  echo "net charge at $lvl V: $&qfc fC"
  if abs(qfc) > abs($qworst)
    set qworst = "$&qfc"
  end
end
echo "net_charge_fc = $qworst"

* ---- DC points: each code with UP held, then DN held
alterparam vstart=0.75
alterparam rpin=1m
alterparam rhold=1m
reset
* codes off the band table: at vstart only
foreach code 01 02 04 15
  let c = $code
  alter Vc0 dc = vddc * (c - 2 * floor(c / 2))
  alter Vc1 dc = vddc * (floor(c / 2) - 2 * floor(c / 4))
  alter Vc2 dc = vddc * (floor(c / 4) - 2 * floor(c / 8))
  alter Vc3 dc = vddc * floor(c / 8)
  alter Vhp dc = vddc
  alter Vhn dc = 0
  op
  let iup = -i(Vsense) * 1e6
  echo "icp_up_ua_c$code = $&iup"
  alter Vhp dc = 0
  alter Vhn dc = vddc
  op
  let idn = i(Vsense) * 1e6
  echo "icp_dn_ua_c$code = $&idn"
end
* the band table's codes (rtl/icp_table.mem): over the window, 0.40 to 1.10 V
foreach code 06 07 08 09 10 11
  let c = $code
  alter Vc0 dc = vddc * (c - 2 * floor(c / 2))
  alter Vc1 dc = vddc * (floor(c / 2) - 2 * floor(c / 4))
  alter Vc2 dc = vddc * (floor(c / 4) - 2 * floor(c / 8))
  alter Vc3 dc = vddc * floor(c / 8)
  alter Vhp dc = vddc
  alter Vhn dc = 0
  dc Vpin 0.40 1.10 0.05
  wrdata pump_up_c{$code}.txt i(Vsense)
  meas dc iu find i(Vsense) at=$&vstartc
  let iup = -iu * 1e6
  echo "icp_up_ua_c$code = $&iup"
  alter Vhp dc = 0
  alter Vhn dc = vddc
  dc Vpin 0.40 1.10 0.05
  wrdata pump_dn_c{$code}.txt i(Vsense)
  meas dc id find i(Vsense) at=$&vstartc
  let idn = id * 1e6
  echo "icp_dn_ua_c$code = $&idn"
end
quit
.endc
.end
