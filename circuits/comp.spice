* picorail compensation: series Rz Cz from the pass gate to ground
.subckt comp gate gnd
* 5 kohm, 19 squares of 1 um rppd
XRZ gate mid gnd rppd w=1u l=19u b=0
* 5 pF, 57.7 um square
XCZ mid gnd cap_cmim w=57.7u l=57.7u
Cw1 mid gnd 5f
.ends comp
