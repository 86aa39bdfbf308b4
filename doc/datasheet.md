# picorail datasheet

picorail is a capacitor-less low-dropout regulator for IHP SG13G2 that gives a PLL a quiet, trimmed 1.2 V rail from a 1.45 to 1.65 V input. An sg13_hv NMOS source follower carries the load current. Its gate is driven from a 3.0 to 3.6 V auxiliary rail by a folded-cascode error amplifier, and a spike-voltage-sampling path lifts or pulls the gate within nanoseconds of a load edge. The output needs no external capacitor. It holds a 50 pF on-chip load through steps between 0.1 and 20 mA with 100 ns edges. A 5-bit divider trims VOUT over ±4% in 0.26% steps, and a register of the kit's standard cells, supplied from VOUT, holds the code.

The macro as last drawn is 325.75 × 243.0 µm (0.0792 mm²); it predates en, the enable and detector blocks and the register's reload, and is redrawn with the mode blocks. The eight analog blocks of the regulator are drawn and extracted, and every figure below from the whole regulator is simulated on their eight extractions, with the enable and detector blocks as schematics, the wires between blocks as estimates from the top cell's extraction and the register as routed. The assembled macro's own load step, on one flat extraction of the layout as last drawn, is under Macro.

| Block | Size | Area |
|---|---|---|
| error amplifier | 58.7 × 65.2 µm | 3832 µm² |
| sampling amplifier (SVSA) | 128.8 × 149.0 µm | 19184 µm² |
| push-pull stage | 95.0 × 124.9 µm | 11868 µm² |
| pass device | 67.3 × 82.2 µm | 5528 µm² |
| compensation | 69.1 × 60.7 µm | 4192 µm² |
| clamp | 52.6 × 47.9 µm | 2521 µm² |
| bias | 64.9 × 31.8 µm | 2066 µm² |
| divider | 72.0 × 72.7 µm | 5231 µm² |
| all eight, before assembly | | 0.0544 mm² |
| trim register, routed | 46.9 × 46.9 µm | 2195 µm² |
| the macro, assembled | 325.75 × 243.0 µm | 0.0792 mm² |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.45 to 1.65 V | pass-device drain |
| vaux | supply | 3.0 to 3.6 V | error amplifier, spike path, clamp and bias |
| gnd | ground | 0 V | substrate and return |
| vout | output | 1.2 V, 0.1 to 20 mA | regulated output, also supplies the trim register |
| vsense | input | 1.2 V | Kelvin sense, tied to vout at the load |
| vref | input | 1.000 V | reference, taken as noiseless, 1 kΩ source or less |
| ibias | input | 2 µA into the pin | bias current from vaux |
| trim_code[4:0] | digital input | vout levels | trim code, a higher code gives a higher VOUT; held static, it is reloaded after every collapse of VOUT |
| trim_load | digital input | vout levels | while high the register follows trim_code; the code present when it falls is kept |
| trim_rst_n | digital input | vout levels | asynchronous, low sets code 16 and blocks the reload; released with VOUT up and trim_load low it loads nothing, released while the internal reset is held or trim_load is high it lets the pins' code in; tied high in use |
| en | digital input | 1.2 V to VAUX logic | threshold 0.4 to 0.8 V with hysteresis; floating reads off; low turns the regulator off |

The register is supplied from vout, so it loses its code whenever VOUT collapses: en low, a VIN brown-out or dropout while VAUX stays up, or a power-up. An internal detector on VAUX holds the register's reset while VOUT is below about 0.9 V and releases it above about 1.05 V (both from vref, and only with VAUX above its lockout of about 2.5 V and en high); on release the register keeps the code on trim_code, so VOUT comes back at the logged code by itself. Hold the logged code on trim_code, at vout levels, whenever VOUT is up. Code 16 (trim_rst_n low) gives 1.2 V within the untrimmed spread below. The release levels follow vref: where vref ramps with VAUX, as in the start-up benches, a VIN-first start-up releases the reset at a lower VOUT, 0.97 V at fast_hot and 1.03 V at tt in the CI run of commit d253146, and the register reloaded its code in every such run.

With en low the bias, error amplifier and spike path are off, the ibias pin is cut off and rises to the bias source's rail with only leakage flowing, the pass gate is held at gnd and vout is discharged through about 3 kΩ. The digital pins are static except while a code is loaded. The rails may ramp in either order. vsense must be joined to vout at the load, because the loop and the spike path regulate the sense point.

