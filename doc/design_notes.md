# Design notes

Each entry is a failure met while the regulator was brought up, its cause and the fix that stands now. Figures before the drawn core are from the schematic, with junction areas and wire estimates, run by `signoff sim signoff/picorail.toml BENCH --corner CORNER` or by the same decks run alone in ngspice at the corner named.

## Bias

- **VOUT at −0.97 V in the first whole-circuit run.** The EA's nb port, the gate of its folding sinks, was not tied to the bias block's NMOS diode. The ibias pin is now itself that diode node, and the top level wires it to nb.
- **PMOS cascode bias too high.** The first pcas sat too close to vaux, which left the cascodes of the EA's output mirror too little VSG. A narrow diode (1/3 µm) was put in to set pcas one threshold plus both overdrives and 0.1 V below vaux.
- **PMOS cascode bias then too low.** The 1/3 µm diode put pcas 1.30 V below vaux at tt, which held the EA's output loads at VDS 0.39 V against 0.19 V of Vdsat. Those 0.2 V came out of the output's headroom, and at slow process, 110 °C and VAUX 3.0 V the output cascode was left with VDS 0.25 V against 0.17 V at the 20 mA gate. The diode is now 2.4/3 µm. At 2 µA its VSG is 1.08 V at tt, so the loads sit at 0.27 V, 0.11 V above their Vdsat, and the rest goes to the cascodes (figures under Error amplifier).

## Error amplifier

- **DC gain low at fast_hot.** With short cascodes the EA's output resistance fell at 110 °C and the 10 Hz loop gain followed. The NMOS and PMOS cascodes are now 1 µm long.
- **Output headroom thinner than stated.** The comments claimed a saturated output up to vaux − 0.4 V. In fact the loads took 0.36 to 0.46 V and the cascodes needed 0.12 to 0.17 V, and at slow process, 110 °C and VAUX 3.0 V the EA's own gain had fallen 6 dB only 64 mV above the 20 mA gate. We doubled the loads (84/2 µm) and cascodes (160/1 µm) to lower their Vdsat, and moved the lost headroom from the loads to the cascodes with the wider pcas diode (see Bias). The EA's current is unchanged at 63 µA (30 µA tail, 17 µA in each output branch).

  The margin below is the ea_block figure headroom_margin_v (`signoff sim signoff/picorail.toml ea_block --corner CORNER`, with `--at` for the crossings, schematic). The VDS and Vdsat figures are the kit model's own, from an operating point of the loop deck at 20 mA run alone in ngspice at the same conditions.

  | Condition | 20 mA gate | Load VDS / Vdsat, before | after | Cascode VDS / Vdsat, before | after | Margin, before | after |
  |---|---|---|---|---|---|---|---|
  | tt | 2.221 V | 0.394 / 0.192 V | 0.271 / 0.157 V | 0.685 / 0.138 V | 0.808 / 0.122 V | 0.519 V | 0.626 V |
  | slow_cold | 2.311 V | 0.359 / 0.174 V | 0.248 / 0.141 V | 0.330 / 0.122 V | 0.441 / 0.106 V | 0.190 V | 0.309 V |
  | fast_hot | 2.124 V | 0.458 / 0.225 V | 0.314 / 0.187 V | 1.019 / 0.166 V | 1.163 / 0.150 V | 0.713 V | 0.724 V |
  | slow_cold, 110 °C | 2.290 V | 0.463 / 0.230 V | 0.315 / 0.190 V | 0.247 / 0.169 V | 0.394 / 0.151 V | 0.064 V | 0.212 V |
  | slow_cold, VIN 1.65 V, VAUX 3.6 V | 2.302 V | 0.362 / 0.173 V | 0.250 / 0.140 V | 0.936 / 0.122 V | 1.048 / 0.106 V | 0.691 V | 0.706 V |
  | fast_hot, VIN 1.45 V, VAUX 3.0 V | 2.135 V | 0.454 / 0.226 V | 0.312 / 0.188 V | 0.411 / 0.167 V | 0.553 / 0.150 V | 0.230 V | 0.363 V |

  After the change the EA's own gain at the 20 mA gate is within 0.2 dB of its peak at all six conditions. The mirror-side cascode gained margin as well (0.13 V to 0.20 V at fast_hot). The folding sinks and NMOS cascodes keep at least 0.55 V above Vdsat at every condition. The larger devices cost about 1° of phase margin (76.5° at tt and 74.4° at fast_hot, 0.1 mA) and 0.3 µVrms of noise (33.1 µVrms at tt, 38.8 µVrms at fast_hot).

  The 64 mV case is held as the row ea_headroom_slow_hot. A margin above 0 means that the output branch is still saturated at 20 mA. The rows ask for 0.1 V, at which the cascode still has about 0.1 V above its Vdsat.

- **The 10 Hz loop gain at slow process and 110 °C is set by the clamp.** At 20 mA that crossing gives 53.3 dB with the new bias (`signoff sim signoff/picorail.toml loop --corner slow_cold --at temp=110`, schematic), and the same deck with the first bias gave 53.3 dB as well. With the clamp taken out of a copy of the deck, it gives 75.5 dB. Fast process, 110 °C, VIN 1.45 V and VAUX 3.0 V gives 52.2 dB at 20 mA in the same way (`--corner fast_hot --at vdd=1.45 --at vaux=3.0`). The ea_block bench shows the same thing at 1 Hz. At the 20 mA gate the EA's own gain is 88.5 dB, but with the clamp on the gate it is only 57.0 dB (58.7 dB at fast_hot, 52.1 dB at fast_hot with VAUX 3.0 V). The headroom fix cannot raise this figure. It waits for the clamp.

- **A loaded gain cannot show the EA's headroom.** We first read the knee from the loaded gain, fb to gate with the clamp on. At fast_hot it put the knee 0.18 V below the 20 mA gate, because the clamp's conductance grows with the gate and hides the EA. The bench now takes two 1 Hz runs at each held gate voltage, one driving fb and one injecting current into the gate. With the EA's output pin current (a 0 V source between its pin and the gate), these give its own transconductance and output conductance, and their ratio is the unloaded gain. Only pins and bench nets are used, so the figure still works on an extracted EA.

- **The gate servo found false operating points.** The servo that holds the gate integrates the gate's error into fb. With a dc gain near 10⁶, one operating point at slow process and 110 °C converged with fb at 6 × 10⁵ V and the gate at VAUX, and the gain read there was −157 dB. A dc gain of 1000, with a tanh bound of ±0.2 V on what the servo adds to fb, removed it. The held gate is still within 0.1 µV of its setting.

- **Comment figures.** The input pair's gm is 0.22 mS at 14.8 µA a side (the comment said 0.3 mS), and the folding sinks carry 31.6 µA (it said 30 µA). Each figure in the EA and bias comments now agrees with the tt operating point.

