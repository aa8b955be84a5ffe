* ---------------------------------------------------------------------------------------------
* blocks.cir: window comparators, output buffer, reference buffer
* ---------------------------------------------------------------------------------------------
* edge levels: 10, 50 and 90% of vdd
.param v10={0.1*vdd} v50={0.5*vdd} v90={0.9*vdd}
* outbuf: 1 GHz, 50 ps edges, fourteen periods; cycles 5 to 12 read
.param fob=1e9 tob=0.2n nob=14
* outbuf load: 200 fF; refbuf load: 20 fF
.param cob=200f crb=20f
* window comparators' outputs: one gate each
.param cwin=5f
.csparam vsup={vdd} v10={v10} v50={v50} v90={v90}

* ---- vwin: slow vctrl ramps through the bias block's own vlo and vhi
Vdd vdd  0 {vdd}
Ven en   0 {vdd}
XB en vdd vdd vdd vdd vmid vfast vslow vlo vhi vdd 0 bias
Vdw vddw 0 {vdd}
XW vctrl vlo vhi below above vddw 0 vwin
* hi pass 0.95, 1.13, 0.95 V; lo pass 0.55, 0.37, 0.55 V; 4 mV/us on the slow parts
* 1.13 and 0.37 V: past vhi and vlo where the bias levels run 6% high or 8% low
Vc vctrl 0 pwl(0 0.8 2u 0.95 47u 1.13 92u 0.95 94u 0.8 96u 0.55 141u 0.37 186u 0.55 188u 0.8)
Cb below 0 {cwin}
Ca above 0 {cwin}

* ---- outbuf: square wave into its load
Vdo vddo 0 {vdd}
Vob obin 0 pulse(0 {vdd} {tob} 50p 50p {0.5/fob-50p} {1/fob} {nob})
XO obin obout vddo 0 outbuf
Cob obout 0 {cob}

* ---- refbuf: slow triangle (thresholds), then two 50 MHz periods with 500 ps edges
Vdr vddr 0 {vdd}
Vrb rbin 0 pwl(0 0 1u {vdd} 2u 0 2.02u 0 2.0205u {vdd} 2.0305u {vdd} 2.031u 0 2.04u 0
+ 2.0405u {vdd} 2.0505u {vdd} 2.051u 0 2.06u 0)
XR rbin rbout vddr 0 refbuf
Crb rbout 0 {crb}

.options method=trap

.control
* ---- outbuf: eight whole input periods
tran 2p 14n 0 2p
let nk = 0
let hsum = 0
let rsum = 0
let fsum = 0
* edge times stay out of the figures (> /dev/null); a failed one still says so
foreach k 5 6 7 8 9 10 11 12
  meas tran r1_$k when v(obout)=$&v10 rise=$k > /dev/null
  meas tran r2_$k when v(obout)=$&v90 rise=$k > /dev/null
  meas tran f1_$k when v(obout)=$&v90 fall=$k > /dev/null
  meas tran f2_$k when v(obout)=$&v10 fall=$k > /dev/null
  meas tran u_$k when v(obout)=$&v50 rise=$k > /dev/null
  meas tran d_$k when v(obout)=$&v50 fall=$k > /dev/null
  * high time: rise to the fall after it
  let high = d_$k - u_$k
  if high <= 0
    echo "outbuf: fall $k before rise $k"
    quit 1
  end
  let hsum = hsum + high
  let rsum = rsum + r2_$k - r1_$k
  let fsum = fsum + f2_$k - f1_$k
  let nk = nk + 1
end
meas tran u_13 when v(obout)=$&v50 rise=13 > /dev/null
meas tran ib avg i(Vdo) from=4.2n to=12.2n > /dev/null
let duty_pct = 100 * hsum / (u_13 - u_5)
let rise_ps = 1e12 * rsum / nk
let fall_ps = 1e12 * fsum / nk
let power_mw = -ib * vsup * 1e3
print duty_pct rise_ps fall_ps power_mw

* ---- refbuf: thresholds on the triangle, delays on the second pulse
tran 10p 2.06u 0 20p
meas tran vtr find v(rbin) when v(rbout)=$&v50 rise=1
meas tran vtf find v(rbin) when v(rbout)=$&v50 fall=1
meas tran dr trig v(rbin) val=$&v50 rise=2 targ v(rbout) val=$&v50 rise=2
meas tran df trig v(rbin) val=$&v50 fall=2 targ v(rbout) val=$&v50 fall=2
meas tran ibr avg i(Vdr) from=2.02u to=2.06u
if dr <= 0 | df <= 0
  echo "refbuf: output edge before its input edge"
  quit 1
end
let refbuf_vth_rise_v = vtr
let refbuf_vth_fall_v = vtf
* the slower edge
let refbuf_delay_ps = 1e12 * (dr + df + abs(dr - df)) / 2
let refbuf_power_mw = -ibr * vsup * 1e3
print refbuf_vth_rise_v refbuf_vth_fall_v refbuf_delay_ps refbuf_power_mw

* ---- vwin: trip points, both ways through each level
tran 10n 188u 0 10n
meas tran vhr find v(vctrl) when v(above)=$&v50 rise=1
meas tran vhf find v(vctrl) when v(above)=$&v50 fall=1
meas tran vlf find v(vctrl) when v(below)=$&v50 rise=1
meas tran vlr find v(vctrl) when v(below)=$&v50 fall=1
meas tran vhilev avg v(vhi) from=2u to=92u
meas tran vlolev avg v(vlo) from=96u to=186u
meas tran iddw avg i(Vdw) from=2u to=188u
let vwin_lo_trip_v = vlf
let vwin_hi_trip_v = vhr
let vwin_hyst_hi_mv = (vhr - vhf) * 1e3
let vwin_hyst_lo_mv = (vlr - vlf) * 1e3
* the narrower of the two
let vwin_hyst_mv = (vwin_hyst_hi_mv + vwin_hyst_lo_mv - abs(vwin_hyst_hi_mv - vwin_hyst_lo_mv)) / 2
let vwin_power_mw = -iddw * vsup * 1e3
print vwin_lo_trip_v vwin_hi_trip_v vwin_hyst_hi_mv vwin_hyst_lo_mv vwin_hyst_mv vwin_power_mw
quit
.endc
.end
