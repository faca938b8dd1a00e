.subckt bias ibias ready vdd vss
C0 ibias vss 20f
.ends bias
