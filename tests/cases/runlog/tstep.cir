* ---------------------------------------------------------------------------------------------
* tstep.cir: a transient that cannot pass an edge
* ---------------------------------------------------------------------------------------------
* relaxation loop with a step in its transfer: timestep too small, tran aborted
R1 a b 1k
C1 a 0 1p
Bb b 0 V = v(a) < 0.5 ? 1.8 : 0
.ic v(a)=0
.tran 1p 10n uic
.control
run
print v(a)[10]
quit
.endc
.end
