.subckt pushpull vaux gnd in gate ibn

* BIAS CHAIN
XMP0 ibn ibn vaux vaux sg13_hv_pmos w=10u l=2u ng=5  ; five units take the 0.25 uA sink
XMP5 nb ibn vaux vaux sg13_hv_pmos w=2u l=2u         ; one unit, 0.05 uA into the NMOS diode
XMN5 nb nb gnd gnd sg13_hv_nmos w=12.5u l=0.6u ng=2    ; 2.5 units of MT2, which runs 1.9 times denser at VDS 2.2 V
XMN6 bp nb gnd gnd sg13_hv_nmos w=5u l=0.6u    ; same as MT2 and at a similar VDS, so the sides track
XMP3 bp bp vaux vaux sg13_hv_pmos w=32u l=0.45u ng=4 ; 8 fingers against MT1's 6 bring the PMOS side down to the NMOS side

* PMOS SIDE
XCBP bp vaux cap_cmim w=26u l=26u                    ; 1 pF holds bp while C1's charge passes through R3
XC1 gp in cap_cmim w=14u l=14u                       ; 0.6 pF, five times MT1's gate when on, so the SVSA swing stays small
XR3 gp bp gnd rppd w=0.5u l=395u b=0                 ; 400 kohm sets the spike gain with the SVSA gm
XMT1 gate gp vaux vaux sg13_hv_pmos w=24u l=0.45u ng=3 ; 60 uA at fast_hot from 0.05 uA within a 0.45 V gate step

* NMOS SIDE
XCBN nb gnd cap_cmim w=26u l=26u                     ; 1 pF holds nb while C2's charge passes through R4
XC2 gn in cap_cmim w=14u l=14u                       ; 0.6 pF, as C1
XR4 gn nb gnd rppd w=0.5u l=395u b=0                 ; 400 kohm, as R3
XMT2 gate gn gnd gnd sg13_hv_nmos w=5u l=0.6u  ; L = 0.6 um halves the DIBL of the shortest hv device

* WIRE ESTIMATES
Cwgp gp gnd 3f  ; wire estimate
Cwgn gn gnd 3f  ; wire estimate
Cwbp bp gnd 2f  ; wire estimate
Cwnb nb gnd 2f  ; wire estimate
.ends pushpull
