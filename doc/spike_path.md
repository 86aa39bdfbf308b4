# Spike path

The spike path is the fast branch onto the pass gate, after section 2.2 of "A Fast-transient NMOS Capacitor-less LDO with Spike Voltage Sampling Amplifier and Transient Enhancement". It is two blocks. The spike voltage sampling amplifier (svsa) turns a step on vsense into a large swing on its output, and the push-pull stage (pushpull) couples that swing through two high-pass networks onto a subthreshold PMOS and NMOS pair on the gate. In steady state the pair idles at about 0.04 µA a side and the EA alone sets the gate. When vsense falls, the SVSA output falls, the PMOS gate follows through C1 and the PMOS charges the pass gate. When vsense rises, the NMOS side discharges it.

## Ports

| Block | Pin | Function |
|---|---|---|
| svsa | vaux, gnd | supply, 23.5 µA at tt |
| svsa | vsense | Kelvin sense of VOUT, gate load only |
| svsa | out | drives both high-pass networks, falls when vsense falls |
| svsa | ibn | diode to vaux, the bias block sinks 2 µA |
| pushpull | vaux, gnd | supply, 0.4 µA at tt |
| pushpull | in | from svsa out |
| pushpull | gate | pass gate, PMOS sources and NMOS sinks |
| pushpull | ibn | diode to vaux, the bias block sinks 0.25 µA |

## SVSA

The amplifier is a mirror-loaded NMOS pair with a 20 µA tail. M1's gate is vsense itself. M2's gate is ref, a copy of vsense through 250 kΩ into 2 pF (0.5 µs). The pair therefore sees each spike against the recent average of vsense, so the block needs no reference pin and draws no DC current from the sense line.

Below the high-pass corners the output node is loaded mainly by C1 and C2, so the SVSA integrates the spike, and its loaded gain at 10 MHz is 14.9 at tt. The pair runs at L = 0.6 µm, whose output resistance holds the DC gain near 67. A higher DC gain would let the pair offset push out into a rail.

Out can fall to about 0.5 V above ground before M2 leaves saturation, but it can rise only about one PMOS threshold above the mirror node before MP2 does. MP2 is therefore 7.5% narrower than MP1, which rests out about 0.2 V below the mirror node and evens the room in both directions.

| Device | Size | Reason |
|---|---|---|
| MPB, MPC | 4/2 µm | 2 µA reference diode and its copy, ibn near vaux − 0.9 V |
| MNB, MNT | 4/1 µm, 10 × 4/1 µm | 1:10 tail mirror, 20 µA |
| RF, CF | rppd 0.5 × 490 µm, cmim 36 × 36 µm | 250 kΩ and 2 pF, corner near 300 kHz |
| M1, M2 | 6 × 10/0.6 µm | weak inversion for gm, L sets the DC gain |
| MP1, MP2 | 4/3 µm, 3.7/3 µm | Vov near 0.65 V, mirror node 1.4 V below vaux, long L for a small share of the offset |

## Push-pull

Each side is a high-pass network (0.2 pF and 200 kΩ, 40 ns) from in to the output device's gate, with the far end of the resistor on a diode that sets the idle current and is bypassed by 1 pF to its own rail. The network passes a 100 ns load edge, and its size sets the charge that one edge moves onto the pass gate. The gate needs about 3 pC an edge. A first stage with 0.6 pF, 400 kΩ and a 60 µm PMOS moved 16 to 150 pC and set the closed loop ringing after the falling load edge, so the stage was scaled down to what the edge needs. A second stage with 0.3 pF still set the loop oscillating at slow process, −20 °C and VAUX 3.6 V, where the subthreshold slope is steepest and the SVSA swing largest, so C1 and C2 are now 0.2 pF.

The bias chain starts at the ibn diode (five units, 0.25 µA). One unit feeds 0.05 µA into the NMOS diode MN5. An NMOS at L = 0.6 µm carries 1.9 times more subthreshold current at VDS = 2.2 V than at 0.45 V, so MT2 runs at 1.9 times the density of its diode, and MN5 is 2.5 MT2 widths to land near 0.04 µA. MN6 is MT2's twin at a similar drain voltage (vaux minus the VSG of MP3), and its current feeds the PMOS diode MP3, which is 4/3 of MT1. The PMOS side is thus made from the same raised current and tracks the NMOS side over corners, VAUX and gate voltage.

