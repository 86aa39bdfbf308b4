* picorail clamp: PMOS from the pass gate to vout, with a knee set by a replica of the pass device
.subckt clamp gate vout vin vaux gnd pb ibias

* KNEE REFERENCE
XMI1 knee pb vaux vaux sg13_hv_pmos w=4u l=4u
XROFF knee rep gnd rppd w=0.5u l=460u b=0
XMR rep rep vout gnd sg13_hv_nmos w=2.16u l=0.45u

* DROPOUT SENSE
XMQ knee rep vin gnd sg13_hv_nmos w=48u l=0.45u ng=6

* LEVEL SHIFT
XMD knee shift shift knee sg13_hv_pmos w=8u l=0.45u ng=2
XMI2 shift ibias gnd gnd sg13_hv_nmos w=1u l=4u

* CLAMP
XMC vout shift gate gate sg13_hv_pmos w=60u l=0.45u ng=6

Cw1 knee gnd 5f
Cw2 rep gnd 5f
Cw3 shift gnd 5f
.ends clamp
