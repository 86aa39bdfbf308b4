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
     - not built yet, pending with the layout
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
