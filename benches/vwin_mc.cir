* ---------------------------------------------------------------------------------------------
* vwin_mc.cir: window comparators' trip points and hysteresis
* ---------------------------------------------------------------------------------------------
* output threshold: half of vdd; plan levels: vlo 0.50 V, vhi 1.00 V
.param v50={0.5*vdd} vlo0=0.50 vhi0=1.00
* slow ramps: 2 mV/us, 50 mV each side of a level (hysteresis 0.3 mV over a 1 mV/us ramp's, tt)
.param rate=2e3 span=0.05 tslow={2*span/rate}
* window comparators' outputs: one gate each
.param cwin=5f

* ---- bias block's own vlo and vhi; its current outputs to vdd
Vdd vdd 0 {vdd}
Ven en  0 {vdd}
XB en vdd vdd vdd vdd vmid vfast vslow vlo vhi vdd 0 bias
Vdw vddw 0 {vdd}
XW vctrl vlo vhi below above vddw 0 vwin
Cb below 0 {cwin}
Ca above 0 {cwin}

* ---- vctrl: 0.80 V while the bias settles (4 us), then up and down through vhi, down and up
*      through vlo, each slow part 50 mV either side of the plan's level
.param t1=4u t2={t1+tslow} t3={t2+tslow} t4={t3+4u} t5={t4+tslow} t6={t5+tslow}
Vc vctrl 0 pwl(0 0.8 2u 0.8 {t1} {vhi0-span} {t2} {vhi0+span} {t3} {vhi0-span}
+ {t4} {vlo0+span} {t5} {vlo0-span} {t6} {vlo0+span})

.options method=trap
* 20 ns steps: 0.08 mV of vctrl at 4 mV/us
.tran 20n {t6} 0 20n

* ---- trip points: above rises with vctrl rising (acts), falls with it falling (releases);
*      below rises with vctrl falling (acts), falls with it rising (releases)
.meas tran vhr find v(vctrl) when v(above)={v50} rise=1 td={t1}
.meas tran vhf find v(vctrl) when v(above)={v50} fall=1 td={t2}
.meas tran vlf find v(vctrl) when v(below)={v50} rise=1 td={t4}
.meas tran vlr find v(vctrl) when v(below)={v50} fall=1 td={t5}
* levels the comparators see, over each slow part
.meas tran vhi_v avg v(vhi) from={t1} to={t3}
.meas tran vlo_v avg v(vlo) from={t4} to={t6}
.meas tran vwin_hi_trip_v param='vhr'
.meas tran vwin_lo_trip_v param='vlf'
.meas tran vwin_hyst_hi_mv param='(vhr - vhf) * 1e3'
.meas tran vwin_hyst_lo_mv param='(vlr - vlf) * 1e3'
* the narrower of the two
.meas tran vwin_hyst_mv param='(vwin_hyst_hi_mv + vwin_hyst_lo_mv - abs(vwin_hyst_hi_mv - vwin_hyst_lo_mv)) / 2'
* acting trip points against the plan's 0.50 and 1.00 V: comparators and bias levels together
.meas tran ehi param='abs(vhr - vhi0) * 1e3'
.meas tran elo param='abs(vlf - vlo0) * 1e3'
.meas tran vwin_offset_mv param='(ehi + elo + abs(ehi - elo)) / 2'
* against the levels seen: the comparators alone
.meas tran chi param='abs(vhr - vhi_v) * 1e3'
.meas tran clo param='abs(vlf - vlo_v) * 1e3'
.meas tran vwin_cmp_offset_mv param='(chi + clo + abs(chi - clo)) / 2'
.end
