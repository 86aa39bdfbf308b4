* picorail clamp: PMOS from the pass gate to vout, with a knee set by a replica of the pass device
.subckt clamp gate vout vin vaux gnd pb ibias

* KNEE REFERENCE
* The knee sits a replica VGS (0.83 V) and the offset (0.77 V) above vout at tt, 0.40 to 0.49 V
* above the pass VGS at 20 mA, so that it only guards the oxide and takes nothing from the EA in
* regulation.
XMI1 knee pb vaux vaux sg13_hv_pmos w=4u l=4u
* 1020 squares, about 265 kohm. The 10 um replica runs at about a nineteenth of the pass device's
* 25 mA density, and with ROFF at 460 um the knee fell 48 mV at tt and 70 mV at fast_hot, so ROFF
* grew to 510 um to hold it at fast_hot, where the start-up peak and the 10 Hz loop gain are tightest.
XROFF knee rep gnd rppd w=0.5u l=510u b=0
XMR rep rep vout gnd sg13_hv_nmos w=10u l=0.45u  ; one finger of the pass device's own 10 um

* DROPOUT SENSE
* MQ sees the replica's VGS less VIN - VOUT. While VIN sits at VOUT (absent or ramping) it takes
* most of the current, the offset falls and the gate is held 0.56 to 0.84 V above vout, the 0.1 mA
* VGS, so VOUT cannot run ahead of the EA when VIN arrives. Ten replica fingers keep that hold
* within 5 mV of where 48 um beside the 2.16 um replica had it, at every corner.
XMQ knee rep vin gnd sg13_hv_nmos w=100u l=0.45u ng=10

* LEVEL SHIFT
* 1 uA diode, so the clamp device's VSG cancels
XMD knee shift shift knee sg13_hv_pmos w=8u l=0.45u ng=2
XMI2 shift ibias gnd gnd sg13_hv_nmos w=1u l=4u

* CLAMP
* 7.5 times the diode; it sinks the EA's 30 uA 0.16 to 0.22 V above the knee
XMC vout shift gate gate sg13_hv_pmos w=60u l=0.45u ng=6
.ends clamp
