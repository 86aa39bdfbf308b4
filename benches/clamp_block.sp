picorail clamp block: knee of the gate clamp against the pass VGS at 20 mA
.include circuits/bias.spice
.include circuits/comp.spice
.include circuits/pass.spice
.include circuits/clamp.spice

* SUPPLIES
* vout is held at its regulated 1.2 V, so the dropout sense sees the 0.25 to 0.45 V of regulation
Vin vin 0 {vdd}
Vaux vaux 0 {vaux}
Vout vout 0 1.2

* BIAS
Ibias vaux ibias 2u
Rbias vaux ibias 1g noisy=0
Xbias vaux 0 ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias

* DEVICES UNDER TEST
* the gate is driven by a current into the clamp, with the pass device and comp on it as in the loop
Igate 0 gate dc 1u
Xclamp gate vout vin vaux 0 pb ibias clamp
Xcomp gate 0 comp
Xpass vin gate vout 0 pass

* PASS VGS REFERENCE
* a second pass device, driven by a voltage, finds the gate that carries 20 mA at this corner
Vref_gate ref_gate 0 2.3
Vref_out ref_out 0 1.2
Xref vin ref_gate ref_out 0 pass

.control
set num_threads=1
save gate vout i(Vref_out)

* KNEE
dc Igate 0.1u 40u 0.1u
let vgs_clamp = v(gate) - v(vout)
meas dc knee_at find vgs_clamp at = 1u
meas dc clamp_30ua_at find vgs_clamp at = 30u

* PASS AT 20 MA
dc Vref_gate 1.6 3.0 0.005
let ipass = i(Vref_out)
meas dc gate_20ma_at when ipass = 20m
let pass_vgs_20ma_v = gate_20ma_at - 1.2

* KNEE WITH VIN AT VOUT
* as while VIN is absent or ramping, where the dropout sense pulls the knee down
alter Vin dc = 1.2
dc Igate 0.1u 40u 0.1u
let vgs_clamp = v(gate) - v(vout)
meas dc knee_low_at find vgs_clamp at = 1u

* FIGURES
let knee_v = dc1.knee_at
let clamp_30ua_v = dc1.clamp_30ua_at
let knee_no_dropout_v = dc3.knee_low_at
let pass_vgs_20ma_v = dc2.pass_vgs_20ma_v
let knee_margin_v = knee_v - pass_vgs_20ma_v
echo "knee_v = $&knee_v"
echo "clamp_30ua_v = $&clamp_30ua_v"
echo "knee_no_dropout_v = $&knee_no_dropout_v"
echo "pass_vgs_20ma_v = $&pass_vgs_20ma_v"
echo "knee_margin_v = $&knee_margin_v"
.endc
.end
