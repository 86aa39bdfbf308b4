* pass, extracted by Magic
.subckt pass vin gate vout gnd
X0 vin__n1 gate vout__n1 gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X1 vout__n2 gate vin__n2 gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
Rw0 vin vin__n1 1
Rw1 vin__n1 vin__n2 1
Rw2 vout__n1 vout 0.5
Rw3 vout__n2 vout__n1 0.5
Cw0 gate gnd 1e-15
Cw1 vin__n2 gnd 2e-15
.ends pass
