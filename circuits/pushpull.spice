.subckt pushpull vaux gnd vdrv gdrv in fast gate ibn ibk

* BIAS CHAIN
* The diodes run at ten times the output devices' idle so that nb and bp recover within about 60 ns
* after an edge pulls charge through R3 or R4, and a train of load edges cannot pump them.
XMP0 ibn ibn vaux vaux sg13_hv_pmos w=10u l=2u ng=5  ; five units take the 0.25 uA sink
XMP5 nb ibn vaux vaux sg13_hv_pmos w=40u l=2u ng=20  ; 20 units, 0.98 uA into the NMOS diode
XMN5 nb nb gnd gnd sg13_hv_nmos w=125u l=0.6u ng=10 ; 25 MT2 widths at nb = 0.51 V: MT2 runs 2.1 times denser at VDS 2.2 V, so it idles near 0.08 uA
XMN6 bp nb gnd gnd sg13_hv_nmos w=50u l=0.6u ng=4    ; 10 MT2 widths at VDS 2.84 V, 0.92 uA into MP3, so the PMOS side follows the NMOS side
XMP3 bp bp vaux vaux sg13_hv_pmos w=200u l=0.45u ng=20 ; 13.3 MT1 widths, so MT1 idles near 0.08 uA

* PMOS SIDE
XCBP bp vaux cap_cmim w=26u l=26u                    ; 1 pF holds bp while C1's charge passes through R3
XC1 gp in cap_cmim w=11.5u l=11.5u                   ; 0.2 pF: 0.3 pF set the loop ringing at slow process, -20 C and VAUX 3.6 V
XC1F gp fast cap_cmim w=15u l=15u                    ; 0.34 pF from the slope stage, which lifts the gate in the first 10 ns of a droop
XR3 gp bp gnd rppd w=0.5u l=395u b=0                 ; 200 kohm, 40 ns with C1, passes the 100 ns load edge
XMT1 gate gp sp vaux sg13_hv_pmos w=15u l=0.45u ng=2 ; wider devices limit-cycled after the falling edge (design notes)

* NMOS SIDE
XCBN nb gnd cap_cmim w=26u l=26u                     ; 1 pF holds nb while C2's charge passes through R4
XC2 gn in cap_cmim w=11.5u l=11.5u                   ; 0.2 pF, as C1
XR4 gn nb gnd rppd w=0.5u l=395u b=0                 ; 200 kohm, as R3
XMT2 gate gn sn gnd sg13_hv_nmos w=5u l=0.6u  ; L = 0.6 um halves the DIBL of the shortest hv device

* PEAK LIMIT
* MT1 and MT2 draw their sources through 75:1 mirrors of a 2 uA reference, so a large swing on gp or gn
* gives at most about 150 uA rather than an exponential current. Their own supply pins vdrv and gdrv
* carry the output devices' current alone, so a block bench reads it at pins.
XMPK0 ibk ibk vaux vaux sg13_hv_pmos w=1u l=0.45u     ; 2 uA reference diode
XMPK sp ibk vdrv vaux sg13_hv_pmos w=75u l=0.45u ng=75 ; 150 uA limit, in triode while MT1 idles; fingers of the reference's own width
XMPK1 nk ibk vaux vaux sg13_hv_pmos w=1u l=0.45u      ; 2 uA copy into the NMOS diode
XMNK0 nk nk gnd gnd sg13_hv_nmos w=1u l=0.45u         ; 2 uA diode
XMNK sn nk gdrv gnd sg13_hv_nmos w=75u l=0.45u ng=75   ; 165 uA limit from the 2.2 uA copy, in triode while MT2 idles
.ends pushpull
