picorail loadstep: 0.1 to 20 mA and back with 100 ns edges on 50 pF
.include circuits/picorail.spice
.include benches/loadstep_sources.inc

.control
save v(vout) v(xdut.gate) v(xdut.xpp.gp) v(xdut.xpp.gn) v(vaux)
tran 1n 6u
wrdata loadstep.dat v(vout) v(xdut.gate) v(xdut.xpp.gp) v(xdut.xpp.gn) v(vaux)
.endc
.end
