* ---------------------------------------------------------------------------------------------
* bias.cir: bias block currents, levels and power
* ---------------------------------------------------------------------------------------------
* supplies ramp over 1 us; means over 17 to 19 us
.param tramp=1u ta=17u tb=19u
* level loads: consumers' gate lines
.param cgate=0.2p
* enable: 1 on, 0 off
.param enable=1
.csparam ta={ta} tb={tb} vsup={vdd}

* ---- block, on its own supply
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ven en  0 pwl(0 0 {tramp} {vdd*enable})
XB en pcp pvco prep pldo vmid vfast vslow vlo vhi vdd 0 bias

* ---- consumers' diode-connected PMOS loads, about 1 uA per square, on their own supply
Vddl vddl 0 pwl(0 0 {tramp} {vdd})
* current meters
Vmcp  lcp  pcp  0
Vmvco lvco pvco 0
Vmrep lrep prep 0
Vmldo lldo pldo 0
XLcp  lcp  lcp  vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA
XLvco lvco lvco vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 uA
XLrep lrep lrep vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; replica's 2.5 uA
XLldo lldo lldo vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; regulator's 2.5 uA
Cmid  vmid  0 {cgate}
Cfast vfast 0 {cgate}
Cslow vslow 0 {cgate}
Clo   vlo   0 {cgate}
Chi   vhi   0 {cgate}

.options method=trap
.tran 10n 20u 0 10n

.control
* ---- enabled: port currents, levels, own supply
run
meas tran icp  avg i(Vmcp)  from=$&ta to=$&tb
meas tran ivco avg i(Vmvco) from=$&ta to=$&tb
meas tran irep avg i(Vmrep) from=$&ta to=$&tb
meas tran ildo avg i(Vmldo) from=$&ta to=$&tb
meas tran idd  avg i(Vdd)   from=$&ta to=$&tb
meas tran vmid_v  avg v(vmid)  from=$&ta to=$&tb
meas tran vfast_v avg v(vfast) from=$&ta to=$&tb
meas tran vslow_v avg v(vslow) from=$&ta to=$&tb
meas tran vlo_v   avg v(vlo)   from=$&ta to=$&tb
meas tran vhi_v   avg v(vhi)   from=$&ta to=$&tb
let irefcp_ua = icp * 1e6
let ivco_ua = ivco * 1e6
let irefrep_ua = irep * 1e6
let irefldo_ua = ildo * 1e6
* the block's own supply; the ports draw from vddl
let power_mw = -idd * vsup * 1e3
print irefcp_ua ivco_ua irefrep_ua irefldo_ua power_mw
* ---- disabled: all that both supplies draw
alterparam enable=0
reset
run
meas tran idd_off  avg i(Vdd)  from=$&ta to=$&tb
meas tran iddl_off avg i(Vddl) from=$&ta to=$&tb
let off_ua = -(idd_off + iddl_off) * 1e6
print off_ua
quit
.endc
.end