## Clamp

The clamp is a PMOS (XMC) from the pass gate to vout whose gate sits one diode (XMD) below a knee node. The knee is a replica of the pass device (XMR, one finger of its own 10 µm width, at about a nineteenth of its 25 mA density) plus an offset resistor, so the gate can never rise more than about the knee above vout. A dropout sense (XMQ) shares the replica's gate with its source on vin. While VIN sits at VOUT, because VIN is absent or VOUT is following it up, XMQ takes the replica's current, the offset collapses and the clamp holds the pass VGS near its 0.1 mA value. Once VIN is a few tenths of a volt above VOUT, XMQ lets go and the knee returns to 0.4 to 0.5 V above the 20 mA VGS (clamp_knee_margin), where the clamp takes nothing from the EA.

Operating point of the clamp before it was drawn (replica 2.16 µm, offset 460 µm, XMQ 48 µm), from `op` in the loop bench (0.1 and 20 mA) and from the start-up bench at 1 µs ramps with VAUX up and VIN still at 0, schematic:

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset resistor (rppd, 460 µm) | 234 kΩ | 255 kΩ | 214 kΩ |
| its current and voltage in regulation | 2.97 µA, 0.695 V | 2.43 µA, 0.621 V | 3.03 µA, 0.649 V |
| replica VGS | 0.883 V | 0.956 V | 0.787 V |
| knee above vout in regulation | 1.578 V | 1.577 V | 1.436 V |
| pass VGS at 0.1 / 20 mA | 0.757 / 1.021 V | 0.867 / 1.111 V | 0.612 / 0.924 V |
| clamp leakage at 20 mA | 7 pA | 7 pA | 0.53 nA |
| XMQ current in regulation, 0.1 mA | 0.5 nA | 2.6 nA | 0.4 nA |
| VIN absent: XMQ current, offset | 3.40 µA, 53 mV | 3.33 µA, 65 mV | 3.44 µA, 43 mV |
| VIN absent: pass VGS (= VGD) | 0.745 V | 0.848 V | 0.607 V |

At slow_cold the knee sits 0.22 V below VAUX (3.0 V), so XMI1 leaves saturation and gives 2.4 µA rather than 3 µA. The clamp only guards the oxide there, and VAUX is below the 3.3 V rating at that corner anyway.

Start-up with the present clamp, from `signoff sim signoff/picorail.toml startup --corner CORNER --at ramp=100u` and the code-31 bench (`signoff sim signoff/picorail.toml startup_code31 --corner CORNER`), schematic. The 1 µs and 10 µs ramps are held by rows and the results table. One 100 µs run takes about 113 s of CPU at tt and up to 190 s at slow_cold, so the 100 µs ramps were run once and are not rows.

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 µs ramps, VIN first: peak, VGS / VGD peak | 1.2004 V, 0.757 / 0.407 V | 1.2004 V, 0.867 / 0.618 V | 1.2004 V, 0.612 / 0.163 V |
| 100 µs ramps, VAUX first: peak, VGS / VGD peak | 1.2003 V, 0.868 / 0.867 V | 1.2004 V, 0.973 / 0.972 V | 1.2004 V, 0.738 / 0.737 V |
| 100 µs ramps, VIN first, 20 mA: peak | not run | 1.2004 V | 1.2004 V |
| code 31, VAUX first, 0.1 mA: peak, final | 1.2528 V, 1.2491 V | 1.2534 V, 1.2491 V | 1.2527 V, 1.2491 V |

Every 100 µs case settled to within 0.01% of its final value, which was 1.2000 to 1.2002 V.

Two mismatch samples each gave a VAUX-first peak of 1.2020 and 1.2045 V at tt (`signoff sim signoff/picorail.toml startup --corner tt --samples 2`) and a 10 Hz loop gain of 76.4 and 77.3 dB at fast_hot and 20 mA (`signoff sim signoff/picorail.toml loop --corner fast_hot --samples 2`). The rows startup_peak_mismatch and loop_gain_10hz_mismatch hold 12 and 20 samples.

- **A diode clamp loaded the EA.** The first clamp was a stack of an NMOS diode and a PMOS diode from the gate to vout. At 20 mA it already conducted and pulled VOUT 35 mV low at tt, and at fast_hot it leaked about 0.5 µA, which cut the 10 Hz loop gain to 52 dB. It was replaced by the replica-knee clamp, whose PMOS only conducts above a knee set by a replica of the pass device at its 25 mA density plus an offset.
- **The knee set the start-up peak and the loop gain at once.** The replica-knee clamp had no dropout sense, so its knee had to be low enough for the VAUX-first start-up peak and high enough to keep its leakage out of the EA at fast_hot. Its offset was an rhigh resistor (w = 0.5 µm), whose comments gave 157 kΩ and 0.47 V at 58 µm. The kit's rhigh conducts over w − 0.04 µm, and its sheet resistance falls with temperature (−2300 ppm/K) as well as by 25% at bcs, so the true values were these. Offsets are from `op` in the loop bench at 20 mA, peaks are VAUX first from `signoff sim signoff/picorail.toml startup --corner CORNER --at aux_first=1`, and the loop gain is from `signoff sim signoff/picorail.toml loop --corner fast_hot --at iload=20m`, all with the rest of the present circuit:

| XROFF length | Resistance, tt / fast_hot | Offset, tt / slow_cold / fast_hot | Peak, tt | Peak, slow_cold | Peak, fast_hot | 10 Hz loop gain, fast_hot, 20 mA |
|---|---|---|---|---|---|---|
| 36 µm | 117 / 72 kΩ | 0.349 / 0.452 / 0.220 V | 1.2815 V | 1.2878 V | 1.2693 V | 41.3 dB |
| 50 µm | 162 / 100 kΩ | 0.484 / 0.537 / 0.305 V | 1.2995 V | 1.2967 V | 1.2839 V | 54.5 dB |
| 58 µm | 188 / 116 kΩ | 0.560 / 0.568 / 0.353 V | 1.3088 V | 1.2994 V | 1.2916 V | 61.7 dB |
| 64 µm | 208 / 128 kΩ | 0.617 / 0.586 / 0.390 V | 1.3154 V | 1.3010 V | 1.2971 V | 66.4 dB |
| 74 µm | 240 / 148 kΩ | 0.708 / 0.611 / 0.450 V | 1.3255 V | 1.3030 V | 1.3059 V | 72.2 dB |

  With 58 µm the margins were 11 mV and 1.7 dB, at about 1 dB per 10 mV of knee, and the knee rested on a 0.24 µm² replica and a 0.9 µm² diode.
