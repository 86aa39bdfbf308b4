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

56 runs gave 372 row verdicts, all on the schematic. 6 of them were misses or figures not measured, and no run failed.

- gate_lift missed at slow_cold_high_rails (loadstep): 8.419 ns against at most 5
- ea_gate_high missed at fast_hot_low_rails (ea_block): 2.374661 V against at least 2.55
- spike_peak_down missed at fast_hot_low_rails (spike_block): 35.53401 uA against at least 60
- gate_lift missed at fast_hot_low_rails (loadstep): 10.175 ns against at most 5
- gate_lift missed at slow_cold_bcs (loadstep): 8.653 ns against at most 5
- gate_lift missed at fast_hot_wcs (loadstep): 9.652 ns against at most 5

The whole target took 318 s (5.3 min) of wall time with 7 runs at once, each on one core.

## Figures

A figure held by a row shows the value that signoff judged and its verdict. The others are printed by the bench and judged by no row.

### ea_block

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| gate_low_v |  | none |  | 0.093682 | 0.13636 | 0.094127 | 0.13596 |
| gate_high_v |  | ea_gate_high | ≥ 2.55 V | 2.880635 met | **2.374661 missed** | 2.614182 met | 2.642287 met |
| rise_start |  | none |  | 1.0465e-05 | 1.0442e-05 | 1.0391e-05 | 1.0532e-05 |
| rise_end |  | none |  | 1.1732e-05 | 1.1647e-05 | 1.1426e-05 | 1.2025e-05 |
| fall_start |  | none |  | 2.0512e-05 | 2.0473e-05 | 2.0426e-05 | 2.0579e-05 |
| fall_end |  | none |  | 2.1795e-05 | 2.1691e-05 | 2.1476e-05 | 2.2086e-05 |
| slew_up_v_per_us |  | none |  | 1.3199 | 1.1146 | 1.4619 | 1.0072 |
| slew_down_v_per_us |  | none |  | 1.3031 | 1.1024 | 1.4396 | 0.99801 |
| gate_20ma_v |  | none |  | 2.3017 | 2.1359 | 2.3109 | 2.1241 |
| ea_gain_peak_db |  | none |  | 90.322 | 88.404 | 89.93 | 88.785 |
| ea_gain_20ma_db |  | none |  | 90.246 | 88.404 | 89.93 | 88.713 |
| loaded_gain_20ma_db |  | none |  | 90.234 | 76.061 | 89.227 | 88.583 |
| gate_knee_v |  | none |  | 2.8918 | 2.3954 | 2.6018 | 2.6663 |
| headroom_margin_v |  | ea_headroom | ≥ 0.1 V | 0.590141 met | 0.259452 met | 0.290918 met | 0.542222 met |

