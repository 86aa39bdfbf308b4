picorail startup: rails ramped in either order, the second 10 us after the first ends
.include circuits/picorail.spice

* RAIL ORDER AND RAMP
* aux_first = 1 ramps VAUX first; the run ends 45 us after the later ramp
.param aux_first=1
.param ramp=10u
.param rload=12k
.param aux_start={(ramp+10u)*(1-aux_first)}
.param vin_start={(ramp+10u)*aux_first}
.csparam ramp={ramp}

* SUPPLIES
Vin vin_src 0 PWL(0 0 {vin_start} 0 {vin_start+ramp} {vdd})
Rin vin_src vin 0.1
Vaux vaux_src 0 PWL(0 0 {aux_start} 0 {aux_start+ramp} {vaux})
Raux vaux_src vaux 1

* REFERENCE AND BIAS
* the reference and bias follow VAUX, as an on-chip reference would
Vref vref_src 0 PWL(0 0 {aux_start} 0 {aux_start+ramp} 1.0)
Rref vref_src vref 1k noisy=0
Gbias vaux ibias vaux_src 0 {2u/vaux}
Rbias vaux ibias 1g noisy=0

* TRIM PINS
* reset is held low through every VOUT ramp, as the port rules require
Rrst trim_rst_n 0 1k
Rload_pin trim_load 0 1k
Rc4 trim_code4 0 1k
Rc3 trim_code3 0 1k
Rc2 trim_code2 0 1k
Rc1 trim_code1 0 1k
Rc0 trim_code0 0 1k

* LOAD
* a resistor, since a current source would drive an unpowered vout below ground; 12 kohm
* (0.1 mA) is the light load, where an overshoot decays slowest, and 60 ohm is 20 mA
XCl1 vout 0 cap_cmim w=68.95u l=68.95u
XCl2 vout 0 cap_cmim w=68.95u l=68.95u
XCl3 vout 0 cap_cmim w=68.95u l=68.95u
XCl4 vout 0 cap_cmim w=68.95u l=68.95u
XCl5 vout 0 cap_cmim w=68.95u l=68.95u
XCl6 vout 0 cap_cmim w=68.95u l=68.95u
XCl7 vout 0 cap_cmim w=68.95u l=68.95u
Rload vout 0 {rload}
Rsense vout vsense 0.1

XDUT vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_load trim_rst_n picorail

.control
save v(vout) v(vin) v(vaux) v(xdut.gate)
let ramp_end = 2 * ramp + 10u
let settle_from = ramp_end + 20u
let settle_to = ramp_end + 40u
let run_end = ramp_end + 45u
set settle_from = $&settle_from
set settle_to = $&settle_to
set run_end = $&run_end
tran 10n $run_end
wrdata startup.dat v(vout) v(vin) v(vaux)
meas tran peak_v max v(vout)
meas tran final_v find v(vout) at=$settle_to
meas tran late_max max v(vout) from=$settle_from to=$settle_to
meas tran late_min min v(vout) from=$settle_from to=$settle_to
let settle_error_pct = 100 * max(late_max - final_v, final_v - late_min) / final_v
echo "settle_error_pct = $&settle_error_pct"
let vgs = v(xdut.gate) - v(vout)
let vgd = v(xdut.gate) - v(vin)
meas tran vgs_peak_v max vgs
meas tran vgd_peak_v max vgd
.endc
.end
