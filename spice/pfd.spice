* pfd: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt pfd ref fb up upb dn dnb vdd vss
.ends pfd
