# Spike path

The spike path is the fast branch onto the pass gate, after section 2.2 of "A Fast-transient NMOS Capacitor-less LDO with Spike Voltage Sampling Amplifier and Transient Enhancement", where the output voltage is sampled jointly by a resistive and a capacitive path. It is two blocks. The spike voltage sampling amplifier (svsa) has two stages on the sense line. Its level stage compares vsense with its own 0.5 µs average. Its slope stage turns the tap capacitor's current, C dV/dt, into a voltage within a nanosecond or two. The push-pull stage (pushpull) couples both outputs through high-pass networks onto a subthreshold PMOS and NMOS pair on the gate. In steady state the pair idles near 0.08 µA a side and the EA alone sets the gate.

When vsense falls, both SVSA outputs fall, gp follows through C1 and C1F, and the PMOS charges the pass gate. When vsense rises, the level stage's output rises, gn follows through C2, and the NMOS side discharges the gate. Each output device draws its source current through a 75:1 mirror, so a large swing on gp or gn gives at most about 150 µA instead of an exponential current.

## Ports

| Block | Pin | Function |
|---|---|---|
| svsa | vaux, gnd | supply, 88 µA at tt |
| svsa | vsense | Kelvin sense of VOUT, the level stage's gate and the slope stage's tap |
| svsa | out | level stage output, drives C1 and C2, falls when vsense falls |
| svsa | fast | slope stage output, drives C1F, falls while vsense falls |
| svsa | ibn, ibf | diodes to vaux, the bias block sinks 2 µA into each |
| pushpull | vaux, gnd | supply of the bias chains, 6.4 µA at tt |
| pushpull | vdrv, gdrv | sources of the output devices' peak-limit mirrors, tied to vaux and gnd at the top level |
| pushpull | in, fast | from svsa out and fast |
| pushpull | gate | pass gate, MT1 sources and MT2 sinks |
| pushpull | ibn, ibk | diodes to vaux, the bias block sinks 0.25 µA and 2 µA |

## Why two stages

At fast_hot VOUT falls 9 mV by 2 ns into a 0.1 to 20 mA edge and 33 mV by 4 ns, and it bottoms 10 to 15 ns in. A stage that amplifies the sense voltage integrates it, and gave 0.1 V by 5 ns, so the first spike path lifted the gate only after the minimum. The slope stage answers the slope instead, which is already 8 to 16 mV/ns at 2 to 4 ns. It has no memory beyond about 4 ns, so it lets go when VOUT stops falling. The level stage holds the push-pull on for the rest of the edge, and it carries the overshoot, where VOUT rises slowly (1 to 2 mV/ns) for 100 ns as the load falls.

## Level stage

A mirror-loaded NMOS pair with a 20 µA tail. M1's gate is vsense and M2's gate is ref, a copy of vsense through 250 kΩ into 2 pF. The pair sees each spike against the recent average of vsense, so the block needs no reference pin and draws no DC current from the sense line. The pair runs at L = 0.6 µm, whose output resistance holds the DC gain near 70. MP2 is 7.5% narrower than MP1, which rests out 0.21 V below the mirror node and evens the room in both directions.

## Slope stage

The tap (300 Ω and 5.4 pF) feeds x, the source of the common-gate NMOS MC, which carries 61 µA from the sink MS. A vsense slope of 1 mV/ns draws 5.4 µA through the tap and MC, and that current moves fast. MC's gate cgb is the top of a replica stack, one MC VGS above the sink's VGS, so x rests at the sink's own gate voltage and MS copies its reference exactly. cgb is bypassed by 1 pF. Without the bypass, MC's gate capacitance dragged cgb down with x and the stage lost its gain. The load is a PMOS that supplies 44 µA of MC's current and a 50 kΩ rhigh to vaux that carries the rest, so fast rests 0.9 V below vaux and the rhigh sets its DC level.

| Device | Size | Reason |
|---|---|---|
| MPF, MPG | 1/1 µm | 2 µA reference diode and its copy into the replica stack |
| MCR, MSR | 2/1 µm, 4/2 µm | MC and MS at 1/30 |
| CB | cmim 26 × 26 µm | 1 pF, holds cgb |
| RT, CT | rppd 2 × 2.3 µm, cmim 60 × 60 µm | 300 Ω and 5.4 pF tap |
| MS | 12 × 10/2 µm | 61 µA sink |
| MC | 6 × 10/1 µm | common gate, gm 0.72 mS at tt |
| MPL | 2 × 12/1 µm | 44 µA of MC's current |
| RL | rhigh 0.5 × 16.9 µm | 50 kΩ, DC level and a memory of about 4 ns |

## Push-pull

