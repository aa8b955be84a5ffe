* outbuf: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt outbuf in out vdd vss
.ends outbuf
