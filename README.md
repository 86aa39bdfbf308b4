# picorail

picorail is a hard macro for IHP SG13G2: a capacitor-less NMOS low-dropout regulator that gives a PLL a quiet, trimmed 1.2 V rail from a 1.45 to 1.65 V input. An sg13_hv NMOS source follower passes the load current, and its gate is driven from a 3.0 to 3.6 V auxiliary rail by a folded-cascode error amplifier. A spike-voltage-sampling path reacts to fast load edges ahead of the main loop. The regulator holds a 50 pF on-chip load through steps between 0.1 and 20 mA with 100 ns edges. A 5-bit resistor divider trims VOUT over ±4% in 0.26% steps, and its code is held in a small register of the kit's standard cells supplied from VOUT.

```
 vin ───────────────────────────────────────────┐
                                                 │ drain
 vaux ─┬──────────┬───────────────┐            ┌─┴──┐
       │          │               │    gate    │pass│ sg13_hv_nmos
     bias ──► EA (out) ───────────┼──────┬─────┤    │
       │   vref ─►(+)             │      │     └─┬──┘
       │     fb ─►(−)        push-pull   ├─ comp (Rz, Cz)
       │                     ▲  ▲    ▲   └─ clamp ──┤ source
       ├──► SVSA level ─ C1 ─┘  │    │    (vin, vaux)│
       │     ▲        └─ C2 ────┼────┘              ├──► vout, 50 pF load
       └──► SVSA slope ─ C1F ───┘                   │
             ▲                                      │
 vsense ─────┴───────────────────────── Kelvin sense at the load
    │
 divider ── 32 taps ── PMOS tree mux ── fb
                            ▲
 trim_code[4:0], trim_load, trim_rst_n ──► trim_reg (standard cells on vout)
```

The SVSA has two stages on the sense line. Its level stage compares vsense with its own 0.5 µs average, so a load edge swings its output by volts. Its slope stage turns the current of a 5.4 pF tap, C dV/dt, into a voltage within a nanosecond or two, ahead of the level stage in the first 10 ns of a droop. High-pass networks couple both onto a subthreshold PMOS and NMOS pair on the pass gate, which idle near 0.08 µA a side and whose peak current is limited to about 150 µA by mirrors. The clamp limits the pass VGS, and while VIN is near VOUT (VIN absent or ramping) it holds the gate near its light-load level, so VOUT cannot overshoot when VIN arrives late or fast. The design is described in doc/spike_path.md and doc/design_notes.md, and the plan's review in doc/design_review.rst.

## Results

