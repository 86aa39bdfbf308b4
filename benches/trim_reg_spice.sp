trim register netlist at transistor level

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include trim_reg.spice

* SUPPLY
Vdd vdd 0 1.2
Vss vss 0 0

* DRIVERS
* Reset is released at 4 ns. Code 10 is on the inputs during the reset and must not load.
* Code 11 is loaded at 15 ns and code 20 at 35 ns. Code 3 appears at 45 ns without a strobe.
* The reset is asserted again at 52 ns.
Vrst rst_src 0 pwl(0 0 4n 0 4.1n 1.2 52n 1.2 52.1n 0)
Vload load_src 0 pwl(0 0 15n 0 15.1n 1.2 20n 1.2 20.1n 0 35n 0 35.1n 1.2 40n 1.2 40.1n 0)
Vcode4 code4_src 0 pwl(0 0 32n 0 32.1n 1.2 45n 1.2 45.1n 0)
Vcode3 code3_src 0 pwl(0 1.2 32n 1.2 32.1n 0)
Vcode2 code2_src 0 pwl(0 0 32n 0 32.1n 1.2 45n 1.2 45.1n 0)
Vcode1 code1_src 0 pwl(0 1.2 32n 1.2 32.1n 0 45n 0 45.1n 1.2)
Vcode0 code0_src 0 pwl(0 0 12n 0 12.1n 1.2 32n 1.2 32.1n 0 45n 0 45.1n 1.2)
Rrst rst_src trim_rst_n 1k
Rload load_src trim_load 1k
Rcode4 code4_src trim_code4 1k
Rcode3 code3_src trim_code3 1k
Rcode2 code2_src trim_code2 1k
Rcode1 code1_src trim_code1 1k
Rcode0 code0_src trim_code0 1k

* REGISTER
Xreg trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_load trim_rst_n
+ q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 vdd vss trim_reg

* MUX GATE LOAD
C4 q4 0 50f
C3 q3 0 50f
C2 q2 0 50f
C1 q1 0 50f
C0 q0 0 50f
Cb4 qb4 0 50f
Cb3 qb3 0 50f
Cb2 qb2 0 50f
Cb1 qb1 0 50f
Cb0 qb0 0 50f

.control
set num_threads=1
save q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0
tran 10p 60n

* CHECKS
* Every output must lie within 10% of its rail at 9, 29, 49 and 59 ns.
* A meas that fails keeps its old value, so each result is preset to -1 and fails.
compose times values 9n 29n 49n 59n
compose codes values 16 11 20 16
let failures = 0
let case = 0
while case < 4
  let at = times[case]
  let code = codes[case]
  let bit = 0
  let weight = 1
  while bit < 5
    let level = 1.2 * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    let found = -1
    let found_n = -1
    meas tran found find v(q$&bit) at=$&at
    meas tran found_n find v(qb$&bit) at=$&at
    if abs(found - level) > 0.12
      let failures = failures + 1
      echo "q$&bit is $&found V at $&at s, expected $&level V"
    end
    if abs(found_n - (1.2 - level)) > 0.12
      let failures = failures + 1
      echo "qb$&bit is $&found_n V at $&at s, expected the complement of $&level V"
    end
    let bit = bit + 1
    let weight = 2 * weight
  end
  let case = case + 1
end
echo "spice_failures = $&failures"
.endc

.end
