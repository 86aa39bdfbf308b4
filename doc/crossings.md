# Crossings

This file is written by crossings/crossings.py, which `make crossings` runs. Edit the script, not the file.

The three corners of the specification move process, temperature, rails and passives together. The crossings below take the ranges apart: the rails at the other end of their ranges from the process and temperature, and the resistors and capacitors at the other end from the transistors. The specification's sign-off check asks for each block's shortest bench at these crossings before the corners count as closed. We run the block benches and the whole-regulator benches once at each crossing, outside CI, and hold every figure to the row that holds it at every corner. The bipolar models stay at the transistors' corner, and no block uses them.

| Crossing | Process | Temperature | VIN | VAUX | Resistors, capacitors | First line of its decks |
|---|---|---|---|---|---|---|
| slow_cold_high_rails | ss | -20 °C | 1.65 V | 3.6 V | wcs, wcs | run at ss, 1.65 V, -20 C, res wcs, cap wcs, hbt wcs |
| fast_hot_low_rails | ff | 110 °C | 1.45 V | 3.0 V | bcs, bcs | run at ff, 1.45 V, 110 C, res bcs, cap bcs, hbt bcs |
| slow_cold_bcs | ss | -20 °C | 1.45 V | 3.0 V | bcs, bcs | run at ss, 1.45 V, -20 C, res bcs, cap bcs, hbt wcs |
| fast_hot_wcs | ff | 110 °C | 1.65 V | 3.6 V | wcs, wcs | run at ff, 1.65 V, 110 C, res wcs, cap wcs, hbt bcs |

The generated configuration build/crossings/picorail_crossings.toml carries these corners, the cells and benches of signoff/picorail.toml, and the rows of the benches run here that hold at every corner. Rows limited to named corners are left out. Each run's deck was read back, and its model sections, temperature and rails are the crossing's.

## Results

40 runs gave 132 row verdicts, all on the schematic. 12 of them were misses or figures not measured, and no run failed.

- spike_peak_up missed at slow_cold_high_rails (spike_block): 57.92826 uA against at least 60
- startup_peak missed at slow_cold_high_rails (startup, aux_first=1): 1.33163 V against at most 1.32
- spike_peak_up missed at fast_hot_low_rails (spike_block): 4.782659 uA against at least 60
- spike_peak_down missed at fast_hot_low_rails (spike_block): 10.02727 uA against at least 60
- loop_gain_10hz missed at fast_hot_low_rails (loop, iload=20m): 52.196 dB against at least 60
- droop missed at fast_hot_low_rails (loadstep): 159.535 mV against at most 150
- spike_peak_up missed at slow_cold_bcs (spike_block): 22.93199 uA against at least 60
- spike_peak_down missed at slow_cold_bcs (spike_block): 37.66375 uA against at least 60
- spike_peak_up missed at fast_hot_wcs (spike_block): 17.87409 uA against at least 60
- spike_peak_down missed at fast_hot_wcs (spike_block): 21.96222 uA against at least 60
- droop missed at fast_hot_wcs (loadstep): 155.152 mV against at most 150
- startup_peak missed at fast_hot_wcs (startup, aux_first=1): 1.327652 V against at most 1.32

The whole target took 369 s (6.1 min) of wall time with 2 runs at once, each on one core.

## Figures

A figure held by a row shows the value that signoff judged and its verdict. The others are printed by the bench and judged by no row.

### ea_block

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| gate_low_v |  | none |  | 0.09365 | 0.13635 | 0.094122 | 0.13591 |
| gate_high_v |  | ea_gate_high | ≥ 2.55 V | 3.312604 met | 2.558558 met | 2.749865 met | 3.059941 met |
| rise_start |  | none |  | 1.0533e-05 | 1.0474e-05 | 1.0409e-05 | 1.0616e-05 |
| rise_end |  | none |  | 1.1993e-05 | 1.1775e-05 | 1.1493e-05 | 1.2362e-05 |
| fall_start |  | none |  | 2.0781e-05 | 2.0552e-05 | 2.0484e-05 | 2.0875e-05 |
| fall_end |  | none |  | 2.2248e-05 | 2.1855e-05 | 2.1582e-05 | 2.2624e-05 |
| slew_up_v_per_us |  | none |  | 1.3224 | 1.1168 | 1.4708 | 1.005 |
| slew_down_v_per_us |  | none |  | 1.3171 | 1.1147 | 1.4521 | 1.003 |

