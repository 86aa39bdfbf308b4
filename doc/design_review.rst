Design review
=============

The plan was reviewed twice before design work by readers who had no part in it. Each finding below is a failing case worked by hand through the plan, with the fix the design now carries and the run that covers it. Where the run is not built yet, the case is on the pending list that CI prints.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - fb on the EA's non-inverting input gives positive feedback through the source follower, and an operating point still converges to the unstable 1.2 V
     - high
     - fb drives the inverting input, vref the non-inverting one
     - dc read at the end of a 20 µs transient from power-up; loop prints the 10 Hz loop gain and its sign (rows loop_sign and loop_gain_10hz)
   * - VIN arriving after VAUX at fast_hot finds the gate near VAUX, and VOUT overshoots to 1.30 to 1.51 V
     - high
     - replica-knee clamp from gate to vout, EA sink of 30 µA
     - startup, both orders, every corner; the case of a register waking at code 31 without a reset is not built yet and is pending
   * - with VIN absent the pass device sees 3.2 to 3.6 V of VGS and VGD
     - high
     - the same clamp holds VGS near 1.5 V
     - startup prints the pass VGS and VGD peaks (rows startup_pass_vgs and startup_pass_vgd, 3.3 V)
   * - 16 µA into a 12 pF gate load cannot move the gate 0.21 to 0.28 V within a 100 ns edge
     - high
     - spike path budgeted at 3 pC a load edge
     - loadstep at every corner; spike_block prints the charge and peak current of each side. The droop at fast_hot and the 60 µA peak rows are still open
   * - SVSA gain into a 1 pF, 16 kΩ high-pass load is about 4
     - high
     - network impedance raised tenfold, bias ends bypassed
     - spike_block (row svsa_gain, at least 8 at 10 MHz) and iq
   * - spike path transconductance of 0.26 to 1.04 mS moves the crossover past the output pole
     - medium
     - idle of at most 0.15 µA a side, spike path carried in the loop
     - loop at both loads with the spike path in place; rows spike_idle_p, spike_idle_n and spike_gm
   * - the start-up settle window closes after the end of a 50 µs run
     - high
     - second rail 10 µs after the first, 75 µs run
     - startup, both orders, every corner
   * - fb floats while vout is too low for any mux switch to conduct, and start-up can stall
     - medium
     - rhigh keeper of 1.19 MΩ from fb to tap 16
     - startup at slow_cold in both orders
   * - whole-circuit transients need about 1.3 ms of simulated time in CI
     - medium
     - short trim transients, signoff with parallel jobs on 8 cores
     - the wall time of .ci/run, recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - layout loads on the push-pull gates cut the spike drive, and no run simulates the drawn core inside the whole regulator
     - high
     - loadstep with the extracted EA, SVSA and push-pull netlists in picorail.spice, held to the same droop, overshoot and recovery limits
     - every bench of picorail.toml simulates the extracted EA, SVSA and push-pull at every corner; loadstep gives 95.9, 83.7 and 125.5 mV of droop and 70.3, 54.7 and 119.0 mV of overshoot at tt, slow_cold and fast_hot (design notes, drawn core)
   * - the trim register is powered from vout, so a VIN dropout with VAUX up loses the code, and the flip-flops wake at any code
     - high
     - port rule: trim_rst_n is held low through every VOUT ramp and trim_load is pulsed after it is released
     - reload removes and restores VIN with code 24 on the pins and holds VOUT after the reload to 0.05% of its value before (row reload)
   * - trimming at one VAUX and using the part at another adds an error the trim cannot see
     - medium
     - the trim procedure runs at VAUX 3.3 V and the bench checks the chosen code at 3.0 V and 3.6 V, with a VAUX term in the error budget
     - trim, every sample and condition
   * - a loop that sticks at a wrong voltage meets both start-up rows, since neither has a lower bound
     - high
     - the start-up bench prints VOUT at 70 µs, 40 µs after the later ramp
     - row startup_final, 1.164 to 1.236 V, both orders

