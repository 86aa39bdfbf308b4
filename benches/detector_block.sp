picorail detector block: VAUX lockout, VOUT levels, reset delay, currents and por_n
.include circuits/bias.spice

* SUPPLY
* VAUX rises to 2 V in 20 us and then at 10 to 16 mV/us to the corner's rail, so the lockout is
* read near its static level. It falls back to 2 V from 130 to 230 us for the falling level.
Vaux vaux_src 0 PWL(0 0 20u 2.0 120u {vaux} 130u {vaux} 230u 2.0 240u {vaux})
Raux vaux_src vaux 1
Vdet vaux vaux_det 0   ; the detector's own VAUX pin current

* REFERENCE AND BIAS
Vref vref_src 0 1.0
Rref vref_src vref 1k noisy=0
Ibias vaux ibias 2u
Rbias vaux ibias 1g noisy=0

* BIAS LOADS
Vsv vaux ibn_sv 0.9
Vsf vaux ibn_sf 0.9
Vpk vaux ibn_pk 1.0
Vpp vaux ibn_pp 1.0

* ENABLE
* on follows VAUX except from 250 to 260 us. XMOFF stands in for the enable block's switch that
* holds ibias at gnd while on is low.
Von on_src 0 PWL(0 0 20u 2.0 120u {vaux} 130u {vaux} 230u 2.0 240u {vaux} 250u {vaux} 250.01u 0
+ 260u 0 260.01u {vaux})
Ron on_src on 10k
Voff off 0 PWL(0 0 250u 0 250.01u {vaux} 260u {vaux} 260.01u 0)
XMOFF ibias off 0 0 sg13_hv_nmos w=2u l=0.45u   ; takes the 2 uA at 1.5 mV

* VOUT
* 1.2 V, then down to 0.7 V and back at 25 mV/us from 275 us, then down to 0.5 V in 10 ns at
* 320 us and back up at 325 us
Vvout vout_src 0 PWL(0 1.2 275u 1.2 295u 0.7 315u 1.2 320u 1.2 320.01u 0.5 325u 0.5 325.01u 1.2)
Rvout vout_src vout 1

* LOADS
* the register's gates and wiring on por_n, and the wiring to the register on rst
Cpor por_n 0 30f
Crst rst 0 30f

* DEVICES UNDER TEST
Xbias vaux 0 ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias
Xdet vaux_det 0 vout vref ibias on rst por_n detector

.control
save v(vaux) v(vout) v(rst) v(por_n) i(Vdet) i(Vvout)
tran 10n 330u 0 50n
let rst_high = v(rst) - 0.5 * v(vaux)
let porn_high = v(por_n) - 0.5 * v(vout)
let porn_drop = v(vout) - v(por_n)

* LOCKOUT
meas tran lockout_t when rst_high = 0 fall=1 from=1u to=130u
meas tran lockout_v find v(vaux) at=lockout_t
meas tran lockout_fall_t when rst_high = 0 rise=1 from=130u to=240u
meas tran lockout_fall_v find v(vaux) at=lockout_fall_t

* HOLD AT LOW VAUX
* vout stays at 1.2 V through the ramp. From VAUX = 1.2 V up to the lockout, por_n stays below
* 8 uV at every corner (hold_porn_mv), with rst at 1.2 V as VAUX passes 1.2 V. Read lower on the
* same ramp in a copy of this deck, por_n is held from VAUX = 0.7 V at tt (0.55 mV), 0.9 V at
* slow_cold (1.4 uV) and 0.6 V at fast_hot (56 mV). At VAUX = 0.6 V at tt, rst reaches only
* 75 mV and por_n follows vout.
meas tran hold_t when v(vaux) = 1.2 rise=1
meas tran hold_rst_v find v(rst) at=hold_t
meas tran hold_porn max v(por_n) from=hold_t to=lockout_t

* CURRENTS
meas tran off_current avg i(Vdet) from=255u to=259u
meas tran vout_current avg i(Vvout) from=255u to=259u
meas tran on_current avg i(Vdet) from=270u to=275u
meas tran porn_drop_v avg porn_drop from=270u to=275u

* LEVELS
meas tran trip_t when rst_high = 0 rise=1 from=275u to=296u
meas tran trip_v find v(vout) at=trip_t
meas tran release_t when rst_high = 0 fall=1 from=295u to=316u
meas tran release_v find v(vout) at=release_t

* DELAY AND POR_N EDGE
meas tran fall_t when v(vout) = 1.15 fall=1 from=319u
meas tran assert_t when rst_high = 0 rise=1 from=319u
meas tran deassert_t when rst_high = 0 fall=1 from=324u
meas tran porn_t when porn_high = 0 rise=1 from=324u

let delay_ns = (assert_t - fall_t) * 1e9
let porn_rise_ns = (porn_t - deassert_t) * 1e9
let vaux_ua = on_current * 1e6
let off_ua = off_current * 1e6
let vout_load_ua = abs(vout_current) * 1e6
let porn_drop_mv = abs(porn_drop_v) * 1e3
let hold_porn_mv = hold_porn * 1e3
echo "delay_ns = $&delay_ns"
echo "porn_rise_ns = $&porn_rise_ns"
echo "vaux_ua = $&vaux_ua"
echo "off_ua = $&off_ua"
echo "vout_load_ua = $&vout_load_ua"
echo "porn_drop_mv = $&porn_drop_mv"
echo "hold_porn_mv = $&hold_porn_mv"
.endc
.end