### spike_block

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| ip_end |  | none |  | -9.3919e-08 | -6.3602e-08 | -6.6269e-08 | -8.0829e-08 |
| in_end |  | none |  | 8.8156e-08 | 7.2134e-08 | 8.7702e-08 | 7.2529e-08 |
| igate_end |  | none |  | 5.705e-09 | -8.5666e-09 | -2.149e-08 | 8.2712e-09 |
| igate_max |  | none |  | 0.00018555 | 7.9662e-05 | 0.00014855 | 0.00014044 |
| igate_min |  | none |  | -8.2868e-05 | -3.5534e-05 | -6.1542e-05 | -6.9669e-05 |
| qgate_up |  | none |  | 3.5853e-12 | 5.3568e-13 | 1.1109e-12 | 2.2739e-12 |
| qgate_down |  | none |  | -5.5966e-12 | -1.6596e-12 | -3.5051e-12 | -3.2448e-12 |
| is_end |  | none |  | -8.7266e-05 | -8.9117e-05 | -8.6824e-05 | -8.9489e-05 |
| ipb_end |  | none |  | -6.5804e-06 | -6.2185e-06 | -6.242e-06 | -6.445e-06 |
| idle_p_ua |  | spike_idle_p | ≤ 0.15 uA | 0.09391941 met | 0.06360218 met | 0.06626893 met | 0.08082916 met |
| idle_n_ua |  | spike_idle_n | ≤ 0.15 uA | 0.08815588 met | 0.07213427 met | 0.08770168 met | 0.07252857 met |
| idle_net_ua |  | none |  | 0.005705 | 0.0085666 | 0.02149 | 0.0082712 |
| peak_up_ua |  | spike_peak_up | ≥ 60 uA | 185.5536 met | 79.66237 met | 148.552 met | 140.4398 met |
| peak_down_ua |  | spike_peak_down | ≥ 60 uA | 82.86849 met | **35.53401 missed** | 61.54178 met | 69.66874 met |
| charge_up_pc |  | none |  | 3.5853 | 0.53568 | 1.1109 | 2.2739 |
| charge_down_pc |  | none |  | 5.5966 | 1.6596 | 3.5051 | 3.2448 |
| iq_svsa_ua |  | none |  | 87.266 | 89.117 | 86.824 | 89.489 |
| iq_pushpull_ua |  | none |  | 6.6743 | 6.2821 | 6.3082 | 6.5258 |
| gain10 |  | none |  | 13.093 | 9.8758 | 12.444 | 10.019 |
| fastgain10 |  | none |  | 14.617 | 7.6589 | 9.9438 | 12.011 |
| gmmax |  | none |  | 7.2183e-05 | 2.5291e-05 | 5.3342e-05 | 3.319e-05 |
| svsa_gain_10meg |  | svsa_gain | ≥ 8 | 13.09268 met | 9.875823 met | 12.44447 met | 10.01889 met |
| fast_gain_10meg |  | none |  | 14.617 | 7.6589 | 9.9438 | 12.011 |
| gm_spike_max_ms |  | spike_gm | ≤ 0.09 mS | 0.07218303 met | 0.02529073 met | 0.05334186 met | 0.03318988 met |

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
| vout_v | iload=100u | vout | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| vout_v | iload=20m | vout | 1.164 to 1.236 V | 1.200032 met | 1.199978 met | 1.199882 met | 1.200139 met |

### loop

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| pm_deg | iload=100u | phase_margin | ≥ 45 deg | 76.597 met | 73.892 met | 74.547 met | 75.882 met |
| unity_mhz | iload=100u | none |  | 4.578 | 3.0031 | 4.4487 | 2.9059 |
| gain_10hz_db | iload=100u | loop_gain_10hz | ≥ 60 dB | 70.079 met | 72.878 met | 70.576 met | 72.603 met |
| loop_sign | iload=100u | loop_sign | ≥ 1 | 1 met | 1 met | 1 met | 1 met |
| pm_deg | iload=20m | phase_margin | ≥ 45 deg | 99.531 met | 92.132 met | 93.261 met | 97.432 met |
| unity_mhz | iload=20m | none |  | 5.1028 | 2.8168 | 4.4221 | 3.1521 |
| gain_10hz_db | iload=20m | loop_gain_10hz | ≥ 60 dB | 69.551 met | 67.457 met | 69.64 met | 72.251 met |
| loop_sign | iload=20m | loop_sign | ≥ 1 | 1 met | 1 met | 1 met | 1 met |

### loadstep

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| droop_mv |  | droop | ≤ 150 mV | 74.461 met | 121.415 met | 81.632 met | 109.124 met |
| overshoot_mv |  | overshoot | ≤ 150 mV | 52.335 met | 126.022 met | 66.027 met | 89.76 met |
| recovery_rise_ns |  | recovery_rise | ≤ 1000 ns | 276.602 met | 376.749 met | 307.743 met | 393.748 met |
| recovery_fall_ns |  | recovery_fall | ≤ 1000 ns | 184.311 met | 211.031 met | 131.355 met | 196.987 met |
| gate_lift_ns |  | gate_lift | ≤ 5 ns | **8.419 missed** | **10.175 missed** | **8.653 missed** | **9.652 missed** |
| gate_drop_ns |  | none |  | 29.972 | 38.361 | 32.785 | 33.343 |
| gp_room_v |  | gp_room | ≥ -0.4 V | 0.169 met | -0.198 met | 0.194 met | -0.266 met |
| gn_min_v |  | gn_low | ≥ -0.4 V | 0.033 met | -0.246 met | 0.115 met | -0.381 met |