Review of the first circuit and of the plan for the drawn core
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - the droop at fast_hot is set in the first 15 ns, where the follower's VGS rises and the gate is dragged down, and the push-pull peaked 5 ns after the minimum
     - high
     - a slope stage on a 5.4 pF tap beside the level stage, its own coupling onto gp, peak currents limited by 75:1 mirrors
     - loadstep rows droop and overshoot at every corner (118.4 mV worst, fast_hot) and droop_mismatch and overshoot_mismatch at tt; gate_lift prints the delay to the gate's first 20 mV rise (8.4 to 9.9 ns, a stretch row against the 5 ns budget, unmet)
   * - the clamp's knee was misstated and had no mismatch margin, and it set both the VAUX-first peak and the 10 Hz loop gain
     - high
     - a dropout sense that lowers the knee while VIN is near VOUT, the offset on rppd, replica and diode four times larger
     - startup rows at every corner, startup_peak_mismatch (12 samples at tt) and loop_gain_10hz_mismatch (20 samples at fast_hot)
   * - a 1 µs VIN ramp with VAUX up lets VOUT follow VIN to 1.45 to 1.50 V
     - high
     - the dropout sense holds the gate near its light-load level while VIN is near VOUT
     - startup_fast_peak and startup_fast_final, 1 µs ramps in both orders; 100 µs ramps run once and recorded in the design notes
   * - the spike path's bias nodes are charge-pumped by a train of load edges
     - medium
     - the push-pull bias diodes run at ten times the output devices' idle
     - loadtrain rows train_droop and train_overshoot at every corner
   * - gp and gn swing beyond the rails, where a junction would clip the drive
     - medium
     - gp and gn touch only gate poly, resistor poly and MIM plates
     - loadstep rows gp_room and gn_low at 0.4 V beyond the rails, on the extracted core; gate_nets reads the extracted push-pull netlist and counts every terminal on gp and gn that is not a MOS gate, a resistor end or a MIM plate (rows gp_junctions and gn_junctions, zero)
   * - the EA's output branch leaves saturation at the 20 mA gate at slow process and 110 °C
     - medium
     - wider loads and cascodes, the PMOS cascode bias moved up
     - ea_block rows ea_headroom at every corner and ea_headroom_slow_hot; the 10 Hz loop-gain loss at that crossing was the clamp's and is held by the clamp's rows and the crossings record
   * - pending rows that were not true
     - medium
     - each row carries the figure, corner and run that hold
     - signoff/pending read against the runs of the CI that lands it
   * - a device-current probe inside a drawn block voids once its extraction is simulated
     - high
     - the spike block bench reads its currents at block pins (the output devices have their own supply pins vdrv and gdrv), and in-loop figures read labelled nets only
     - spike_block rows, read at pins with the extracted SVSA and push-pull; loadstep reads the labelled nets gp and gn of the extracted push-pull; every bench runs with the layout keys in
   * - schematic corners and the drawn core did not fit one piece of work
     - medium
     - the corners are closed on the schematic first, and the core is drawn next
     - the order of the work; the core is now drawn, and its DRC, LVS and one row each are held by signoff/ea.toml, svsa.toml and pushpull.toml
   * - a voltage-mode SVSA is linear in the first 5 ns and gives about 0.1 V where about 0.3 V is needed
     - high
     - the slope stage answers C dV/dt of the tap rather than the integrated sense voltage
     - spike_block replays the loop's own fast_hot sense waveform; loadstep's gate_lift
   * - a circuit fault planted in a drawn block moves no figure
     - medium
     - the fault that must move a model figure goes in the divider
     - the drawn EA's own fault is a layout slip, a drain via of the input pair left out (tests/faults/ea_pair_drain_via.patch), which signoff/ea.toml redraws and its LVS catches; the fault of fb and vref swapped is planted in picorail.spice, the level above the drawn blocks. One divider unit at half width (tests/faults/divider_unit_half_width.patch) moves the model's largest trim step from 0.28 to 0.51% and fails model_step_max
   * - a mismatch row with no corners runs at tt, while the 10 Hz loop gain's margin is thinnest at fast_hot
     - medium
     - that row's samples run at fast_hot, the start-up peak's at tt
     - loop_gain_10hz_mismatch and startup_peak_mismatch

