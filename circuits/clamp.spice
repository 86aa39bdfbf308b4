* picorail clamp: PMOS from the pass gate to vout, with a knee set by a replica of the pass device
.subckt clamp gate vout vaux gnd pb ibias

* KNEE REFERENCE
* 3 uA through a 0.54 um replica is the pass device's density at 25 mA, so node knee sits one
* 25 mA VGS plus 0.47 V above vout, tracking process, temperature and body effect
* A larger offset raises the start-up peak, a smaller one lets the clamp leak at fast_hot
XMI1 knee pb vaux vaux sg13_hv_pmos w=4u l=4u
XROFF knee rep gnd rhigh w=0.5u l=58u b=0  ; 157 kohm, 0.47 V at 3 uA
XMR rep rep vout gnd sg13_hv_nmos w=0.54u l=0.45u

* LEVEL SHIFT
* 1 uA diode, so the clamp device's VSG cancels and it reaches 30 uA with its source at knee
XMD knee shift shift knee sg13_hv_pmos w=2u l=0.45u
XMI2 shift ibias gnd gnd sg13_hv_nmos w=1u l=4u

* CLAMP
* 30 times the diode; 0.47 V below the knee, at the 20 mA operating point, it draws a few nA
* from the EA at fast_hot, which still leaves 60 dB of loop gain at 10 Hz
XMC vout shift gate gate sg13_hv_pmos w=60u l=0.45u ng=6

Cw1 knee gnd 5f
Cw2 rep gnd 5f
Cw3 shift gnd 5f
.ends clamp
