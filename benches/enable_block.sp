picorail enable block: en thresholds, off current, turn-off and wake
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
Vprobe vaux vaux_enable 0

* REFERENCE
Vref vref_src 0 1.0
Rref vref_src vref 1k noisy=0

* BIAS SOURCE
* The integrator's PMOS mirror, on a VAUX source of its own so that its reference leg is
* counted apart. Vpin reads the pin current.
Vbias_aux bias_aux 0 {vaux}
Iref mirror 0 2u
XMR mirror mirror bias_aux bias_aux sg13_hv_pmos w=2u l=4u
XMO mirror_out mirror bias_aux bias_aux sg13_hv_pmos w=2u l=4u
Vpin mirror_out ibias 0

* EN DRIVER
* slow ramp to 1.2 V and back, a step to VAUX, a step low, then a step to 1.2 V
* after which the driver opens and only the pin's own pull-down holds en. Cen is the
* wiring on en.
Ven en_src 0 PWL(0 0 0.5u 0 10.5u 1.2 13u 1.2 23u 0 24u 0 24.01u {vaux} 40u {vaux} 40.01u 0
+ 48u 0 48.01u 1.2)
Ren en_src en_driver 1k
Sopen en_driver en release 0 open_switch
Vrelease release 0 PWL(0 1 48.5u 1 48.51u 0)
.model open_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Cen en 0 100f

* FEEDBACK
* stands in for the divider at code 16: 90 kohm, fb = vout / 1.2
Rtop vout fb 15k
Rbottom fb 0 75k

* DEVICE UNDER TEST AND ITS NEIGHBOURS
Xenable vaux_enable 0 en ibias ibi gate vout on off enable
Xbias vaux 0 ibi pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias
Xea vaux 0 vref fb gate ibi pb ncas pcas ea
Xcomp gate 0 comp
Xpass vin gate vout 0 pass
Xclamp gate vout vin vaux 0 pb ibi clamp
* 12 kohm (0.1 mA), where vout discharges slowest
Rload vout 0 12k
Cload vout 0 50p

* SWITCH LEAKAGE
* a second copy held enabled, with its switched pins at their regulating levels
Xleak leak_aux 0 leak_aux leak_ibias leak_ibi leak_gate leak_vout leak_on leak_off enable
Vleak_aux leak_aux 0 {vaux}
Vleak_ibias leak_ibias 0 0.9
Vleak_ibi leak_ibi 0 0.9
Vleak_gate leak_gate 0 2.45
Vleak_vout leak_vout 0 1.2

.control
save en on off gate vout vaux ibias ibi i(Vin) i(Vaux) i(Vprobe) i(Vpin) i(Ven)
+ i(Vleak_ibi) i(Vleak_gate) i(Vleak_vout)
tran 20n 52u
let half = v(vaux)[0] / 2

* THRESHOLDS
meas tran en_rise find v(en) when v(on) = half rise=1
meas tran en_fall find v(en) when v(on) = half fall=1
let en_rise_v = en_rise
let en_fall_v = en_fall
let en_hysteresis_v = en_rise_v - en_fall_v
echo "en_rise_v = $&en_rise_v"
echo "en_fall_v = $&en_fall_v"
echo "en_hysteresis_v = $&en_hysteresis_v"

* ENABLED
meas tran on_a avg i(Vprobe) from=12u to=13u
meas tran pin_on avg v(ibias) from=12u to=13u
meas tran ibi_on avg v(ibi) from=12u to=13u
meas tran en_low_a avg i(Ven) from=12u to=13u
meas tran en_high_a avg i(Ven) from=38u to=40u
let on_ua = on_a * 1e6
let switch_drop_mv = (pin_on - ibi_on) * 1e3
let en_pin_1v2_ua = -en_low_a * 1e6
let en_pin_vaux_ua = -en_high_a * 1e6
echo "on_ua = $&on_ua"
echo "switch_drop_mv = $&switch_drop_mv"
echo "en_pin_1v2_ua = $&en_pin_1v2_ua"
echo "en_pin_vaux_ua = $&en_pin_vaux_ua"

* WAKE
* from en crossing 0.6 V to off below 0.3 V, and to vout at 1.164 V
meas tran step_up when v(en) = 0.6 rise=1 td=23.5u
meas tran released when v(off) = 0.3 fall=1 td=23.5u
meas tran woke when v(vout) = 1.164 rise=1 td=23.5u
let release_ns = (released - step_up) * 1e9
let wake_us = (woke - step_up) * 1e6
echo "release_ns = $&release_ns"
echo "wake_us = $&wake_us"

* TURN-OFF
meas tran step_down when v(en) = 0.6 fall=1 td=39.5u
meas tran gate_low when v(gate) = 0.3 fall=1 td=39.5u
meas tran vout_low when v(vout) = 0.1 fall=1 td=39.5u
let gate_low_ns = (gate_low - step_down) * 1e9
let vout_low_ns = (vout_low - step_down) * 1e9
echo "gate_low_ns = $&gate_low_ns"
echo "vout_low_ns = $&vout_low_ns"
meas tran gate_off find v(gate) at=43u
meas tran vout_off find v(vout) at=43u
meas tran in_a avg i(Vin) from=46u to=48u
meas tran aux_a avg i(Vaux) from=46u to=48u
meas tran pin_a avg i(Vpin) from=46u to=48u
meas tran enable_off_a avg i(Vprobe) from=46u to=48u
meas tran pin_off avg v(ibias) from=46u to=48u
let off_ua = (-in_a - aux_a + pin_a) * 1e6
let ibias_pin_off_ua = pin_a * 1e6
let enable_off_ua = enable_off_a * 1e6
let gate_off_v = gate_off
let vout_off_v = vout_off
let ibias_pin_off_v = pin_off
echo "gate_off_v = $&gate_off_v"
echo "vout_off_v = $&vout_off_v"
echo "off_ua = $&off_ua"
echo "ibias_pin_off_v = $&ibias_pin_off_v"
echo "ibias_pin_off_ua = $&ibias_pin_off_ua"
echo "enable_off_ua = $&enable_off_ua"

* FLOATING EN
meas tran on_floating find v(on) at=52u
let float_on_v = on_floating
echo "float_on_v = $&float_on_v"

* LEAKAGE WHEN ENABLED
meas tran ibi_leak avg i(Vleak_ibi) from=50u to=52u
meas tran gate_leak avg i(Vleak_gate) from=50u to=52u
meas tran vout_leak avg i(Vleak_vout) from=50u to=52u
let ibi_leak_na = abs(ibi_leak) * 1e9
let gate_leak_na = abs(gate_leak) * 1e9
let vout_leak_na = abs(vout_leak) * 1e9
echo "ibi_leak_na = $&ibi_leak_na"
echo "gate_leak_na = $&gate_leak_na"
echo "vout_leak_na = $&vout_leak_na"
.endc
.end
