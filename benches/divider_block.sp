picorail divider block: every trim code at DC, fb loaded by the EA input
.include circuits/bias.spice
.include circuits/ea.spice
.include circuits/comp.spice
.include circuits/divider.spice

* SUPPLIES AND SENSE LINE
Vaux vaux_src 0 {vaux}
Raux vaux_src vaux 1
Vsense vsense_src 0 1.2
Rsense vsense_src vsense 0.1

* REFERENCE AND BIAS
Vref vref_src 0 1.0
Rref vref_src vref 1k noisy=0
Ibias vaux ibias 2u
Rbias vaux ibias 1g noisy=0

* CODE BITS
* each bit and its complement at vout levels, as the register drives them
Vq4 q4_src 0 0
Rq4 q4_src q4 1k
Vq3 q3_src 0 0
Rq3 q3_src q3 1k
Vq2 q2_src 0 0
Rq2 q2_src q2 1k
Vq1 q1_src 0 0
Rq1 q1_src q1 1k
Vq0 q0_src 0 0
Rq0 q0_src q0 1k
Vqb4 qb4_src 0 1.2
Rqb4 qb4_src qb4 1k
Vqb3 qb3_src 0 1.2
Rqb3 qb3_src qb3 1k
Vqb2 qb2_src 0 1.2
Rqb2 qb2_src qb2 1k
Vqb1 qb1_src 0 1.2
Rqb1 qb1_src qb1 1k
Vqb0 qb0_src 0 1.2
Rqb0 qb0_src qb0 1k

* DEVICES UNDER TEST
Xbias vaux 0 ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias
Xea vaux 0 vref fb gate ibias pb ncas pcas ea
Xcomp gate 0 comp
Xdiv vsense 0 fb q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 divider

.control
set num_threads=1

* CODE SWEEP
* VOUT that each code would regulate to is vref times vsense over fb
let vout_code = vector(32)
let code = 0
while code < 32
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter vq4 dc = 1.2 * b4
  alter vq3 dc = 1.2 * b3
  alter vq2 dc = 1.2 * b2
  alter vq1 dc = 1.2 * b1
  alter vq0 dc = 1.2 * b0
  alter vqb4 dc = 1.2 * (1 - b4)
  alter vqb3 dc = 1.2 * (1 - b3)
  alter vqb2 dc = 1.2 * (1 - b2)
  alter vqb1 dc = 1.2 * (1 - b1)
  alter vqb0 dc = 1.2 * (1 - b0)
  op
  let vout_code[code] = v(vref) * v(vsense) / v(fb)
  let code = code + 1
end

* FIGURES
let steps = vector(31)
let code = 0
while code < 31
  let steps[code] = 100 * (vout_code[code + 1] - vout_code[code]) / vout_code[16]
  let code = code + 1
end
let code16_v = vout_code[16]
let span_low_pct = 100 * (vout_code[0] - vout_code[16]) / vout_code[16]
let span_high_pct = 100 * (vout_code[31] - vout_code[16]) / vout_code[16]
let step_min_pct = minimum(steps)
let step_max_pct = maximum(steps)
echo "code16_v = $&code16_v"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
.endc
.end
