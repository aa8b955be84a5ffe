* ---------------------------------------------------------------------------------------------
* pump_match.cir: pump UP/DN mismatch over the window
* ---------------------------------------------------------------------------------------------
* codes: the band table's 6 to 11 (rtl/icp_table.mem); 9 locks at tt
Vdd vdd 0 {vdd}
Ven ben 0 {vdd}
* bias block: pump reference into ib; other outputs to vdd
Xbias ben ib ivco irep ildo vmid vfast vslow vlo vhi vdd 0 bias
Vivco ivco vdd 0
Virep irep vdd 0
Vildo ildo vdd 0

* one pump, hold off; vctrl held by Vc
Xcp up upb dn dnb c0 c1 c2 c3 0 0 vmid vfast vslow ib vctrl vdd 0 cp
Vc vctrl 0 0.75

* state: Vsu 1 is UP on, 0 is DN on; the other current idles in vbuf
Vsu su 0 0
Bup up 0 v=v(su)*v(vdd)
Bupb upb 0 v=(1-v(su))*v(vdd)
Bdn dn 0 v=(1-v(su))*v(vdd)
Bdnb dnb 0 v=v(su)*v(vdd)
* code bits from one source
Vcode code 0 9
Bc0 c0 0 v=v(vdd)*(v(code)-2*floor(v(code)/2))
Bc1 c1 0 v=v(vdd)*(floor(v(code)/2)-2*floor(v(code)/4))
Bc2 c2 0 v=v(vdd)*(floor(v(code)/4)-2*floor(v(code)/8))
Bc3 c3 0 v=v(vdd)*(floor(v(code)/8)-2*floor(v(code)/16))

* figure: worst 200 |Iup - Idn| / (|Iup| + |Idn|), percent; 200 when a current reverses
* inner: at 0.75 and 1.10 V, clear of the clamp's onset near vfast
.control
let worst = 0
let inner = 0
let worst_code = 0
let worst_v = 0
let idle = 0
foreach code 6 7 8 9 10 11
  alter vcode dc = $code
  * window edges and vmid; DN first (su = 0), then UP
  dc vc 0.40 1.10 0.35 vsu 0 1 1
  * DN sources into vctrl: i(vc) > 0; UP sinks from it: i(vc) < 0
  let ic = i(vc)
  let k = 0
  while k < 3
    let idn = ic[k]
    let iup = -ic[k + 3]
    * under 1 nA both: no pump
    if abs(iup) + abs(idn) < 1e-9
      let idle = 1
      let pct = 0
    else
      let pct = 200 * abs(iup - idn) / (abs(iup) + abs(idn))
    end
    if pct > worst
      let worst = pct
      let worst_code = $code
      let worst_v = 0.40 + 0.35 * k
    end
    if k > 0 & pct > inner
      let inner = pct
    end
    let k = k + 1
  end
end
if idle = 0
  echo "mismatch_pct = $&worst"
  echo "mismatch_inner_pct = $&inner"
  echo "worst_code = $&worst_code"
  echo "worst_vctrl = $&worst_v"
else
  * no figure: a state with no current
  echo "pump_match: no current in a state"
end
quit
.endc
.end