### startup

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| peak_v | aux_first=0 ramp=10u rload=12k | startup_peak | ≤ 1.32 V | 1.201413 met | 1.20075 met | 1.200962 met | 1.20104 met |
| peak_v | aux_first=0 ramp=10u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.201413 met | 1.20075 met | 1.200962 met | 1.20104 met |
| peak_v | aux_first=0 ramp=10u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.201413 met | 1.20075 met | 1.200962 met | 1.20104 met |
| final_v | aux_first=0 ramp=10u rload=12k | startup_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=0 ramp=10u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=0 ramp=10u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| late_max | aux_first=0 ramp=10u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| late_min | aux_first=0 ramp=10u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=0 ramp=10u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.8626258 met | 0.6186685 met | 0.8681905 met | 0.6127051 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.8626258 met | 0.6186685 met | 0.8681905 met | 0.6127051 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.4133963 met | 0.3686527 met | 0.6186963 met | 0.1626375 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.4133963 met | 0.3686527 met | 0.6186963 met | 0.1626375 met |
| peak_v | aux_first=0 ramp=10u rload=60 | startup_peak | ≤ 1.32 V | 1.201345 met | 1.200673 met | 1.2009 met | 1.200974 met |
| peak_v | aux_first=0 ramp=10u rload=60 | startup_fast_peak | ≤ 1.32 V | 1.201345 met | 1.200673 met | 1.2009 met | 1.200974 met |
| peak_v | aux_first=0 ramp=10u rload=60 | startup_full_load_peak | ≤ 1.32 V | 1.201345 met | 1.200673 met | 1.2009 met | 1.200974 met |
| final_v | aux_first=0 ramp=10u rload=60 | startup_final | 1.164 to 1.236 V | 1.200032 met | 1.199978 met | 1.199882 met | 1.200139 met |
| final_v | aux_first=0 ramp=10u rload=60 | startup_fast_final | 1.164 to 1.236 V | 1.200032 met | 1.199978 met | 1.199882 met | 1.200139 met |
| final_v | aux_first=0 ramp=10u rload=60 | startup_full_load_final | 1.164 to 1.236 V | 1.200032 met | 1.199978 met | 1.199882 met | 1.200139 met |
| late_max | aux_first=0 ramp=10u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| late_min | aux_first=0 ramp=10u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| settle_error_pct | aux_first=0 ramp=10u rload=60 | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=60 | startup_pass_vgs | ≤ 3.3 V | 1.102117 met | 0.9362301 met | 1.111236 met | 0.9244226 met |
| vgs_peak_v | aux_first=0 ramp=10u rload=60 | startup_fast_pass_vgs | ≤ 3.3 V | 1.102117 met | 0.9362301 met | 1.111236 met | 0.9244226 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=60 | startup_pass_vgd | ≤ 3.3 V | 0.6554658 met | 0.6889049 met | 0.864138 met | 0.4773991 met |
| vgd_peak_v | aux_first=0 ramp=10u rload=60 | startup_fast_pass_vgd | ≤ 3.3 V | 0.6554658 met | 0.6889049 met | 0.864138 met | 0.4773991 met |
| peak_v | aux_first=0 ramp=1u rload=12k | startup_peak | ≤ 1.32 V | 1.226075 met | 1.201352 met | 1.20253 met | 1.208479 met |
| peak_v | aux_first=0 ramp=1u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.226075 met | 1.201352 met | 1.20253 met | 1.208479 met |
| peak_v | aux_first=0 ramp=1u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.226075 met | 1.201352 met | 1.20253 met | 1.208479 met |
| final_v | aux_first=0 ramp=1u rload=12k | startup_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=0 ramp=1u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=0 ramp=1u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| late_max | aux_first=0 ramp=1u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| late_min | aux_first=0 ramp=1u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=0 ramp=1u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.8681062 met | 0.626295 met | 0.8731337 met | 0.6180836 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.8681062 met | 0.626295 met | 0.8731337 met | 0.6180836 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.4435231 met | 0.3698489 met | 0.6221143 met | 0.1723516 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.4435231 met | 0.3698489 met | 0.6221143 met | 0.1723516 met |
| peak_v | aux_first=0 ramp=1u rload=60 | startup_peak | ≤ 1.32 V | 1.224201 met | 1.200662 met | 1.200882 met | 1.206642 met |
| peak_v | aux_first=0 ramp=1u rload=60 | startup_fast_peak | ≤ 1.32 V | 1.224201 met | 1.200662 met | 1.200882 met | 1.206642 met |
| peak_v | aux_first=0 ramp=1u rload=60 | startup_full_load_peak | ≤ 1.32 V | 1.224201 met | 1.200662 met | 1.200882 met | 1.206642 met |
| final_v | aux_first=0 ramp=1u rload=60 | startup_final | 1.164 to 1.236 V | 1.200032 met | 1.199978 met | 1.199882 met | 1.200139 met |
| final_v | aux_first=0 ramp=1u rload=60 | startup_fast_final | 1.164 to 1.236 V | 1.200032 met | 1.199978 met | 1.199882 met | 1.200139 met |
| final_v | aux_first=0 ramp=1u rload=60 | startup_full_load_final | 1.164 to 1.236 V | 1.200032 met | 1.199978 met | 1.199882 met | 1.200139 met |
| late_max | aux_first=0 ramp=1u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| late_min | aux_first=0 ramp=1u rload=60 | none |  | 1.2 | 1.2 | 1.1999 | 1.2001 |
| settle_error_pct | aux_first=0 ramp=1u rload=60 | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=60 | startup_pass_vgs | ≤ 3.3 V | 1.108181 met | 0.9362264 met | 1.11123 met | 0.9260599 met |
| vgs_peak_v | aux_first=0 ramp=1u rload=60 | startup_fast_pass_vgs | ≤ 3.3 V | 1.108181 met | 0.9362264 met | 1.11123 met | 0.9260599 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=60 | startup_pass_vgd | ≤ 3.3 V | 0.6844236 met | 0.688891 met | 0.8641145 met | 0.4847145 met |
| vgd_peak_v | aux_first=0 ramp=1u rload=60 | startup_fast_pass_vgd | ≤ 3.3 V | 0.6844236 met | 0.688891 met | 0.8641145 met | 0.4847145 met |
| peak_v | aux_first=1 ramp=10u rload=12k | startup_peak | ≤ 1.32 V | 1.205477 met | 1.20293 met | 1.203165 met | 1.204653 met |
| peak_v | aux_first=1 ramp=10u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.205477 met | 1.20293 met | 1.203165 met | 1.204653 met |
| peak_v | aux_first=1 ramp=10u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.205477 met | 1.20293 met | 1.203165 met | 1.204653 met |
| final_v | aux_first=1 ramp=10u rload=12k | startup_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=1 ramp=10u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=1 ramp=10u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| late_max | aux_first=1 ramp=10u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| late_min | aux_first=1 ramp=10u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=1 ramp=10u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=1 ramp=10u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.9737919 met | 0.7351974 met | 0.9630473 met | 0.7440562 met |
| vgs_peak_v | aux_first=1 ramp=10u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.9737919 met | 0.7351974 met | 0.9630473 met | 0.7440562 met |
| vgd_peak_v | aux_first=1 ramp=10u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.9728964 met | 0.7337571 met | 0.962025 met | 0.7427417 met |
| vgd_peak_v | aux_first=1 ramp=10u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.9728964 met | 0.7337571 met | 0.962025 met | 0.7427417 met |
| peak_v | aux_first=1 ramp=1u rload=12k | startup_peak | ≤ 1.32 V | 1.221871 met | 1.228343 met | 1.224106 met | 1.226518 met |
| peak_v | aux_first=1 ramp=1u rload=12k | startup_fast_peak | ≤ 1.32 V | 1.221871 met | 1.228343 met | 1.224106 met | 1.226518 met |
| peak_v | aux_first=1 ramp=1u rload=12k | startup_full_load_peak | ≤ 1.32 V | 1.221871 met | 1.228343 met | 1.224106 met | 1.226518 met |
| final_v | aux_first=1 ramp=1u rload=12k | startup_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=1 ramp=1u rload=12k | startup_fast_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| final_v | aux_first=1 ramp=1u rload=12k | startup_full_load_final | 1.164 to 1.236 V | 1.200098 met | 1.200054 met | 1.199945 met | 1.200207 met |
| late_max | aux_first=1 ramp=1u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| late_min | aux_first=1 ramp=1u rload=12k | none |  | 1.2001 | 1.2001 | 1.1999 | 1.2002 |
| settle_error_pct | aux_first=1 ramp=1u rload=12k | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=1 ramp=1u rload=12k | startup_pass_vgs | ≤ 3.3 V | 0.9025454 met | 0.7185656 met | 0.9383627 met | 0.692904 met |
| vgs_peak_v | aux_first=1 ramp=1u rload=12k | startup_fast_pass_vgs | ≤ 3.3 V | 0.9025454 met | 0.7185656 met | 0.9383627 met | 0.692904 met |
| vgd_peak_v | aux_first=1 ramp=1u rload=12k | startup_pass_vgd | ≤ 3.3 V | 0.9005817 met | 0.7144625 met | 0.9342263 met | 0.6829275 met |
| vgd_peak_v | aux_first=1 ramp=1u rload=12k | startup_fast_pass_vgd | ≤ 3.3 V | 0.9005817 met | 0.7144625 met | 0.9342263 met | 0.6829275 met |