### spike_block

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| ip_end |  | none |  | 5.2738e-08 | 3.4463e-08 | 3.6941e-08 | 4.3903e-08 |
| in_end |  | none |  | 4.3363e-08 | 3.5679e-08 | 4.3129e-08 | 3.5884e-08 |
| igate_end |  | none |  | 9.3481e-09 | -1.2261e-09 | -6.2157e-09 | 8.0149e-09 |
| igate_max |  | none |  | 5.7928e-05 | 4.7827e-06 | 2.2932e-05 | 1.7874e-05 |
| igate_min |  | none |  | -7.4735e-05 | -1.0027e-05 | -3.7664e-05 | -2.1962e-05 |
| qgate_up |  | none |  | 5.2733e-12 | 2.4366e-13 | 1.3477e-12 | 1.6755e-12 |
| qgate_down |  | none |  | -5.9982e-12 | -6.8823e-13 | -2.6649e-12 | -1.7348e-12 |
| is_end |  | none |  | -2.2929e-05 | -2.4155e-05 | -2.2857e-05 | -2.4217e-05 |
| ip_end_sup |  | none |  | -4.1941e-07 | -3.8027e-07 | -3.8786e-07 | -3.993e-07 |
| vibns |  | none |  | 2.6094 | 2.2151 | 2.0094 | 2.8151 |
| vibnp |  | none |  | 2.8426 | 2.519 | 2.2427 | 3.1189 |
| idle_p_ua |  | spike_idle_p | ≤ 0.15 uA | 0.05273848 met | 0.03446303 met | 0.03694072 met | 0.04390259 met |
| idle_n_ua |  | spike_idle_n | ≤ 0.15 uA | 0.04336279 met | 0.03567859 met | 0.04312895 met | 0.03588358 met |
| idle_net_ua |  | none |  | 0.0093481 | 0.0012261 | 0.0062157 | 0.0080149 |
| peak_up_ua |  | spike_peak_up | ≥ 60 uA | **57.92826 missed** | **4.782659 missed** | **22.93199 missed** | **17.87409 missed** |
| peak_down_ua |  | spike_peak_down | ≥ 60 uA | 74.73521 met | **10.02727 missed** | **37.66375 missed** | **21.96222 missed** |
| charge_up_pc |  | none |  | 5.2732 | 0.24366 | 1.3477 | 1.6755 |
| charge_down_pc |  | none |  | 5.9982 | 0.68823 | 2.6649 | 1.7348 |
| iq_svsa_ua |  | none |  | 22.929 | 24.155 | 22.857 | 24.217 |
| iq_pushpull_ua |  | none |  | 0.41941 | 0.38027 | 0.38786 | 0.3993 |
| ibn_svsa_v |  | none |  | 2.6094 | 2.2151 | 2.0094 | 2.8151 |
| ibn_pushpull_v |  | none |  | 2.8426 | 2.519 | 2.2427 | 3.1189 |
| gain10 |  | none |  | 17.7 | 13.357 | 16.04 | 14.745 |
| gm3 |  | none |  | 4.5704e-05 | 1.4569e-05 | 3.0424e-05 | 2.071e-05 |
| gmmax |  | none |  | 4.7063e-05 | 1.5311e-05 | 3.2656e-05 | 2.1098e-05 |
| svsa_gain_10meg |  | svsa_gain | ≥ 8 | 17.70042 met | 13.35739 met | 16.04038 met | 14.74502 met |
| gm_spike_ms |  | none |  | 0.045704 | 0.014569 | 0.030424 | 0.02071 |
| gm_spike_max_ms |  | spike_gm | ≤ 0.09 mS | 0.04706292 met | 0.0153109 met | 0.03265587 met | 0.02109757 met |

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
| vout_v | iload=100u | vout | 1.164 to 1.236 V | 1.200017 met | 1.20006 met | 1.199994 met | 1.200115 met |
| vout_v | iload=20m | vout | 1.164 to 1.236 V | 1.199983 met | 1.199181 met | 1.199953 met | 1.200067 met |

