* ---------------------------------------------------------------------------------------------
* nodc.cir: a loop with no operating point
* ---------------------------------------------------------------------------------------------
* a step in the loop's transfer: every stepping method fails, op and dc abort
R1 a b 1k
Bb b 0 V = v(a) < 0.5 ? 1.8 : 0
Vs s 0 dc 1
R2 s 0 1k
.control
op
print v(a)
dc Vs 0 1 0.5
print v(a)
quit
.endc
.end
