* picorail bias: mirrors of the 2 uA ibias into the EA, SVSA and push-pull biases
.subckt bias vaux gnd ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk

* INPUT DIODE
* unit NMOS W/L = 0.5 runs at Vov near 0.3 V, so mirrors keep their ratio against offset
XMN0 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u

* TAIL AND LOAD REFERENCE
XMN1 pb ibias gnd gnd sg13_hv_nmos w=2u l=4u
XMP1 pb pb vaux vaux sg13_hv_pmos w=2u l=4u

* NMOS CASCODE BIAS
* two stacked diodes put the folding nodes near 0.9 V, well clear of the sinks' Vdsat
XMP2 ncas pb vaux vaux sg13_hv_pmos w=2u l=4u
XMN2 ncas ncas nstack gnd sg13_hv_nmos w=4u l=2u
XMN3 nstack nstack gnd gnd sg13_hv_nmos w=2u l=4u

* PMOS CASCODE BIAS
* wide-swing bias: at 2 uA this diode's VSG (1.08 V) is the cascodes' 0.80 V plus 0.27 V for the
* loads. A narrower diode wastes the output's headroom on the loads, a wider one drops them into triode.
XMN4 pcas ibias gnd gnd sg13_hv_nmos w=2u l=4u
XMP4 pcas pcas vaux vaux sg13_hv_pmos w=2.4u l=3u

* SPIKE PATH BIAS SINKS
XMN5 ibn_sv ibias gnd gnd sg13_hv_nmos w=2u l=4u
* 1/8 of a unit: 0.25 uA for the push-pull diodes
XMN6 ibn_pp ibias gnd gnd sg13_hv_nmos w=1u l=16u
XMN7 ibn_sf ibias gnd gnd sg13_hv_nmos w=2u l=4u   ; SVSA slope stage reference
XMN8 ibn_pk ibias gnd gnd sg13_hv_nmos w=2u l=4u   ; push-pull peak limit reference

* WIRE ESTIMATES
Cw1 ibias gnd 5f
Cw2 pb gnd 5f
Cw3 ncas gnd 5f
Cw4 pcas gnd 5f
.ends bias
