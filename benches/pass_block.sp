picorail pass block: metal drop from each pin to the farthest finger at 20 mA
.include circuits/pass.spice

* SUPPLY AND LOAD
Vin vin 0 {vdd}
Iload vout 0 20m

* GATE SERVO
* holds vout within a few mV of 1.2 V, so the 20 mA load sets the gate as the EA would; the
* tanh keeps the gate between 1.3 and 3.3 V, where the operating point has one solution
Bgate gate 0 V = 2.3 + tanh(50 * (1.2 - v(vout)))

* DEVICE UNDER TEST
Xpass vin gate vout 0 pass

.control
set num_threads=1
op
echo "gate_v = $&v(gate)"
echo "vout_v = $&v(vout)"
* the drops to the farthest finger are read from every piece of vin and vout by the post script
set filetype=ascii
write pass_op.raw
.endc
.end
