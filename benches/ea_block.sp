picorail EA block: output swing, slew and output headroom into the pass gate
.include circuits/bias.spice
.include circuits/ea.spice
.include circuits/comp.spice
.include circuits/pass.spice
.include circuits/clamp.spice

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

* INVERTING INPUT
* 50 mV above vref drives the gate to its bottom, 50 mV below drives it to its top
Vfb fb_src 0 PWL(0 1.05 10u 1.05 10.1u 0.95 20u 0.95 20.1u 1.05)
Bhold fb_held 0 V = v(fb_src) + 0.2 * tanh(v(hold) / 0.2)
Vac fb_held fb_ac dc 0 ac 0
Rfb fb_ac fb 1k

* GATE SERVO
* Off for the transient. For the sweep, Venable = 1 lets hold integrate the gate's error
* into fb, which parks the gate at vset. Its dc gain of 1000 and the tanh bound keep each
* operating point from landing on a false solution with fb far beyond the rails, and
* 1 F keeps its gain at 1 Hz near 1e-7. Iinj is the second excitation of the gain sweep.
Venable enable 0 0
Vset set 0 2
Bservo 0 hold I = 1u * v(enable) * (v(gate) - v(set))
Chold hold 0 1
Rhold hold 0 1g
Iinj 0 gate dc 0 ac 0

* DEVICES UNDER TEST
* the pass device and its 20 mA load are the EA's next stage, with comp and clamp on the gate
Xbias vaux 0 ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias
Xea vaux 0 vref fb ea_out ibias pb ncas pcas ea
Vprobe ea_out gate 0
Xcomp gate 0 comp
Xpass vin gate vout 0 pass
Xclamp gate vout vin vaux 0 pb ibias clamp
Cgate gate 0 100f
Rload vout 0 60
Cload vout 0 50p

.control
set num_threads=1
save gate vout fb vaux i(Vprobe)

* SWING AND SLEW
tran 10n 30u
meas tran gate_low_v avg v(gate) from=9u to=10u
meas tran gate_high_v avg v(gate) from=19u to=20u
let gate_step = gate_high_v - gate_low_v
let level_hi = gate_low_v + 0.8 * gate_step
let level_lo = gate_low_v + 0.2 * gate_step
meas tran rise_start when v(gate) = level_lo rise=1 td=10u
meas tran rise_end when v(gate) = level_hi rise=1 td=10u
meas tran fall_start when v(gate) = level_hi fall=1 td=20u
meas tran fall_end when v(gate) = level_lo fall=1 td=20u
let slew_up_v_per_us = 0.6 * gate_step / (rise_end - rise_start) / 1e6
let slew_down_v_per_us = 0.6 * gate_step / (fall_end - fall_start) / 1e6
echo "slew_up_v_per_us = $&slew_up_v_per_us"
echo "slew_down_v_per_us = $&slew_down_v_per_us"

* TWENTY MILLIAMPERE GATE
* with the gate held by the servo, vout crosses 1.2 V at 20 mA into 60 ohm
alter Vfb dc = 1.0
alter Venable dc = 1
setplot const
let vstart = 1.6
let vstep = 0.02
let vstop = maximum(tran1.v(vaux)) - 0.1
let dc_stop = tran1.gate_high_v - 0.02
dc Vset $&vstart $&dc_stop $&vstep
meas dc gate_20ma_v find v(gate) when v(vout) = 1.2

* GAIN ACROSS THE OUTPUT RANGE
* At each held gate voltage, one run drives fb and one injects current into the gate, both at
* 1 Hz. The EA's own gain, with the load's conductance divided out, is
* |(i1 v2 - i2 v1) / (f1 i2 - f2 i1)|, where i is the EA's output pin current, v the gate and f fb.
setplot const
let count = floor((vstop - vstart) / vstep) + 1
let vgate = vstart + vstep * vector(count)
let gain_db = vgate * 0
let loaded_db = vgate * 0
let peak_db = -1000
let k = 0
while k < count
  let vpoint = vgate[k]
  alter Vset dc = $&vpoint
  alter Vac acmag = 1
  alter Iinj acmag = 0
  ac lin 1 1 1
  set drive_plot = $curplot
  alter Vac acmag = 0
  alter Iinj acmag = 1
  ac lin 1 1 1
  set inject_plot = $curplot
  let i1 = {$drive_plot}.i(Vprobe)
  let v1 = {$drive_plot}.v(gate)
  let f1 = {$drive_plot}.v(fb)
  let point_gain = db((i1 * v(gate) - i(Vprobe) * v1) / (f1 * i(Vprobe) - v(fb) * i1))
  let point_loaded = db(v1 / f1)
  set point_gain = "$&point_gain"
  set point_loaded = "$&point_loaded"
  setplot const
  destroy $drive_plot $inject_plot
  let gain_db[k] = $point_gain
  let loaded_db[k] = $point_loaded
  let k = k + 1
  if gain_db[k - 1] > peak_db
    let peak_db = gain_db[k - 1]
  end
  if gain_db[k - 1] < peak_db - 12
    break
  end
end
let count = k

* KNEE AND MARGIN
* the knee is the first gate voltage above the peak where the gain has fallen 6 dB;
* no such point leaves gate_knee_v unset, which voids the run
let knee_db = peak_db - 6
let k = 0
while gain_db[k] < peak_db
  let k = k + 1
end
while k < count
  if gain_db[k] < knee_db
    let above = gain_db[k - 1] - knee_db
    let below = knee_db - gain_db[k]
    let gate_knee_v = vgate[k - 1] + vstep * above / (above + below)
    break
  end
  let k = k + 1
end
let headroom_margin_v = gate_knee_v - dc1.gate_20ma_v

* gains at the 20 mA gate, left unset like the knee if the sweep stopped below it
let k = 0
while k + 1 < count
  if vgate[k + 1] >= dc1.gate_20ma_v
    let fraction = (dc1.gate_20ma_v - vgate[k]) / vstep
    let ea_gain_20ma_db = gain_db[k] + (gain_db[k + 1] - gain_db[k]) * fraction
    let loaded_gain_20ma_db = loaded_db[k] + (loaded_db[k + 1] - loaded_db[k]) * fraction
    break
  end
  let k = k + 1
end
echo "ea_gain_peak_db = $&peak_db"
echo "ea_gain_20ma_db = $&ea_gain_20ma_db"
echo "loaded_gain_20ma_db = $&loaded_gain_20ma_db"
echo "gate_knee_v = $&gate_knee_v"
echo "headroom_margin_v = $&headroom_margin_v"
.endc
.end
