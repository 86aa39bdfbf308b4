picorail reload: VIN removed and restored with VAUX up, reset held, code reloaded
.include circuits/picorail.spice

* SUPPLIES
* VIN falls over 4 to 6 us, stays off until 10 us and is back at 12 us
Vin vin_src 0 PWL(0 {vdd} 4u {vdd} 6u 0 10u 0 12u {vdd})
Rin vin_src vin 0.1
Vaux vaux_src 0 {vaux}
Raux vaux_src vaux 1

* REFERENCE AND BIAS
Vref vref_src 0 1.0
Rref vref_src vref 1k noisy=0
Ibias vaux ibias 2u
Rbias vaux ibias 1g noisy=0

* TRIM PINS
* Code 24 is held on the pins throughout. Reset is asserted 0.2 us before VIN starts to fall and
* is held through both VOUT ramps, and a load edge follows each release.
Vrst rst_src 0 PWL(0 0 0.5u 0 0.502u 1.2 3.8u 1.2 3.802u 0 16u 0 16.002u 1.2)
Rrst rst_src trim_rst_n 1k
Vld load_src 0 PWL(0 0 1u 0 1.002u 1.2 1.5u 1.2 1.502u 0 17u 0 17.002u 1.2 17.5u 1.2 17.502u 0)
Rld load_src trim_load 1k
Vhigh code_src 0 1.2
Rc4 code_src trim_code4 1k
Rc3 code_src trim_code3 1k
Rc2 trim_code2 0 1k
Rc1 trim_code1 0 1k
Rc0 trim_code0 0 1k

* LOAD
XCl1 vout 0 cap_cmim w=68.95u l=68.95u
XCl2 vout 0 cap_cmim w=68.95u l=68.95u
XCl3 vout 0 cap_cmim w=68.95u l=68.95u
XCl4 vout 0 cap_cmim w=68.95u l=68.95u
XCl5 vout 0 cap_cmim w=68.95u l=68.95u
XCl6 vout 0 cap_cmim w=68.95u l=68.95u
XCl7 vout 0 cap_cmim w=68.95u l=68.95u
* 1 mA, a resistor so that vout rests at ground while VIN is away
Rload vout 0 1.2k
Rsense vout vsense 0.1

XDUT vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_load trim_rst_n picorail

.control
save v(vout)
tran 10n 20u
meas tran before_v avg v(vout) from=3u to=3.5u
meas tran off_v min v(vout) from=9u to=10u
meas tran after_v avg v(vout) from=19.5u to=20u
let reload_error_pct = 100 * abs(after_v - before_v) / before_v
echo "reload_error_pct = $&reload_error_pct"
.endc
.end