## Runs

Every run is one `signoff sim` from the project's root, after `make netlist`.

| Crossing | Bench | Point | Outcome | Time | Command |
|---|---|---|---|---|---|
| slow_cold_high_rails | ea_block |  | all rows met | 49 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/ea_block` |
| slow_cold_high_rails | spike_block |  | all rows met | 19 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/spike_block` |
| slow_cold_high_rails | divider_block |  | all rows met | 63 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/divider_block` |
| slow_cold_high_rails | dc | iload=100u | all rows met | 18 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_high_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_high_rails/dc_iload_100u` |
| slow_cold_high_rails | dc | iload=20m | all rows met | 20 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_high_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_high_rails/dc_iload_20m` |
| slow_cold_high_rails | loop | iload=100u | all rows met | 22 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_high_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_high_rails/loop_iload_100u` |
| slow_cold_high_rails | loop | iload=20m | all rows met | 16 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_high_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_high_rails/loop_iload_20m` |
| slow_cold_high_rails | loadstep |  | rows missed | 55 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner slow_cold_high_rails -j 1 --samples 0 --out build/crossings/runs/slow_cold_high_rails/loadstep` |
| slow_cold_high_rails | startup | aux_first=0 ramp=10u rload=12k | all rows met | 52 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_10u_rload_12k` |
| slow_cold_high_rails | startup | aux_first=0 ramp=10u rload=60 | all rows met | 53 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_10u_rload_60` |
| slow_cold_high_rails | startup | aux_first=0 ramp=1u rload=12k | all rows met | 46 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_1u_rload_12k` |
| slow_cold_high_rails | startup | aux_first=0 ramp=1u rload=60 | all rows met | 46 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0_ramp_1u_rload_60` |
| slow_cold_high_rails | startup | aux_first=1 ramp=10u rload=12k | all rows met | 56 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_1_ramp_10u_rload_12k` |
| slow_cold_high_rails | startup | aux_first=1 ramp=1u rload=12k | all rows met | 49 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_1_ramp_1u_rload_12k` |
| fast_hot_low_rails | ea_block |  | rows missed | 28 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/ea_block` |
| fast_hot_low_rails | spike_block |  | rows missed | 18 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/spike_block` |
| fast_hot_low_rails | divider_block |  | all rows met | 57 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/divider_block` |
| fast_hot_low_rails | dc | iload=100u | all rows met | 18 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_low_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_low_rails/dc_iload_100u` |
| fast_hot_low_rails | dc | iload=20m | all rows met | 26 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_low_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_low_rails/dc_iload_20m` |
| fast_hot_low_rails | loop | iload=100u | all rows met | 11 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_low_rails -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_low_rails/loop_iload_100u` |
| fast_hot_low_rails | loop | iload=20m | all rows met | 17 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_low_rails -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_low_rails/loop_iload_20m` |
| fast_hot_low_rails | loadstep |  | rows missed | 43 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner fast_hot_low_rails -j 1 --samples 0 --out build/crossings/runs/fast_hot_low_rails/loadstep` |
| fast_hot_low_rails | startup | aux_first=0 ramp=10u rload=12k | all rows met | 50 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_10u_rload_12k` |
| fast_hot_low_rails | startup | aux_first=0 ramp=10u rload=60 | all rows met | 47 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_10u_rload_60` |
| fast_hot_low_rails | startup | aux_first=0 ramp=1u rload=12k | all rows met | 45 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_1u_rload_12k` |
| fast_hot_low_rails | startup | aux_first=0 ramp=1u rload=60 | all rows met | 40 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0_ramp_1u_rload_60` |
| fast_hot_low_rails | startup | aux_first=1 ramp=10u rload=12k | all rows met | 47 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_1_ramp_10u_rload_12k` |
| fast_hot_low_rails | startup | aux_first=1 ramp=1u rload=12k | all rows met | 40 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_1_ramp_1u_rload_12k` |
| slow_cold_bcs | ea_block |  | all rows met | 34 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/ea_block` |
| slow_cold_bcs | spike_block |  | all rows met | 15 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/spike_block` |
| slow_cold_bcs | divider_block |  | all rows met | 60 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/divider_block` |
| slow_cold_bcs | dc | iload=100u | all rows met | 20 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_bcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_bcs/dc_iload_100u` |
| slow_cold_bcs | dc | iload=20m | all rows met | 19 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_bcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_bcs/dc_iload_20m` |
| slow_cold_bcs | loop | iload=100u | all rows met | 14 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_bcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/slow_cold_bcs/loop_iload_100u` |
| slow_cold_bcs | loop | iload=20m | all rows met | 12 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_bcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/slow_cold_bcs/loop_iload_20m` |
| slow_cold_bcs | loadstep |  | rows missed | 41 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/runs/slow_cold_bcs/loadstep` |
| slow_cold_bcs | startup | aux_first=0 ramp=10u rload=12k | all rows met | 46 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_10u_rload_12k` |
| slow_cold_bcs | startup | aux_first=0 ramp=10u rload=60 | all rows met | 57 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_10u_rload_60` |
| slow_cold_bcs | startup | aux_first=0 ramp=1u rload=12k | all rows met | 39 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_1u_rload_12k` |
| slow_cold_bcs | startup | aux_first=0 ramp=1u rload=60 | all rows met | 50 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0_ramp_1u_rload_60` |
| slow_cold_bcs | startup | aux_first=1 ramp=10u rload=12k | all rows met | 50 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_1_ramp_10u_rload_12k` |
| slow_cold_bcs | startup | aux_first=1 ramp=1u rload=12k | all rows met | 42 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/slow_cold_bcs/startup_aux_first_1_ramp_1u_rload_12k` |
| fast_hot_wcs | ea_block |  | all rows met | 33 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/ea_block` |
| fast_hot_wcs | spike_block |  | all rows met | 14 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/spike_block` |
| fast_hot_wcs | divider_block |  | all rows met | 49 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/divider_block` |
| fast_hot_wcs | dc | iload=100u | all rows met | 19 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_wcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_wcs/dc_iload_100u` |
| fast_hot_wcs | dc | iload=20m | all rows met | 19 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_wcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_wcs/dc_iload_20m` |
| fast_hot_wcs | loop | iload=100u | all rows met | 12 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_wcs -j 1 --samples 0 --at iload=100u --out build/crossings/runs/fast_hot_wcs/loop_iload_100u` |
| fast_hot_wcs | loop | iload=20m | all rows met | 10 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_wcs -j 1 --samples 0 --at iload=20m --out build/crossings/runs/fast_hot_wcs/loop_iload_20m` |
| fast_hot_wcs | loadstep |  | rows missed | 51 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/runs/fast_hot_wcs/loadstep` |
| fast_hot_wcs | startup | aux_first=0 ramp=10u rload=12k | all rows met | 56 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_10u_rload_12k` |
| fast_hot_wcs | startup | aux_first=0 ramp=10u rload=60 | all rows met | 59 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=10u --at rload=60 --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_10u_rload_60` |
| fast_hot_wcs | startup | aux_first=0 ramp=1u rload=12k | all rows met | 39 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_1u_rload_12k` |
| fast_hot_wcs | startup | aux_first=0 ramp=1u rload=60 | all rows met | 49 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=0 --at ramp=1u --at rload=60 --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0_ramp_1u_rload_60` |
| fast_hot_wcs | startup | aux_first=1 ramp=10u rload=12k | all rows met | 67 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=1 --at ramp=10u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_1_ramp_10u_rload_12k` |
| fast_hot_wcs | startup | aux_first=1 ramp=1u rload=12k | all rows met | 46 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --at aux_first=1 --at ramp=1u --at rload=12k --out build/crossings/runs/fast_hot_wcs/startup_aux_first_1_ramp_1u_rload_12k` |