Review of the plan for the whole macro
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - the pass device's vias and metal stand in the 20 mA path, about 0.9 Ω a side at 50 vias a level (1.9 Ω at the largest via resistance), and a capacitance-only extraction hides them
     - medium
     - vias set from resistance (at least 576 on each via level and 144 TopVia1 a side), the pass device extracted with resistance in its own configuration, and the pin-to-finger resistance carried into the whole regulator as one lumped resistor a side
     - signoff/pass.toml row pass_pin_drop at every corner (2.45 mV at 20 mA against 5 mV); tests/faults/pass_far_rows_vias.patch, which leaves the three rows farthest from each bus on their Via2 cuts alone, fails it at 6.68 mV; the load step and load train at every corner simulate the lumped resistors
   * - power-good reads good while VAUX is missing, since a VAUX-powered pull-down is off
     - high
     - a pull-down held on from the higher of VIN and VAUX, released only by a VAUX-powered good
     - comes with power-good, which is not built; held on the pending list (row modes)
   * - every collapse of VOUT loses the trim code held by the register on VOUT
     - high
     - a detector on VAUX holds the register's internal reset while VOUT is below about 0.9 V and releases it above about 1.05 V, only with VAUX above its lockout and en high; the register's latches pass the pins while it is held and keep them at its release; pg's part comes with power-good
     - the modes bench at every corner (power-up, brown-out to 0.5 V and collapse to 0 V for 5 µs each, en low for 1 ms and high, at codes 0 and 31) reads back the code after each event (rows mode_code_*) and VOUT against that code's target (mode_vout_error); in the CI run of d253146 (`taskset -c 2-7 bash .ci/run` on a clean clone) every code read back was the one on the pins at the three corners and VOUT was within 0.034% of its target; the reload row (code 31, VIN removed and restored) read at most 0.046%, and the no-reload fault's patch failed it at 3.97%
   * - CI no longer fits a 2-core machine (75 minutes before the rest was drawn, against 100)
     - medium to high
     - the block configurations run beside the whole regulator's, the simulated divider carries no dummy resistors and its wiring capacitors are folded to gnd per net, the pass device's merged netlist carries one device and two resistors, and the trim bench simulates each die's trim search once for its four check conditions
     - whole runs of 4e92bdd on clean clones, at once on disjoint cores: 2015 s on 6 cores and 5296 s on 2 (`taskset -c 0,1 bash .ci/run`), 11.7 minutes inside the 100 minutes with the macro's configuration added, recorded in the README
   * - the routed register is not the netlist that Yosys writes, so the macro's LVS cannot match it
     - medium
     - the register's SPICE is written from the flow's final Verilog and serves the regulator, the macro's LVS and the register's transistor-level run
     - `make netlist` writes it into build/trim_reg (19 buf_1, 5 dfrbpq_1, 1 inv_1 and 6 inv_2, fill cells dropped); in the CI run of 4e92bdd (`taskset -c 2-7 bash .ci/run` on a clean clone) the LVS of the whole macro in signoff/macro.toml matched it, and picorail.toml's trim rows (0.142 to 0.147% after trim), reload (at most 0.009%) and startup_code31 (1.254 V, code 31 read back) ran on it
   * - six stacked pass rows with a ring only outside leave the middle fingers about 30 µm from a substrate tie
     - low
     - tie strips between the pairs of pass rows
     - layout_rules row lu_b_pass (zero)

