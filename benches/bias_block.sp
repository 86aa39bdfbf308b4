picorail bias block: output currents at the block pins
.include circuits/bias.spice

* SUPPLY AND INPUT
Vaux vaux 0 {vaux}
Ibias vaux ibias 2u
Rbias vaux ibias 1g noisy=0

* LOADS
* each sink is held near the voltage of the PMOS diode that takes it in the SVSA or push-pull
Vsv vaux ibn_sv 0.9
Vsf vaux ibn_sf 0.9
Vpk vaux ibn_pk 1.0
Vpp vaux ibn_pp 1.0

* DEVICE UNDER TEST
Xbias vaux 0 ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias

.control
set num_threads=1
op
let ibn_sv_ua = i(Vsv) * 1e6
let ibn_sf_ua = i(Vsf) * 1e6
let ibn_pk_ua = i(Vpk) * 1e6
let ibn_pp_ua = i(Vpp) * 1e6
let pb_v = v(pb)
let ncas_v = v(ncas)
let pcas_v = v(pcas)
echo "ibn_sv_ua = $&ibn_sv_ua"
echo "ibn_sf_ua = $&ibn_sf_ua"
echo "ibn_pk_ua = $&ibn_pk_ua"
echo "ibn_pp_ua = $&ibn_pp_ua"
echo "pb_v = $&pb_v"
echo "ncas_v = $&ncas_v"
echo "pcas_v = $&pcas_v"
.endc
.end