Every figure below is from `signoff run signoff/picorail.toml` in a whole CI run (`bash .ci/run` with an empty HOME on a clean clone of commit c8901a6, 2026-12-24, 1475 s on 8 cores, SIGNOFF OPEN), with the EA, the SVSA and the push-pull stage simulated from their extracted layouts at every corner and the other blocks from their schematics with junction areas and estimated wire loads. Where a figure moved by 1% or more from the schematic, the schematic's figure from the CI run of commit 2f4bf49 follows in parentheses. The trim figures are the worst over 8 mismatch samples, two temperatures (−20 and 110 °C) and two input voltages at each corner, and the mismatch rows are at the corner named. A different netlist draws different mismatch, so those rows move by chance as well.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VOUT at reset code, 0.1 mA / 20 mA | 1.164 to 1.236 V (tt 1.188 to 1.212 V) | 1.2001 / 1.2000 V | 1.1999 / 1.1999 V | 1.2002 / 1.2001 V |
| droop, 0.1 to 20 mA in 100 ns | ≤ 150 mV | 95.9 mV (89.2) | 83.7 mV (77.3) | 125.5 mV (118.3) |
| overshoot, 20 to 0.1 mA | ≤ 150 mV | 70.3 mV (69.0) | 54.7 mV (54.0) | 119.0 mV (120.2) |
| droop / overshoot, 8 mismatch samples | ≤ 150 mV (own rows) | 96.4 / 74.2 mV (90.0 / 72.8) | | |
| droop / overshoot, ten edges at 1 MHz | ≤ 150 mV (own rows) | 95.9 / 64.0 mV (89.2 / 63.2) | 83.7 / 47.8 mV (77.3 / 47.6) | 125.5 / 124.3 mV (118.3 / 130.6) |
| recovery to 10 mV, rising edge | ≤ 1000 ns | 333 ns (328) | 307 ns (303) | 373 ns (368) |
| recovery to 10 mV, falling edge | ≤ 1000 ns | 137 ns (139) | 151 ns (128) | 198 ns (204) |
| recovery, falling edge, VAUX 3.6 V | ≤ 1000 ns (own row) | | 128 ns (186) | |
| phase margin, 0.1 mA / 20 mA | ≥ 45° | 74.7° / 95.2° | 76.5° / 97.8° | 72.9° / 91.9° |
| loop gain at 10 Hz, worst load | ≥ 60 dB (own row) | 70.4 dB | 69.4 dB | 71.9 dB |
| loop gain at 10 Hz, 20 mA, 20 mismatch samples | ≥ 60 dB (own row) | | | 70.7 dB (71.1) |
| output noise, 10 Hz to 1 MHz, 20 mA | ≤ 80 µVrms (stretch 40) | 33.5 µVrms | 30.4 µVrms | 39.0 µVrms |
| PSR at 1 kHz, 1.45 V, 20 mA | ≥ 40 dB | 81.3 dB | 82.7 dB | 75.1 dB |
| PSR at 100 kHz, 1.45 V, 20 mA | stretch ≥ 25 dB | 41.5 dB | 42.9 dB | 38.6 dB |
| quiescent current, both rails, 0.1 mA | ≤ 250 µA | 182.3 µA | not required | not required |
| error after trim | ≤ 0.5% | 0.176% (0.139) | 0.189% (0.166) | 0.177% (0.135) |
| error before trim, reported only | none | 0.243% (0.316) | 0.275% (0.302) | 0.284% (0.312) |
| start-up peak, 10 µs ramps, VIN first / VAUX first | ≤ 1.32 V | 1.201 / 1.204 V | 1.201 / 1.204 V | 1.201 / 1.204 V |
| start-up peak, 1 µs ramps, VIN first / VAUX first | ≤ 1.32 V (own row) | 1.209 / 1.221 V | 1.206 / 1.214 V | 1.202 / 1.230 V |
| start-up peak, VIN first, 20 mA load, 1 µs / 10 µs ramps | ≤ 1.32 V (own row) | 1.208 / 1.201 V | 1.206 / 1.201 V | 1.201 / 1.201 V |
| start-up peak, VAUX first, register at code 31 | ≤ 1.32 V (own row) | | | 1.253 V |
| start-up peak, VAUX first, 12 mismatch samples | ≤ 1.32 V (own row) | 1.209 V (1.206) | | |
| start-up settling, 20 to 40 µs after the later ramp | ≤ 1% | 0% | 0% | 0% |
| VOUT 40 µs after the later ramp, every ramp and load | 1.164 to 1.236 V (own rows) | 1.200 V | 1.200 V | 1.200 V |
| pass VGS and VGD peak in start-up | ≤ 3.3 V (own rows) | 0.87 V | 0.97 V | 0.74 V |
| VOUT after a VIN dropout and reload | ≤ 0.05% (own row) | 0.006% (0.005) | 0.008% (0.007) | 0.004% (0.003) |
| trim span, code 0 / code 31 against code 16 | ±4% | −4.03 / +4.09% | −4.03 / +4.09% | −4.02 / +4.08% |
| trim step, smallest / largest | 0.2 to 0.3% (own rows) | 0.242 / 0.282% | 0.242 / 0.283% | 0.242 / 0.281% |
| highest pass gate from the EA, loop open | ≥ 2.55 V (own row) | 2.64 V | 2.63 V | 2.62 V |
| EA output headroom at the 20 mA gate | ≥ 0.1 V (own rows) | 0.436 V | 0.299 V (0.210 V at 110 °C) | 0.521 V |
| push-pull idle current, PMOS / NMOS side | ≤ 0.15 µA (own rows) | 0.078 / 0.085 µA (0.076 / 0.081) | 0.068 / 0.092 µA (0.066 / 0.088) | 0.082 / 0.075 µA (0.081 / 0.073) |
| push-pull idle, 20 mismatch samples, PMOS / NMOS | ≤ 0.15 µA (own rows) | 0.086 / 0.107 µA (0.088 / 0.095) | | |
| push-pull peak current, lifting / pulling the gate | ≥ 60 µA (own rows) | 142 / 85.3 µA (156 / 72.4) | 139 / 114 µA (144 / 81.0) | 72.9 / **39.5 µA, unmet** (88.1 / 35.7) |
| gate's first 20 mV rise after the load edge starts | stretch ≤ 5 ns | **9.5 ns, unmet** (8.9) | **9.3 ns, unmet** (8.7) | **10.5 ns, unmet** (9.9) |
| SVSA gain at 10 MHz | ≥ 8 (own row) | 10.20 (11.45) | 11.52 (12.83) | 8.79 (10.08) |
| own rules on the drawn core: LU.b, wide-metal spacing, junctions on gp and gn | 0 (own rows) | 0 | | |
| model against transistors, integrated noise at 20 mA | ≤ 2 dB | 0.008 dB | 0.008 dB | 0.008 dB |
| error after trim, worst of 10000 model draws | ≤ 0.5% (own row) | 0.171% | 0.168% | 0.174% |
| trim step in the model, smallest / largest | 0.2 to 0.3% (own rows) | 0.242 / 0.282% | 0.242 / 0.283% | 0.242 / 0.281% |

