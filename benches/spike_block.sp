spike path block bench: svsa into pushpull with the pass gate held at 2.2 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/svsa.spice
.include circuits/pushpull.spice

.param vaux=3.3

* SUPPLIES, ONE PER BLOCK
Vauxs vauxs 0 {vaux}
Vauxp vauxp 0 {vaux}

* SENSE LINE
* 40 mV down at 4 us and back up at 14 us, 100 ns edges
Vsense sense_src 0 dc 1.2 ac 1 pwl(0 1.2 4u 1.2 4.1u 1.16 14u 1.16 14.1u 1.2)
Rsense sense_src vsense 1 noisy=0

* BIAS SINKS
Ibs ibns 0 2u
Rbs ibns 0 1G noisy=0
Ibp ibnp 0 0.25u
Rbp ibnp 0 1G noisy=0

* DEVICES UNDER TEST
Xsvsa vauxs 0 vsense out ibns svsa
Xpushpull vauxp 0 out gate ibnp pushpull

* PASS GATE
Vgate gate_src 0 2.2
Rgate gate gate_src 100 noisy=0
Cgate gate 0 12p

.control
set num_threads=1
option reltol=1e-4 method=gear
save vsense out ibns ibnp i(Vgate) i(Vauxs) i(Vauxp) @n.xpushpull.xmt1.nsg13_hv_pmos[ids] @n.xpushpull.xmt2.nsg13_hv_nmos[ids]

* TRANSIENT
* idle is read over the last microsecond, 20 us after the second edge
tran 2n 34u
meas tran ip_end avg @n.xpushpull.xmt1.nsg13_hv_pmos[ids] from=33u to=34u
meas tran in_end avg @n.xpushpull.xmt2.nsg13_hv_nmos[ids] from=33u to=34u
meas tran igate_end avg i(Vgate) from=33u to=34u
meas tran igate_max max i(Vgate) from=4u to=8u
meas tran igate_min min i(Vgate) from=14u to=18u
meas tran qgate_up integ i(Vgate) from=4u to=8u
meas tran qgate_down integ i(Vgate) from=14u to=18u
meas tran is_end avg i(Vauxs) from=33u to=34u
meas tran ip_end_sup avg i(Vauxp) from=33u to=34u
meas tran vibns avg v(ibns) from=33u to=34u
meas tran vibnp avg v(ibnp) from=33u to=34u
let idle_p_ua = abs(ip_end)*1e6
let idle_n_ua = abs(in_end)*1e6
let idle_net_ua = abs(igate_end)*1e6
let peak_up_ua = igate_max*1e6
let peak_down_ua = -igate_min*1e6
let charge_up_pc = qgate_up*1e12
let charge_down_pc = -qgate_down*1e12
let iq_svsa_ua = -is_end*1e6
let iq_pushpull_ua = -ip_end_sup*1e6
let ibn_svsa_v = vibns
let ibn_pushpull_v = vibnp
print idle_p_ua idle_n_ua idle_net_ua peak_up_ua peak_down_ua charge_up_pc charge_down_pc iq_svsa_ua iq_pushpull_ua ibn_svsa_v ibn_pushpull_v

* SMALL SIGNAL
* gate current per volt at vsense, both sides together
ac dec 20 100k 100meg
let gain = vm(out)/vm(vsense)
let gm = mag(i(Vgate))/vm(vsense)
meas ac gain10 find gain at=10meg
meas ac gm3 find gm at=3meg
meas ac gmmax max gm from=1meg to=10meg
let svsa_gain_10meg = gain10
let gm_spike_ms = gm3*1e3
let gm_spike_max_ms = gmmax*1e3
print svsa_gain_10meg gm_spike_ms gm_spike_max_ms
.endc
.end
