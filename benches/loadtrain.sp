picorail loadtrain: ten 0.1 to 20 mA load steps at 1 MHz with 100 ns edges on 50 pF, at code 0
.include circuits/picorail.spice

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
* Code 0, the lowest VOUT, where the load step comes nearest the internal reset's trip. The
* operating point finds the register at code 16 under trim_rst_n, released at 50 ns, and a strobe
* at 0.1 us loads code 0 from the grounded pins.
Vrst rst_src 0 PWL(0 0 50n 0 52n 1.2)
Rrst rst_src trim_rst_n 1k
Vld load_src 0 PWL(0 0 0.1u 0 0.102u 1.2 0.3u 1.2 0.302u 0)
Rld load_src trim_load 1k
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

* LOAD CURRENT
* Two quiet phases come first, 20 mA from 1 to 6 us and 0.1 mA from 6 to 11 us, each 5 us
* long so that the spike path's bias nodes have recovered. The train's rising edges start
* at 11 us plus whole microseconds, its falling edges 0.5 us later, and picorail.post is
* told the same times.
Iload vout 0 PWL(0 100u 1u 100u 1.1u 20m 6u 20m 6.1u 100u
+ 11u 100u 11.1u 20m 11.5u 20m 11.6u 100u 12u 100u 12.1u 20m 12.5u 20m 12.6u 100u
+ 13u 100u 13.1u 20m 13.5u 20m 13.6u 100u 14u 100u 14.1u 20m 14.5u 20m 14.6u 100u
+ 15u 100u 15.1u 20m 15.5u 20m 15.6u 100u 16u 100u 16.1u 20m 16.5u 20m 16.6u 100u
+ 17u 100u 17.1u 20m 17.5u 20m 17.6u 100u 18u 100u 18.1u 20m 18.5u 20m 18.6u 100u
+ 19u 100u 19.1u 20m 19.5u 20m 19.6u 100u 20u 100u 20.1u 20m 20.5u 20m 20.6u 100u)
Rsense vout vsense 0.1

XDUT vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_load trim_rst_n en picorail

.control
save v(vout) v(xdut.rst)
tran 1n 21.5u
wrdata loadtrain.dat v(vout) v(xdut.rst)
.endc
.end