The rest of the spike path's rows (SVSA gain, transconductance, gp and gn swing beyond the rails) are in doc/spike_path.md. `make crossings` ran each block's shortest bench and the whole-regulator benches, with the extracted core, at the four crossings of process, temperature and rails that no corner holds; doc/crossings.md records every figure and the command that made it. The droop and overshoot there are at most 128.3 and 124.2 mV (fast process, 110 °C, both rails low). The trim register's Icarus benches pass (0 failures, 0 unknown outputs after reset), and the stock OpenROAD flow routes it with no violation and slacks of at least 9.6 ns (setup) and 0.22 ns (hold) at the slow and fast corners with a 5% derate. The four planted faults are caught: positive feedback at the EA (vout_typical), a wrong reset code in the register (logic_bench), a divider unit at half width (model_step_max, 0.51% at every corner) and a missing drain via in the EA layout (its LVS).

What is not met is listed in signoff/pending, which CI prints: the push-pull's pull-down peak at fast_hot, the spike path's 5 ns delay budget, and two figures at one crossing (the pull-down peak again, and the EA's open-loop gate, which reads the clamp there).

## Drawn blocks

Every analog block is drawn by a short Magic script in layout/ from the kit's device generators (`make layout`), and every script sources layout/draw.tcl for its set-up and its rectangle and via helpers. The EA has a common-centroid input pair and interdigitated mirrors and cascodes with end dummies, the SVSA a common-centroid pair, and the push-pull and bias mirrors are built from one unit size. The pass device is six rows of 75 fingers with its vias set from resistance, the divider 456 identical units inside a ring of dummies with its turns and taps in metal, and the clamp's replica is one finger of the pass device's own geometry. Each block has its own configuration (signoff/BLOCK.toml), which holds its DRC (the kit's KLayout deck, zero errors), its LVS against the schematic (Magic and netgen, matched) and one row on its block bench. The whole regulator simulates all eight extractions with their wiring capacitance, after layout/merge_fingers.py has joined each device's fingers back into one multi-finger transistor. The pass device is also extracted with resistance, and the whole regulator carries that resistance as one lumped resistor a side. The divider's wiring capacitors are folded to gnd per net, in the whole regulator and in the divider's own configuration, since as couplings between string nodes they made every run 1.7 times slower. layout/rules.py measures LU.b and the wide-metal spacing rules on all eight blocks, and picorail.gate_nets counts the junctions on gp and gn in the extracted push-pull. Two planted layout slips are caught by LVS: a drain via of the EA's input pair left out, and a divider unit drawn at half width. A third, the pass device's farthest rows left without their vias to the buses, fails the pass device's drop row.

| Block | Size | Area | Own row, tt / slow_cold / fast_hot | Picture |
|---|---|---|---|---|
| EA | 58.7 × 65.2 µm | 3827 µm² | output headroom ≥ 0.1 V | doc/layout_ea.png |
| SVSA | 128.8 × 149.0 µm | 19191 µm² | gain at 10 MHz ≥ 8 | doc/layout_svsa.png |
| push-pull | 95.0 × 124.9 µm | 11866 µm² | NMOS idle ≤ 0.15 µA | doc/layout_pushpull.png |
| pass | 67.3 × 82.2 µm | 5528 µm² | pin to farthest finger at 20 mA ≤ 5 mV: 2.45 / 2.45 / 2.45 mV | doc/layout_pass.png |
| comp | 69.1 × 60.7 µm | 4192 µm² | zero 4 to 9 MHz: 6.39 / 5.32 / 7.74 MHz | doc/layout_comp.png |
| clamp | 52.6 × 47.9 µm | 2521 µm² | knee less the 20 mA pass VGS, 0.3 to 0.6 V: 0.496 / 0.394 / 0.404 V | doc/layout_clamp.png |
| bias | 64.9 × 31.8 µm | 2066 µm² | SVSA bias current 1.9 to 2.1 µA: 2.053 / 2.043 / 2.060 µA | doc/layout_bias.png |
| divider | 72.0 × 72.7 µm | 5231 µm² | smallest / largest trim step, 0.2 to 0.3%: 0.2423 / 0.2424 / 0.2419% and 0.2823 / 0.2827 / 0.2814% | doc/layout_divider.png |

