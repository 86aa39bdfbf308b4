picorail macro loadstep: the whole extracted macro, 0.1 to 20 mA and back with 100 ns edges on 50 pF
.include benches/loadstep_sources.inc

.control
save v(vout) v(xdut.gate) v(xdut.xpp_gp) v(xdut.xpp_gn) v(vaux)
tran 1n 6u
wrdata loadstep.dat v(vout) v(xdut.gate) v(xdut.xpp_gp) v(xdut.xpp_gn) v(vaux)
.endc
.end
