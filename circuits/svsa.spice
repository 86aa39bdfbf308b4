.subckt svsa vaux gnd vsense out ibn

* BIAS
XMPB ibn ibn vaux vaux sg13_hv_pmos w=4u l=2u        ; long diode holds ibn near vaux - 0.9 V at 2 uA
XMPC nbias ibn vaux vaux sg13_hv_pmos w=4u l=2u      ; copy of the 2 uA for the NMOS diode
XMNB nbias nbias gnd gnd sg13_hv_nmos w=4u l=1u      ; one unit of the tail mirror
XMNT tail nbias gnd gnd sg13_hv_nmos w=40u l=1u ng=10 ; ten units, 20 uA tail

* REFERENCE TAP
* the pair compares vsense with its own 0.5 us average, so no reference pin and no DC current from vsense
XRF vsense ref gnd rppd w=0.5u l=490u b=0            ; 250 kohm into the 2 pF, 0.5 us
XCF ref gnd cap_cmim w=36u l=36u                     ; 2 pF, corner near 300 kHz, below the loop band

* INPUT PAIR
* L = 0.6 um sets the output resistance, so the DC gain stays near 70 and a 4 mV offset moves out by 0.3 V only
XM1 mirror vsense tail gnd sg13_hv_nmos w=60u l=0.6u ng=6 ; weak inversion, most gm for the 10 uA a side
XM2 out ref tail gnd sg13_hv_nmos w=60u l=0.6u ng=6

* MIRROR LOAD
* MP2 is 7.5% narrower on purpose: out sits about 0.2 V below the mirror node, where the room
* to either rail is equal, because out can rise only about one Vth before MP2 leaves saturation
XMP1 mirror mirror vaux vaux sg13_hv_pmos w=4u l=3u  ; Vov near 0.65 V puts the mirror node 1.4 V below vaux
XMP2 out mirror vaux vaux sg13_hv_pmos w=3.7u l=3u   ; long L keeps the load's share of the offset small

* WIRE ESTIMATES
Cwtail tail gnd 5f      ; wire estimate
Cwmirror mirror gnd 3f  ; wire estimate
Cwnbias nbias gnd 2f    ; wire estimate
Cwref ref gnd 2f        ; wire estimate
.ends svsa
