# Crossings

This file is written by crossings/crossings.py, which `make crossings` runs. Edit the script, not the file.

The three corners of the specification move process, temperature, rails and passives together. The crossings below take the ranges apart: the rails at the other end of their ranges from the process and temperature, and the resistors and capacitors at the other end from the transistors. The specification's sign-off check asks for each block's shortest bench at these crossings before the corners count as closed. We run the block benches and the whole-regulator benches once at each crossing, outside CI, and hold every figure to the row that holds it at every corner. The bipolar models stay at the transistors' corner, and no block uses them.

| Crossing | Process | Temperature | VIN | VAUX | Resistors, capacitors | First line of its decks |
|---|---|---|---|---|---|---|
| slow_cold_high_rails | ss | -20 °C | 1.65 V | 3.6 V | wcs, wcs | run at ss, 1.65 V, -20 C, res wcs, cap wcs, hbt wcs |
| fast_hot_low_rails | ff | 110 °C | 1.45 V | 3.0 V | bcs, bcs | run at ff, 1.45 V, 110 C, res bcs, cap bcs, hbt bcs |
| slow_cold_bcs | ss | -20 °C | 1.45 V | 3.0 V | bcs, bcs | run at ss, 1.45 V, -20 C, res bcs, cap bcs, hbt wcs |
| fast_hot_wcs | ff | 110 °C | 1.65 V | 3.6 V | wcs, wcs | run at ff, 1.65 V, 110 C, res wcs, cap wcs, hbt bcs |

The generated configuration build/crossings/picorail_crossings.toml carries these corners, the cells and benches of signoff/picorail.toml, and the rows of the benches run here that hold at every corner. Rows limited to named corners and rows with mismatch samples are left out. Each run's deck was read back, and its model sections, temperature and rails are the crossing's.

## Results

