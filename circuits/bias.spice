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
XMN2 ncas ncas nstack gnd sg13_hv_nmos w=8u l=4u ng=4  ; four units in parallel for the W/L of 4u/2u
XMN3 nstack nstack gnd gnd sg13_hv_nmos w=2u l=4u

* PMOS CASCODE BIAS
* wide-swing bias: at 2 uA this diode's VSG (1.08 V) is the cascodes' 0.80 V plus 0.27 V for the
* loads. A narrower diode wastes the output's headroom on the loads, a wider one drops them into triode.
* It keeps its own size: its W/L of 0.8 takes 40 units (8 parallel by 5 in series), and it is
* matched to no unit, only to the EA's headroom.
XMN4 pcas ibias gnd gnd sg13_hv_nmos w=2u l=4u
XMP4 pcas pcas vaux vaux sg13_hv_pmos w=2.4u l=3u

* SPIKE PATH BIAS SINKS
XMN5 ibn_sv ibias gnd gnd sg13_hv_nmos w=2u l=4u
* 1/8 of a unit: 0.25 uA for the push-pull diodes, as eight units in series (the W/L of 1u/16u).
* A single 1u/16u device gave 0.227 to 0.245 uA over the corners, the units give 0.255 to 0.256 uA.
XMN6A ibn_pp ibias pp1 gnd sg13_hv_nmos w=2u l=4u
XMN6B pp1 ibias pp2 gnd sg13_hv_nmos w=2u l=4u
XMN6C pp2 ibias pp3 gnd sg13_hv_nmos w=2u l=4u
XMN6D pp3 ibias pp4 gnd sg13_hv_nmos w=2u l=4u
XMN6E pp4 ibias pp5 gnd sg13_hv_nmos w=2u l=4u
XMN6F pp5 ibias pp6 gnd sg13_hv_nmos w=2u l=4u
XMN6G pp6 ibias pp7 gnd sg13_hv_nmos w=2u l=4u
XMN6H pp7 ibias gnd gnd sg13_hv_nmos w=2u l=4u
XMN7 ibn_sf ibias gnd gnd sg13_hv_nmos w=2u l=4u   ; SVSA slope stage reference
XMN8 ibn_pk ibias gnd gnd sg13_hv_nmos w=2u l=4u   ; push-pull peak limit reference
.ends bias
