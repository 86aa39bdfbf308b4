# Model of noise and VOUT error

The model (picorail/model.py) describes the regulator by its blocks as seen at their ports, and picorail/modelbench.py builds it at one corner from block runs that it makes there. The bench is the command bench `model` of signoff/picorail.toml. It lists every cell, simulates through the corner's header and netlist, and so uses the extracted EA, SVSA and push-pull wherever the whole regulator does. Each printed figure says whether it comes from the model or the transistors.

## Noise

Every block is held at its ports by DC sources at the regulator's operating point, which the bench first takes from the whole regulator at 20 mA. An AC source on one port at a time gives the block's admittance matrix Y, the current out of each port per volt on each port, and a .noise run gives the noise current out of the block's output port with every port held (a Norton source). The blocks are joined at three nodes (fb, gate, vout) with vref, VIN and VAUX held:

    A(f) V = -(B(f) V_held + i_n),   A = sum of the blocks' Y on the solved nodes

so a noise current i_n into node n reaches VOUT through H_n = -[A^-1]_(vout,n), and

    v_out^2(f) = sum over sources |H_n(f)|^2 S_n(f),   V_rms^2 = integral from 10 Hz to 1 MHz of v_out^2 df

Each interval of the integral is taken as a power law, as ngspice integrates its own spectra, so the model and the transistors differ only by their densities on the same 20-points-a-decade grid. The sense line is taken as VOUT itself (0.1 Ω, 13 µA).

| Block | Cells in its run | Ports | Noise port |
|---|---|---|---|
| ea | bias, ea | vref, fb, gate, vaux | gate |
| divider (string, mux and keeper) | divider | vsense, fb | fb |
| comp (Rz and Cz, gate wiring) | comp | gate | gate |
| clamp | bias, clamp | gate, vout, vin, vaux | gate |
| spike path | bias, svsa, pushpull | vsense, gate, vaux | gate |
| pass and load | pass, seven cap_cmim | gate, vout, vin | vout |

The model leaves out the correlation between a block's ports, counts the bias cell's noise once in each of its three copies as if independent, and leaves out the trim register, the bench's source resistors and the pass device's gate noise. The keeper is inside the divider's density.

`signoff sim signoff/picorail.toml model --corner C` (`make records` on the tree of commit 05b3f43, extracted core) gave the figures below, and the CI runs of that commit and of c8901a6 gave the same model figures:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| integrated noise, transistors (µVrms) | 33.46 | 30.41 | 38.96 |
| integrated noise, model (µVrms) | 33.49 | 30.43 | 38.99 |
| model against transistors (dB), limit 2 | 0.008 | 0.008 | 0.008 |
| EA input-referred density at 1 kHz, model (nV/√Hz) | 117.6 | 108.4 | 134.2 |
| share at VOUT: EA / divider / spike path (µVrms) | 26.3 / 20.1 / 5.0 | 23.1 / 19.0 / 5.4 | 32.1 / 21.6 / 4.4 |
| share at VOUT: comp / clamp / pass (µVrms) | 0.81 / 0.31 / 0.24 | 0.75 / 0.07 / 0.20 | 0.95 / 0.42 / 0.31 |
| PSR at 1 kHz, VIN at the corner, transistors / model (dB) | 83.72 / 83.72 | 82.67 / 82.67 | 82.75 / 82.75 |
| largest error of VOUT/vref, model against transistors (dB) | 0.028 | 0.029 | 0.027 |

The model and the transistors agree this closely because every block runs at the whole regulator's operating point with the same device models, so the composition is exact for small signals except for what is left out above. The EA and the divider set the noise, and the spike path adds less than 3% in power.

## VOUT error

The loop holds fb at vref less the EA's input error e, and fb is VOUT times the tap ratio r of the code:

    VOUT(code) = (vref - e) / r(code)

- r comes from the divider alone at every code, at the corner's temperature, with fb loaded by nothing but its wiring, so it holds the string's form, the mux, the keeper and the contacts' share.
- e is vref - fb at the regulator's operating point, which holds the EA's systematic offset and its finite gain. It is taken at 0.1 and 20 mA, which gives the load term.
- The VAUX and VIN terms are dVOUT/dVAUX and dVOUT/dVIN of the block network at 0.01 Hz. The checks move VAUX to 3.0 and 3.6 V at the corner's VIN.
- The trim is the product's own procedure (picorail.trim) on VOUT at codes 8 and 24 from r and e at 27 °C, 1.55 V, 3.3 V and 1 mA, and the chosen code is judged at the corner. Quantization and temperature drift are in that difference.

The offset spread comes from the mismatch coefficients of the kit's ngspice libraries and the devices' areas. Each EA device whose gate is on inp, inn, nb or mir contributes

    sigma_e^2 += (gm_i / gm_in)^2 sigma_Vth,i^2 + (I_i / gm_in)^2 sigma_beta,i^2,
    sigma_Vth = A_Vth / sqrt(W L),  sigma_beta^2 = (A_beta / sqrt(W L))^2 + (sigma_W / W)^2 + (sigma_L / L)^2

with gm and I from the EA's own run. The cascodes and the tail are left out. Each rppd unit of the string draws its sheet resistance with sigma 1.5% / sqrt(W L); the kit's width and length terms of the resistor are left out. A deck of 300 units of 1 × 0.5 µm at tt gave a spread of 2.16% against the 2.12% this gives. A tap ratio r = R_below / R_total then spreads by

    dr / r = (1 - r) (dR_below / R_below - dR_above / R_above)

The bench draws 10000 offsets and strings (seed 1), trims each draw and prints the worst error after trim (row model_trim_worst). `make records` repeats the draw 100000 times at each corner, tabulates the code transfer at −20, 27 and 110 °C, and checks the model's spread at code 8 against the trim bench's own mismatch samples ("Long records on the model"). In `make records` the 24 samples of the trim bench at tt gave a sigma of 1.622 mV at code 8 (95% interval 1.261 to 2.276 mV), and the model gives 1.475 mV.

| Figure, model | tt | slow_cold | fast_hot |
|---|---|---|---|
| EA input offset sigma (mV) | 1.184 | 1.152 | 1.230 |
| VOUT sigma at code 16, offset and string (%) | 0.126 | 0.123 | 0.131 |
| untrimmed error, 99th percentile of 10000 draws (%) | 0.334 | 0.326 | 0.348 |
| worst error after trim, 10000 draws (%), limit 0.5 | 0.171 | 0.168 | 0.174 |
| smallest / largest step (%) | 0.242 / 0.282 | 0.242 / 0.283 | 0.242 / 0.281 |
| dVOUT/dVAUX, dVOUT/dVIN (mV/V) | 0.24, 0.012 | 0.22, 0.019 | 0.33, 0.012 |
| VOUT at 20 mA less 0.1 mA, transistors (mV) | −0.065 | −0.065 | −0.072 |
