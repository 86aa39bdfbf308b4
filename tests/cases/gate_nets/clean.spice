* push-pull gate nets on gate poly, resistor ends and MIM plates only
.subckt pushpull vaux gnd vdrv gdrv in fast gate ibn ibk
XC1 gp in cap_cmim w=11.5u l=11.5u
XC1F gp fast cap_cmim w=15u l=15u
XR3 gp bp gnd rppd w=0.5u l=395u b=0
X7 gate gp sp vaux sg13_hv_pmos
+ w=15u l=0.45u ng=2
XC2 gn in cap_cmim w=11.5u l=11.5u
XR4 gn nb gnd rppd w=0.5u l=395u b=0
XMT2 gate gn sn gnd sg13_hv_nmos w=5u l=0.6u
C1 gp gnd 3.1f
C2 gn vaux 0.4f
.ends pushpull
