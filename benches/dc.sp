picorail dc: VOUT at the reset code, read at the end of a transient from power-up
.include circuits/picorail.spice

* SUPPLIES
* VAUX first, then VIN, each with a 2 us ramp
Vin vin_src 0 PWL(0 0 2u 0 4u {vdd})
Rin vin_src vin 0.1
Vaux vaux_src 0 PWL(0 0 2u {vaux})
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
* Code 16 is tied on the pins at VOUT level with trim_rst_n high, so the register's own reload
* after the internal reset sets it
Rrst trim_rst_n vout 1k
Rload_pin trim_load 0 1k
Rc4 trim_code4 vout 1k
Rc3 trim_code3 0 1k
Rc2 trim_code2 0 1k
Rc1 trim_code1 0 1k
Rc0 trim_code0 0 1k

* LOAD
* 50 pF in seven MIM plates, each under the 8 pF that the kit draws; the current source starts once the rails are up
XCl1 vout 0 cap_cmim w=68.95u l=68.95u
XCl2 vout 0 cap_cmim w=68.95u l=68.95u
XCl3 vout 0 cap_cmim w=68.95u l=68.95u
XCl4 vout 0 cap_cmim w=68.95u l=68.95u
XCl5 vout 0 cap_cmim w=68.95u l=68.95u
XCl6 vout 0 cap_cmim w=68.95u l=68.95u
XCl7 vout 0 cap_cmim w=68.95u l=68.95u
Iload vout 0 PWL(0 0 6u 0 7u {iload})
Rsense vout vsense 0.1

XDUT vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_load trim_rst_n en picorail

.control
save v(vout) v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0)
tran 10n 20u
meas tran vout_v avg v(vout) from=18u to=20u

* CODE READ BACK
meas tran q4_v find v(xdut.q4) at=20u
meas tran q3_v find v(xdut.q3) at=20u
meas tran q2_v find v(xdut.q2) at=20u
meas tran q1_v find v(xdut.q1) at=20u
meas tran q0_v find v(xdut.q0) at=20u
let half = vout_v / 2
let code = 16 * (q4_v gt half) + 8 * (q3_v gt half) + 4 * (q2_v gt half) + 2 * (q1_v gt half) + (q0_v gt half)
echo "code = $&code"
.endc
.end