| Device | Size | Reason |
|---|---|---|
| MP0, MP5 | 5 × 2/2 µm, 2/2 µm | 1:5, 0.05 µA from the 0.25 µA sink |
| MN5 | 2 × 6.25/0.6 µm | 2.5 MT2 widths against MT2's drain-induced gain |
| MN6 | 5/0.6 µm | twin of MT2 for the PMOS side |
| MP3 | 2 × 10/0.45 µm | 4/3 of MT1 |
| MT1 | 2 × 7.5/0.45 µm | PMOS output, lifts the gate |
| MT2 | 5/0.6 µm | NMOS output, L = 0.6 µm halves the drain-induced gain of the shortest hv device |
| C1, C2 | cmim 11.5 × 11.5 µm | 0.2 pF |
| R3, R4 | rppd 0.5 × 395 µm | 200 kΩ |
| CBP, CBN | cmim 26 × 26 µm | 1 pF bias bypass |

The idle current was chosen first. The spike path's small-signal transconductance is the gain to the output gates times the two subthreshold gm, each I/(n·Vt), while the peak current grows as I·exp(gain × ΔV / (n·Vt)). At a fixed transconductance budget a lower idle allows a proportionally higher gain, and the peak rises. The idle is set near 0.04 µA, low enough for a large gain and still set by a plain 1:5 mirror.

## Results

Figures from benches/spike_block.sp, run by `signoff sim signoff/picorail.toml spike_block --corner CORNER` on the schematic. The pass gate is held at 2.2 V through 100 Ω with 12 pF, vsense steps −40 mV at 4 µs and +40 mV at 14 µs with 100 ns edges, and idle and supply currents are averaged from 33 to 34 µs.

| Figure | Aim | tt, 27 °C, 3.3 V | slow_cold, −20 °C, 3.0 V | fast_hot, 110 °C, 3.6 V |
|---|---|---|---|---|
| svsa_gain_10meg | ≥ 8 | 15.8 | 17.3 | 13.7 |
| idle_p_ua | ≤ 0.15 | 0.042 | 0.037 | 0.044 |
| idle_n_ua | ≤ 0.15 | 0.040 | 0.043 | 0.036 |
| peak_up_ua | ≥ 60 | 26.4 | 43.9 | 8.3 |
| peak_down_ua | ≥ 60 | 36.6 | 71.0 | 10.8 |
| charge_up_pc | about 3 | 2.1 | 2.9 | 0.65 |
| charge_down_pc | about 3 | 2.7 | 6.0 | 0.68 |
| gm_spike_max_ms (1 to 10 MHz) | ≤ 0.09 | 0.029 | 0.039 | 0.018 |
| iq_svsa_ua | ≤ 45 | 23.5 | 22.9 | 24.2 |
| iq_pushpull_ua | about 1 | 0.40 | 0.39 | 0.40 |

The peak rows are missed at every corner but one and are on the pending list. At fast_hot the subthreshold slope is shallowest, so the same swing on gp and gn buys the least current, and the stage moves only 0.65 pC an edge. This is why the droop at fast_hot (156 mV) misses its 150 mV limit while tt and slow_cold meet it. The stage cannot simply be made stronger, because at slow_cold and VAUX 3.6 V the same stage drives the loop into oscillation. A bias that tracks the subthreshold slope over temperature is what the hot corner needs.

## Notes for the layout

- gp swings above vaux and gn below ground on an edge. Neither net has a junction, and the layout must keep it so (gate, MIM top plate and poly only).
- idle_p_ua and idle_n_ua are read from the output devices' own currents, which holds on the schematic only. idle_net_ua, the current into the gate node, holds after layout too.
- Every internal net carries a Cw capacitor of 2 to 5 fF as a wire estimate, to be removed once the block is drawn.
