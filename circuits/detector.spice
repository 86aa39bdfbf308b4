* picorail VOUT detector: the register's internal reset, from VAUX, with a VAUX lockout
.subckt detector vaux gnd vout vref ibi on rst por_n

* BIAS SINKS
* mirrors of the bias input diode (2/4 um) at 1/8 and 1/4 of its current, 0.25 and 0.5 uA, each one
* long device: eight or four units in series cost every whole-regulator run 13 more devices and
* nodes, and these currents set only the comparators' speed, not the levels
XMTA amp_tail ibi gnd gnd sg13_hv_nmos w=2u l=32u      ; 0.25 uA, the reference buffer
XMTC trip_tail ibi gnd gnd sg13_hv_nmos w=2u l=16u     ; 0.5 uA, the trip comparator
XMTR release_tail ibi gnd gnd sg13_hv_nmos w=2u l=16u  ; 0.5 uA, the release comparator

* REFERENCE BUFFER
* vref sees one gate. The follower drives the string so that sense sits on vref, 0.13 uA a side.
XMA1 amp_mirror vref amp_tail gnd sg13_hv_nmos w=4u l=2u     ; wide pair in weak inversion for a low offset
XMA2 amp_out sense amp_tail gnd sg13_hv_nmos w=4u l=2u
XMA3 amp_mirror amp_mirror vaux vaux sg13_hv_pmos w=1u l=4u  ; long load, 0.82 V VSG
XMA4 amp_out amp_mirror vaux vaux sg13_hv_pmos w=1u l=4u
XMF vaux amp_out release gnd sg13_hv_nmos w=2u l=1u          ; 0.19 uA into the string, gate at 1.88 V
* 152 fF, the buffer's dominant pole; a vref step overshoots 8%, and 38 fF gave 34%
XCA amp_out gnd cap_cmim w=10u l=10u

* LEVEL STRING
* 5.37 Mohm at 0.19 uA: release 1.037 V and trip 0.902 V, as ratios of sense
XRS1 release sense gnd rhigh w=0.5u l=56u b=0   ; 181 kohm
XRS2 sense trip gnd rhigh w=0.5u l=160u b=0     ; 519 kohm
XRS3 trip gnd gnd rhigh w=0.5u l=1440u b=0      ; 4.67 Mohm

* TRIP COMPARATOR
* 0.5 uA tail for the fast fall; below_trip is high while vout is under the trip tap
XMC1 trip_mirror vout trip_tail gnd sg13_hv_nmos w=4u l=1u
XMC2 trip_out trip trip_tail gnd sg13_hv_nmos w=4u l=1u
XMC3 trip_mirror trip_mirror vaux vaux sg13_hv_pmos w=1u l=2u  ; short load, 0.90 V VSG, for speed
XMC4 trip_out trip_mirror vaux vaux sg13_hv_pmos w=1u l=2u
XMC5 below_trip trip_out vaux vaux sg13_hv_pmos w=2u l=2u      ; twice the load, so it outruns its sink
XMC6 below_trip ibi gnd gnd sg13_hv_nmos w=0.5u l=8u           ; 0.24 uA sink while asserted
* 53 nA holds trip_out low, and so the reset asserted, while vout and the tap are both below
* threshold, as before the string is up. It lifts the level by about 8 mV.
XMC7 trip_out ibi gnd gnd sg13_hv_nmos w=0.5u l=32u

* RELEASE COMPARATOR
* the same stage against the release tap; below_release is high while vout is under it
XMR1 release_mirror vout release_tail gnd sg13_hv_nmos w=4u l=1u
XMR2 release_out release release_tail gnd sg13_hv_nmos w=4u l=1u
XMR3 release_mirror release_mirror vaux vaux sg13_hv_pmos w=1u l=2u
XMR4 release_out release_mirror vaux vaux sg13_hv_pmos w=1u l=2u
XMR5 below_release release_out vaux vaux sg13_hv_pmos w=2u l=2u
XMR6 below_release ibi gnd gnd sg13_hv_nmos w=0.5u l=8u
XMR7 release_out ibi gnd gnd sg13_hv_nmos w=0.5u l=32u

