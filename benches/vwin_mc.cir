* ---------------------------------------------------------------------------------------------
* vwin_mc.cir: window comparators' trip points and hysteresis
* ---------------------------------------------------------------------------------------------
* output threshold: half of vdd; plan levels: vlo 0.50 V, vhi 1.00 V
.param v50={0.5*vdd} vlo0=0.50 vhi0=1.00
* slow ramps: 2 mV/us, 30 mV either side of the level the comparator sees (its offset
* under mismatch stays within about 12 mV); hysteresis reads 0.3 mV over a 1 mV/us ramp's (tt)
.param rate=2e3 span=0.03 tslow={2*span/rate}
* window comparators' outputs: one gate each
.param cwin=5f

* ---- bias block's own levels; its current outputs to vdd
Vdd vdd 0 {vdd}
Ven en  0 {vdd}
XB en vdd vdd vdd vdd vmid vfast vslow vlo vhi vdd 0 bias
Vdw vddw 0 {vdd}
XW vctrl vlo vhi below above vddw 0 vwin
Cb below 0 {cwin}
Ca above 0 {cwin}

* ---- vctrl: 0.2 V under vhi while the bias settles (4 us), up and down through vhi, 4 us to
*      vlo, down and up through vlo; each slow part centred on the level the comparator sees,
*      taken from the operating point first (the bias levels move by tens of mV under mismatch;
*      a source that followed the live level would also follow the comparator's kick on it)
.param lhi=1.00 llo=0.50
.param t1=4u t2={t1+tslow} t3={t2+tslow} t4={t3+4u} t5={t4+tslow} t6={t5+tslow}
Vc vctrl 0 pwl(0 {lhi-0.2} 2u {lhi-0.2} {t1} {lhi-span} {t2} {lhi+span} {t3} {lhi-span}
+ {t4} {llo+span} {t5} {llo-span} {t6} {llo+span})
.csparam v50={v50} vlo0={vlo0} vhi0={vhi0} t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}

.options method=trap

.control
* ---- the levels at the operating point (vctrl 0.2 V under vhi: both outputs low)
op
let lh = v(vhi)
let ll = v(vlo)
alterparam lhi = $&lh
alterparam llo = $&ll
reset
* 20 ns steps: 0.04 mV of vctrl at 2 mV/us; t6 = 128 us
tran 20n 128u 0 20n
* ---- trip points: above rises with vctrl rising (acts), falls with it falling (releases);
*      below rises with vctrl falling (acts), falls with it rising (releases)
meas tran vhr find v(vctrl) when v(above)=$&v50 rise=1 td=$&t1
meas tran vhf find v(vctrl) when v(above)=$&v50 fall=1 td=$&t2
meas tran vlf find v(vctrl) when v(below)=$&v50 rise=1 td=$&t4
meas tran vlr find v(vctrl) when v(below)=$&v50 fall=1 td=$&t5
* levels the comparators see, and the window's edges, over each slow part
meas tran vhi_v avg v(vhi) from=$&t1 to=$&t3
meas tran vlo_v avg v(vlo) from=$&t4 to=$&t6
meas tran vslow_v avg v(vslow) from=$&t1 to=$&t3
meas tran vfast_v avg v(vfast) from=$&t4 to=$&t6
let vwin_hi_trip_v = vhr
let vwin_lo_trip_v = vlf
let vwin_hyst_hi_mv = (vhr - vhf) * 1e3
let vwin_hyst_lo_mv = (vlr - vlf) * 1e3
* the narrower of the two
let vwin_hyst_mv = (vwin_hyst_hi_mv + vwin_hyst_lo_mv - abs(vwin_hyst_hi_mv - vwin_hyst_lo_mv)) / 2
* acting trip points against the plan's 1.00 and 0.50 V: comparators and bias levels together
let ehi = abs(vhr - vhi0) * 1e3
let elo = abs(vlf - vlo0) * 1e3
let vwin_offset_mv = (ehi + elo + abs(ehi - elo)) / 2
* against the levels seen: the comparators alone
let chi = abs(vhr - vhi_v) * 1e3
let clo = abs(vlf - vlo_v) * 1e3
let vwin_cmp_offset_mv = (chi + clo + abs(chi - clo)) / 2
* acting trip points to the bias block's window edges (vslow, vfast), the nearer
let mhi = (vslow_v - vhr) * 1e3
let mlo = (vlf - vfast_v) * 1e3
let vwin_margin_mv = (mhi + mlo - abs(mhi - mlo)) / 2
print vwin_hi_trip_v vwin_lo_trip_v vwin_hyst_hi_mv vwin_hyst_lo_mv vwin_hyst_mv
print vwin_offset_mv vwin_cmp_offset_mv vwin_margin_mv
quit
.endc
.end