- **A 1 µs VIN ramp with VAUX up overshot to 1.47 V.** The same clamp held the gate 1.5 V above vout at tt while VIN was absent, so VOUT followed VIN in triode until the gate had fallen about 0.8 V, and peaked at 1.4738 V (`signoff sim signoff/picorail.toml startup --corner tt --at ramp=1u`, VAUX first). No offset serves both this case and the loop gain, so the dropout sense XMQ was added. With it the same case peaks at 1.2127 V, and the knee could be raised and moved to rppd (+170 ppm/K, ±10%), which lifted the 10 Hz loop gain at fast_hot and 20 mA from 61.7 to 76.8 dB, within 0.3 dB of the figure with the clamp removed (77.0 dB). The replica (2.16 µm) and the level-shift diode (8 µm) were made four times larger against mismatch, and XMC now runs at 7.5 times the diode.
- **The EA block bench's highest gate fell by 0.2 to 0.3 V.** With the loop open and the 60 Ω load, VOUT rises until the pass device is in triode and VIN − VOUT is small, so the dropout sense holds the gate 1.0 to 1.2 V above VIN. The figure went from 2.96, 2.80 and 2.81 V to 2.64, 2.63 and 2.62 V at tt, slow_cold and fast_hot (`signoff sim signoff/picorail.toml ea_block --corner CORNER`), still above the 2.55 V row and the 2.45 V that slow_cold needs at 20 mA. It now reads the clamp rather than the EA's own swing.
- **A code-31 register could not be started by .ic.** The register is supplied from VOUT, which rests at ground for 20 µs while VIN is absent. A storage node set to 1.2 V by .ic fell to 0.52 V at once and to 25 mV within 1 µs at fast_hot, and the latches then woke at code 16. The code-31 bench instead writes code 31 with load pulses at VOUT level while VOUT is between 0.2 and 0.7 V, below the level at which the mux conducts, and prints the code it reads at the end.

## Spike path

- **Limit cycle after the falling load edge.** The first push-pull stage (0.6 pF and 400 kΩ networks, a 60 µm PMOS) moved 16 to 150 pC onto the gate per edge, against the 3 pC that a load edge needs. At tt VOUT rang up to 1.55 V after the falling edge and never settled. The stage was scaled down to 0.3 pF and 200 kΩ networks, a 15 µm PMOS and a 5 µm NMOS, and it moved 3.8 pC up and 4.7 pC down in the spike block bench at tt. The peak currents fell with it, to 38.6 µA and 50.4 µA at tt, below the 60 µA the plan set from the gate-charge budget. The spike_peak rows stay in as listed misses.

- **Oscillation at slow process, −20 °C and VAUX 3.6 V.** The trim bench, with its step capped at 1 ns, showed VOUT ringing by ±30 mV for 3 µs after the falling load edge in one mismatch sample at tt, −20 °C and VAUX 3.6 V. The loadstep bench at slow process, −20 °C and VAUX 3.6 V, a crossing of the specification's ranges that no corner holds, never settled: VOUT swung from 1.15 to 1.31 V with a period near 1.5 µs. The stage kicks the pass gate, the gate kicks VOUT through the pass device's gate capacitance, and the SVSA, comparing vsense with its 0.5 µs average, answers with the opposite side. At −20 °C the subthreshold slope is steepest and at 3.6 V the SVSA swing is largest, so the loop gain of this cycle is highest there. Three cures were tried on that loadstep and on the ringing trim sample: 1 kΩ source resistors on MT1 and MT2, C1 and C2 cut to 0.2 pF, and Cz raised to 7.35 pF. All three settled both cases. The larger Cz raised the VAUX-first start-up peak at tt to 1.3156 V, too close to 1.32 V, so C1 and C2 were cut to 0.2 pF, the simplest. The crossing is kept as the row recovery_fall_cold_high_vaux (368.6 ns, `signoff sim signoff/picorail.toml loadstep --corner slow_cold,fast_hot,tt`). The trim bench's default 5 ns step had not shown the ringing at all.

- **Bias charge-pumped by a train of edges.** Under the load train the level stage's output kept swinging ±0.23 V at 1 MHz, because VOUT's mV-level load regulation sits against the 0.5 µs average with a gain near 70. Each swing passed C1 and C2, and the diode-biased ends of R3 and R4 rectified it: nb sank from 0.35 V to 0.18 to 0.27 V and bp rose by 0.05 to 0.09 V, so the NMOS side weakened and the overshoot grew edge by edge to 147.5 mV at fast_hot. A lower level-stage gain (a 90 kΩ rhigh across its load) cut the swing but lost the overshoot response (219 mV on one step) and was taken out. The bias diodes now carry ten times the current at ten times the width (MP5, MN5, MN6 and MP3), which leaves the output devices' idle where it was and shortens the bias nodes' recovery from about 0.6 µs to about 60 ns, as estimated from the diodes' transconductance into the 1 pF bypasses. The train then gives 118.4 mV of droop and 128.2 mV of overshoot at fast_hot, both worst at the first edge (`signoff sim signoff/picorail.toml loadtrain --corner fast_hot`).

## Droop at fast_hot

The droop limit is 150 mV, and we aimed at 135 mV at every corner. The first spike path gave 156.4 mV at fast_hot. Its waveform (`signoff sim signoff/picorail.toml loadstep --corner fast_hot`, the deck rerun alone in ngspice with the gate, gp, gn and the push-pull currents saved) shows the cause. VOUT fell 9 mV by 2 ns into the edge, 33 mV by 4 ns and bottomed at 12.3 ns. The gate was dragged 50 mV down through the pass device's gate capacitance. The push-pull PMOS carried 0.4 µA at 6 ns, 3 µA at 8 ns and 54 µA at 12.6 ns, because the SVSA integrates the sense voltage (about 0.1 V at its output by 5 ns) and the subthreshold PMOS needs about 60 mV of gp per e-fold at 110 °C. The spike path was late, not weak.

The first three attempts, made before that waveform was read, missed the mechanism and are kept only as history: a 15 µm PMOS side gave 155 mV, a 24 µm one oscillated after the falling edge, and a 3 pF Cz gave 159 mV. The attempts below aimed at the delay in the first 15 ns.

To size the answer, the push-pull was replaced in a scratch copy of the fast_hot deck by an ideal current into the gate, which is not part of the product. A current of 100 µA that starts 1, 3, 5 or 8 ns into the edge left 33, 62, 92 and 135 mV of early droop (200 µA: 14, 43, 77 and 127 mV). The full 3 pC in one pulse overshot VOUT by 200 to 400 mV, so the drive must follow the need rather than dump a fixed charge.

