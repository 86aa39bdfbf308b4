.subckt svsa vaux gnd vsense out fast ibn ibf

* LEVEL STAGE BIAS
XMPB ibn ibn vaux vaux sg13_hv_pmos w=4u l=2u        ; long diode holds ibn near vaux - 0.9 V at 2 uA
XMPC nbias ibn vaux vaux sg13_hv_pmos w=4u l=2u      ; copy of the 2 uA for the NMOS diode
XMNB nbias nbias gnd gnd sg13_hv_nmos w=4u l=1u      ; one unit of the tail mirror
XMNT tail nbias gnd gnd sg13_hv_nmos w=40u l=1u ng=10 ; ten units, 20 uA tail

* REFERENCE TAP
* the pair compares vsense with its own 0.5 us average, so no reference pin and no DC current from vsense
XRF vsense ref gnd rppd w=0.5u l=490u b=0            ; 250 kohm into the 2 pF, 0.5 us
XCF ref gnd cap_cmim w=36u l=36u                     ; 2 pF, corner near 300 kHz, below the loop band

* LEVEL STAGE PAIR
* L = 0.6 um sets the output resistance, so the DC gain stays near 70 and a 4 mV offset moves out by 0.3 V only
XM1 mirror vsense tail gnd sg13_hv_nmos w=60u l=0.6u ng=6 ; weak inversion, most gm for the 10 uA a side
XM2 out ref tail gnd sg13_hv_nmos w=60u l=0.6u ng=6

* LEVEL STAGE LOAD
* MP2 is 7.5% narrower on purpose: out sits about 0.2 V below the mirror node, where the room
* to either rail is equal, because out can rise only about one Vth before MP2 leaves saturation
XMP1 mirror mirror vaux vaux sg13_hv_pmos w=4u l=3u  ; Vov near 0.65 V puts the mirror node 1.4 V below vaux
XMP2 out mirror vaux vaux sg13_hv_pmos w=3.7u l=3u   ; long L keeps the load's share of the offset small

* SLOPE STAGE BIAS
* cgb is one MC VGS above the sink's VGS, so x rests at the sink's own gate voltage and MS copies MSR exactly
XMPF ibf ibf vaux vaux sg13_hv_pmos w=1u l=1u        ; 2 uA reference, same L as MPL so their ratio holds
XMPG cgb ibf vaux vaux sg13_hv_pmos w=1u l=1u        ; 2 uA into the gate stack
XMCR cgb cgb sref gnd sg13_hv_nmos w=2u l=1u         ; MC at 1/30
XMSR sref sref gnd gnd sg13_hv_nmos w=4u l=2u        ; MS at 1/30
XCB cgb gnd cap_cmim w=26u l=26u                     ; 1 pF: without it MC's Cgs drags cgb down with x and the stage loses its gain

* SLOPE STAGE
* The tap current C dV/dt enters the common-gate input at x, so the fast output moves with the slope of
* vsense within a nanosecond or two, long before the pair's integrated output does.
XRT vsense tap gnd rppd w=2u l=2.3u b=0              ; 300 ohm, damps the tap against the bond and wire inductance of vsense
XCT tap x cap_cmim w=60u l=60u                       ; 5.4 pF, 5.4 uA for each mV/ns of slope
XMS x sref gnd gnd sg13_hv_nmos w=120u l=2u ng=12    ; 61 uA sink, 30 units
XMC fast cgb x gnd sg13_hv_nmos w=60u l=1u ng=6      ; common gate, 61 uA, gm 0.72 mS at tt
XMPL fast ibf vaux vaux sg13_hv_pmos w=24u l=1u ng=2 ; 44 uA, so only 17 uA flows in RL and fast rests near vaux - 0.9 V
XRL vaux fast gnd rhigh w=0.5u l=16.9u b=0           ; 50 kohm sets the DC level, and with the 90 fF on fast a memory of about 4 ns
.ends svsa
