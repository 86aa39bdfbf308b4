* picorail clamp: PMOS from the pass gate to vout, with a knee set by a replica of the pass device
.subckt clamp gate vout vin vaux gnd pb ibias

* KNEE REFERENCE
* The knee sits a replica VGS (0.88 V) and the offset (0.69 V) above vout, 0.56 V above the pass
* VGS at 20 mA, so that it only guards the oxide and takes nothing from the EA in regulation.
XMI1 knee pb vaux vaux sg13_hv_pmos w=4u l=4u
XROFF knee rep gnd rppd w=0.5u l=460u b=0  ; 234 kohm, 0.69 V at 2.97 uA
XMR rep rep vout gnd sg13_hv_nmos w=2.16u l=0.45u  ; a quarter of the pass device's 25 mA density

* DROPOUT SENSE
* MQ sees the replica's VGS less VIN - VOUT. While VIN sits at VOUT (absent or ramping) it takes
* 3.4 of the 3.6 uA, the offset falls to 53 mV and the gate is held 0.75 V above vout, the 0.1 mA
* VGS, so VOUT cannot run ahead of the EA when VIN arrives. At the 0.35 V dropout of regulation
* it draws 0.5 nA.
XMQ knee rep vin gnd sg13_hv_nmos w=48u l=0.45u ng=6

* LEVEL SHIFT
* 1 uA diode, so the clamp device's VSG cancels
XMD knee shift shift knee sg13_hv_pmos w=8u l=0.45u ng=2
XMI2 shift ibias gnd gnd sg13_hv_nmos w=1u l=4u

* CLAMP
* 7.5 times the diode; it sinks the EA's 30 uA 0.14 V above the knee and leaks 7 pA at 20 mA
XMC vout shift gate gate sg13_hv_pmos w=60u l=0.45u ng=6

Cw1 knee gnd 5f
Cw2 rep gnd 5f
Cw3 shift gnd 5f
.ends clamp