1. **Slope stage in place of the level stage.** A common-gate NMOS on a tap capacitor turns the sense slope (C dV/dt) into current within a nanosecond or two. The first cut, with a 15 kΩ load, moved its output only 0.26 V by 12 ns (182.5 mV droop, fast_hot, scratch deck with ideal references for the peak limit). The gate of the common-gate device had no bypass, and in the next cut it fell 21 mV of the source's 25 mV by 4 ns, so its VGS barely moved. A 1 pF bypass fixed that. With a 5.4 pF tap and a 300 kΩ load the droop fell to 115 mV, but the stage answers the slope only: the slow rise of VOUT after the falling edge (1 to 2 mV/ns) gave an overshoot of 178 mV, and at slow_cold the output's DC level, set by two current sources across 300 kΩ, sat at 0.95 V with the common-gate device in triode (127 mV droop).
2. **Level-sensing common gate.** The gate held on a replica above the reference tap's 0.5 µs average and the source on vsense through 500 Ω and a capacitor, with a resistor load. Its DC level was defined, but its output can rise only by its drop across the load, so the fast_hot overshoot reached 218 mV (droop 146 mV).
3. **Slope stage beside the level stage (present design).** The first SVSA stays as the level stage on C1 and C2, and the slope stage drives gp through its own 0.34 pF. The slope stage carries the first 10 ns of a droop and the level stage the rest of the edge and the overshoot. With the peak limit in real devices, `signoff sim signoff/picorail.toml loadstep` gives 89.2, 77.3 and 118.4 mV of droop and 69.0, 54.0 and 120.3 mV of overshoot at tt, slow_cold and fast_hot, and 74.8 and 52.8 mV at slow_cold with VAUX 3.6 V. Eight mismatch samples at tt give 88.5 to 90.0 mV of droop and 68.7 to 72.8 mV of overshoot.

A matching 0.34 pF from the slope stage to gn was tried for the pull-down peak. It loaded gn, diluted the level stage's coupling, and raised the fast_hot overshoot to 145.7 mV with a 33.0 µA pull-down peak, so it was taken out.

The gate still first stands 20 mV above its lowest point only 8.4 to 9.9 ns into the edge (gate_lift, printed as a stretch row against the plan's 5 ns), because the slope stage needs about 0.3 V on gp before the PMOS conducts tens of µA. That budget is unmet, and the droop rows it was set for are met.

## Benches

- **The 50 pF load as one capacitor.** The kit's cap_cmim device stops at about 8 pF, so each bench builds the load from seven 68.95 µm plates.
- **Time step too small in the reload bench.** Reset was asserted in the same nanosecond as VIN began to fall, and ngspice stopped at 4.001 µs with a time step of 1e-20 s on node vin. Reset now falls 0.2 µs earlier, which is also the order the port rules ask for.
- **Time step too small at trim-pin edges.** Some mismatch samples of the trim bench, and the reload bench once at slow_cold, stopped with a 6e-21 s time step a nanosecond or two into an edge on a trim pin, reset or load pin. The stop was deterministic, at the same instant whatever the solver (KLU or Sparse), pivot tolerance or Newton iteration limit. ngspice names the first supply node that fails its test (vin, or vaux once vin was made a source node), so the report does not point at the cause, which was not found. A 10 pF or 1 nF capacitor on vin, 10 or 20 ns pin edges, rshunt, trapezoidal integration and stricter truncation control (trtol=1) each cured some cases and not others. Every bench now runs with trtol=1, abstol=1e-10 and vntol=1e-5, which is still far below the 0.1 mV that the trim measurement resolves. The trim bench first repeated a stopped run with the step capped at 1 ns. The cap ran all 21 decks that had stopped under one option set or another, at about 1.7 times the CPU time. With the slope stage in, the trim run of mismatch sample 5 at slow_cold stopped 5.40 µs in, at a load edge, and its capped repeat gave 0.033% of error. Sign-off voided the four checks that rested on it, because the bench's log line carried ngspice's own error, and any ngspice error voids a run. Every trim and check run then had the 1 ns ceiling from the start and is never repeated, so a stop fails the run. CI on that design still lost one trim run: mismatch sample 7 at slow_cold stopped 3.40477 µs in, 0.77 ns into the 2 ns rise of trim_load, with the ceiling and with more Newton iterations (itl4=100 and 1000), and the ceiling had made each run slow: 44 s for the trim deck and 70 s for the check deck in a run of eight samples at slow_cold, so the 96 runs of the trim rows needed about 1370 s of CI's 2225 s on 8 cores. In the saved waveform of that run the step, cut short at the edge's first corner, had doubled back up to 0.35 ns when the pin stood at 0.46 V, on the register's input threshold; the next step failed and no shorter one converged after it. Both earlier stops (sample 5 at 5.40 µs, sample 2 at 3.30 µs under backward Euler) sat 0.6 to 0.8 ns into a rising trim-pin edge at slow process. The trim bench now writes every digital pin edge with a vertex every 0.1 ns, so the step cannot grow past 0.1 ns while a pin crosses the threshold, and the step ceiling is gone. With it all 24 trim decks (three corners, eight samples) ran, the two that had stopped among them, at 19 s each against 48 s with the ceiling, and `signoff sim signoff/picorail.toml trim -j 8` ran all 96 runs of the trim rows in 598 s on 8 cores: trimmed error 0.024 to 0.166%, untrimmed 0.020 to 0.316%. Why a step of 0.35 ns across the threshold leaves ngspice with no step that converges is not known; the cure is aimed at where every stop fell.

## Crossings and load train

The crossings are run by `make crossings` and recorded in the crossings record (Crossings, Results), last on the extracted core. The load train is `signoff sim signoff/picorail.toml loadtrain --corner CORNER`.

- **The first circuit missed six rows at the crossings.** The VAUX-first start-up peak reached 1.3316 V at slow process, −20 °C, VIN 1.65 V and VAUX 3.6 V and 1.3277 V at fast_hot with wcs passives, the 10 Hz loop gain fell to 52.2 dB at 20 mA at fast process, 110 °C and both rails low, and the droop reached 159.5 and 155.2 mV at the two fast crossings. The dropout-sensing clamp and the slope stage mend all of them. The present design meets every row at every crossing but the four below.
- **gate_lift** (a stretch row) is 9.05 to 10.76 ns at the crossings on the extracted core (8.4 to 10.2 ns on the schematic), as at the corners.
- **spike_peak_down** is 39.1 µA at fast process, 110 °C, VIN 1.45 V and VAUX 3.0 V on the extracted core (35.5 µA on the schematic), as at fast_hot. It is listed.
- **ea_gate_high is 2.375 V at fast process, 110 °C, VIN 1.45 V and VAUX 3.0 V**, against the row's 2.55 V. With the loop open VOUT rises to VIN, so the clamp's dropout sense holds the gate about 0.9 V above VIN, and the figure reads the clamp rather than the EA's swing. In regulation the gate needs 2.135 V there at 20 mA, and the EA's own headroom (ea_headroom, from pins) is met at every corner and crossing. The row is listed until the EA block bench reads the EA's swing with the clamp's dropout sense held off.
- **The load-train overshoot grew edge by edge in the first circuit** (124.7 mV after the first falling edge to 164.6 mV after the tenth at fast_hot). The stiffer push-pull bias (spike path) mends it: 130.6 mV at fast_hot, worst at the first edge, and 89.2 and 77.3 mV of droop and 63.2 and 47.6 mV of overshoot at tt and slow_cold.

## Drawn core

The EA, the SVSA and the push-pull stage are drawn by layout/ea.tcl, svsa.tcl and pushpull.tcl from the kit's Magic generators (`make layout`). Each block has its own configuration (signoff/ea.toml, svsa.toml, pushpull.toml) with DRC, LVS, extraction and one row on its block bench, and picorail.toml simulates the three extractions in every bench of the whole regulator. The wire-estimate capacitors left the three schematics with the layout, since LVS refuses ideal elements and the extraction carries the wiring.

| Block | Size (µm) | Matching |
|---|---|---|
| EA | 58.7 × 65.2 | input pair ABBA in halves of five fingers in its own well tied to tail; loads, cascodes and sinks interdigitated (ABBAABBA, ABBA, ABBAAB); a one-finger dummy at each row end |
| SVSA | 128.8 × 149.0 | pair common-centroid in 10 µm fingers; tail mirror as ten units of the diode, five each side; load mirror side by side; MIMs above 30 µm split into four parallel units |
| push-pull | 95.0 × 124.9 | every mirror from one unit size (2/2, 12.5/0.6, 1/0.45 µm) with end dummies; the 75:1 limits split 37 + 38 around their references; R3 and R4 as twenty 19.75 µm segments |

gp and gn touch only the output devices' gates, the MIM top plates and the resistor ends (gate_nets reads the extracted netlist; rows gp_junctions and gn_junctions).

- **LVS found no resistor.** Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), and the kit's DRC does not miss them, so only LVS showed it. layout/resistor_layers.py adds both over each placed resistor's poly, grown by 0.18 µm, after Magic writes the GDS.
- **EXTB.b between resistor segments.** The first marks, one per segment at a 1 µm pitch, stood 0.14 µm apart against 0.31 µm. Marks closer than that are now joined into one shape.
- **Folded resistor extracted wrongly.** The generator's own snake rppd extracted with both ends on one node and w = 3.27 µm. The long resistors are straight segments joined head to head in Metal1, which LVS merges in series. XRF's nine extra heads add about 1.3 kΩ (0.5%).
- **Finger width from Tcl.** Called from a script, the MOS generator takes w as the width of one finger; it divides by nf only on SPICE import. The scripts pass the finger width.
- **A GDS without devices.** Magic read stale device cells from a folder that held an older run and wrote them empty. The make rule empties each block's folder first.
- **Wide-metal and area rules.** A Metal1 rail touching a guard ring made the ring part of a wide line, and long gate contacts of the SVSA's 2 and 3 µm devices stood 0.185 µm from it (M1.e); the rails moved 0.4 µm off the rings. Short gate contacts of the 0.6 µm pair and bare via stacks on 0.16 µm resistor heads were under the minimum Metal1 to Metal3 areas; their pads were enlarged. A via on the EA's tail bus stood beyond its strap (V1.c1), and the push-pull's MIM landing pads came 0.20 µm from a Metal4 track (M4.b).
- **SVSA gain after extraction.** The first extraction gave 10.00 at tt against 11.41 on the schematic. The pair units had their drains on the outer columns, so each side carried six drain columns, and wide Metal3 tracks added coupling on mirror and out. With the drains on each unit's shared middle column and 0.6 µm tracks it gave 10.78.
- **Peak limit fingers.** XMPK and XMNK are drawn as 75 fingers of the references' own 1 µm width, where the schematic had 8 fingers of 9.4 µm. The narrow fingers mirror the reference more closely, and the pull-down peak at slow_cold rose from 81 to 113 µA in spike_block. The schematic now carries the drawn fingering (ng = 75, and ng = 20 and 4 for XMP5 and XMN6).
- **Extracted runs 2.6 times slower.** Magic writes every finger as a transistor, 383 in the three blocks against 38 in their schematics, and the kit's PSP evaluation dominated: a trim deck took 57.5 s against 22.5 s on the schematic, for the same 2,900 time points, which would have doubled CI. layout/merge_fingers.py merges fingers of one device (same nets, model, length and finger width) into one with summed width and junction areas and ng the finger count, and drops dummies with every terminal on one net; all wiring capacitance stays. The same deck then took 26 s, and the tt load step moved by 0.4 mV of droop against the unmerged extraction (95.9 against 95.5 mV). The block configurations sign off on Magic's own netlist, so each block's row is also judged unmerged.

