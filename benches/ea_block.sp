picorail EA block: output swing and slew into the pass gate, loop open
.include circuits/bias.spice
.include circuits/ea.spice
.include circuits/comp.spice
.include circuits/pass.spice
.include circuits/clamp.spice

* SUPPLIES
Vin vin_src 0 {vdd}
Rin vin_src vin 0.1
Vaux vaux_src 0 {vaux}
Raux vaux_src vaux 1

* REFERENCE AND BIAS
Vref vref_src 0 1.0
Rref vref_src vref 1k noisy=0
Ibias vaux ibias 2u
Rbias vaux ibias 1g noisy=0

* INVERTING INPUT
* 50 mV above vref drives the gate to its bottom, 50 mV below drives it to its top
Vfb fb_src 0 PWL(0 1.05 10u 1.05 10.1u 0.95 20u 0.95 20.1u 1.05)
Rfb fb_src fb 1k

* DEVICES UNDER TEST
* the pass device and its 20 mA load are the EA's next stage, with comp and clamp on the gate
Xbias vaux 0 ibias pb ncas pcas ibn_sv ibn_pp bias
Xea vaux 0 vref fb gate ibias pb ncas pcas ea
Xcomp gate 0 comp
Xpass vin gate vout 0 pass
Xclamp gate vout vin vaux 0 pb ibias clamp
Cgate gate 0 100f
Rload vout 0 60
Cload vout 0 50p

.control
set num_threads=1
save gate vout
tran 10n 30u
meas tran gate_low_v avg v(gate) from=9u to=10u
meas tran gate_high_v avg v(gate) from=19u to=20u
let gate_step = gate_high_v - gate_low_v
let level_hi = gate_low_v + 0.8 * gate_step
let level_lo = gate_low_v + 0.2 * gate_step
meas tran rise_start when v(gate) = level_lo rise=1 td=10u
meas tran rise_end when v(gate) = level_hi rise=1 td=10u
meas tran fall_start when v(gate) = level_hi fall=1 td=20u
meas tran fall_end when v(gate) = level_lo fall=1 td=20u
let slew_up_v_per_us = 0.6 * gate_step / (rise_end - rise_start) / 1e6
let slew_down_v_per_us = 0.6 * gate_step / (fall_end - fall_start) / 1e6
echo "slew_up_v_per_us = $&slew_up_v_per_us"
echo "slew_down_v_per_us = $&slew_down_v_per_us"
.endc
.end
