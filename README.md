# picorail

picorail is a hard macro for IHP SG13G2: a capacitor-less NMOS low-dropout regulator that gives a PLL a quiet, trimmed 1.2 V rail from a 1.45 to 1.65 V input. An sg13_hv NMOS source follower passes the load current, and its gate is driven from a 3.0 to 3.6 V auxiliary rail by a folded-cascode error amplifier. A spike-voltage-sampling path reacts to fast load edges ahead of the main loop. The regulator holds a 50 pF on-chip load through steps between 0.1 and 20 mA with 100 ns edges. A 5-bit resistor divider trims VOUT over ±4% in 0.26% steps, and its code is held in a small register of the kit's standard cells supplied from VOUT, which reloads the code on its pins by itself after every collapse of VOUT. An enable pin turns the regulator off to under 1 µA and back on within 20 µs. The macro as last drawn is 325.75 × 243.0 µm (0.0792 mm²); it predates the enable pin and the reload, so `make` leaves it out until it is redrawn with the mode blocks (The macro). A blackbox module and an xschem symbol with every pin, en included, are in views/.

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
                                                ▲ por_n (reload)
 vout, vref ──► detector (on vaux, lockout) ────┘
 en ──► enable (on vaux) ── on / off ──► bias, EA, spike path; gate and vout pull-downs; ibias switch
