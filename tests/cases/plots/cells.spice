* The cells of bench startup
* ea, extracted by the project
.subckt ea vaux gnd inp inn out nb pb ncas pcas
.ends ea
* svsa, extracted by the project
.subckt svsa vaux gnd vsense out fast ibn ibf
.ends svsa
* pushpull, extracted by the project
.subckt pushpull vaux gnd vdrv gdrv in fast gate ibn ibk
.ends pushpull
* bias, extracted by the project
.subckt bias vaux gnd ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk
.ends bias
* pass, extracted by the project
.subckt pass vin gate vout gnd
.ends pass
* comp, extracted by the project
.subckt comp gate gnd
.ends comp
* clamp, extracted by the project
.subckt clamp gate vout vin vaux gnd pb ibias
.ends clamp
* divider, extracted by the project
.subckt divider vsense gnd fb q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0
.ends divider
