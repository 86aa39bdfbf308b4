.subckt pushpull vaux gnd in gate ibn

* BIAS CHAIN
XMP0 ibn ibn vaux vaux sg13_hv_pmos w=10u l=2u ng=5  ; five units take the 0.25 uA sink
XMP5 nb ibn vaux vaux sg13_hv_pmos w=2u l=2u         ; one unit, 0.05 uA into the NMOS diode
XMN5 nb nb gnd gnd sg13_hv_nmos w=12.5u l=0.6u ng=2 ; 2.5 MT2 widths: MT2 runs 1.9 times denser at VDS 2.2 V, so it idles near 0.04 uA
XMN6 bp nb gnd gnd sg13_hv_nmos w=5u l=0.6u    ; same as MT2 and at a similar VDS, so the sides track
XMP3 bp bp vaux vaux sg13_hv_pmos w=20u l=0.45u ng=2 ; 4/3 of MT1, so MT1 idles at 3/4 of the current MN6 copies from MT2

* PMOS SIDE
XCBP bp vaux cap_cmim w=26u l=26u                    ; 1 pF holds bp while C1's charge passes through R3
XC1 gp in cap_cmim w=11.5u l=11.5u                   ; 0.2 pF: 0.3 pF set the loop ringing at slow process, -20 C and VAUX 3.6 V
XR3 gp bp gnd rppd w=0.5u l=395u b=0                 ; 200 kohm, 40 ns with C1, passes the 100 ns load edge
XMT1 gate gp vaux vaux sg13_hv_pmos w=15u l=0.45u ng=2 ; wider devices limit-cycled after the falling edge (design notes)

* NMOS SIDE
XCBN nb gnd cap_cmim w=26u l=26u                     ; 1 pF holds nb while C2's charge passes through R4
XC2 gn in cap_cmim w=11.5u l=11.5u                   ; 0.2 pF, as C1
XR4 gn nb gnd rppd w=0.5u l=395u b=0                 ; 200 kohm, as R3
XMT2 gate gn gnd gnd sg13_hv_nmos w=5u l=0.6u  ; L = 0.6 um halves the DIBL of the shortest hv device

* WIRE ESTIMATES
Cwgp gp gnd 3f  ; wire estimate
Cwgn gn gnd 3f  ; wire estimate
Cwbp bp gnd 2f  ; wire estimate
Cwnb nb gnd 2f  ; wire estimate
.ends pushpull