## Macro

The pins are on TopMetal2 (coordinates in µm from the macro's lower left corner, from the LEF that `make` wrote for the macro as last drawn). That drawing has no en pin and no enable or detector block; the pin map below changes when the macro is redrawn with the mode blocks. vin and vout lie over the ends of the pass device's buses; join each to its supply with TopMetal2 at least as wide as the pin.

![Macro and pin map](layout_picorail.png)

| Pin | Edge | Rectangle (x0, y0, x1, y1) | LEF use |
|---|---|---|---|
| vout | left | 0, 0, 20, 10 | power |
| vin | left | 0, 72.2, 20, 82.2 | power |
| gnd | left | 0, 96, 70.55, 102 | ground |
| vaux | left | 0, 120, 73.55, 126 | power |
| ibias | top | 80.6, 240, 82.6, 243 | signal |
| vref | top | 91.6, 240, 93.6, 243 | signal |
| trim_code4 to trim_code0 | top | x0 from 156 (trim_code4) to 172 (trim_code0) in steps of 4, each 2 wide, y 240 to 243 | signal |
| trim_rst_n | top | 176, 240, 178, 243 | signal |
| trim_load | top | 180, 240, 182, 243 | signal |
| vsense | right | 321.75, 216, 325.75, 218 | signal |

The load step on the whole macro, one flat capacitance extraction of the assembled layout with the pass device's lumped resistors, 0.1 to 20 mA and back in 100 ns on 50 pF (signoff/macro.toml in the CI run of commit 4e92bdd, `taskset -c 2-7 bash .ci/run` on a clean clone, before en and the mode blocks; a run of the same configuration at commit dc79d31 gave the same figures):

| Corner | Droop | Overshoot | Limit |
|---|---|---|---|
| tt | 97.05 mV | 71.86 mV | 150 mV each |
| slow_cold | 84.80 mV | 55.91 mV | 150 mV each |
| fast_hot | 126.95 mV | 120.22 mV | 150 mV each |

## Operating conditions

| Condition | Range |
|---|---|
| VIN | 1.45 to 1.65 V |
| VAUX | 3.0 to 3.6 V |
| junction temperature | −20 to 110 °C |
| load current | 0.1 to 20 mA, edges of 100 ns or slower |
| load capacitance | 50 pF on chip |
| vref | 1.000 V, ibias 2 µA |

## Electrical characteristics

The transistor figures are from `signoff run signoff/picorail.toml` in the CI run of commit d253146 (`taskset -c 2-7 bash .ci/run` on a clean clone, 2026-12-25), with the eight analog blocks of the regulator from their extracted layouts, the register as routed, the enable and detector blocks from their schematics and the wires between blocks as estimates from the top cell's extraction (extracted; the mode rows, extracted core with schematic mode blocks). The whole macro's figure is from signoff/macro.toml in the CI run of commit 4e92bdd, on one flat extraction of the layout as last drawn, before en and the mode blocks (macro). Model figures are from the bench `model` in the same run. Each figure is the worst over the corners tt (1.55 V, 3.3 V, 27 °C), slow_cold (ss, 1.45 V, 3.0 V, −20 °C, worst-case passives) and fast_hot (ff, 1.65 V, 3.6 V, 110 °C, best-case passives), and the worst corner is named.

| Parameter | Condition | Limit | Worst | At | Source |
|---|---|---|---|---|---|
| VOUT at code 16 | 0.1 and 20 mA | 1.164 to 1.236 V | 1.1999 to 1.2002 V | slow_cold, fast_hot | extracted |
| VOUT error after trim | 8 mismatch samples, −20 and 110 °C, 1.45 and 1.65 V, 0.1 and 20 mA | ≤ 0.5% | 0.218% | slow_cold | extracted |
| VOUT error after trim | 10000 draws of offset and string mismatch | ≤ 0.5% | 0.175% | fast_hot | model |
| VOUT error before trim | same samples, reported only | none | 0.297% | tt | extracted |
| VOUT sigma before trim | EA offset and string | none | 0.131% | fast_hot | model |
| trim range | code 0 and 31 against code 16 | beyond ±4% | −4.02 / +4.08% | fast_hot | extracted (divider) |
| trim step | between neighbouring codes | 0.2 to 0.3% | 0.242 to 0.283% | slow_cold | extracted (divider) |
| droop | 0.1 to 20 mA in 100 ns, 50 pF | ≤ 150 mV | 126.6 mV | fast_hot | extracted |
| overshoot | 20 to 0.1 mA in 100 ns | ≤ 150 mV | 120.9 mV | fast_hot | extracted |
| droop / overshoot, 8 mismatch samples | fast_hot | ≤ 150 mV | 128.8 / 143.3 mV | fast_hot | extracted |
| recovery to 10 mV | after either edge | ≤ 1 µs | 377 ns | fast_hot | extracted |
| phase margin | 0.1 and 20 mA, total loop with the spike path | ≥ 45° | 71.3° | fast_hot | extracted |
| loop gain at 10 Hz | 0.1 and 20 mA | ≥ 60 dB | 68.5 dB | slow_cold | extracted |
| output noise | 10 Hz to 1 MHz, 20 mA | ≤ 80 µVrms | 39.0 µVrms | fast_hot | extracted |
| output noise, model against transistors | same | ≤ 2 dB | 0.005 dB | every corner | model |
| PSR from VIN at 1 kHz | 1.45 V, 20 mA | ≥ 40 dB | 77.6 dB | fast_hot | extracted |
| PSR from VIN at 100 kHz | 1.45 V, 20 mA | stretch ≥ 25 dB | 38.6 dB | fast_hot | extracted |
| VOUT change with VAUX | near DC, 20 mA | none | 0.34 mV/V | fast_hot | model |
| quiescent current | both rails, 0.1 mA load, divider, bias and mode blocks in | ≤ 250 µA | 186.5 µA | tt | extracted |
| mode blocks' current | enable and detector, part of the above | ≤ 8 µA | 4.08 µA | tt | extracted |
| start-up peak | 10 µs ramps, either order | ≤ 1.32 V | 1.205 V | every corner | extracted |
| start-up peak | 1 µs ramps, either order | ≤ 1.32 V | 1.238 V | fast_hot | extracted |
| start-up settling | 20 to 40 µs after the later ramp | ≤ 1% | 0% | every corner | extracted |
| pass VGS, VGD in start-up | every ramp | ≤ 3.3 V | 0.97 V | slow_cold | extracted |
| off current | en low, VIN, VAUX and the ibias pin together | ≤ 1 µA at tt | 0.0051 µA at tt; 0.146 µA | fast_hot | extracted |
| ibias pin, en low | pin fed from a PMOS mirror on VAUX | ≤ 1 µA at tt | 3.3 pA at 3.3 V at tt; 20.4 pA at 3.6 V | fast_hot | extracted |
| wake time | en rising after 1 ms off, to within 1% of VOUT, codes 0 and 31 | ≤ 20 µs | 1.68 µs | slow_cold | extracted |
| wake peak | same | ≤ 1.32 V | 1.260 V (code 31) | slow_cold | extracted |
| code after a collapse | power-up, VIN to 0.5 V and to 0 V for 5 µs, en low 1 ms, codes 0 and 31 | the code on trim_code | every code read back right | every corner | extracted |
| VOUT after a collapse | against the code's target | ≤ 0.5% | 0.034% | fast_hot | extracted |
| VOUT after a VIN dropout | code 31, reloaded by the register | ≤ 0.05% | 0.046% | slow_cold | extracted |
| en threshold | rising and falling | 0.4 to 0.8 V | 0.452 V (falling) to 0.753 V (rising) | fast_hot, slow_cold | schematic (enable) |
| en hysteresis | | ≥ 30 mV | 86 mV | slow_cold | schematic (enable) |
| internal reset trip / release | VOUT falling / rising | about 0.9 / 1.05 V | 0.900 to 0.907 / 1.054 to 1.065 V | every corner | schematic (detector) |
| VAUX lockout | VAUX rising | below 3.0 V | 2.507 to 2.582 V | fast_hot | schematic (detector) |
| internal reset through the load train | code 0, ten edges at 1 MHz | never asserted | 0 ns | every corner | extracted |
| droop and overshoot, whole macro | one flat extraction of the assembled macro | ≤ 150 mV | 127.0 / 120.2 mV | fast_hot | macro |

Two figures of the spike path are below their own targets: the push-pull's pull-down peak is 39.5 µA at fast_hot against 60 µA, and the gate first rises 20 mV 9.5 to 10.8 ns into the load edge against a stretch target of 5 ns. The droop and overshoot that they serve are met. Both are listed in signoff/pending.

## Typical curves

The load transient at the three corners, from `make datasheet-plots` at commit 4e92bdd (signoff sim loadstep at tt, slow_cold and fast_hot, extracted):

![Load transient](plot_load_transient.png)

Loop gain and phase at 0.1 and 20 mA, tt (signoff sim loop in the same `make datasheet-plots`, extracted):

![Loop gain](plot_loop.png)

Output noise density and PSR from VIN at 20 mA, transistors against the model, from `make records` (signoff sim model at each corner, extracted). The corners' own VIN applies, so fast_hot runs at 1.65 V here, where the PSR row above holds 1.45 V:

![Noise density](plot_noise.png)

![PSR](plot_psr.png)

Start-up with VIN first and VAUX first, 10 µs ramps, tt (signoff sim startup in the same `make datasheet-plots`, extracted):

![Start-up](plot_startup.png)

The trim transfer at −20, 27 and 110 °C and the error before and after trim over 100000 draws at tt, from `make records` (model):

![Trim](plot_trim.png)

The drawn core, from `make layout-plots`:

| EA, 58.7 × 65.2 µm | SVSA, 128.8 × 149.0 µm | push-pull, 95.0 × 124.9 µm |
|---|---|---|
| ![EA](layout_ea.png) | ![SVSA](layout_svsa.png) | ![push-pull](layout_pushpull.png) |

## Trim procedure

Each part is trimmed once, at 27 °C, VIN 1.55 V, VAUX 3.3 V and a 1 mA load, and the chosen code is stored by the system and held on trim_code, from which the register reloads it by itself after every power-up, brown-out and en cycle.

1. Power both rails with trim_rst_n low, so the register holds code 16, wait until VOUT has settled, and release trim_rst_n (its release loads nothing).
2. Put code 8 on trim_code, give one trim_load pulse (the code present when trim_load falls is kept), wait 2 µs and measure VOUT (average over at least 0.5 µs).
3. Repeat with code 24.
4. Run `python3 -m picorail.trim 8:VOUT8 24:VOUT24` with both readings in volts, for example `python3 -m picorail.trim 8:1.17653 24:1.22723`.
5. Put the printed code on trim_code and hold it there, give one trim_load pulse, store the code, and keep the log.

The procedure fits 1/VOUT as a straight line in the code, which is the divider's own form, predicts VOUT at all 32 codes and picks the code nearest 1.2 V. It prints `code = N` on its standard output and logs to its standard error:

```
INFO measured VOUT 1.176530 V at code 8
INFO measured VOUT 1.227230 V at code 24
INFO fit 1/VOUT = 0.867514 - 2.194618e-03 * code per volt, predicting 1.152719 V at code 0 to 1.250812 V at code 31
INFO chose code 16, predicted VOUT 1.201345 V, +0.112% from 1.2000 V
```

| Exit status | Meaning | Action |
|---|---|---|
| 0 | code chosen | store the code |
| 1 | no code (message below) | check the setup and measure again |
| 2 | 1.2 V lies outside the trim range; the nearest end code is printed with a warning | reject the part |

| Message | Cause |
|---|---|
| `a measurement is CODE:VOUT ...` | an argument is not a code and a voltage joined by a colon |
| `trim code N is outside 0 to 31` | a code that the register cannot hold |
| `VOUT at code N is V V, outside the plausible 0.9 to 1.5 V` | the regulator is not regulating, or the reading is wrong |
| `both measurements are at code N; two different codes are needed` | the same code was measured twice |
| `VOUT does not rise with code (...); the fit has the wrong sign` | the codes were not loaded, or the readings were swapped |
| `the fit gives no finite VOUT at code N` | readings far apart, so the fit reaches no VOUT at an end code |
| `WARNING target 1.2000 V is outside the trim range ...; the code is clamped` | the part cannot reach 1.2 V (exit status 2) |

The trim bench (picorail/trimbench.py) runs this procedure on the transistors at every corner, and the model runs it on each of its draws.
