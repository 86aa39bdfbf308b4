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

Below the high-pass corners the output node is loaded mainly by C1 and C2, so the SVSA integrates the spike and its loaded gain is high from 0.3 to 3 MHz (27 at 1 MHz, 15.5 at 10 MHz, tt). The pair runs at L = 0.6 µm, whose output resistance holds the DC gain near 67. A higher DC gain would let the pair offset push out into a rail. The kit's mismatch models give σ(out) = 0.14 V at tt over 30 samples, about 2 mV referred to the input.

Out can fall to about 0.5 V above ground before M2 leaves saturation, but it can rise only about one PMOS threshold above the mirror node before MP2 does. MP2 is therefore 7.5% narrower than MP1, which rests out about 0.2 V below the mirror node and evens the room in both directions.

| Device | Size | Reason |
|---|---|---|
| MPB, MPC | 4/2 µm | 2 µA reference diode and its copy, ibn near vaux − 0.9 V |
| MNB, MNT | 4/1 µm, 10 × 4/1 µm | 1:10 tail mirror, 20 µA |
| RF, CF | rppd 0.5 × 490 µm, cmim 36 × 36 µm | 250 kΩ and 2 pF, corner near 300 kHz |
| M1, M2 | 6 × 10/0.6 µm | weak inversion for gm, L sets the DC gain |
| MP1, MP2 | 4/3 µm, 3.7/3 µm | Vov near 0.65 V, mirror node 1.4 V below vaux, long L for a small share of the offset |

## Push-pull

Each side is a high-pass network (0.6 pF and 400 kΩ) from in to the output device's gate, with the far end of the resistor on a diode that sets the idle current and is bypassed by 1 pF to its own rail. The gain from vsense to each output gate scales with the SVSA transconductance and with R3 and R4. At tt it is 19 from 0.5 to 3 MHz and 13 at 10 MHz. C1 is five times MT1's gate capacitance in strong inversion, so the SVSA needs to swing only about 1 V for a 0.6 V step on gp.

The bias chain starts at the ibn diode (five units, 0.25 µA). One unit feeds 0.05 µA into the NMOS diode MN5. An NMOS at L = 0.6 µm carries 1.9 times more subthreshold current at VDS = 2.2 V than at 0.45 V, so MT2 runs at 1.9 times the density of its diode, and MN5 is 2.5 MT2 widths to land near 0.04 µA. MN6 is MT2's twin at a similar drain voltage (vaux minus the VSG of MP3), and its current feeds the PMOS diode MP3. The PMOS side is thus made from the same raised current and tracks the NMOS side over corners, VAUX and gate voltage.

| Device | Size | Reason |
|---|---|---|
| MP0, MP5 | 5 × 2/2 µm, 2/2 µm | 1:5, 0.05 µA from the 0.25 µA sink |
| MN5 | 5 × 10/0.6 µm | 2.5 MT2 widths against MT2's drain-induced gain |
| MN6 | 2 × 10/0.6 µm | twin of MT2 for the PMOS side |
| MP3 | 8 × 10/0.45 µm | 8 fingers against MT1's 6 balance the sides |
| MT1 | 6 × 10/0.45 µm | 60 µA at fast_hot within a 0.45 V gate step |
| MT2 | 2 × 10/0.6 µm | L = 0.6 µm halves the drain-induced gain of the shortest hv device |
| C1, C2 | cmim 20 × 20 µm | 0.6 pF |
| R3, R4 | rppd 0.5 × 790 µm | 400 kΩ |
| CBP, CBN | cmim 26 × 26 µm | 1 pF bias bypass |

We chose the idle current first. The spike path's small-signal transconductance is the gain to the output gates times the two subthreshold gm, each I/(n·Vt), while the peak current grows as I·exp(gain × ΔV / (n·Vt)). At a fixed transconductance budget a lower idle allows a proportionally higher gain, and the peak rises. The idle is set near 0.04 µA, low enough for a large gain and still set by a plain 1:5 mirror. slow_cold has the steepest subthreshold slope and is the worst corner for the transconductance. fast_hot (PMOS 119 mV/decade) is the worst corner for the peaks.

## Results

