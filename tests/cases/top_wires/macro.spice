* picorail, extracted by Magic
.subckt picorail vin gate gnd
X0 gate vin gnd gnd sg13_hv_nmos w=1e-06 l=1e-06 ng=1 as=0 ad=0 ps=0 pd=0
C0 gate gnd 13.5f
C1 gate vin 1f
C2 vin gnd 2f
C3 gate xa_mid 0.5f
.ends picorail
