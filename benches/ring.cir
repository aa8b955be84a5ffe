* ---------------------------------------------------------------------------------------------
* ring.cir: the drawn replica's rail at its fixed current
* ---------------------------------------------------------------------------------------------
.param tsettle=200n twin=100n vcross=0.55
* ---- bias block (schematic) sinks irep from the replica's diode
.include $ROOT/spice/bias.spice
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Venb enb 0 {vdd}
Xbias enb icp ivco irep ibias vmid vfast vslow vlo vhi vddb 0 bias
Ricp vddb icp 1
Rivco vddb ivco 1
* ---- replica, drawn
xrep irep vrep vdd 0 replica
* ring starts mid-swing
.ic v(xrep.n1)=0 v(xrep.n2)=1.2 v(xrep.n3)=0
.options method=trap
.tran 10p {tsettle+twin} 0 10p
* settled rail, and its drift from the window before
.meas tran vrep_v avg v(vrep) from={tsettle} to={tsettle+twin}
.meas tran vrep_before avg v(vrep) from={tsettle-twin} to={tsettle}
.meas tran drift_mv param='1000*(vrep_v-vrep_before)'
* ring still running: ten periods of n1
.meas tran t_a when v(xrep.n1)={vcross} rise=1 td={tsettle}
.meas tran t_b when v(xrep.n1)={vcross} rise=11 td={tsettle}
.meas tran ring_mhz param='10/(t_b-t_a)/1e6'
.end
