* bias: PLACEHOLDER, not designed yet (ports as in the plan)
.subckt bias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss
.ends bias
