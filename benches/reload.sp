picorail reload: VIN removed and restored with VAUX up, the code reloaded by the register itself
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

* ENABLE
* tied to VAUX through 10 kohm, so en ramps with VAUX
Ren vaux en 10k

* TRIM PINS
* The operating point finds the register at code 16 under trim_rst_n, released at 0.5 us, and a
* strobe at 1 us loads code 31. The pins and trim_rst_n are then tied at VOUT level and nothing
* strobes again, so after VIN returns only the register's own reload can bring code 31 back.
Vrst rst_on 0 PWL(0 0 0.5u 0 0.502u 1)
Brst rst_src 0 V = v(rst_on) * v(vout)
Rrst rst_src trim_rst_n 1k
Vld load_src 0 PWL(0 0 1u 0 1.002u 1.2 1.5u 1.2 1.502u 0)
Rld load_src trim_load 1k
Bcode code_src 0 V = v(vout)
Rc4 code_src trim_code4 1k
Rc3 code_src trim_code3 1k
Rc2 code_src trim_code2 1k
Rc1 code_src trim_code1 1k
Rc0 code_src trim_code0 1k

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
+ trim_load trim_rst_n en picorail

.control
save v(vout) v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0)
tran 10n 20u
meas tran before_v avg v(vout) from=3u to=3.5u
meas tran off_v min v(vout) from=9u to=10u
meas tran after_v avg v(vout) from=19.5u to=20u
let reload_error_pct = 100 * abs(after_v - before_v) / before_v
echo "reload_error_pct = $&reload_error_pct"

* CODE READ BACK
meas tran q4_v find v(xdut.q4) at=20u
meas tran q3_v find v(xdut.q3) at=20u
meas tran q2_v find v(xdut.q2) at=20u
meas tran q1_v find v(xdut.q1) at=20u
meas tran q0_v find v(xdut.q0) at=20u
let half = after_v / 2
let code = 16 * (q4_v gt half) + 8 * (q3_v gt half) + 4 * (q2_v gt half) + 2 * (q1_v gt half) + (q0_v gt half)
echo "code = $&code"
.endc
.end