The blocks come to 0.0544 mm² before they are assembled. The resistance extraction uses one set of sheet and via resistances at every corner, so the pass device's drop reads the same at all three; that is listed, with the via count against the process specification's largest via resistances (0.21 Ω to the farthest finger, 4.2 mV at 20 mA) as the check that stands in. The pictures are made by `make layout-plots`. What moved between schematic and extraction, and why, is in doc/design_notes.md (drawn core, the rest drawn).

## Model and datasheet

picorail/model.py models the output noise and the VOUT error from block runs, and the bench `model` (picorail/modelbench.py) builds it at each corner through the same netlist as the transistors. Each block is held at the whole regulator's operating point, its admittance at its ports comes from .ac and its noise current from .noise, and the blocks are joined by their nodal equations. The model's integrated noise agrees with the transistors' within 0.008 dB at every corner, and it gives each source's share: the EA 26.3 µVrms, the divider 20.1 µVrms and the spike path 5.0 µVrms at tt. Its VOUT error follows the divider's tap ratios at the corner's temperature, the EA's input error at both loads, the VAUX and VIN terms of the network and the offset spread from the kit's mismatch coefficients, and it runs the trim procedure on 10000 draws. `make records` runs the long records on the model (doc/records.md): the trim yield over 100000 draws, all 32 codes at −20, 27 and 110 °C, the noise and PSR spectra at every corner, and the model's spread against the trim bench's own mismatch samples. The datasheet (doc/datasheet.md) gives the pins, the operating conditions, every figure with its worst corner and source, the main curves and the trim procedure for a test engineer.

## Use

On a fresh machine with the kit, ngspice, Yosys, Icarus, OpenROAD and signoff installed, as root from the repository's root:

```
bash .ci/run        # sets up, builds, tests, and runs signoff on every configuration
make setup test     # sets up, then the tests alone: pytest and the Icarus and ngspice benches of the trim register
```

`make layout` draws the three core blocks and writes their merged extractions into build/layout, which every bench of the whole regulator needs. `make records` runs the model's long records and the trim bench's mismatch samples into doc/records.md and the noise, PSR and trim plots. `make datasheet-plots` runs the load step, loop and start-up benches for the datasheet's other plots. `python3 -m picorail.trim 8:VOUT8 24:VOUT24` is the trim procedure for a tester (datasheet, Trim procedure). `make sim BENCH=loadstep CORNER=fast_hot` runs one bench at one corner while designing. `make crossings` runs each block's shortest bench and the whole-regulator benches at the crossings of the specification's ranges and writes doc/crossings.md (12.6 minutes on 3 jobs, outside CI). `make spike-stimulus` remakes the spike block bench's sense waveform from a fast_hot load step.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of signoff/picorail.toml at the corners of the locked limits and judges each figure. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, and it is what the project gives today. A whole CI run of commit c8901a6 on a clean clone took 1475 s on 8 cores.

Python runs from a venv made on Debian's own interpreter with Debian's numpy, scipy, pytest and matplotlib, so that nothing depends on HOME.

## Port rules

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.45 to 1.65 V | pass drain |
| vaux | supply | 3.0 to 3.6 V | EA, SVSA, push-pull, bias |
| gnd | ground | 0 V | substrate |
| vout | output | 1.2 V, 0.1 to 20 mA | pass source, also supplies the trim register |
| vsense | input | 1.2 V | Kelvin sense, tied to vout at the load |
| vref | input | 1.000 V | reference |
| ibias | input | 2 µA sunk | bias current |
| trim_code[4:0] | digital in | vout levels | code 0 to 31, a higher code gives a higher VOUT |
| trim_load | digital in | vout levels | rising edge loads trim_code |
| trim_rst_n | digital in | vout levels | asynchronous, low sets code 16 |

The trim register is supplied from vout, so it loses its code whenever VOUT collapses, for example when VIN drops out while VAUX stays up. trim_rst_n must be held low through every VOUT ramp, and trim_load must be pulsed once it is released, with the logged code on trim_code. The digital pins are static except while a code is loaded.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file and picorail.spice joining them; divider.spice is written by divider.py |
| rtl/ | trim_reg.sv |
| benches/ | ngspice decks and the register's Icarus benches |
| picorail/ | the trim procedure, the trim bench, the model and its bench, the long records, the datasheet plots and the measurement code |
| flow/ | OpenROAD configuration and scripts for trim_reg |
| layout/ | one Magic script per drawn block, the resistor-layer and finger-merge steps, the rule script and the picture script |
| signoff/ | picorail.toml, one configuration per drawn block, the copies of the locked limits, pending |
| crossings/ | the crossings harness, which writes its configuration into build/crossings |
| tests/ | pytest cases, tests/cases/ (own inputs), tests/faults/ (deliberate-bug patches) |
| doc/ | datasheet, design notes, the review table, the spike path, the model, the crossings and long records, and the plots |