Each side is a high-pass network (C1 or C2, 0.2 pF, into R3 or R4, 200 kΩ, 40 ns) from the level stage to the output device's gate, with the far end of the resistor on a diode that sets the idle current and is bypassed by 1 pF to its own rail. C1F (0.34 pF) adds the slope stage onto gp. The diodes run at ten times the output devices' idle, at ten times their width. Under a train of load edges at 1 MHz, the level stage's output swings by ±0.23 V at the train's rate, and a diode at the output devices' own idle recovered too slowly: nb sank from 0.35 to about 0.2 V and the overshoot grew edge by edge. At ten times the current nb and bp recover within about 60 ns.

| Device | Size | Reason |
|---|---|---|
| MP0, MP5 | 5 × 2/2 µm, 20 × 2/2 µm | 0.25 µA sink and 0.98 µA into the NMOS diode |
| MN5 | 10 × 12.5/0.6 µm | 25 MT2 widths, nb = 0.51 V |
| MN6 | 4 × 12.5/0.6 µm | 10 MT2 widths, 0.92 µA into MP3 |
| MP3 | 20 × 10/0.45 µm | 13.3 MT1 widths |
| MT1 | 2 × 7.5/0.45 µm | PMOS output, lifts the gate, idles at 0.076 µA |
| MT2 | 5/0.6 µm | NMOS output, idles at 0.081 µA |
| C1, C2 | cmim 11.5 × 11.5 µm | 0.2 pF from the level stage |
| C1F | cmim 15 × 15 µm | 0.34 pF from the slope stage |
| R3, R4 | rppd 0.5 × 395 µm | 200 kΩ |
| CBP, CBN | cmim 26 × 26 µm | 1 pF bias bypass |
| MPK0, MPK, MPK1, MNK0, MNK | 1/0.45 µm, 75 × 1/0.45 µm | 2 µA references and their 75:1 peak-limit mirrors |

The idle current is set well below the 0.15 µA that the spike path's small-signal transconductance allows in the loop, and the transconductance stays near half its 0.09 mS budget at every corner.

## Results

Figures from benches/spike_block.sp, run by `signoff sim signoff/picorail.toml spike_block --corner CORNER` on the schematic before the block was drawn. The README gives the same rows on the extracted SVSA and push-pull. The pass gate is held at 2.2 V through 100 Ω with 12 pF. The sense line replays VOUT of the whole regulator's load step at fast_hot (benches/spike_stimulus.inc, written by benches/spike_stimulus.py with `make spike-stimulus`): the rising load edge from 4 µs and the falling edge from 14 µs. Currents are read at block pins, and idle currents are averaged from 33 to 34 µs.

| Figure | Aim | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| svsa_gain_10meg | ≥ 8 | 11.5 | 12.8 | 10.1 |
| fast_gain_10meg | | 11.6 | 14.2 | 7.7 |
| idle_p_ua | ≤ 0.15 | 0.076 | 0.066 | 0.081 |
| idle_n_ua | ≤ 0.15 | 0.081 | 0.088 | 0.073 |
| peak_up_ua | ≥ 60 | 156.0 | 144.4 | 88.1 |
| peak_down_ua | ≥ 60 | 72.4 | 81.0 | **35.7, unmet** |
| charge_up_pc | | 2.0 | 2.3 | 1.0 |
| charge_down_pc | | 3.9 | 5.7 | 1.6 |
| gm_spike_max_ms (1 to 10 MHz) | ≤ 0.09 | 0.046 | 0.063 | 0.028 |
| iq_svsa_ua | | 88.1 | 86.8 | 89.5 |
| iq_pushpull_ua | | 6.4 | 6.3 | 6.5 |

Twenty mismatch samples at tt (`signoff sim signoff/picorail.toml spike_block --corner tt --samples 20`) give idle currents of 0.067 to 0.088 µA on the PMOS side and 0.061 to 0.095 µA on the NMOS side.

The pull-down peak misses its 60 µA at fast_hot, where the falling edge's sense waveform is slow and the subthreshold NMOS is weakest. The overshoot it was budgeted for is met with margin (120.3 mV at fast_hot on one step, 130.6 mV under the train), and a second coupling from the slope stage onto gn made the overshoot worse (design notes, droop at fast_hot).

## Layout

- gp swings up to 0.19 V above vaux and gn down to 0.30 V below ground at fast_hot (loadstep rows gp_room and gn_low). Neither net has a junction in the drawn block, where each touches only a gate, MIM top plates and a resistor end (rows gp_junctions and gn_junctions).
- fast swings down to near x and out near the tail, both within the rails, so they may carry drains.
- The output devices' currents are read at vdrv and gdrv, which the top level ties to vaux and gnd, so the block bench needs no device probes.
- The wire-estimate capacitors left the schematic when the block was drawn. fast now carries 53 fF of wiring against the 5 fF estimate, which costs the SVSA about 11% of its gain and the load step 6 to 7 mV of droop (design notes, drawn core).
