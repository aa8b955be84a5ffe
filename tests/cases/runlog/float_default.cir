* ---------------------------------------------------------------------------------------------
* float_default.cir: the same sweep with ngspice's own stepping
* ---------------------------------------------------------------------------------------------
* node x is held by capacitors only: both gmin methods and source stepping fail, the transient
* operating point finishes, and the sweep prints values that no converged solution gave
* default stepping: dynamic gmin, true gmin, source
Vs s 0 dc 1
R1 s a 1k
C1 a x 1p
C2 x 0 1p
Bo o 0 V = v(a) + v(x)
Ro o 0 1k
.control
dc Vs 0.5 1.0 0.25
print v(o)
quit
.endc
.end
