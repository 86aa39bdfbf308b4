picorail modes_iq: current of the enable and detector blocks in regulation, from a transient
.include circuits/bias.spice

* SUPPLIES
* The mode blocks have a VAUX source of their own, so their current is read at their pins. VOUT
* and the gate sit at their regulated levels.
Vaux vaux_src 0 PWL(0 0 2u {vaux})
Raux vaux_src vaux 1
Vauxm auxm_src 0 PWL(0 0 2u {vaux})
Rauxm auxm_src vauxm 1
Vout vout_src 0 PWL(0 0 2u 0 3u 1.2)
Rout vout_src vout 1
Vgate gate_src 0 PWL(0 0 2u 2.2)
Rgate gate_src gate 1k

* REFERENCE AND BIAS
Vref vref_src 0 PWL(0 0 2u 1.0)
Rref vref_src vref 1k noisy=0
Ibias vaux ibias 2u
Rbias vaux ibias 1g noisy=0

* ENABLE
* tied to the blocks' own VAUX through 10 kohm, so the pin's pull-down counts with them
Ren vauxm en 10k

* DEVICES UNDER TEST
* the bias block is the next stage on ibi; por_n carries the register's input and its wiring
Xen vauxm 0 en ibias ibi gate vout on off enable
Xdet vauxm 0 vout vref ibi on rst por_n detector
Xbias vaux 0 ibi pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias
Vsv vaux ibn_sv 0.9
Vsf vaux ibn_sf 0.9
Vpk vaux ibn_pk 1.0
Vpp vaux ibn_pp 1.0
Cporn por_n 0 30f

.control
save i(Vauxm) i(Vout) i(Vgate) v(por_n) v(rst)
tran 10n 12u
meas tran aux_a avg i(Vauxm) from=10u to=12u
meas tran out_a avg i(Vout) from=10u to=12u
meas tran gate_a avg i(Vgate) from=10u to=12u
meas tran rst_v avg v(rst) from=10u to=12u
let mode_ua = (abs(aux_a) + abs(out_a) + abs(gate_a)) * 1e6
echo "mode_ua = $&mode_ua"
.endc
.end