```

The SVSA has two stages on the sense line. Its level stage compares vsense with its own 0.5 µs average, so a load edge swings its output by volts. Its slope stage turns the current of a 5.4 pF tap, C dV/dt, into a voltage within a nanosecond or two, ahead of the level stage in the first 10 ns of a droop. High-pass networks couple both onto a subthreshold PMOS and NMOS pair on the pass gate, which idle near 0.08 µA a side and whose peak current is limited to about 150 µA by mirrors. The clamp limits the pass VGS, and while VIN is near VOUT (VIN absent or ramping) it holds the gate near its light-load level, so VOUT cannot overshoot when VIN arrives late or fast. The design is described in doc/spike_path.md and doc/design_notes.md, and the plan's review in doc/design_review.rst.

## Results

Every figure below is from `signoff run signoff/picorail.toml` in a whole CI run (`taskset -c 2-7 bash .ci/run` with an empty HOME on a clean clone of commit d253146, 2026-12-25, SIGNOFF OPEN), with the eight analog blocks of the regulator simulated from their extracted layouts at every corner: the pass device with its lumped pin-to-finger resistors, the divider with its wiring capacitors folded to gnd, the register from the routed design, the enable and detector blocks from their schematics, and the wires between blocks as estimates from the top cell's extraction. Where a figure moved by 1% or more, the figure of the CI run of commit 4e92bdd, before en and the mode blocks, follows in parentheses. The trim figures are the worst over 8 mismatch samples, two temperatures (−20 and 110 °C) and two input voltages at each corner, and the mismatch rows are at the corner named. A different netlist draws different mismatch, so the trim and mismatch rows move by chance as well: the mode blocks added devices to every netlist.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VOUT at reset code, 0.1 mA / 20 mA | 1.164 to 1.236 V (tt 1.188 to 1.212 V) | 1.2001 / 1.2000 V | 1.1999 / 1.1999 V | 1.2002 / 1.2001 V |
| droop, 0.1 to 20 mA in 100 ns | ≤ 150 mV | 96.8 mV | 84.3 mV | 126.7 mV |
| overshoot, 20 to 0.1 mA | ≤ 150 mV | 71.7 mV | 55.7 mV | 120.9 mV |
| droop / overshoot, 8 mismatch samples | ≤ 150 mV (own rows) | (98.3 / 75.6 mV) | | 128.8 / 143.3 mV |
| droop / overshoot, ten edges at 1 MHz | ≤ 150 mV (own rows) | 96.3 / 65.0 mV | 84.2 / 48.7 mV | 126.3 / 123.3 mV (126.6 / 125.5) |
| recovery to 10 mV, rising edge | ≤ 1000 ns | 342 ns | 321 ns | 377 ns |
| recovery to 10 mV, falling edge | ≤ 1000 ns | 169 ns | 154 ns | 197 ns |
| recovery, falling edge, VAUX 3.6 V | ≤ 1000 ns (own row) | | 152 ns | |
| phase margin, 0.1 mA / 20 mA | ≥ 45° | 72.7° / 93.2° | 73.9° / 95.5° | 71.3° / 90.2° |
| loop gain at 10 Hz, worst load | ≥ 60 dB (own row) | 69.8 dB | 68.5 dB | 71.7 dB |
| loop gain at 10 Hz, 20 mA, 20 mismatch samples | ≥ 60 dB (own row) | | | 70.5 dB |
| output noise, 10 Hz to 1 MHz, 20 mA | ≤ 80 µVrms (stretch 40) | 33.5 µVrms | 30.4 µVrms | 39.0 µVrms |
| PSR at 1 kHz, 1.45 V, 20 mA | ≥ 40 dB | 81.3 dB | 82.6 dB | 77.6 dB |
| PSR at 100 kHz, 1.45 V, 20 mA | stretch ≥ 25 dB | 41.5 dB | 42.8 dB | 38.6 dB |
| quiescent current, both rails, 0.1 mA | ≤ 250 µA | 186.5 µA (182.4) | not required | not required |
| mode blocks' share of it (enable and detector) | ≤ 8 µA (own row) | 4.08 µA | | |
| error after trim | ≤ 0.5% | 0.154% (0.142) | 0.218% (0.144) | 0.163% (0.147) |
| error before trim, reported only | none | 0.297% (0.269) | 0.281% (0.267) | 0.293% (0.261) |
| start-up peak, 10 µs ramps, VIN first / VAUX first | ≤ 1.32 V | 1.201 / 1.205 V | 1.201 / 1.205 V | 1.201 / 1.205 V |
| start-up peak, 1 µs ramps, VIN first / VAUX first | ≤ 1.32 V (own row) | 1.211 / 1.224 V | 1.216 / 1.218 V | 1.202 / 1.238 V |
| start-up peak, VIN first, 20 mA load, 1 µs / 10 µs ramps | ≤ 1.32 V (own row) | 1.209 / 1.201 V | 1.215 / 1.201 V | 1.201 / 1.201 V |
| start-up peak, VAUX first, code 31 reloaded from the pins | ≤ 1.32 V (own row) | | | 1.254 V, code 31 read back |
| start-up, VIN first, code 31: code read back, VOUT at the reset's release | 31 (own row) | | 31, 1.200 V | |
| start-up, 10000 on the pins and trim_rst_n high: code read back | 16 (own row) | 16 | 16 | 16 |
| start-up peak, VAUX first, 12 mismatch samples | ≤ 1.32 V (own row) | 1.207 V | | |
| start-up settling, 20 to 40 µs after the later ramp | ≤ 1% | 0% | 0% | 0% |
| VOUT 40 µs after the later ramp, every ramp and load | 1.164 to 1.236 V (own rows) | 1.200 V | 1.200 V | 1.200 V |
| pass VGS and VGD peak in start-up | ≤ 3.3 V (own rows) | 0.87 V | 0.97 V | 0.74 V |
| VOUT after a VIN dropout, code 31 reloaded by the register | ≤ 0.05% (own row) | 0.026% | 0.046% | 0.013% |
| code read back after power-up, brown-out to 0.5 V, collapse to 0 V, en low and high, codes 0 and 31 | the code on the pins (own rows) | every one | every one | every one |
| VOUT after those events against its code's target | ≤ 0.5% (own row) | 0.019% | 0.024% | 0.034% |
| wake after 1 ms off, to 1% of VOUT, code 0 / 31 | ≤ 20 µs (own rows) | 1.55 / 1.58 µs | 1.65 / 1.68 µs | 1.41 / 1.44 µs |
| wake peak, code 0 / 31 | ≤ 1.32 V (own rows) | 1.153 / 1.250 V | 1.160 / 1.260 V | 1.153 / 1.250 V |
| off: both rails and the ibias pin | ≤ 1 µA at tt (own row) | 0.0051 µA | 0.0043 µA | 0.146 µA |
| off: ibias pin voltage, current | ≤ 1 µA at tt (own row) | 3.3 V, 3.3 pA | 3.0 V, 3.0 pA | 3.6 V, 20.4 pA |
| en threshold rising / falling | 0.4 to 0.8 V (own rows) | 0.681 / 0.585 V | 0.753 / 0.667 V | 0.565 / 0.452 V |
| en hysteresis | ≥ 30 mV (own row) | 96 mV | 86 mV | 114 mV |
| detector trip / release on VOUT | 0.84 to 0.96 / 1.0 to 1.1 V (own rows) | 0.903 / 1.058 V | 0.900 / 1.054 V | 0.907 / 1.065 V |
| VAUX lockout, rising | 2.2 to 2.85 V (own row) | 2.507 V | 2.559 V | 2.582 V |
| internal reset asserted through the load train at code 0 | 0 ns (own row) | 0 ns | 0 ns | 0 ns |
| trim span, code 0 / code 31 against code 16 | ±4% | −4.03 / +4.09% | −4.03 / +4.09% | −4.02 / +4.08% |
| trim step, smallest / largest | 0.2 to 0.3% (own rows) | 0.242 / 0.282% | 0.242 / 0.283% | 0.242 / 0.281% |
| highest pass gate from the EA, loop open | ≥ 2.55 V (own row) | 2.68 V | 2.67 V | 2.67 V |
| EA output headroom at the 20 mA gate | ≥ 0.1 V (own rows) | 0.477 V | 0.304 V (0.210 V at 110 °C) | 0.571 V |
| push-pull idle current, PMOS / NMOS side | ≤ 0.15 µA (own rows) | 0.078 / 0.085 µA | 0.068 / 0.092 µA | 0.082 / 0.075 µA |
| push-pull idle, 20 mismatch samples, PMOS / NMOS | ≤ 0.15 µA (own rows) | 0.086 / 0.107 µA | | |
| push-pull peak current, lifting / pulling the gate | ≥ 60 µA (own rows) | 142 / 85.3 µA | 139 / 114 µA | 72.9 / **39.5 µA, unmet** |
| gate's first 20 mV rise after the load edge starts | stretch ≤ 5 ns | **9.7 ns, unmet** | **9.5 ns, unmet** | **10.8 ns, unmet** |
| SVSA gain at 10 MHz | ≥ 8 (own row) | 10.20 | 11.52 | 8.79 |
| own rules on the eight drawn blocks: LU.b, wide-metal spacing, junctions on gp and gn | 0 (own rows) | 0 | | |
| model against transistors, integrated noise at 20 mA | ≤ 2 dB | 0.006 dB | 0.006 dB | 0.006 dB |
| error after trim, worst of 10000 model draws | ≤ 0.5% (own row) | 0.172% | 0.169% | 0.175% |
| trim step in the model, smallest / largest | 0.2 to 0.3% (own rows) | 0.242 / 0.282% | 0.242 / 0.283% | 0.242 / 0.281% |
| whole extracted macro, larger of droop and overshoot (signoff/macro.toml) | ≤ 150 mV (own row) | not run: the top cell waits for its redraw with the mode blocks (pending); 97.0 / 84.8 / 127.0 mV in the run of 4e92bdd | | |

The load step's 8 mismatch samples now run at fast_hot, where its margin is thinnest: with the run's seeds the overshoot spread from 109.8 to 143.3 mV (sigma 11.2 mV) and the droop from 125.5 to 128.8 mV, both inside 150 mV. The reload row runs at code 31 with the register reloading the pins itself after the internal reset, where the run of 4e92bdd strobed code 16 in again (0.006, 0.009 and 0.004%). With VIN first the release of the internal reset follows vref, which the benches ramp with VAUX, so the release comes at VOUT from 0.97 V (fast_hot, code 16) to 1.20 V (slow_cold, code 31); every code was read back right. The load steps rose by 1 to 2 mV when the wires between blocks were first taken from the top cell's extraction, which put 23 to 25 fF on each bias line of the spike path and 23 fF on sv where the earlier estimates had 5 and 10 fF (design notes, the macro assembled).

The rest of the spike path's rows (SVSA gain, transconductance, gp and gn swing beyond the rails) are in doc/spike_path.md. `make crossings` ran each block's shortest bench and the whole-regulator benches, with the EA, SVSA and push-pull extracted and the other blocks schematic, at the four crossings of process, temperature and rails that no corner holds; doc/crossings.md records every figure and the command that made it. The droop and overshoot there were at most 128.3 and 124.2 mV (fast process, 110 °C, both rails low). The crossings were not rerun with all eight blocks drawn nor with the mode blocks, which is listed. The trim register's Icarus benches pass (0 failures, 0 unknown outputs after reset, with the internal reset released before, during and after trim_rst_n low), and the stock OpenROAD flow routes it with no violation and slacks of at least 5.02 ns (setup) and 0.185 ns (hold) at the slow and fast corners with a 5% derate. Seven of the eight planted faults run in CI and are caught: positive feedback at the EA (vout_typical, −0.57 V), a wrong reset code in the register (logic_bench, 1584 failures), the register's reload dropped (reload, 3.97% at slow_cold, code 16 where 31 is on the pins), a divider unit at half width in its schematic and layout together (model_step_max, 0.508% at slow_cold), a missing drain via in the EA layout (its LVS), a divider unit at half width in the layout alone (its LVS) and the pass device's farthest rows left without their vias to the buses (pass_pin_drop). The eighth, the macro's fb wire drawn beside the divider's output line, waits with the macro's LVS for the top cell's redraw.

What is not met or not built is listed in signoff/pending, which CI prints: the push-pull's pull-down peak at fast_hot, the spike path's 5 ns delay budget, two figures at one crossing (the pull-down peak again, and the EA's open-loop gate, which reads the clamp there) and the crossings not rerun, the pass device's resistance extraction, which has no corner, power-good (the rest of the modes), and the macro's own checks and rule rows, which wait for the top cell's redraw with the mode blocks.

## Drawn blocks

Every analog block is drawn by a short Magic script in layout/ from the kit's device generators (`make layout`), and every script sources layout/draw.tcl for its set-up and its rectangle and via helpers. The EA has a common-centroid input pair and interdigitated mirrors and cascodes with end dummies, the SVSA a common-centroid pair, and the push-pull and bias mirrors are built from one unit size. The pass device is six rows of 75 fingers with its vias set from resistance, the divider 456 identical units inside a ring of dummies with its turns and taps in metal, and the clamp's replica is one finger of the pass device's own geometry. Each block has its own configuration (signoff/BLOCK.toml), which holds its DRC (the kit's KLayout deck, zero errors), its LVS against the schematic (Magic and netgen, matched) and one row on its block bench. The whole regulator simulates all eight extractions with their wiring capacitance, after layout/merge_fingers.py has joined each device's fingers back into one multi-finger transistor. The pass device is also extracted with resistance, and the whole regulator carries that resistance as one lumped resistor a side. The divider's wiring capacitors are folded to gnd per net, in the whole regulator and in the divider's own configuration, since as couplings between string nodes they made every run 1.7 times slower. layout/rules.py measures LU.b and the wide-metal spacing rules on all eight blocks and on the whole macro, and picorail.gate_nets counts the junctions on gp and gn in the extracted push-pull. Two planted layout slips are caught by LVS: a drain via of the EA's input pair left out, and a divider unit drawn at half width. A third, the pass device's farthest rows left without their vias to the buses, fails the pass device's drop row.

| Block | Size | Area | Own row, tt / slow_cold / fast_hot | Picture |
|---|---|---|---|---|
| EA | 58.7 × 65.2 µm | 3832 µm² | output headroom ≥ 0.1 V: 0.464 / 0.306 / 0.561 V | doc/layout_ea.png |
| SVSA | 128.8 × 149.0 µm | 19184 µm² | gain at 10 MHz ≥ 8: 10.79 / 12.10 / 9.42 | doc/layout_svsa.png |
| push-pull | 95.0 × 124.9 µm | 11868 µm² | NMOS idle ≤ 0.15 µA: 0.085 / 0.092 / 0.075 µA | doc/layout_pushpull.png |
| pass | 67.3 × 82.2 µm | 5528 µm² | pin to farthest finger at 20 mA ≤ 5 mV: 2.45 / 2.45 / 2.45 mV | doc/layout_pass.png |
| comp | 69.1 × 60.7 µm | 4192 µm² | zero 4 to 9 MHz: 6.39 / 5.32 / 7.74 MHz | doc/layout_comp.png |
| clamp | 52.6 × 47.9 µm | 2521 µm² | knee less the 20 mA pass VGS, 0.3 to 0.6 V: 0.496 / 0.394 / 0.404 V | doc/layout_clamp.png |
| bias | 64.9 × 31.8 µm | 2066 µm² | SVSA bias current 1.9 to 2.1 µA: 2.053 / 2.043 / 2.060 µA | doc/layout_bias.png |
| divider | 72.0 × 72.7 µm | 5231 µm² | smallest / largest trim step, 0.2 to 0.3%: 0.2423 / 0.2424 / 0.2419% and 0.2823 / 0.2827 / 0.2814% | doc/layout_divider.png |

The blocks come to 0.0544 mm² before they are assembled. The resistance extraction uses one set of sheet and via resistances at every corner, so the pass device's drop reads the same at all three; that is listed, with the via count against the process specification's largest via resistances (0.21 Ω to the farthest finger, 4.2 mV at 20 mA) as the check that stands in. The pictures are made by `make layout-plots`. What moved between schematic and extraction, and why, is in doc/design_notes.md (drawn core, the rest drawn).

## The macro

The top cell was drawn before the modes: it has no en pin, no enable or detector block and the register as it then was (five flip-flops, no por_n). So `make layout` no longer draws it, and signoff/macro.toml's DRC, LVS, LEF check, extraction, row and fault stand on the pending list with the macro's two rule rows, until the mode blocks are drawn and the top cell is redrawn with them. This section describes the top cell as it was drawn, and its figures are from the CI run of commit 4e92bdd.

The top cell picorail is drawn by layout/picorail.tcl, which places the eight blocks and the trim register's routed GDS from the flow and joins them with wires placed segment by segment on named tracks: Metal5 tracks in the channel between the left column and the core, reached by Metal4 stubs from the blocks' pins. The pass device stands at the left edge, which carries vin and vout on TopMetal2 pins 20 µm long and 10 µm wide over the ends of its TopMetal1 buses. The compensation, clamp and bias sit above it in the left column, the push-pull stage and the EA on the other side of the channel, and the SVSA, the register and the divider beyond them. The gate leaves the pass device's gate rail for its own 1 µm track in the channel, which the compensation, the clamp, the push-pull stage and the EA reach by short stubs. vsense has a wire of its own from its pin at the right edge to the SVSA's tap and the divider, which shares no segment with vout. gnd and vaux come in on 6 µm TopMetal2 straps at the left edge and reach every block through 2 µm Metal5 tracks and 1 µm stubs. The signal pins vref, ibias, trim_code4 to trim_code0, trim_load and trim_rst_n are on TopMetal2 at the top edge. The macro is 325.75 × 243.0 µm, 0.0792 mm² against the 0.08 mm² of the plan, of which the blocks take 0.0544 mm² and the register 0.0022 mm².

![The macro and its pins](doc/layout_picorail.png)

signoff/macro.toml lists the top cell alone with its layout and LEF: the kit's DRC deck, LVS of the whole macro against circuits/picorail.spice with the eight blocks' schematics and the register's netlist, the LEF check and the extraction all run on the assembled macro. It signs off on one flat capacitance extraction of the macro (`extracted =`, which signoff matches against the schematic and holds to Magic's capacitance): Magic's netlist of the whole macro with its 1210 fingers merged into 376 devices by layout/merge_fingers.py, and the pass device's lumped pin-to-finger resistors from its own resistance extraction by layout/pass_lumped.py. Its one row is the load step's larger excursion, droop or overshoot, on that netlist at every corner (macro_loadstep, benches/macro_loadstep.sp, with the sources of the whole-regulator load step). One load step at tt took 102 s of ngspice on one core, against 57 s for the whole-regulator load step on the blocks' extractions (design notes, the macro assembled). In the CI run of commit 4e92bdd (`taskset -c 2-7 bash .ci/run` on a clean clone, the same figures as `signoff run signoff/macro.toml -j 3` at commit dc79d31) the macro read:

| Corner | Droop | Overshoot | Row: larger of the two ≤ 150 mV |
|---|---|---|---|
| tt | 97.05 mV | 71.86 mV | 97.05 mV |
| slow_cold | 84.80 mV | 55.91 mV | 84.80 mV |
| fast_hot | 126.95 mV | 120.22 mV | 126.95 mV |

The same configuration plants one fault, the fb wire drawn 2.4 µm below the divider's output line as the first draw had it (tests/faults/macro_fb_off_divider.patch), which its LVS catches. layout/rules.py measures LU.b and the wide-metal spacing rules on the whole macro as well (rows lu_b_macro and wide_metal_macro of picorail.toml, zero). The wire estimates between blocks in circuits/picorail.spice are the top's extraction less the blocks' own, as `make top-wires` prints them (layout/top_wires.py), and with them the whole-regulator load step at tt reads within 0.3 mV of the macro's.

The register is the routed design: `make netlist` runs the stock flow once and writes its SPICE from the flow's final Verilog (flow/spice_netlist.py, fill cells dropped, the clock tree's dummy load given an output net of its own) into build/trim_reg, beside a copy of its final GDS. That one netlist serves circuits/picorail.spice, the macro's LVS and the register's transistor-level run (make logic-spice). The register of the drawn top cell held 19 buf_1, 5 dfrbpq_1, 1 inv_1 and 6 inv_2 cells; the register with the reload holds 5 dllrq_1 latches, 6 inv_1, 3 buf_1, 1 buf_2 and 1 nor2b_2, 16 cells.

### Views for an integrator

An integrator takes four views of the macro, which share one pin list: the ports of the picorail subcircuit in circuits/picorail.spice. The GDS and the LEF abstract are built by `make` into build/layout/picorail.gds and build/layout/picorail.lef and are never committed. The LEF marks vin, vout and vaux as power pins and gnd as ground, and layout/lef_pins.py checks its pins against the subcircuit's ports each time the macro is drawn. views/picorail.sv is a blackbox module for the chip's netlist, in which every supply and analog pin is an inout and the trim pins and en are single-bit inputs named as in the LEF (trim_code4 to trim_code0, trim_load, trim_rst_n, en); a test reads it with Yosys and compares its ports with the subcircuit's. views/picorail.sym is an xschem symbol for the chip's schematic and is found once views/ is on xschem's library path. It writes the instance in the subcircuit's pin order, which a test checks by netlisting a placed copy with xschem in batch mode, but it defines no subcircuit of its own, so the chip's SPICE deck must include the macro's netlist (circuits/picorail.spice for the schematic, build/layout/picorail.spice for the extraction).

## Model and datasheet

picorail/model.py models the output noise and the VOUT error from block runs, and the bench `model` (picorail/modelbench.py) builds it at each corner through the same netlist as the transistors. Each block is held at the whole regulator's operating point, its admittance at its ports comes from .ac and its noise current from .noise, and the blocks are joined by their nodal equations. The model's integrated noise agrees with the transistors' within 0.006 dB at every corner with all eight blocks extracted (CI run of e4117cd), and it gives each source's share: the EA 26.3 µVrms, the divider 20.1 µVrms and the spike path 5.0 µVrms at tt in the earlier run with the core extracted (model notes). Its VOUT error follows the divider's tap ratios at the corner's temperature, the EA's input error at both loads, the VAUX and VIN terms of the network and the offset spread from the kit's mismatch coefficients, and it runs the trim procedure on 10000 draws. `make records` runs the long records on the model (doc/records.md): the trim yield over 100000 draws, all 32 codes at −20, 27 and 110 °C, the noise and PSR spectra at every corner, and the model's spread against the trim bench's own mismatch samples. The datasheet (doc/datasheet.md) gives the pins, the operating conditions, every figure with its worst corner and source, the main curves and the trim procedure for a test engineer.

## Use

On a fresh machine with the kit, ngspice, Yosys, Icarus, OpenROAD and signoff installed, as root from the repository's root:

```
bash .ci/run        # sets up, builds, tests, and runs signoff on every configuration
make setup test     # sets up, then the tests alone: pytest and the Icarus and ngspice benches of the trim register
```

`make layout` draws the eight analog blocks and writes their merged extractions into build/layout, which every bench of the whole regulator needs; `make` with no target builds the register's netlist and does the same. The macro's own rules (its GDS, LEF, flat extraction, `make top-wires`) wait for its redraw with the mode blocks (The macro). `make records` runs the model's long records and the trim bench's mismatch samples into doc/records.md and the noise, PSR and trim plots. `make datasheet-plots` runs the load step, loop and start-up benches for the datasheet's other plots. `python3 -m picorail.trim 8:VOUT8 24:VOUT24` is the trim procedure for a tester (datasheet, Trim procedure). `make sim BENCH=loadstep CORNER=fast_hot` runs one bench at one corner while designing. `make crossings` runs each block's shortest bench and the whole-regulator benches at the crossings of the specification's ranges and writes doc/crossings.md (12.6 minutes on 3 jobs, outside CI). `make spike-stimulus` remakes the spike block bench's sense waveform from a fast_hot load step.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of signoff/picorail.toml at the corners of the locked limits and judges each figure. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, and it is what the project gives today.

CI must finish within 30 minutes on 8 cores and 100 minutes on 2. The eight block configurations and the macro's run beside the whole regulator's, one job each. Two whole runs of commit d253146 on clean clones with an empty HOME ran on disjoint cores of this 8-core machine; the 2-core run started 6 minutes after the 6-core one (an earlier 2-core start, stopped, ran beside those first 6 minutes), so each slowed the other for the 6-core run's remaining 29.6 minutes. Two whole runs alone on all 8 cores followed, each on a clean clone with an empty HOME:

| Run | Commit | Cores | Wall time | Verdicts |
|---|---|---|---|---|
| `taskset -c 2-7 bash .ci/run` | d253146 | 6 | 2144 s (35.7 minutes) | picorail SIGNOFF OPEN (106 of 109 rows, spike_peak_down, lu_b_macro and wide_metal_macro pending; 4 of 4 faults caught), the eight block configurations SIGNOFF PASS, the macro SIGNOFF OPEN (all pending until its redraw) |
| `taskset -c 0,1 bash .ci/run` | d253146 | 2 | 4966 s (82.8 minutes) | the same, with the same 607 figures of the whole regulator |
| `bash .ci/run` | aadfae3 | 8 | 1895 s (31.6 minutes), over the 30 | the same verdicts and the same 607 figures |
| `bash .ci/run` | 1468c7a | 8 | 1737 s (29.0 minutes) | the same verdicts and the same 607 figures |

The 2-core run has 17.2 minutes to spare. The 8-core run of aadfae3 (the measurement code's record check shared, nothing simulated changed) missed the 30 minutes: signoff starts runs in the order of the rows, the locked rows first, and the modes bench's three runs of about 4 minutes, then last of the project's rows, ran alone at its end on 3 of the 8 cores. In 1468c7a the mode rows come first of the project's own, and its run above, 1.0 minute inside the 30, is the one that stands; the faults, which signoff runs after every row, took its last 2 minutes. The modes added three runs of about 4.5 minutes each on one core and the macro's DRC, LVS, fault and load steps left the run, but the enable and detector blocks made every whole-regulator run slower: a trim check run at tt, half of the CPU time, took 28.5 s with the first detector against 20.5 s with none, and 26.3 s once the detector's 16 series tail units were single devices (design notes, Modes). The 6-core run of f6c0ecb, before that change and beside a 2-core run, took 2375 s.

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
| trim_code[4:0] | digital in | vout levels | code 0 to 31, a higher code gives a higher VOUT; static, the code the register reloads |
| trim_load | digital in | vout levels | while high the register follows trim_code, and the code present when it falls is kept |
| trim_rst_n | digital in | vout levels | asynchronous, low sets code 16 and blocks the reload; released with VOUT up and trim_load low it loads nothing, released while the internal reset is held or trim_load is high it lets the pins' code in |
| en | digital in | 1.2 V to VAUX logic | threshold 0.4 to 0.8 V with hysteresis, floating reads off; low turns the regulator off |

The trim register is supplied from vout, so it loses its code whenever VOUT collapses: en low, a VIN brown-out or dropout while VAUX stays up, or a power-up. A detector on VAUX holds the register's internal reset while VOUT is below about 0.9 V (no filter) until it rises above about 1.05 V, both levels taken from vref, and only with VAUX above its lockout (about 2.5 V) and en high. While the reset is held the register's latches pass the pins, and its release keeps them, so VOUT returns to the code on trim_code by itself, once, after every collapse. The pins must therefore hold the logged code, at VOUT levels, whenever VOUT is up; trim_rst_n is tied high in use. Holding trim_rst_n low forces code 16 and blocks the reload. Its release loads nothing once VOUT is up and trim_load is low; released while the internal reset is still held (power-up, brown-out, collapse, en low) or while trim_load is high, it lets the open latches take the pins, and that code is kept. trim_load loads a new code without a collapse. The load step never trips the detector (its lowest VOUT is about 1.01 V at code 0 and fast_hot). The release levels follow vref, so where vref ramps with VAUX a VIN-first start-up releases the reset at a lower VOUT (Results).

With en low the bias, the error amplifier and the spike path draw nothing, the ibias pin is cut off (it rises to the integrator's source rail, at most VAUX, with only leakage flowing), the gate is pulled to gnd and vout is discharged through about 3 kΩ. On en rising VOUT returns to its trimmed value within 20 µs and never above 1.32 V.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file and picorail.spice joining them; divider.spice is written by divider.py |
| rtl/ | trim_reg.sv |
| benches/ | ngspice decks and the register's Icarus benches |
| picorail/ | the trim procedure, the trim bench, the model and its bench, the long records, the datasheet plots and the measurement code |
| flow/ | OpenROAD configuration and scripts for trim_reg |
| layout/ | one Magic script per drawn block and picorail.tcl for the top cell, draw.tcl with the set-up and drawing helpers they source, the resistor-layer, finger-merge and lumped pass-resistor steps, the top's wire capacitance, the LEF pin check, the rule script and the picture script |
| views/ | the integrator's blackbox module (picorail.sv) and xschem symbol (picorail.sym) |
| signoff/ | picorail.toml, one configuration per drawn block, macro.toml for the assembled macro, the copies of the locked limits, pending |
| crossings/ | the crossings harness, which writes its configuration into build/crossings |
| tests/ | pytest cases, tests/cases/ (own inputs), tests/faults/ (deliberate-bug patches) |
| doc/ | datasheet, design notes, the review table, the spike path, the model, the crossings and long records, and the plots |