Figures from benches/spike_block.sp. The pass gate is held at 2.2 V through 100 Ω with 12 pF, vsense steps −40 mV at 4 µs and +40 mV at 14 µs with 100 ns edges, and idle and supply currents are averaged from 33 to 34 µs.

| Figure | Aim | tt, 27 °C, 3.3 V | ss, −20 °C, 3.0 V | ff, 110 °C, 3.6 V |
|---|---|---|---|---|
| svsa_gain_10meg | ≥ 8 | 15.5 | 16.8 | 13.2 |
| idle_p_ua | ≤ 0.15 | 0.041 | 0.036 | 0.044 |
| idle_n_ua | ≤ 0.15 | 0.039 | 0.042 | 0.035 |
| idle_net_ua | | 0.003 | 0.006 | 0.009 |
| peak_up_ua | ≥ 60 | 339 | 510 | 115 |
| peak_down_ua | ≥ 60 | 477 | 822 | 160 |
| gm_spike_ms (3 MHz) | ≤ 0.09 | 0.043 | 0.055 | 0.027 |
| gm_spike_max_ms (1 to 10 MHz) | ≤ 0.09 | 0.043 | 0.056 | 0.027 |
| charge_up_pc | | 56 | 89 | 16.5 |
| charge_down_pc | | 75 | 149 | 21.5 |
| iq_svsa_ua | ≤ 45 | 23.5 | 22.9 | 24.2 |
| iq_pushpull_ua | about 1 | 0.40 | 0.39 | 0.40 |
| ibn_svsa_v | 0.6 to vaux − 0.3 | 2.39 | 2.01 | 2.82 |
| ibn_pushpull_v | 0.6 to vaux − 0.3 | 2.65 | 2.24 | 3.12 |

Resistors and capacitors follow the process corner (res_wcs and cap_wcs with ss, res_bcs and cap_bcs with ff). The tt figures come from the repository root, with the kit's .spiceinit in the current directory or in $HOME:

    PDK=ihp-sg13g2 ngspice -b benches/spike_block.sp

Each other corner is the same deck with its library sections, temperature and VAUX replaced, for example slow_cold:

    sed -e 's/mos_tt/mos_ss/; s/res_typ/res_wcs/; s/cap_typ/cap_wcs/' \
        -e 's/^.param vaux=3.3/.param vaux=3.0\n.temp -20/' benches/spike_block.sp > build/spike/slow_cold.sp
    PDK=ihp-sg13g2 ngspice -b build/spike/slow_cold.sp

A run takes about 3 s of CPU.

We also checked the following cases with edited copies of the deck:

- A pair offset of ±6 mV (3σ) leaves every peak at 104 µA or more, and ±8 mV at 71 µA or more.
- With the gate held at 1.95 and 2.45 V instead of 2.2 V, the two sides stay within 0.012 µA of each other and gm_spike_max_ms stays at 0.059 or less.
- With the second edge 2.5 µs after the first (as in the loadstep bench), the peaks are 115 µA or more.
- ff at −20 °C, ss at 110 °C, sf, fs, and tt at 3.0 and 3.6 V all meet every aim, and the highest gm_spike_max_ms is 0.055.

## Notes for the loop and the layout

- For a held 40 mV step the path delivers 16 to 150 pC, many times the 3 pC an edge needs. In the closed loop the droop, and so the drive, will be smaller, and the loadstep bench judges the result. If the gate overshoots there, R3 and R4 should be lowered first, because that reduces gain and charge together and leaves the idle alone.
- The charge C1 × Δout passes through R3 into the bypass of bp, and likewise for nb. bp moves by up to 0.15 V and nb by up to 0.26 V, and both settle within about 10 µs. Meanwhile a side's idle can rise to about 1 µA, which the EA absorbs.
- gp swings up to 0.4 V above vaux (4.0 V at fast_hot) and gn down to −0.3 V. Neither net has a junction, and the layout must keep it so (gate, MIM top plate and poly only).
- idle_p_ua and idle_n_ua are read from the output devices' own currents, which holds on the schematic only. idle_net_ua is the current into the gate node and holds after layout too.
- Every internal net carries a Cw capacitor of 2 to 5 fF as a wire estimate, to be removed once the block is drawn.
