.subckt load in gnd
Cw0 in gnd 10f
.ends load
