* gn reaches a drain and a resistor's substrate pin, gp a diode; another cell first
.subckt other a b
XM1 gn gn b b sg13_hv_nmos w=1u l=1u
.ends other
.subckt pushpull vaux gnd vdrv gdrv in fast gate ibn ibk
XC1 gp in cap_cmim w=11.5u l=11.5u
D1 gnd gp dantenna l=0.78u w=0.78u
XMT1 gate gp sp vaux sg13_hv_pmos w=15u l=0.45u ng=2
XM9 gn ibn gnd gnd sg13_hv_nmos w=1u l=1u
XR9 nb x gn rppd w=0.5u l=2u b=0
XMT2 gate gn sn gnd sg13_hv_nmos w=5u l=0.6u
.ends pushpull
