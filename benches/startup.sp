picorail startup: rails ramped in either order, the second 10 us after the first ends
.include circuits/picorail.spice

* RAIL ORDER AND RAMP
* aux_first = 1 ramps VAUX first; the run ends 45 us after the later ramp
.param aux_first=1
.param ramp=10u
.param rload=12k
.param code=16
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

* ENABLE
* tied to VAUX through 10 kohm, so en ramps with VAUX
Ren vaux en 10k

* TRIM PINS
* The code's pins and trim_rst_n are tied at VOUT level, as the PLL domain would tie them, so the
* register's own reload sets the code once the internal reset releases; 16 by default
* Each bit is a parameter of its own: a brace in a B source's expression is replaced by its
* text, unbracketed, so {a - b} * v(vout) would read a - b * v(vout).
.param bit4 = {floor(code / 16)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Bc4 c4 0 V = {bit4} * v(vout)
Bc3 c3 0 V = {bit3} * v(vout)
Bc2 c2 0 V = {bit2} * v(vout)
Bc1 c1 0 V = {bit1} * v(vout)
Bc0 c0 0 V = {bit0} * v(vout)
Rc4 c4 trim_code4 1k
Rc3 c3 trim_code3 1k
Rc2 c2 trim_code2 1k
Rc1 c1 trim_code1 1k
Rc0 c0 trim_code0 1k
Rrst trim_rst_n vout 1k
Rload_pin trim_load 0 1k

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
+ trim_load trim_rst_n en picorail

.control
save v(vout) v(vin) v(vaux) v(xdut.gate) v(xdut.rst) v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0)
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

* CODE READ BACK
* the last release of the internal reset, and the code at the end
meas tran release_vout_v find v(vout) when v(xdut.rst)=1 fall=last
meas tran q4_v find v(xdut.q4) at=$settle_to
meas tran q3_v find v(xdut.q3) at=$settle_to
meas tran q2_v find v(xdut.q2) at=$settle_to
meas tran q1_v find v(xdut.q1) at=$settle_to
meas tran q0_v find v(xdut.q0) at=$settle_to
let half = final_v / 2
let code_read = 16 * (q4_v gt half) + 8 * (q3_v gt half) + 4 * (q2_v gt half) + 2 * (q1_v gt half) + (q0_v gt half)
echo "code = $&code_read"

let vgs = v(xdut.gate) - v(vout)
let vgd = v(xdut.gate) - v(vin)
meas tran vgs_peak_v max vgs
meas tran vgd_peak_v max vgd
.endc
.end