### Extracted core against the schematic

`signoff run signoff/picorail.toml -j 8` with the three layout keys in (the same figures as the CI run of commit 18e97e8, 1715 s on 8 cores) gave every row as on the schematic within 1% but those below. The schematic figures are from the CI run of commit 2f4bf49.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| droop, schematic / extracted (mV) | 89.2 / 95.9 | 77.3 / 83.7 | 118.3 / 125.5 |
| overshoot (mV) | 69.0 / 70.3 | 54.0 / 54.7 | 120.2 / 119.0 |
| gate_lift (ns) | 8.9 / 9.5 | 8.7 / 9.3 | 9.9 / 10.5 |
| SVSA gain at 10 MHz | 11.45 / 10.20 | 12.83 / 11.52 | 10.08 / 8.79 |
| push-pull peak up / down (µA) | 156 / 72.4 → 142 / 85.3 | 144 / 81.0 → 139 / 113.6 | 88.1 / 35.7 → 72.9 / 39.5 |
| recovery after the falling edge (ns) | 139 / 137 | 128 / 151 | 204 / 198 |

- **Droop up by 6 to 7 mV.** In the fast_hot load step gp falls 90 mV by 4 ns and 456 mV by 8 ns on the extracted core, against 113 and 537 mV on the schematic, and the gate's first rise comes 0.6 ns later. The slope stage drives gp through C1F from fast, and fast now carries 53 fF of wiring (43 fF in the SVSA, 10 fF in the push-pull) where the schematic had a 5 fF estimate, so part of the stage's swing is lost before C1F. The droop still keeps 24 mV from its limit at fast_hot, so nothing was resized. The SVSA gain fell for the same reason on mirror and out.
- **Pull-down peak up, pull-up peak at fast_hot down.** The first comes from the peak-limit fingering above. The second follows the lower SVSA swing. The pull-down peak at fast_hot stays listed.

## The rest drawn

