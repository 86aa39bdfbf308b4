* two blocks joined on gate, a third that touches only vin
.subckt picorail vin gate gnd
Xa vin gnd gate amp
Xb gate gnd load
Xr vin gnd reg
.ends picorail
