trim register netlist at transistor level

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include trim_reg.spice

* SUPPLY
Vdd vdd 0 1.2
Vss vss 0 0

* DRIVERS
* trim_rst_n is released at 20 ns with por_n still low and code 10 on the pins, which the open
* latches pass. A strobe at 100 ns changes nothing, then the pins move to 13 before por_n is
* released at 200 ns, so the reload must show 13. Code 20 is strobed at 450 ns and code 3 appears at
* 500 ns without a strobe. trim_rst_n is low from 600 to 1000 ns, and the por_n pulse inside
* it (700 to 800 ns) must load nothing, and nor must the release of trim_rst_n. Code 5 is
* strobed at 1100 ns.
Vrst rst_src 0 pwl(0 0 20n 0 20.1n 1.2 600n 1.2 600.1n 0 1000n 0 1000.1n 1.2)
Vpor por_src 0 pwl(0 0 200n 0 201n 1.2 700n 1.2 701n 0 800n 0 801n 1.2)
Vload load_src 0 pwl(0 0 100n 0 100.1n 1.2 110n 1.2 110.1n 0 450n 0 450.1n 1.2 460n 1.2 460.1n 0
+ 1100n 0 1100.1n 1.2 1110n 1.2 1110.1n 0)
Vcode4 code4_src 0 pwl(0 0 400n 0 400.1n 1.2 500n 1.2 500.1n 0)
Vcode3 code3_src 0 pwl(0 1.2 400n 1.2 400.1n 0)
Vcode2 code2_src 0 pwl(0 0 150n 0 150.1n 1.2 500n 1.2 500.1n 0 750n 0 750.1n 1.2)
Vcode1 code1_src 0 pwl(0 1.2 150n 1.2 150.1n 0 500n 0 500.1n 1.2 1050n 1.2 1050.1n 0)
Vcode0 code0_src 0 pwl(0 0 150n 0 150.1n 1.2 400n 1.2 400.1n 0 500n 0 500.1n 1.2)
Rrst rst_src trim_rst_n 1k
Rload load_src trim_load 1k
Rcode4 code4_src trim_code4 1k
Rcode3 code3_src trim_code3 1k
Rcode2 code2_src trim_code2 1k
Rcode1 code1_src trim_code1 1k
Rcode0 code0_src trim_code0 1k

* The detector's pull-up gives por_n an RC edge of 100 ns from 10 to 90%.
Rpor por_src por_n 100k
Cpor por_n 0 450f

* REGISTER
Xreg trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_load trim_rst_n por_n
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

* With 1 ns steps at the default tolerance ngspice loses the state of a reload latch as it
* closes, so both circuits run with Gear integration at reltol 1e-4.
.option method=gear reltol=1e-4

.control
set num_threads=1
set carried = 0
foreach run 0 1

  * SLOW CORNER
  * ngspice takes the model corner from the netlist it reads, so the reload at the slow corner
  * (mos_ss, -20 C) and 1.0 V, about the lowest VOUT at which the detector releases por_n, is a
  * second circuit. Code 6 is strobed at 50 ns while por_n is low, the pins move to 21 at
  * 100 ns and por_n is released at 200 ns. Code 9 is strobed at 500 ns.
  if $run = 1
    circbyline trim register reload at the slow corner
    circbyline .lib cornermoslv.lib mos_ss
    circbyline .include sg13g2_stdcell.spice
    circbyline .include trim_reg.spice
    circbyline .temp -20
    circbyline .option method=gear reltol=1e-4
    circbyline Vdd vdd 0 1.0
    circbyline Vss vss 0 0
    circbyline Vrst rst_src 0 1.0
    circbyline Vpor por_src 0 pwl(0 0 200n 0 201n 1.0)
    circbyline Vload load_src 0 pwl(0 0 50n 0 50.1n 1.0 60n 1.0 60.1n 0 500n 0 500.1n 1.0 510n 1.0 510.1n 0)
    circbyline Vcode4 code4_src 0 pwl(0 0 100n 0 100.1n 1.0 400n 1.0 400.1n 0)
    circbyline Vcode3 code3_src 0 pwl(0 0 400n 0 400.1n 1.0)
    circbyline Vcode2 code2_src 0 pwl(0 1.0 400n 1.0 400.1n 0)
    circbyline Vcode1 code1_src 0 pwl(0 1.0 100n 1.0 100.1n 0)
    circbyline Vcode0 code0_src 0 pwl(0 0 100n 0 100.1n 1.0)
    circbyline Rrst rst_src trim_rst_n 1k
    circbyline Rload load_src trim_load 1k
    circbyline Rcode4 code4_src trim_code4 1k
    circbyline Rcode3 code3_src trim_code3 1k
    circbyline Rcode2 code2_src trim_code2 1k
    circbyline Rcode1 code1_src trim_code1 1k
    circbyline Rcode0 code0_src trim_code0 1k
    circbyline Rpor por_src por_n 100k
    circbyline Cpor por_n 0 450f
    circbyline Xreg trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_load trim_rst_n por_n
    circbyline + q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 vdd vss trim_reg
    circbyline C4 q4 0 50f
    circbyline C3 q3 0 50f
    circbyline C2 q2 0 50f
    circbyline C1 q1 0 50f
    circbyline C0 q0 0 50f
    circbyline Cb4 qb4 0 50f
    circbyline Cb3 qb3 0 50f
    circbyline Cb2 qb2 0 50f
    circbyline Cb1 qb1 0 50f
    circbyline Cb0 qb0 0 50f
    circbyline .end
  end

  save q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0
  if $run = 0
    tran 1n 1200n
    compose times values 90n 140n 390n 490n 590n 690n 790n 990n 1090n 1190n
    compose codes values 10 10 13 20 20 16 16 16 16 5
    let supply = 1.2
  else
    tran 1n 600n
    compose times values 150n 450n 590n
    compose codes values 21 21 9
    let supply = 1.0
  end

  * CHECKS
  * Every output must lie within 10% of its rail at each time.
  * A meas that fails keeps its old value, so each result is preset to -1 and fails.
  let failures = $carried
  let case = 0
  while case < length(times)
    let at = times[case]
    let code = codes[case]
    let bit = 0
    let weight = 1
    while bit < 5
      let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
      let found = -1
      let found_n = -1
      meas tran found find v(q$&bit) at=$&at
      meas tran found_n find v(qb$&bit) at=$&at
      if abs(found - level) > 0.1 * supply
        let failures = failures + 1
        echo "q$&bit is $&found V at $&at s, expected $&level V"
      end
      if abs(found_n - (supply - level)) > 0.1 * supply
        let failures = failures + 1
        echo "qb$&bit is $&found_n V at $&at s, expected the complement of $&level V"
      end
      let bit = bit + 1
      let weight = 2 * weight
    end
    let case = case + 1
  end
  set carried = "$&failures"
end
echo "spice_failures = $carried"
.endc

.end