The pass device, the compensation, the clamp, the bias and the divider are drawn by layout/pass.tcl, comp.tcl, clamp.tcl, bias.tcl and divider.tcl, like the core, and every block script now sources layout/draw.tcl for its set-up and its rectangle and via helpers. Moving the core's own copies of those helpers into that file changed nothing drawn: an XOR of every layer of the flattened ea, svsa and pushpull GDS against a build of the commit before was empty, and the three merged netlists were byte-identical (signoff extract matched each layout again on the way). Each new block has its own configuration with DRC, LVS and one row on its block bench, and picorail.toml simulates all eight extractions in every bench.

| Block | Size (µm) | Drawn as | Own row |
|---|---|---|---|
| pass | 67.3 × 82.2 | six rows of one 75-finger generator cell (10 µm, L 0.45 µm), rows paired on shared gate-contact lines, substrate ties between the pairs and a ring outside, source and drain columns on Metal1 and Metal2 rails, 16 straps with via stacks to a TopMetal1 comb, vin bus on the top edge and vout bus on the bottom edge | pass_pin_drop, 2.45 mV at every corner against 5 mV |
| comp | 69.1 × 60.7 | Rz one straight 19 µm rppd between two dummies, Cz four 28.85 µm MIM units on one gnd bottom plate | comp_zero, 6.39 / 5.32 / 7.74 MHz against 4 to 9 MHz |
| clamp | 52.6 × 47.9 | the replica as one 10 µm finger between the halves of XMQ with end dummies, XMC, XMD and XMI1 in their own wells, ROFF as 20 segments of 25.5 µm | clamp_knee_margin, 0.496 / 0.394 / 0.404 V against 0.3 to 0.6 V |
| bias | 64.9 × 31.8 | every NMOS from 2/4 µm units, the ibias mirror two units a cell around shared sources with the input diode in the middle and end dummies, XMN6 eight units in series, XMN2 four in parallel | bias_sv_current, 2.053 / 2.043 / 2.060 µA against 1.9 to 2.1 µA |
| divider | 72.0 × 72.7 | 456 units at 1.6 × 1.9 µm pitch in 15 rows inside a ring of 105 dummy units on gnd, turns as Metal1 jumpers, taps on Metal2 from one side at the level-0 switch pitch, the tree mux in one vsense well above, the rhigh keeper as 15 segments beside it | divider_step_min_drawn and divider_step_max_drawn, 0.2419 and 0.2827% at their worst corners against 0.2 and 0.3% |

Row figures are tt / slow_cold / fast_hot from each block's own `signoff run signoff/BLOCK.toml`.

The pass device's vias are set from resistance. Per side there are 6612 contacts, 684 Via1, 576 each of Via2 to Via4 and 144 TopVia1, about 0.165 Ω of cuts at the process specification's largest via resistances and 0.21 Ω to the farthest finger with the metal, against 0.25 Ω. The worst cut carries about a tenth of its current-density limit (a TopVia1 at 0.14 mA against 1.4 mA). The whole regulator simulates one merged device of 450 fingers with Magic's capacitance extraction and one lumped resistor a side, 0.113 Ω on vin and 0.108 Ω on vout. layout/pass_lumped.py takes them from the resistance extraction by solving its network with 20 mA shared equally by the fingers. It uses the mean finger drop, since with the fingers in parallel the mean is what moves the merged device's operating point, where the farthest finger drops 0.1225 and 0.1179 Ω. signoff accepts that netlist as the pass device's `extracted` netlist (1 device and 4 ports match, 1107 fF and 2 resistors of wiring). The gate rail carries 530 fF in the extraction against the 100 fF estimate that covered it, so the gate's wire estimate between blocks in circuits/picorail.spice is now 50 fF.

