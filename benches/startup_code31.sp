picorail startup_code31: VAUX first, register at code 31 with no reset
.include circuits/picorail.spice

* SUPPLIES
* VAUX ramps over 0 to 10 us and VIN over 20 to 30 us
Vin vin_src 0 PWL(0 0 20u 0 30u {vdd})
Rin vin_src vin 0.1
Vaux vaux_src 0 PWL(0 0 10u {vaux})
Raux vaux_src vaux 1

* REFERENCE AND BIAS
Vref vref_src 0 PWL(0 0 10u 1.0)
Rref vref_src vref 1k noisy=0
Gbias vaux ibias vaux_src 0 {2u/vaux}
Rbias vaux ibias 1g noisy=0

* TRIM PINS
* Reset stays high and the code pins sit at VOUT, code 31. A register left at ground for 20 us
* loses an initial state set by .ic, and in simulation its latches then wake at code 16. So six
* load pulses at VOUT level from 21 to 24 us (VOUT 0.2 to 0.7 V) write code 31 while VOUT is
* still below the level at which the mux conducts, and the register holds 31 with no reset.
Rrst trim_rst_n vout 1k
Vpulse pulse 0 PULSE(0 1 21u 10n 10n 240n 500n 6)
Bload load_src 0 V = v(vout) * v(pulse)
Rload_pin load_src trim_load 1k
Rc4 trim_code4 vout 1k
Rc3 trim_code3 vout 1k
Rc2 trim_code2 vout 1k
Rc1 trim_code1 vout 1k
Rc0 trim_code0 vout 1k

* LOAD
* 0.1 mA as a resistor, the light load where an overshoot decays slowest
XCl1 vout 0 cap_cmim w=68.95u l=68.95u
XCl2 vout 0 cap_cmim w=68.95u l=68.95u
XCl3 vout 0 cap_cmim w=68.95u l=68.95u
XCl4 vout 0 cap_cmim w=68.95u l=68.95u
XCl5 vout 0 cap_cmim w=68.95u l=68.95u
XCl6 vout 0 cap_cmim w=68.95u l=68.95u
XCl7 vout 0 cap_cmim w=68.95u l=68.95u
Rload vout 0 12k
Rsense vout vsense 0.1

XDUT vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_load trim_rst_n picorail

.control
save v(vout) v(vin) v(xdut.gate) v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0)
tran 10n 75u
meas tran peak_v max v(vout)
meas tran final_v find v(vout) at=70u

* CODE AT THE END
meas tran q4_v find v(xdut.q4) at=70u
meas tran q3_v find v(xdut.q3) at=70u
meas tran q2_v find v(xdut.q2) at=70u
meas tran q1_v find v(xdut.q1) at=70u
meas tran q0_v find v(xdut.q0) at=70u
let half = final_v / 2
let code = 16 * (q4_v gt half) + 8 * (q3_v gt half) + 4 * (q2_v gt half) + 2 * (q1_v gt half) + (q0_v gt half)
echo "code = $&code"

let vgs = v(xdut.gate) - v(vout)
let vgd = v(xdut.gate) - v(vin)
meas tran vgs_peak_v max vgs
meas tran vgd_peak_v max vgd
.endc
.end
