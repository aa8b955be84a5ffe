* ---------------------------------------------------------------------------------------------
* held.cir: the same sweep with node x held
* ---------------------------------------------------------------------------------------------
* a resistor holds x, Newton converges at every point; no .control block, so the run's
* statistics end its log
.options gminsteps=0
Vs s 0 dc 1
R1 s a 1k
C1 a x 1p
R2 x 0 1k
Bo o 0 V = v(a) + v(x)
Ro o 0 1k
.dc Vs 0.5 1.0 0.25
.meas dc vo find v(o) at=1.0
.end
