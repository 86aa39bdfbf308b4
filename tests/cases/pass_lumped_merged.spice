* 2 extracted fingers merged into 1 devices, 0 shorted dummies dropped, by layout/merge_fingers.py
* pass, extracted by Magic
.subckt pass vin gate vout gnd
X0 vin gate vout gnd sg13_hv_nmos w=2e-05 l=4.5e-07 ng=2 as=3.8e-12 ad=3.8e-12 ps=2.076e-05 pd=2.076e-05 pre_layout=0
Cw0 gate gnd 1e-15
Cw1 gnd vin 2e-15
.ends pass
