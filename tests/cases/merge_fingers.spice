* pair, extracted by Magic
.subckt pair vaux gnd inp inn left right tail
X0 left inp tail vaux sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X1 tail inp left vaux sg13_hv_pmos ad=3.4p pd=20.68u as=0.5p ps=3u w=10u l=1u pre_layout=0
X2 right inn tail vaux sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X3 right inn tail vaux sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=1u pre_layout=0
X4 tail tail tail tail sg13_hv_pmos ad=269p pd=1.1m as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X5 right inn tail gnd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X6 left right gnd rppd w=0.5u l=20u
X7 gnd gnd gnd rppd l=0.5u w=1u
X8 right right gnd rppd l=0.5u w=1u
X9 tail right gnd rhigh l=24.54u w=0.5u
Cw0 left right 4.3e-15
Cw1 tail gnd 1.2f
.ends pair
