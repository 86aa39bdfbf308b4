picorail modes: power-up, brown-out, collapse and two wakes after 1 ms off, at codes 0 and 31
.include circuits/picorail.spice

* SUPPLIES
* VAUX first over 0 to 10 us, VIN over 20 to 30 us. At code 0 VIN browns out to 0.5 V for 5 us
* from 55 us and collapses to 0 V for 5 us from 85 us; at code 31 the same from 1150 and 1180 us.
Vin vin_src 0 PWL(0 0 20u 0 30u {vdd}
+ 55u {vdd} 56u 0.5 61u 0.5 62u {vdd} 85u {vdd} 86u 0 91u 0 92u {vdd}
+ 1150u {vdd} 1151u 0.5 1156u 0.5 1157u {vdd} 1180u {vdd} 1181u 0 1186u 0 1187u {vdd})
Rin vin_src vin 0.1
Vaux vaux_src 0 PWL(0 0 10u {vaux})
Raux vaux_src vaux 1

* REFERENCE
* follows VAUX, as an on-chip reference would
Vref vref_src 0 PWL(0 0 10u 1.0)
Rref vref_src vref 1k noisy=0

* BIAS SOURCE
* An hv PMOS mirror on VAUX, as an integrator's bias would be, so the ibias pin can be cut off.
* Its reference leg runs from a source of its own and is not counted in the rail currents.
Vauxref auxref_src 0 PWL(0 0 10u {vaux})
Rauxref auxref_src auxref 1
Gref mirror 0 vaux_src 0 {2u/vaux}
XMref mirror mirror auxref auxref sg13_hv_pmos w=2u l=4u
XMout pin_out mirror vaux vaux sg13_hv_pmos w=2u l=4u
Vpin pin_out ibias 0

* ENABLE
* 1.2 V logic, the lowest that en must accept; low for 1 ms from 115 us and from 1210 us
Ven en_src 0 PWL(0 1.2 115u 1.2 115.01u 0 1115u 0 1115.01u 1.2 1210u 1.2 1210.01u 0 2210u 0 2210.01u 1.2)
Ren en_src en 1k

* TRIM PINS
* At VOUT level, as the PLL domain would tie them, with trim_rst_n high. The pins hold code 0
* and move to 31 and back only while en is low and VOUT is discharged.
Vcode code 0 PWL(0 0 200u 0 200.01u 1 1300u 1 1300.01u 0)
Bcode code_src 0 V = v(code) * v(vout)
Rc4 code_src trim_code4 1k
Rc3 code_src trim_code3 1k
Rc2 code_src trim_code2 1k
Rc1 code_src trim_code1 1k
Rc0 code_src trim_code0 1k
Rrst trim_rst_n vout 1k
Rload_pin trim_load 0 1k

* LOAD
* 0.1 mA as a resistor, so vout rests at ground while VIN is away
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
+ trim_load trim_rst_n en picorail

.control
save v(vout) v(xdut.rst) v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0) v(ibias) i(Vin) i(Vaux) i(Vpin)
* The step stays at 100 ns through the quiet off periods too: with a 1 us or 0.3 us limit the
* gate's operating point failed to converge during the ramps at slow_cold.
tran 100n 2240u
wrdata modes.dat v(vout) v(xdut.rst)

* CODE READ BACK
* after the power-up, the brown-out, the collapse and each wake, with VOUT against the code's
* target vref * 456 / (396 - code)
compose reads values 50u 80u 110u 1145u 1175u 1205u 2239u
compose codes values 0 0 0 31 31 31 0
let worst_pct = 0
let index = 0
while index < 7
  let at = reads[index]
  let before = at - 5u
  let expected = codes[index]
  meas tran vout_read avg v(vout) from=$&before to=$&at
  let half = vout_read / 2
  let found = 0
  let weight = 16
  foreach bit 4 3 2 1 0
    meas tran level find v(xdut.q$bit) at=$&at
    let found = found + weight * (level gt half)
    let weight = weight / 2
  end
  let target = 456 / (396 - expected)
  let error_pct = 100 * abs(vout_read - target) / target
  if error_pct > worst_pct
    let worst_pct = error_pct
  end
  echo "read $&index at $&at s: code $&found, VOUT $&vout_read V, $&error_pct % from code $&expected"
  if index = 0
    echo "code_powerup = $&found"
  end
  if index = 1
    echo "code_brownout_0 = $&found"
  end
  if index = 2
    echo "code_collapse_0 = $&found"
  end
  if index = 3
    echo "code_wake_31 = $&found"
  end
  if index = 4
    echo "code_brownout_31 = $&found"
  end
  if index = 5
    echo "code_collapse_31 = $&found"
  end
  if index = 6
    echo "code_wake_0 = $&found"
  end
  let index = index + 1
end
echo "vout_error_pct = $&worst_pct"

* OFF
* both rails and the ibias pin after 0.95 ms off, the bias source's reference leg apart
meas tran vin_off avg i(Vin) from=1065u to=1110u
meas tran vaux_off avg i(Vaux) from=1065u to=1110u
meas tran pin_off avg i(Vpin) from=1065u to=1110u
meas tran ibias_pin_off_v avg v(ibias) from=1065u to=1110u
meas tran vout_off_v max v(vout) from=1065u to=1110u
let off_ua = abs(vin_off + vaux_off) * 1e6
let ibias_pin_off_ua = abs(pin_off) * 1e6
echo "off_ua = $&off_ua"
echo "ibias_pin_off_ua = $&ibias_pin_off_ua"
.endc
.end
