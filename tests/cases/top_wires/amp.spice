.subckt amp vdd gnd out
X0 out vdd gnd gnd sg13_hv_nmos w=1e-06 l=1e-06 ng=1 as=0 ad=0 ps=0 pd=0
Cw0 out gnd 3f
Cw1 out vdd 1e-15
.ends amp