### loop

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| pm_deg | iload=100u | phase_margin | ≥ 45 deg | 78.542 met | 75.73 met | 76.848 met | 78.212 met |
| unity_mhz | iload=100u | none |  | 4.3463 | 2.9211 | 4.2177 | 2.8092 |
| gain_10hz_db | iload=100u | loop_gain_10hz | ≥ 60 dB | 74.747 met | 77.331 met | 75.231 met | 77.285 met |
| loop_sign | iload=100u | loop_sign | ≥ 1 | 1 met | 1 met | 1 met | 1 met |
| pm_deg | iload=20m | phase_margin | ≥ 45 deg | 99.21 met | 91.949 met | 93.226 met | 97.606 met |
| unity_mhz | iload=20m | none |  | 4.6328 | 2.678 | 4.0609 | 2.953 |
| gain_10hz_db | iload=20m | loop_gain_10hz | ≥ 60 dB | 74.331 met | **52.196 missed** | 71.984 met | 76.604 met |
| loop_sign | iload=20m | loop_sign | ≥ 1 | 1 met | 1 met | 1 met | 1 met |

### loadstep

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| droop_mv |  | droop | ≤ 150 mV | 104.533 met | **159.535 missed** | 108.765 met | **155.152 missed** |
| overshoot_mv |  | overshoot | ≤ 150 mV | 51.397 met | 133.519 met | 61.397 met | 90.815 met |
| recovery_rise_ns |  | recovery_rise | ≤ 1000 ns | 156.769 met | 270.714 met | 157.91 met | 210.919 met |
| recovery_fall_ns |  | recovery_fall | ≤ 1000 ns | 550.878 met | 268.797 met | 186.962 met | 231.587 met |

### startup

| Figure | Point | Row | Limit | slow_cold_high_rails | fast_hot_low_rails | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| peak_v | aux_first=0 | startup_peak | ≤ 1.32 V | 1.200095 met | 1.201604 met | 1.200011 met | 1.201878 met |
| final_v | aux_first=0 | startup_final | 1.164 to 1.236 V | 1.200095 met | 1.200064 met | 1.199998 met | 1.200162 met |
| late_max | aux_first=0 | none |  | 1.2001 | 1.2001 | 1.2 | 1.2002 |
| late_min | aux_first=0 | none |  | 1.2001 | 1.2001 | 1.2 | 1.2002 |
| settle_error_pct | aux_first=0 | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=0 | startup_pass_vgs | ≤ 3.3 V | 0.8622869 met | 0.6184165 met | 0.8679849 met | 0.6124405 met |
| vgd_peak_v | aux_first=0 | startup_pass_vgd | ≤ 3.3 V | 0.4117984 met | 0.3696352 met | 0.6175154 met | 0.1636586 met |
| peak_v | aux_first=1 | startup_peak | ≤ 1.32 V | **1.33163 missed** | 1.284444 met | 1.284191 met | **1.327652 missed** |
| final_v | aux_first=1 | startup_final | 1.164 to 1.236 V | 1.200095 met | 1.200064 met | 1.199998 met | 1.200162 met |
| late_max | aux_first=1 | none |  | 1.2001 | 1.2001 | 1.2 | 1.2002 |
| late_min | aux_first=1 | none |  | 1.2001 | 1.2001 | 1.2 | 1.2002 |
| settle_error_pct | aux_first=1 | startup_settle | ≤ 1 % | 0 met | 0 met | 0 met | 0 met |
| vgs_peak_v | aux_first=1 | startup_pass_vgs | ≤ 3.3 V | 1.80234 met | 1.210884 met | 1.48635 met | 1.448813 met |
| vgd_peak_v | aux_first=1 | startup_pass_vgd | ≤ 3.3 V | 1.802296 met | 1.210772 met | 1.486283 met | 1.448737 met |

## Runs

Every run is one `signoff sim` from the project's root, after `make netlist`.

