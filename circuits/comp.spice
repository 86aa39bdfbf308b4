* picorail compensation: series Rz Cz from the pass gate to ground
.subckt comp gate gnd
* 5 kohm, 19 squares of 1 um rppd
XRZ gate mid gnd rppd w=1u l=19u b=0
* 5 pF in four 28.85 um units, the kit's MIM being at most 30 um; the bottom plates are on gnd
XCZ1 mid gnd cap_cmim w=28.85u l=28.85u
XCZ2 mid gnd cap_cmim w=28.85u l=28.85u
XCZ3 mid gnd cap_cmim w=28.85u l=28.85u
XCZ4 mid gnd cap_cmim w=28.85u l=28.85u
.ends comp
