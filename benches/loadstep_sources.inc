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

* ENABLE
* tied to VAUX through 10 kohm, so en ramps with VAUX
Ren vaux en 10k

* TRIM PINS
* reset held low for the whole run, so the operating point finds the register at code 16
Rrst trim_rst_n 0 1k
Rload_pin trim_load 0 1k
Rc4 trim_code4 0 1k
Rc3 trim_code3 0 1k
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
* edges start at 1 us and 3.5 us; picorail.post is told the same times
Iload vout 0 PWL(0 100u 1u 100u 1.1u 20m 3.5u 20m 3.6u 100u)
Rsense vout vsense 0.1

XDUT vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_load trim_rst_n en picorail