Review of the plan for the modes
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - the reload and trim_rst_n fight: dc makes code 16 with trim_rst_n low and 00000 on the pins, and a reload after any reset would leave it at code 0
     - high
     - trim_rst_n low clears the latches to 16 and blocks the reload; released with VOUT up and trim_load low it loads nothing, released while the internal reset is held or trim_load is high it lets the pins' code in; the reload happens only at the internal reset's release; benches that mean code 16 put 10000 on the pins with trim_rst_n high
     - dc and the trim bench print the code read back (rows dc_code, trim_untrimmed_code and trim_code_read, 16); the Icarus benches release the internal reset before, during and after trim_rst_n low (make logic-test, 0 failures); no bench releases trim_rst_n while the internal reset is held
   * - a reset at the cells' lowest characterised voltage fires on every load step, and a release from vref alone fires early in the VIN-first start-up
     - high
     - trip near 0.9 V with no filter and release near 1.05 V, both ratios of vref, only with VAUX above its lockout; the reload shown on transistors at slow_cold at the release level
     - rows detector_trip, detector_release and vaux_lockout at every corner; train_reset (the reset line through the load train at code 0, never asserted) at every corner; startup_vin_first_code (VIN first at slow_cold, code 31 read back, VOUT printed at the release); the register's transistor-level run reloads at 1.0 V, mos_ss and −20 °C (make logic-spice); in the CI run of d253146 (`taskset -c 2-7 bash .ci/run` on a clean clone) the trip read 0.900 to 0.907 V, the release 1.054 to 1.065 V and the lockout 2.507 to 2.582 V, the reset was never asserted through the load train, and the VIN-first start-up at slow_cold read back 31 with VOUT at 1.200 V at the release
   * - pg cannot stay low from 0 V through a diode-OR, which leaves a pn drop in its gate drive
     - medium
     - comes with power-good
     - held on the pending list (row modes)
   * - an ideal bias source across a cut ibias pin drives it thousands of volts high or through a well diode
     - medium
     - the mode benches feed ibias from an hv PMOS mirror on VAUX with its reference leg counted apart; the switch in the ibias path is an hv NMOS with its gate at VAUX
     - the modes bench prints the pin's voltage and current with en low at every corner (row off_ibias_pin at tt) and wakes from that state; in the CI run of d253146 (`taskset -c 2-7 bash .ci/run` on a clean clone) the pin stood at VAUX with 3.3 pA at tt (20.4 pA at fast_hot), both rails and the pin drew 0.0051 µA at tt (0.146 µA at fast_hot), and the wake took at most 1.68 µs
   * - separate mode benches at three corners would break the 2-core CI budget
     - medium
     - one chained transient a corner prints every mode figure, timed at tt before its rows were written; the register's output gates were dropped and the detector's series tail units became single devices, which made every whole-regulator run cheaper
     - the README's wall times, the 2-core one under 100 minutes: the CI run of d253146 took 4966 s (82.8 minutes) on 2 cores (`taskset -c 0,1 bash .ci/run`) and 2144 s on 6 beside it; alone on 8 cores the run of aadfae3 took 1895 s, over the 30 minutes, with the modes bench's runs last, and the run of 1468c7a, with the mode rows first of the project's own, took 1737 s (29.0 minutes), with the same figures
   * - the load step's mismatch rows draw their samples at tt, where the margin is widest
     - medium
     - droop_mismatch and overshoot_mismatch draw their 8 samples at fast_hot
     - the rows themselves; in the CI run of d253146 (`taskset -c 2-7 bash .ci/run` on a clean clone) the droop spread from 125.5 to 128.8 mV and the overshoot from 109.8 to 143.3 mV (sigma 11.2 mV), both met

Trimmed error budget
--------------------

============================================ ==========
Term                                          Budget
============================================ ==========
quantization, half of a 3.1 mV step           1.6 mV
offset drift over temperature                 2.0 mV
load and line                                 0.5 mV
push-pull imbalance through the EA's gm       0.3 mV
VAUX from 3.0 to 3.6 V after a trim at 3.3 V  1.0 mV
total, against the 6 mV of the limit          5.4 mV
============================================ ==========