* OFF STATE
* With on low or VAUX under the lockout, both comparators are forced to read vout low, so
* nothing is released on stale outputs once the bias returns. Minimum switches, no DC load.
XMOA amp_out on_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMOT1 trip_out on_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMOT2 trip_out lock_flag gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMOR1 release_out on_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMOR2 release_out lock_flag gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* VAUX LOCKOUT
* Released where VAUX reaches the VSG of XML1 plus 1.5 times the VGS of XML3, near 2.5 V at tt.
* Both run in moderate inversion, where their VGS drifts little with temperature, and the
* densities are set so that what drift is left cancels the rhigh spread over the corners. The current is set by
* rhigh and the device VGS alone, never by ibi or vref, which ramp with VAUX at start-up.
XMLS lock_src on_n vaux vaux sg13_hv_pmos w=2u l=0.45u          ; off with on low, 1 mV drop
XML1 lock_gate lock_gate lock_src lock_src sg13_hv_pmos w=1u l=10u ; 0.37 uA at 1.16 V VSG
XRL1 lock_gate lock_tap gnd rhigh w=0.5u l=600u b=0             ; 1.94 Mohm
XRL2 lock_tap gnd gnd rhigh w=0.5u l=1200u b=0                  ; 3.89 Mohm, lock_tap at 1.42 V
XML2 lock_flag lock_gate vaux vaux sg13_hv_pmos w=1u l=10u      ; mirror of XML1, 0.37 uA
XML3 lock_flag lock_tap gnd gnd sg13_hv_nmos w=0.5u l=10u       ; outruns XML2 above the lockout
* a quarter of XML3 added once released, for 0.14 V of hysteresis at tt
XML4 lock_flag lock_tap lock_hyst gnd sg13_hv_nmos w=0.5u l=40u
XML5 lock_hyst aux_ok gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* LOGIC
* minimum gates; nothing but rst drives a load
XIN1 on_n on gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XIP1 on_n on vaux vaux sg13_hv_pmos w=1u l=0.45u
XIN2 vout_ok below_trip gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XIP2 vout_ok below_trip vaux vaux sg13_hv_pmos w=1u l=0.45u
* long inverter, as lock_flag passes its threshold slowly with VAUX
XIN3 aux_ok lock_flag gnd gnd sg13_hv_nmos w=0.5u l=2u
XIP3 aux_ok lock_flag vaux vaux sg13_hv_pmos w=1u l=2u

* RESET LATCH
* rst = !(on & aux_ok & vout_ok & hold), hold = !(rst & below_release): set by any of the three,
* cleared only by vout above the release tap
XLN1 hold rst hold_1 gnd sg13_hv_nmos w=1u l=0.45u
XLN2 hold_1 below_release gnd gnd sg13_hv_nmos w=1u l=0.45u
XLP1 hold rst vaux vaux sg13_hv_pmos w=1u l=0.45u
XLP2 hold below_release vaux vaux sg13_hv_pmos w=1u l=0.45u
XNN1 rst on nand_1 gnd sg13_hv_nmos w=1u l=0.45u
XNN2 nand_1 aux_ok nand_2 gnd sg13_hv_nmos w=1u l=0.45u
XNN3 nand_2 vout_ok nand_3 gnd sg13_hv_nmos w=1u l=0.45u
XNN4 nand_3 hold gnd gnd sg13_hv_nmos w=1u l=0.45u
XNP1 rst on vaux vaux sg13_hv_pmos w=1u l=0.45u
XNP2 rst aux_ok vaux vaux sg13_hv_pmos w=1u l=0.45u
XNP3 rst vout_ok vaux vaux sg13_hv_pmos w=1u l=0.45u
XNP4 rst hold vaux vaux sg13_hv_pmos w=1u l=0.45u

* REGISTER RESET
* An inverter on vout with its gates on rst, so por_n swings from gnd to vout only. XPP is off
* while rst is high, so the asserted reset takes no current from vout, and released it holds
* por_n on vout against the leakage of XPN.
XPN por_n rst gnd gnd sg13_hv_nmos w=1u l=0.45u
XPP por_n rst vout vout sg13_hv_pmos w=1u l=0.45u   ; lifts 30 fF in about 2 ns
.ends detector
