* refbuf: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt refbuf in out vdd vss
.ends refbuf