| Crossing | Bench | Point | Outcome | Time | Command |
|---|---|---|---|---|---|
| slow_cold_high_rails | ea_block |  | all rows met | 2 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner slow_cold_high_rails -j 1 --out build/crossings/runs/slow_cold_high_rails/ea_block` |
| slow_cold_high_rails | spike_block |  | rows missed | 3 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner slow_cold_high_rails -j 1 --out build/crossings/runs/slow_cold_high_rails/spike_block` |
| slow_cold_high_rails | divider_block |  | all rows met | 36 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner slow_cold_high_rails -j 1 --out build/crossings/runs/slow_cold_high_rails/divider_block` |
| slow_cold_high_rails | dc | iload=100u | all rows met | 14 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_high_rails -j 1 --at iload=100u --out build/crossings/runs/slow_cold_high_rails/dc_iload_100u` |
| slow_cold_high_rails | dc | iload=20m | all rows met | 14 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_high_rails -j 1 --at iload=20m --out build/crossings/runs/slow_cold_high_rails/dc_iload_20m` |
| slow_cold_high_rails | loop | iload=100u | all rows met | 11 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_high_rails -j 1 --at iload=100u --out build/crossings/runs/slow_cold_high_rails/loop_iload_100u` |
| slow_cold_high_rails | loop | iload=20m | all rows met | 7 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_high_rails -j 1 --at iload=20m --out build/crossings/runs/slow_cold_high_rails/loop_iload_20m` |
| slow_cold_high_rails | loadstep |  | all rows met | 38 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner slow_cold_high_rails -j 1 --out build/crossings/runs/slow_cold_high_rails/loadstep` |
| slow_cold_high_rails | startup | aux_first=0 | all rows met | 35 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --at aux_first=0 --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_0` |
| slow_cold_high_rails | startup | aux_first=1 | rows missed | 36 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_high_rails -j 1 --at aux_first=1 --out build/crossings/runs/slow_cold_high_rails/startup_aux_first_1` |
| fast_hot_low_rails | ea_block |  | all rows met | 2 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner fast_hot_low_rails -j 1 --out build/crossings/runs/fast_hot_low_rails/ea_block` |
| fast_hot_low_rails | spike_block |  | rows missed | 3 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner fast_hot_low_rails -j 1 --out build/crossings/runs/fast_hot_low_rails/spike_block` |
| fast_hot_low_rails | divider_block |  | all rows met | 30 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner fast_hot_low_rails -j 1 --out build/crossings/runs/fast_hot_low_rails/divider_block` |
| fast_hot_low_rails | dc | iload=100u | all rows met | 12 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_low_rails -j 1 --at iload=100u --out build/crossings/runs/fast_hot_low_rails/dc_iload_100u` |
| fast_hot_low_rails | dc | iload=20m | all rows met | 13 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_low_rails -j 1 --at iload=20m --out build/crossings/runs/fast_hot_low_rails/dc_iload_20m` |
| fast_hot_low_rails | loop | iload=100u | all rows met | 8 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_low_rails -j 1 --at iload=100u --out build/crossings/runs/fast_hot_low_rails/loop_iload_100u` |
| fast_hot_low_rails | loop | iload=20m | rows missed | 7 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_low_rails -j 1 --at iload=20m --out build/crossings/runs/fast_hot_low_rails/loop_iload_20m` |
| fast_hot_low_rails | loadstep |  | rows missed | 31 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner fast_hot_low_rails -j 1 --out build/crossings/runs/fast_hot_low_rails/loadstep` |
| fast_hot_low_rails | startup | aux_first=0 | all rows met | 35 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --at aux_first=0 --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_0` |
| fast_hot_low_rails | startup | aux_first=1 | all rows met | 34 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_low_rails -j 1 --at aux_first=1 --out build/crossings/runs/fast_hot_low_rails/startup_aux_first_1` |
| slow_cold_bcs | ea_block |  | all rows met | 2 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner slow_cold_bcs -j 1 --out build/crossings/runs/slow_cold_bcs/ea_block` |
| slow_cold_bcs | spike_block |  | rows missed | 3 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner slow_cold_bcs -j 1 --out build/crossings/runs/slow_cold_bcs/spike_block` |
| slow_cold_bcs | divider_block |  | all rows met | 35 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner slow_cold_bcs -j 1 --out build/crossings/runs/slow_cold_bcs/divider_block` |
| slow_cold_bcs | dc | iload=100u | all rows met | 13 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_bcs -j 1 --at iload=100u --out build/crossings/runs/slow_cold_bcs/dc_iload_100u` |
| slow_cold_bcs | dc | iload=20m | all rows met | 14 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner slow_cold_bcs -j 1 --at iload=20m --out build/crossings/runs/slow_cold_bcs/dc_iload_20m` |
| slow_cold_bcs | loop | iload=100u | all rows met | 8 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_bcs -j 1 --at iload=100u --out build/crossings/runs/slow_cold_bcs/loop_iload_100u` |
| slow_cold_bcs | loop | iload=20m | all rows met | 7 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner slow_cold_bcs -j 1 --at iload=20m --out build/crossings/runs/slow_cold_bcs/loop_iload_20m` |
| slow_cold_bcs | loadstep |  | all rows met | 27 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner slow_cold_bcs -j 1 --out build/crossings/runs/slow_cold_bcs/loadstep` |
| slow_cold_bcs | startup | aux_first=0 | all rows met | 30 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --at aux_first=0 --out build/crossings/runs/slow_cold_bcs/startup_aux_first_0` |
| slow_cold_bcs | startup | aux_first=1 | all rows met | 32 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner slow_cold_bcs -j 1 --at aux_first=1 --out build/crossings/runs/slow_cold_bcs/startup_aux_first_1` |
| fast_hot_wcs | ea_block |  | all rows met | 2 s | `signoff sim build/crossings/picorail_crossings.toml ea_block --corner fast_hot_wcs -j 1 --out build/crossings/runs/fast_hot_wcs/ea_block` |
| fast_hot_wcs | spike_block |  | rows missed | 3 s | `signoff sim build/crossings/picorail_crossings.toml spike_block --corner fast_hot_wcs -j 1 --out build/crossings/runs/fast_hot_wcs/spike_block` |
| fast_hot_wcs | divider_block |  | all rows met | 34 s | `signoff sim build/crossings/picorail_crossings.toml divider_block --corner fast_hot_wcs -j 1 --out build/crossings/runs/fast_hot_wcs/divider_block` |
| fast_hot_wcs | dc | iload=100u | all rows met | 12 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_wcs -j 1 --at iload=100u --out build/crossings/runs/fast_hot_wcs/dc_iload_100u` |
| fast_hot_wcs | dc | iload=20m | all rows met | 12 s | `signoff sim build/crossings/picorail_crossings.toml dc --corner fast_hot_wcs -j 1 --at iload=20m --out build/crossings/runs/fast_hot_wcs/dc_iload_20m` |
| fast_hot_wcs | loop | iload=100u | all rows met | 9 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_wcs -j 1 --at iload=100u --out build/crossings/runs/fast_hot_wcs/loop_iload_100u` |
| fast_hot_wcs | loop | iload=20m | all rows met | 7 s | `signoff sim build/crossings/picorail_crossings.toml loop --corner fast_hot_wcs -j 1 --at iload=20m --out build/crossings/runs/fast_hot_wcs/loop_iload_20m` |
| fast_hot_wcs | loadstep |  | rows missed | 32 s | `signoff sim build/crossings/picorail_crossings.toml loadstep --corner fast_hot_wcs -j 1 --out build/crossings/runs/fast_hot_wcs/loadstep` |
| fast_hot_wcs | startup | aux_first=0 | all rows met | 31 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --at aux_first=0 --out build/crossings/runs/fast_hot_wcs/startup_aux_first_0` |
| fast_hot_wcs | startup | aux_first=1 | rows missed | 29 s | `signoff sim build/crossings/picorail_crossings.toml startup --corner fast_hot_wcs -j 1 --at aux_first=1 --out build/crossings/runs/fast_hot_wcs/startup_aux_first_1` |
