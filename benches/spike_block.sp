spike path block bench: svsa into pushpull, the pass gate held at 2.2 V, the loop's own sense waveform
.include circuits/svsa.spice
.include circuits/pushpull.spice

* SUPPLIES
* the push-pull output devices have their own pins, so their currents are read at pins
Vauxs vauxs 0 {vaux}
Vauxp vauxp 0 {vaux}
Vdrv vdrv 0 {vaux}
Vgdrv gdrv 0 0

* SENSE LINE
* VOUT of the whole regulator at fast_hot, rising load edge replayed from 4 us, falling edge from 14 us
.include benches/spike_stimulus.inc
Rsense sense_src vsense 1 noisy=0

* BIAS SINKS
Ibs ibns 0 2u
Rbs ibns 0 1G noisy=0
Ibf ibnf 0 2u
Rbf ibnf 0 1G noisy=0
Ibp ibnp 0 0.25u
Rbp ibnp 0 1G noisy=0
Ibk ibnk 0 2u
Rbk ibnk 0 1G noisy=0

* DEVICES UNDER TEST
Xsvsa vauxs 0 vsense out fast ibns ibnf svsa
Xpushpull vauxp 0 vdrv gdrv out fast gate ibnp ibnk pushpull

* PASS GATE
Vgate gate_src 0 2.2
Rgate gate gate_src 100 noisy=0
Cgate gate 0 12p

.control
set num_threads=1
save vsense out fast i(Vgate) i(Vauxs) i(Vauxp) i(Vdrv) i(Vgdrv)

* TRANSIENT
* idle is read over the last microsecond, 19 us after the second edge
tran 1n 34u
meas tran ip_end avg i(Vdrv) from=33u to=34u
meas tran in_end avg i(Vgdrv) from=33u to=34u
meas tran igate_end avg i(Vgate) from=33u to=34u
meas tran igate_max max i(Vgate) from=4u to=8u
meas tran igate_min min i(Vgate) from=14u to=18u
meas tran qgate_up integ i(Vgate) from=4u to=8u
meas tran qgate_down integ i(Vgate) from=14u to=18u
meas tran is_end avg i(Vauxs) from=33u to=34u
meas tran ipb_end avg i(Vauxp) from=33u to=34u
let idle_p_ua = -ip_end*1e6
let idle_n_ua = in_end*1e6
let idle_net_ua = abs(igate_end)*1e6
let peak_up_ua = igate_max*1e6
let peak_down_ua = -igate_min*1e6
let charge_up_pc = qgate_up*1e12
let charge_down_pc = -qgate_down*1e12
let iq_svsa_ua = -is_end*1e6
let iq_pushpull_ua = -(ipb_end + ip_end)*1e6
print idle_p_ua idle_n_ua idle_net_ua peak_up_ua peak_down_ua charge_up_pc charge_down_pc iq_svsa_ua iq_pushpull_ua

* SMALL SIGNAL
* gate current per volt at vsense, both sides together
ac dec 20 100k 100meg
let gain = vm(out)/vm(vsense)
let fast_gain = vm(fast)/vm(vsense)
let gm = mag(i(Vgate))/vm(vsense)
meas ac gain10 find gain at=10meg
meas ac fastgain10 find fast_gain at=10meg
meas ac gmmax max gm from=1meg to=10meg
let svsa_gain_10meg = gain10
let fast_gain_10meg = fastgain10
let gm_spike_max_ms = gmmax*1e3
print svsa_gain_10meg fast_gain_10meg gm_spike_max_ms
.endc
.end