- **The pass bench's gate servo found a false operating point.** An unbounded servo gain of 1000 put the gate at 368 V and vout at 0.83 V. A tanh-bounded servo holds the gate between 1.3 and 3.3 V.
- **Finger labels are lost in the resistance extraction.** A label on the farthest finger's drain or source is on the vin or vout net, and Magic keeps one label a net. benches/pass_drop.py reads the lowest vin piece and the highest vout piece of the solved network instead, which are the farthest finger's drain and source because current enters each net only at its pin.
- **The resistance extraction has no corner.** It uses one set of sheet and via resistances, so pass_pin_drop reads the same at every corner. It is listed with the via count as the check that stands in.
- **Cz cannot be one square.** The kit's MIM generator stops at 30 µm, so Cz is four 28.85 µm units.
- **XMP4's gate strap against the well tie.** The 2.4 µm channel put the strap 0.06 µm from the top well tie (M1.b, M1.e), and the tie moved up 0.4 µm. XMP4 keeps its own size, since a W/L of 0.8 from units would take 40 of them and it is matched to no other device.
- **XMN6 as one long device.** The single 1/16 µm device sank 0.227 to 0.245 µA over the corners. Eight 2/4 µm units in series sink 0.255 to 0.256 µA, nearer the 0.25 µA the spike block bench assumes, which raised the push-pull bias by 4 to 13%. The idle rows stay met (spike_block at fast_hot 0.082 and 0.075 µA).
- **The 10 µm replica lowered the knee.** With ROFF unchanged the knee fell by 48 mV at tt, 12 mV at slow_cold and 70 mV at fast_hot, because the replica runs at 2.16/10 of the density of the 2.16 µm finger. ROFF went from 460 to 510 µm to restore the fast_hot knee, where the start-up peak and the 10 Hz loop gain are tightest. Scaling XMQ with the replica (220 µm) lowered the hold with VIN absent by about 60 mV, and ten 10 µm fingers bring it within 5 mV of its old value at every corner. The knee at 1 µA of clamp current is now 1.509, 1.503 and 1.321 V at tt, slow_cold and fast_hot (1.484, 1.493 and 1.321 V before). The wider replica did not narrow the knee's spread: its sigma over 20 samples at fast_hot is 18.1 mV against 17.9 mV, so the spread comes from the other devices.
- **LVS compares resistor widths.** A divider unit drawn at half width in the layout alone fails LVS, so that slip is the divider's own layout fault (tests/faults/divider_unit_drawn_half_width.patch, caught by LVS). The fault that must move model_step_max draws the unit at half width in the divider's script, its SPICE and its layout script together, as a designer who resized the unit everywhere would, so LVS matches and only the step figures catch it (0.507% at tt in the divider block bench).
- **The divider's couplings slowed every run.** Its extraction holds 4752 wiring capacitors, 2623 of them between string nodes. The divider block bench took 170 to 190 s a corner against 35 s on the schematic, and the whole-regulator dc bench at tt 38.7 s against 22.1 s. With the string couplings split to gnd it took 27.5 s, and with every capacitor folded into one a net to gnd, each coupling counted at both ends, 23.3 s. The string's nodes move together, so a coupling between them carries almost no current, and folded each node sees the load it would see if its neighbours stood still. `merge_fingers.py --lump-to gnd` folds them for the divider's simulated netlist, and the divider's own configuration signs off on that netlist too (`extracted`, which signoff matches against the schematic and holds to Magic's capacitance), since the divider block bench's 32 operating points took five times longer on the couplings and gave the same steps to the fifth digit.
- **Every trim run got slower with all eight blocks extracted.** One trim condition at tt (110 °C, 1.45 V, no mismatch) took 99 s against 76 s with only the core extracted, run side by side on one core each, and the check run took the same 4917 time points, so the cost is per step. Run again with one block at a time back on its schematic, the check run took 50 s without the divider's extraction against 73 s with all eight, and 58 to 66 s without the pass device, bias, compensation or clamp; these runs shared the machine with a CI run, so they rank the blocks rather than measure them. The 2-core CI run met its 100 minutes with 21 s to spare (README, Sign-off).
- **make deleted the divider's GDS.** Built alone through the pattern rules, the GDS was an intermediate file and make removed it after the netlist. Every block is now named in LAYOUT_BLOCKS.

## The macro assembled

The figures here are from `signoff run signoff/macro.toml -j 3` and from `signoff sim signoff/picorail.toml loadstep --corner tt` at commit dc79d31, unless a note names another run.

- **The routed register has a cell with an open output.** Clock-tree synthesis leaves a dummy load, clkload0, whose output drives nothing, so the netlist written from the flow's final Verilog had no net for it and Yosys's JSON gave it none. flow/spice_netlist.py names such an output after its cell (Xclkload0_Y), with the pin's direction read from the Liberty cells that Yosys loads as blackboxes, and drops the fill cells, which have no transistors. The routed register has 19 buf_1, 5 dfrbpq_1, 1 inv_1 and 6 inv_2 against the Yosys netlist's cells, so sg13g2_inv_2 joined the cell list. On it the code-31 start-up at tt peaked at 1.254 V and read back code 31, and the trim bench's worst trimmed error at tt was 0.1425%, the same as on the Yosys netlist.
- **LVS refuses the wire estimates.** The macro's LVS compares the picorail subcircuit, and an ideal capacitor inside it fails there. The estimates moved out of the subcircuit onto the nets of XDUT (`Cwgate xdut.gate 0 31f`), which ngspice reaches by their dotted names; the load step at tt read the same droop to 0.001 mV. A test holds every deck that reads the circuit to one instance named XDUT.
- **fb missed the divider's output line.** The first draw of the top cell dropped the fb wire onto the divider 2.4 µm below its Metal3 output line, and the macro's LVS found fb in two pieces, the divider's tap and the EA's inverting input. The wire now lands on the line, and the slip is the macro's planted fault (tests/faults/macro_fb_off_divider.patch, caught by LVS).
- **The wire estimates were small for the bias lines and the sense nets.** The top's extraction less the blocks' own (`make top-wires`) gave 30.9 fF on the gate against the 50 fF estimate, 15.9 fF on fb against 10, 22.6 and 14.8 fF on sv and svf against 10, and 22.7 to 25.4 fF on the four bias sinks against 5, because those run the length of the channel beside the core on Metal5 tracks. With the extracted values the load step at tt read 96.76 mV of droop and 71.69 mV of overshoot (95.10 and 70.48 mV on the estimates), and the whole macro's own extraction 97.05 and 71.86 mV, so the whole-regulator benches now come within 0.3 mV of the macro at tt.
- **The macro's load step takes twice as long.** The flat extraction holds 938 devices after 1210 fingers merged into 376, and 6958 capacitors, 5570 of them couplings, among them the divider string's, which the divider's own netlist folds to gnd. One load step at tt took 102 s of ngspice on one core against 57 s for the whole-regulator load step on the blocks' extractions, so the macro's configuration runs the load step alone, at its three corners.
- **The trim bench ran each die's trim again for every condition.** Each of its 8 mismatch samples a corner is checked at four conditions (two temperatures, two input voltages), and each condition first ran the trim search of its die by itself, though the search is set at the trim conditions and depends on the corner and the die alone. The search of one die now runs once, under a lock in the run's own folder, and the other conditions of that die read its record; a failed or garbled record is never shared. The check run prints every 20 ns where it printed every 5 ns: at tt it took 37 s against 50 s, and the windows' means moved by at most 4 µV (at 50 ns, 34 s and 17 µV).

## Modes

The enable pin, the VOUT detector and the register's reload are schematic blocks in the whole regulator, with wire estimates of 30 fF on ibi, on, off, rst and por_n in circuits/picorail.spice; they are drawn with power-good later. circuits/enable.spice holds the en receiver and the off switches, circuits/detector.spice the detector and its VAUX lockout, and rtl/trim_reg.sv the register. Block figures here are from `signoff sim signoff/picorail.toml enable_block` and `detector_block` at each corner, and the register's from `make netlist` and `make logic-test`; the whole-regulator figures are in the README.

- **en's hysteresis came out three times too wide.** The first receiver's hysteresis leg (the PMOS that adds to the load only while off) was as strong as the load, and en had 0.24 to 0.32 V of hysteresis, its falling threshold under 0.4 V at fast_hot. At 0.45/12 µm against the 0.45/40 µm load it gives 96, 86 and 114 mV at tt, slow_cold and fast_hot, and the thresholds sit at 0.68 / 0.59 V (tt), 0.75 / 0.67 V (slow_cold) and 0.57 / 0.45 V (fast_hot), inside 0.4 to 0.8 V.
- **The thresholds moved with the ramp.** On 0.5 µA of load the receiver's output slewed so slowly that the level read on the bench's en ramp lagged the static one by tens of mV. The load was doubled to 1.05 µA, the only current the enable block draws while on.
- **A parameter named ln.** ngspice read a subcircuit parameter called ln as its natural-log function, and the block bench failed to parse; the parameter was renamed.
- **The ibias switch is an NMOS.** The bias diode sits at 0.88 V with the kit's models (the plan said about 0.6 V). An hv NMOS with its gate at VAUX passes it with 5 mV of drop at 2 µA, where an hv PMOS with its gate at gnd would need the pin above its threshold. Off, the pin has nowhere to go and rises to VAUX, with only the switch's leakage flowing (a few pA at tt in the modes bench).
- **One switched comparator released at 0.87 V at slow_cold.** The detector's first form compared VOUT with one tap that a switch moved between the trip and release levels, and at slow_cold the switch's charge and the slow comparator let it release below its trip. Two comparators, one a level, with a set-dominant NAND latch, trip at 0.903, 0.900 and 0.908 V and release at 1.058, 1.053 and 1.065 V (tt, slow_cold, fast_hot), 38 to 43 ns from VOUT crossing to the reset.
- **A fast VAUX ramp released the reset early.** While VAUX rose, the comparators' outputs were undefined before their bias and string were up, and one read "VOUT high" for long enough to release the reset. on_n and the lockout flag now force both comparators to read VOUT low, and 53 nA sinks hold their outputs low while VOUT and the taps are both under a threshold.
- **The lockout spread from 2.56 to 3.16 V.** Set by rhigh alone against one VGS, the level followed rhigh's ±25% corners. A PMOS VSG plus 1.5 NMOS VGS, both in moderate inversion where their drift is small, with rhigh setting the current, balance the two: the lockout rises at 2.51, 2.56 and 2.58 V and falls at 2.37, 2.44 and 2.40 V, about 0.14 V of hysteresis, under the 3.0 V of the lowest VAUX.
- **An inferred latch with a reset became the wrong latch.** Yosys mapped the register's reset latch to a plain latch that was open whenever trim_rst_n was low, which would have loaded the pins when trim_rst_n rose. The register instantiates the kit's sg13g2_dllrq_1 instead; each holds its bit XOR 16, so a cleared bank reads code 16. The latches are open while trim_load is high or por_n is low, so a strobe loads the pins, and the release of the internal reset keeps them (the reload). A strobe now loads the code present when trim_load falls, where the flip-flops loaded it on the rising edge.
- **A latch that borrows time reports no slack.** With the code settling while the latches are open, OpenSTA reported the paths as borrowing and gave no setup slack. The constraints make the pins settle a quarter period before either gate opens, so each path ends before the latch opens and has a slack of its own (5.02 ns setup and 0.185 ns hold at the worst of the slow and fast corners with the 5% derate).
- **ngspice lost a latch's state as it closed.** At 1 ns steps and the default tolerances the transistor-level run of the register dropped the reloaded bit of one latch. Gear integration at reltol 1e-4 keeps it, in both circuits of that run.
- **The RTL's flag was unknown at power-up.** The self-checking bench's model counted reloads on por_n's rising edge, and por_n started unknown; the bench now drives it low from unknown, so the model and the register both see the edge.
- **Ten output gates cost a quarter of every run.** The first register forced code 16 on its outputs while por_n was low, with an AND or NAND on each of its ten outputs (25 cells routed). Side by side on one core each, the reload bench at tt took 79 s with it and 59 s without it, and the whole regulator spends most of its time in the register's cells (an earlier form with 61 cells cost 8 to 11 ms an iteration, against 2.6 ms with no register). Below the release level the tree mux barely conducts, so the forcing did little: the outputs now show the latches, which pass the static pins while por_n is low (16 cells: 5 dllrq_1, 6 inv_1, 3 buf_1, 1 buf_2, 1 nor2b_2). The reset test therefore prints, and does not count, the samples taken during the internal reset with the pins floating, where the code is the pins'.
- **The no-reload fault could not be routed as first written.** A patch that only kept the latches closed through the internal reset left por_n with no path to the outputs, and the flow's report refused it, since every output must be timed against por_n. The fault now clears the latches on the internal reset instead of opening them, as a designer who forgot the reload would wire it, and times the strobe alone, so it routes; the reload bench reads 3.95% at tt on it, code 16 where 31 is on the pins.
- **The chained modes bench would not run on large steps.** Its two millisecond-long off periods took 21,000 of 30,000 time points at 100 ns, but with a 1 µs or 0.3 µs step limit the gate failed to converge during the rail ramps at slow_cold (`tran 1u`, timestep too small at 1.97 µs), so the step stays at 100 ns.
- **The start-up bench drove its trim pins to 31 V.** Its first pins were B sources of the form `V = {a - b} * v(vout)`, and ngspice puts a brace's value into a B source's expression unbracketed, so `{code - 2 * floor(code / 2)}` read `31 - 30 * v(vout)`: before VOUT rose, trim_code0 stood at 31 V through its 1 kΩ, and as VOUT came up the low pins fell through zero while the latches were still open (waveform of the code-31 start-up at tt, `signoff sim signoff/picorail.toml startup --corner tt`). The reload then kept 24 with VAUX first and 28 with VIN first where 31 was meant, and at code 16 the pins swinging to 16 V stopped the VAUX-first run with a timestep too small on the gate. Each bit is now a parameter of its own (`{bit0} * v(vout)`), and the same runs read back 31 and 16 with no failure.
- **The detector cost every whole-regulator run about a third more time.** In the CI run of f6c0ecb on 6 cores (`taskset -c 2-7 bash .ci/run`, 2375 s against 2015 s for the run of 4e92bdd) the trim bench's runs were the most of it. One trim check run at tt, the same deck three ways at once on one core each, took 28.5 s as built, 20.5 s with the detector replaced by a resistor from por_n to vout, and 26.3 s with the detector's 16 series units of the bias diode (its three tail sinks) drawn as three single long devices; its loop run took 13.7 s against 8.0 s without it, most of that in finding the operating point. The sinks are now single devices: they set only the comparators' speed, and the trip, release and lockout levels moved by less than 1 mV (`signoff sim signoff/picorail.toml detector_block` at the three corners) and the mode blocks' current from 4.10 to 4.08 µA. The modes bench's three runs, the longest, started last and ran alone for the run's last 4.5 minutes; listing the bench first among the benches did not move them, since signoff starts the runs in the order of the rows, the locked rows first. Alone on 8 cores that tail took the whole CI run of aadfae3 to 1895 s, over its 30 minutes; the mode rows now come first of the project's own rows, so the three runs start while the other project rows run (README, Sign-off).
- **The cut ibias pin reads in picoamps.** signoff took 3.3 × 10⁻⁶ µA for a figure in the wrong unit, and the bench declares it as printed.

## Model

The model is described in "Model of noise and VOUT error". Its figures are from `signoff sim signoff/picorail.toml model --corner CORNER` on the extracted core.

- **The string's ratio spread five times too large.** The first spread of a tap ratio weighted the upper segment by r, where dr/r = (1 − r)(dR_below/R_below − dR_above/R_above) weights both segments by 1 − r. It gave a VOUT sigma of 0.236% at code 16 where the string adds 0.044% to the EA's 0.118%. The test that draws 20000 strings and compares their spread with the formula found it, and the model now gives 0.126%.
- **No noise spectrum after the AC runs.** ngspice numbers its plots by kind across one session, so after two AC analyses the density curves of the first .noise run were not in a plot named noise1 and the deck stopped with no vector. Each deck now steps back to the density plot with `setplot previous` right after its noise run.
- **Operating points to six digits.** `echo $&v(node)` prints six significant digits whatever numdgt says, which leaves the EA's input error (tens of µV) at the resolution of its last digit. The decks print their operating points with `print`, which follows numdgt (12).
