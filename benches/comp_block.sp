picorail compensation block: the zero of Rz and Cz seen from the gate pin
.include circuits/comp.spice

* DEVICE UNDER TEST
Vgate gate 0 dc 1.9 ac 1
Xcomp gate 0 comp

.control
set num_threads=1
save gate i(Vgate)
ac dec 200 100k 100meg

* IMPEDANCE AT THE GATE PIN
* Z = R + 1/(j w C), so its real and imaginary parts are equal and opposite at the zero
let z = v(gate) / (0 - i(Vgate))
let resistance = real(z)
let lead = resistance + imag(z)
meas ac zero_hz when lead = 0
meas ac rz_ohm find resistance at = 100meg
let zero_mhz = zero_hz / 1e6
let cz_pf = 1e12 / (2 * pi * zero_hz * rz_ohm)
echo "zero_mhz = $&zero_mhz"
let rz_kohm = rz_ohm / 1e3
echo "rz_kohm = $&rz_kohm"
echo "cz_pf = $&cz_pf"
.endc
.end