56 runs gave 372 row verdicts, all on the schematic (signoff's own label, since the blocks outside the core are schematics; ea, svsa, pushpull ran from their extracted layouts). 6 of them were misses or figures not measured, and no run failed.

- gate_lift missed at slow_cold_high_rails (loadstep): 9.05 ns against at most 5
- ea_gate_high missed at fast_hot_low_rails (ea_block): 2.374661 V against at least 2.55
- spike_peak_down missed at fast_hot_low_rails (spike_block): 39.10998 uA against at least 60
- gate_lift missed at fast_hot_low_rails (loadstep): 10.757 ns against at most 5
- gate_lift missed at slow_cold_bcs (loadstep): 9.241 ns against at most 5
- gate_lift missed at fast_hot_wcs (loadstep): 10.312 ns against at most 5

The whole target took 753 s (12.6 min) of wall time with 3 runs at once, each on one core.

## Figures

A figure held by a row shows the value that signoff judged and its verdict. The others are printed by the bench and judged by no row.

### ea_block

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| gate_low_v |  | none |  | 0.093682 | 0.13636 | 0.094127 | 0.13596 |
| gate_high_v |  | ea_gate_high | ≥ 2.55 V | 2.880635 met | **2.374661 missed** | 2.614182 met | 2.642287 met |
| rise_start |  | none |  | 1.0465e-05 | 1.0442e-05 | 1.0392e-05 | 1.0532e-05 |
| rise_end |  | none |  | 1.1733e-05 | 1.1647e-05 | 1.1426e-05 | 1.2026e-05 |
| fall_start |  | none |  | 2.0512e-05 | 2.0473e-05 | 2.0426e-05 | 2.0579e-05 |
| fall_end |  | none |  | 2.1796e-05 | 2.1691e-05 | 2.1477e-05 | 2.2086e-05 |
| slew_up_v_per_us |  | none |  | 1.3195 | 1.1144 | 1.4612 | 1.0071 |
| slew_down_v_per_us |  | none |  | 1.3023 | 1.102 | 1.4384 | 0.99772 |
| gate_20ma_v |  | none |  | 2.3017 | 2.1359 | 2.3109 | 2.1241 |
| ea_gain_peak_db |  | none |  | 90.322 | 88.404 | 89.93 | 88.785 |
| ea_gain_20ma_db |  | none |  | 90.246 | 88.404 | 89.93 | 88.713 |
| loaded_gain_20ma_db |  | none |  | 90.234 | 76.061 | 89.227 | 88.583 |
| gate_knee_v |  | none |  | 2.8918 | 2.3954 | 2.6018 | 2.6663 |
| headroom_margin_v |  | ea_headroom | ≥ 0.1 V | 0.590141 met | 0.259452 met | 0.290918 met | 0.542222 met |

### spike_block

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| ip_end |  | none |  | -9.6533e-08 | -6.4815e-08 | -6.8133e-08 | -8.2371e-08 |
| in_end |  | none |  | 9.2473e-08 | 7.4493e-08 | 9.1978e-08 | 7.4904e-08 |
| igate_end |  | none |  | 3.9995e-09 | -9.7142e-09 | -2.3905e-08 | 7.4355e-09 |
| igate_max |  | none |  | 0.00017212 | 6.6619e-05 | 0.0001315 | 0.0001246 |
| igate_min |  | none |  | -0.00011573 | -3.911e-05 | -7.7491e-05 | -7.5442e-05 |
| qgate_up |  | none |  | 3.4503e-12 | 4.6368e-13 | 1.0063e-12 | 2.112e-12 |
| qgate_down |  | none |  | -7.0228e-12 | -1.7584e-12 | -4.0908e-12 | -3.4079e-12 |
| is_end |  | none |  | -8.7266e-05 | -8.9117e-05 | -8.6824e-05 | -8.9489e-05 |
| ipb_end |  | none |  | -6.6594e-06 | -6.2661e-06 | -6.3137e-06 | -6.4956e-06 |
| idle_p_ua |  | spike_idle_p | ≤ 0.15 uA | 0.09653282 met | 0.06481455 met | 0.0681329 met | 0.08237053 met |
| idle_n_ua |  | spike_idle_n | ≤ 0.15 uA | 0.09247254 met | 0.07449308 met | 0.09197821 met | 0.07490435 met |
| idle_net_ua |  | none |  | 0.0039995 | 0.0097142 | 0.023905 | 0.0074355 |
| peak_up_ua |  | spike_peak_up | ≥ 60 uA | 172.1242 met | 66.61881 met | 131.4971 met | 124.6045 met |
| peak_down_ua |  | spike_peak_down | ≥ 60 uA | 115.7251 met | **39.10998 missed** | 77.49069 met | 75.44203 met |
| charge_up_pc |  | none |  | 3.4503 | 0.46368 | 1.0063 | 2.112 |
| charge_down_pc |  | none |  | 7.0228 | 1.7584 | 4.0908 | 3.408 |
| iq_svsa_ua |  | none |  | 87.266 | 89.117 | 86.824 | 89.489 |
| iq_pushpull_ua |  | none |  | 6.7559 | 6.3309 | 6.3819 | 6.578 |
| gain10 |  | none |  | 11.738 | 8.6376 | 11.12 | 8.8736 |
| fastgain10 |  | none |  | 13.849 | 7.4422 | 9.5083 | 11.596 |
| gmmax |  | none |  | 7.296e-05 | 2.5067e-05 | 5.3788e-05 | 3.3119e-05 |
| svsa_gain_10meg |  | svsa_gain | ≥ 8 | 11.7377 met | 8.637594 met | 11.12047 met | 8.873634 met |
| fast_gain_10meg |  | none |  | 13.849 | 7.4422 | 9.5083 | 11.596 |
| gm_spike_max_ms |  | spike_gm | ≤ 0.09 mS | 0.07295993 met | 0.02506693 met | 0.05378837 met | 0.03311922 met |

### divider_block

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| code16_v |  | none |  | 1.2 | 1.2 | 1.2 | 1.2 |
| span_low_pct |  | trim_span_low | ≤ -4 % | -4.03113 met | -4.02456 met | -4.02504 met | -4.03072 met |
| span_high_pct |  | trim_span_high | ≥ 4 % | 4.09176 met | 4.07924 met | 4.08115 met | 4.09016 met |
| step_min_pct |  | trim_step_min | ≥ 0.2 % | 0.2424 met | 0.241929 met | 0.242059 met | 0.24228 met |
| step_max_pct |  | trim_step_max | ≤ 0.3 % | 0.282704 met | 0.281399 met | 0.281712 met | 0.282436 met |

### dc

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| vout_v | iload=100u | vout | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| vout_v | iload=20m | vout | 1.164 to 1.236 V | 1.200024 met | 1.199971 met | 1.199869 met | 1.200134 met |

### loop

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| pm_deg | iload=100u | phase_margin | ≥ 45 deg | 75.91 met | 73.642 met | 73.975 met | 75.575 met |
| unity_mhz | iload=100u | none |  | 4.5677 | 3.0017 | 4.4531 | 2.8991 |
| gain_10hz_db | iload=100u | loop_gain_10hz | ≥ 60 dB | 69.765 met | 72.672 met | 70.258 met | 72.399 met |
| loop_sign | iload=100u | loop_sign | ≥ 1 | 1 met | 1 met | 1 met | 1 met |
| pm_deg | iload=20m | phase_margin | ≥ 45 deg | 98.76 met | 91.837 met | 92.634 met | 97.066 met |
| unity_mhz | iload=20m | none |  | 5.0833 | 2.8194 | 4.4316 | 3.1419 |
| gain_10hz_db | iload=20m | loop_gain_10hz | ≥ 60 dB | 69.228 met | 67.333 met | 69.318 met | 72.039 met |
| loop_sign | iload=20m | loop_sign | ≥ 1 | 1 met | 1 met | 1 met | 1 met |

### loadstep

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| droop_mv |  | droop | ≤ 150 mV | 80.845 met | 128.312 met | 87.553 met | 117.175 met |
| overshoot_mv |  | overshoot | ≤ 150 mV | 53.214 met | 124.235 met | 66.673 met | 90.937 met |
| recovery_rise_ns |  | recovery_rise | ≤ 1000 ns | 280.408 met | 380.722 met | 312.614 met | 398.462 met |
| recovery_fall_ns |  | recovery_fall | ≤ 1000 ns | 146.004 met | 205.269 met | 160.577 met | 175.276 met |
| gate_lift_ns |  | gate_lift | ≤ 5 ns | **9.05 missed** | **10.757 missed** | **9.241 missed** | **10.312 missed** |
| gate_drop_ns |  | none |  | 29.604 | 39.889 | 33.029 | 34.209 |
| gp_room_v |  | gp_room | ≥ -0.4 V | 0.188 met | -0.197 met | 0.207 met | -0.259 met |
| gn_min_v |  | gn_low | ≥ -0.4 V | 0.09 met | -0.186 met | 0.168 met | -0.306 met |

### startup

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| peak_v | aux_first=0 ramp=10u rload=12k | startup_peak | ≤ 1.32 V | 1.201461 met | 1.200761 met | 1.200995 met | 1.201058 met |
| peak_v | aux_first=0 ramp=10u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.201461 met | 1.200761 met | 1.200995 met | 1.201058 met |
| peak_v | aux_first=0 ramp=10u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.201461 met | 1.200761 met | 1.200995 met | 1.201058 met |
| final_v | aux_first=0 ramp=10u rload=12k | startup_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=0 ramp=10u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=0 ramp=10u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| late_max | aux_first=0 ramp=10u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| late_min | aux_first=0 ramp=10u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=0 ramp=10u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.8626138 met | 0.6186618 met | 0.8681799 met | 0.6126974 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.8626138 met | 0.6186618 met | 0.8681799 met | 0.6126974 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.413454 met | 0.3686654 met | 0.6187349 met | 0.1626592 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.413454 met | 0.3686654 met | 0.6187349 met | 0.1626592 met |
| peak_v | aux_first=0 ramp=10u rload=60 | startup_peak | ≤ 1.32 V | 1.201392 met | 1.200682 met | 1.20093 met | 1.200991 met |
| peak_v | aux_first=0 ramp=10u rload=60 | startup_fast_peak | ≤ 1.32 V | 1.201392 met | 1.200682 met | 1.20093 met | 1.200991 met |
| peak_v | aux_first=0 ramp=10u rload=60 | startup_full_load_peak | ≤ 1.32 V | 1.201392 met | 1.200682 met | 1.20093 met | 1.200991 met |
| final_v | aux_first=0 ramp=10u rload=60 | startup_final | 1.164 to 1.236 V | 1.200024 met | 1.199971 met | 1.199869 met | 1.200134 met |
| final_v | aux_first=0 ramp=10u rload=60 | startup_fast_final | 1.164 to 1.236 V | 1.200024 met | 1.199971 met | 1.199869 met | 1.200134 met |
| final_v | aux_first=0 ramp=10u rload=60 | startup_full_load_final | 1.164 to 1.236 V | 1.200024 met | 1.199971 met | 1.199869 met | 1.200134 met |
| late_max | aux_first=0 ramp=10u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| late_min | aux_first=0 ramp=10u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| settle_error_pct | aux_first=0 ramp=10u rload=60 | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=60 | startup_pass_vgs | ≤ 3.3 V | 1.102129 met | 0.9362336 met | 1.111245 met | 0.9244275 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=60 | startup_fast_pass_vgs | ≤ 3.3 V | 1.102129 met | 0.9362336 met | 1.111245 met | 0.9244275 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=60 | startup_pass_vgd | ≤ 3.3 V | 0.6555242 met | 0.6889184 met | 0.864178 met | 0.4774208 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=60 | startup_fast_pass_vgd | ≤ 3.3 V | 0.6555242 met | 0.6889184 met | 0.864178 met | 0.4774208 met |
| peak_v | aux_first=0 ramp=1u rload=12k | startup_peak | ≤ 1.32 V | 1.229386 met | 1.201313 met | 1.20248 met | 1.207893 met |
| peak_v | aux_first=0 ramp=1u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.229386 met | 1.201313 met | 1.20248 met | 1.207893 met |
| peak_v | aux_first=0 ramp=1u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.229386 met | 1.201313 met | 1.20248 met | 1.207893 met |
| final_v | aux_first=0 ramp=1u rload=12k | startup_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=0 ramp=1u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=0 ramp=1u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| late_max | aux_first=0 ramp=1u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| late_min | aux_first=0 ramp=1u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=0 ramp=1u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.8688051 met | 0.6265553 met | 0.8730119 met | 0.6180006 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.8688051 met | 0.6265553 met | 0.8730119 met | 0.6180006 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.4475382 met | 0.3697866 met | 0.6220779 met | 0.1716116 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.4475382 met | 0.3697866 met | 0.6220779 met | 0.1716116 met |
| peak_v | aux_first=0 ramp=1u rload=60 | startup_peak | ≤ 1.32 V | 1.227436 met | 1.200673 met | 1.200913 met | 1.206301 met |
| peak_v | aux_first=0 ramp=1u rload=60 | startup_fast_peak | ≤ 1.32 V | 1.227436 met | 1.200673 met | 1.200913 met | 1.206301 met |
| peak_v | aux_first=0 ramp=1u rload=60 | startup_full_load_peak | ≤ 1.32 V | 1.227436 met | 1.200673 met | 1.200913 met | 1.206301 met |
| final_v | aux_first=0 ramp=1u rload=60 | startup_final | 1.164 to 1.236 V | 1.200024 met | 1.199971 met | 1.199869 met | 1.200134 met |
| final_v | aux_first=0 ramp=1u rload=60 | startup_fast_final | 1.164 to 1.236 V | 1.200024 met | 1.199971 met | 1.199869 met | 1.200134 met |
| final_v | aux_first=0 ramp=1u rload=60 | startup_full_load_final | 1.164 to 1.236 V | 1.200024 met | 1.199971 met | 1.199869 met | 1.200134 met |
| late_max | aux_first=0 ramp=1u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| late_min | aux_first=0 ramp=1u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| settle_error_pct | aux_first=0 ramp=1u rload=60 | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=60 | startup_pass_vgs | ≤ 3.3 V | 1.109038 met | 0.9362301 met | 1.11124 met | 0.9259614 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=60 | startup_fast_pass_vgs | ≤ 3.3 V | 1.109038 met | 0.9362301 met | 1.11124 met | 0.9259614 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=60 | startup_pass_vgd | ≤ 3.3 V | 0.6885207 met | 0.688905 met | 0.8641551 met | 0.4842737 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=60 | startup_fast_pass_vgd | ≤ 3.3 V | 0.6885207 met | 0.688905 met | 0.8641551 met | 0.4842737 met |
| peak_v | aux_first=1 ramp=10u rload=12k | startup_peak | ≤ 1.32 V | 1.205456 met | 1.202924 met | 1.203156 met | 1.204646 met |
| peak_v | aux_first=1 ramp=10u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.205456 met | 1.202924 met | 1.203156 met | 1.204646 met |
| peak_v | aux_first=1 ramp=10u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.205456 met | 1.202924 met | 1.203156 met | 1.204646 met |
| final_v | aux_first=1 ramp=10u rload=12k | startup_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=1 ramp=10u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=1 ramp=10u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| late_max | aux_first=1 ramp=10u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| late_min | aux_first=1 ramp=10u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=1 ramp=10u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=1 ramp=10u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.9737861 met | 0.7351933 met | 0.9630407 met | 0.7440523 met |
| vgs_peak_v | aux_first=1 ramp=10u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.9737861 met | 0.7351933 met | 0.9630407 met | 0.7440523 met |
| vgd_peak_v | aux_first=1 ramp=10u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.97289 met | 0.7337531 met | 0.9620176 met | 0.7427387 met |
| vgd_peak_v | aux_first=1 ramp=10u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.97289 met | 0.7337531 met | 0.9620176 met | 0.7427387 met |
| peak_v | aux_first=1 ramp=1u rload=12k | startup_peak | ≤ 1.32 V | 1.219296 met | 1.228037 met | 1.222413 met | 1.225363 met |
| peak_v | aux_first=1 ramp=1u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.219296 met | 1.228037 met | 1.222413 met | 1.225363 met |
| peak_v | aux_first=1 ramp=1u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.219296 met | 1.228037 met | 1.222413 met | 1.225363 met |
| final_v | aux_first=1 ramp=1u rload=12k | startup_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=1 ramp=1u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| final_v | aux_first=1 ramp=1u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200091 met | 1.200048 met | 1.199935 met | 1.200203 met |
| late_max | aux_first=1 ramp=1u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| late_min | aux_first=1 ramp=1u rload=12k | none |  | 1.2001 | 1.2 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=1 ramp=1u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=1 ramp=1u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.9033784 met | 0.7184924 met | 0.9311275 met | 0.6888592 met |
| vgs_peak_v | aux_first=1 ramp=1u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.9033784 met | 0.7184924 met | 0.9311275 met | 0.6888592 met |
| vgd_peak_v | aux_first=1 ramp=1u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.9013879 met | 0.7143956 met | 0.925865 met | 0.6778664 met |
| vgd_peak_v | aux_first=1 ramp=1u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.9013879 met | 0.7143956 met | 0.925865 met | 0.6778664 met |

## Runs

Every run is one `signoff sim` from the project's root, after `make netlist`.

| Crossing | Bench | Point | Outcome | Time | Command |
|---|---|---|---|---|---|
| slow_cold_high_rails | ea_block |  | all rows met | 34 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/ea_block` |
| slow_cold_high_rails | spike_block |  | all rows met | 22 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/spike_block` |
| slow_cold_high_rails | divider_block |  | all rows met | 60 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/divider_block` |
| slow_cold_high_rails | dc | iload=100u | all rows met | 29 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_high_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_high_rails/dc_iload_100u` |
| slow_cold_high_rails | dc | iload=20m | all rows met | 33 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_high_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_high_rails/dc_iload_20m` |
| slow_cold_high_rails | loop | iload=100u | all rows met | 19 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_high_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_high_rails/loop_iload_100u` |
| slow_cold_high_rails | loop | iload=20m | all rows met | 16 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_high_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_high_rails/loop_iload_20m` |
| slow_cold_high_rails | loadstep |  | rows missed | 53 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/loadstep` |
| slow_cold_high_rails | startup | aux_first=0 ramp=10u rload=12k | all rows met | 57 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_10u_rload_12k` |
| slow_cold_high_rails | startup | aux_first=0 ramp=10u rload=60 | all rows met | 49 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_10u_rload_60` |
| slow_cold_high_rails | startup | aux_first=0 ramp=1u rload=12k | all rows met | 58 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_1u_rload_12k` |
| slow_cold_high_rails | startup | aux_first=0 ramp=1u rload=60 | all rows met | 57 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_1u_rload_60` |
| slow_cold_high_rails | startup | aux_first=1 ramp=10u rload=12k | all rows met | 58 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_1_ramp_10u_rload_12k` |
| slow_cold_high_rails | startup | aux_first=1 ramp=1u rload=12k | all rows met | 45 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_1_ramp_1u_rload_12k` |
| fast_hot_low_rails | ea_block |  | rows missed | 22 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/ea_block` |
| fast_hot_low_rails | spike_block |  | rows missed | 25 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/spike_block` |
| fast_hot_low_rails | divider_block |  | all rows met | 45 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/divider_block` |
| fast_hot_low_rails | dc | iload=100u | all rows met | 17 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_low_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_low_rails/dc_iload_100u` |
| fast_hot_low_rails | dc | iload=20m | all rows met | 22 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_low_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_low_rails/dc_iload_20m` |
| fast_hot_low_rails | loop | iload=100u | all rows met | 14 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_low_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_low_rails/loop_iload_100u` |
| fast_hot_low_rails | loop | iload=20m | all rows met | 17 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_low_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_low_rails/loop_iload_20m` |
| fast_hot_low_rails | loadstep |  | rows missed | 57 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/loadstep` |
| fast_hot_low_rails | startup | aux_first=0 ramp=10u rload=12k | all rows met | 61 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_10u_rload_12k` |
| fast_hot_low_rails | startup | aux_first=0 ramp=10u rload=60 | all rows met | 58 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_10u_rload_60` |
| fast_hot_low_rails | startup | aux_first=0 ramp=1u rload=12k | all rows met | 46 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_1u_rload_12k` |
| fast_hot_low_rails | startup | aux_first=0 ramp=1u rload=60 | all rows met | 40 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_1u_rload_60` |
| fast_hot_low_rails | startup | aux_first=1 ramp=10u rload=12k | all rows met | 54 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_1_ramp_10u_rload_12k` |
| fast_hot_low_rails | startup | aux_first=1 ramp=1u rload=12k | all rows met | 45 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_1_ramp_1u_rload_12k` |
| slow_cold_bcs | ea_block |  | all rows met | 27 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/ea_block` |
| slow_cold_bcs | spike_block |  | all rows met | 23 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/spike_block` |
| slow_cold_bcs | divider_block |  | all rows met | 45 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/divider_block` |
| slow_cold_bcs | dc | iload=100u | all rows met | 26 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_bcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_bcs/dc_iload_100u` |
| slow_cold_bcs | dc | iload=20m | all rows met | 24 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_bcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_bcs/dc_iload_20m` |
| slow_cold_bcs | loop | iload=100u | all rows met | 23 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_bcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_bcs/loop_iload_100u` |
| slow_cold_bcs | loop | iload=20m | all rows met | 13 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_bcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_bcs/loop_iload_20m` |
| slow_cold_bcs | loadstep |  | rows missed | 50 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/loadstep` |
| slow_cold_bcs | startup | aux_first=0 ramp=10u rload=12k | all rows met | 61 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_10u_rload_12k` |
| slow_cold_bcs | startup | aux_first=0 ramp=10u rload=60 | all rows met | 72 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_10u_rload_60` |
| slow_cold_bcs | startup | aux_first=0 ramp=1u rload=12k | all rows met | 53 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_1u_rload_12k` |
| slow_cold_bcs | startup | aux_first=0 ramp=1u rload=60 | all rows met | 51 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_1u_rload_60` |
| slow_cold_bcs | startup | aux_first=1 ramp=10u rload=12k | all rows met | 52 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_1_ramp_10u_rload_12k` |
| slow_cold_bcs | startup | aux_first=1 ramp=1u rload=12k | all rows met | 45 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_1_ramp_1u_rload_12k` |
| fast_hot_wcs | ea_block |  | all rows met | 25 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/ea_block` |
| fast_hot_wcs | spike_block |  | all rows met | 22 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/spike_block` |
| fast_hot_wcs | divider_block |  | all rows met | 43 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/divider_block` |
| fast_hot_wcs | dc | iload=100u | all rows met | 21 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_wcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_wcs/dc_iload_100u` |
| fast_hot_wcs | dc | iload=20m | all rows met | 22 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_wcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_wcs/dc_iload_20m` |
| fast_hot_wcs | loop | iload=100u | all rows met | 17 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_wcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_wcs/loop_iload_100u` |
| fast_hot_wcs | loop | iload=20m | all rows met | 16 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_wcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_wcs/loop_iload_20m` |
| fast_hot_wcs | loadstep |  | rows missed | 56 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/loadstep` |
| fast_hot_wcs | startup | aux_first=0 ramp=10u rload=12k | all rows met | 63 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_10u_rload_12k` |
| fast_hot_wcs | startup | aux_first=0 ramp=10u rload=60 | all rows met | 57 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_10u_rload_60` |
| fast_hot_wcs | startup | aux_first=0 ramp=1u rload=12k | all rows met | 42 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_1u_rload_12k` |
| fast_hot_wcs | startup | aux_first=0 ramp=1u rload=60 | all rows met | 39 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_1u_rload_60` |
| fast_hot_wcs | startup | aux_first=1 ramp=10u rload=12k | all rows met | 49 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_1_ramp_10u_rload_12k` |
| fast_hot_wcs | startup | aux_first=1 ramp=1u rload=12k | all rows met | 40 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_1_ramp_1u_rload_12k` |
