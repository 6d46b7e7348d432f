Design review of the plan
=========================

The plan was reviewed twice before the circuit was built, the first circuit
and the drawn core were each reviewed after they landed, and the plan for the
whole macro was read before it was drawn. The first review
worked its cases by hand from the kit's model cards, the second by reading
the plan and the specification, and neither ran a simulation. The project
carries a fix for each finding, and the last column names the bench and row
that covers it. Every row named here runs in ``signoff run`` in CI,
met or listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A five-transistor OTA with a PMOS pair cannot pull its output above
       its tail node, so it cannot hold the core mirror gate near
       VDD - VSG at the fast corner, 125 C, and where it can, VG follows VDD
       and the current moves 7 to 15 % over the supply range.
     - serious
     - The OTA drives VX, the gate of the level shift MNLS (sized like the
       OTA load at the same current density), which feeds the diode MPD
       that sets VG. The non-inverting input is VA. The VG pole is part of
       the loop budget.
     - func (func_corners_low, func_corners_high), drift (drift_high,
       drift_low at 1.62 and 1.98 V), loop (phase_margin)
   * - R2
     - Output mirror devices of 300 um2 in weak inversion differ by 0.6 %
       at one sigma, so an output 3.5 sigma high on a code half an LSB high
       misses the 3 % after-trim limit.
     - serious
     - Five weak-inversion devices of about 1,600 um2 each, with the input
       cascoded like the outputs.
     - trim (trim_accuracy_low, trim_accuracy_high, 30 samples at three
       corners)
   * - R3
     - With 50 base units the code-31 current is only 1.23 times the
       code-16 current, so a slow part 20 % low cannot be trimmed up to
       100 nA.
     - serious
     - 38 base units and code 16 at 100 to 104 nA at tt. The range then
       covers -20.6 % to +38.5 % of the code-16 current.
     - trim (trim_range_low, trim_range_high), func (func_typical_low,
       func_typical_high)
   * - R4
     - A start-up turn-off that senses VA must trip so low for the hot slow
       case that it releases at a third of the final current when cold,
       where the loop's restoring voltage is below an OTA offset, so a
       second stable state exists.
     - serious
     - The turn-off senses the current of Q2 rather than VA. A comparator
       on the drop across R1 (near zero in the dead zone, 45 to 71 mV in
       operation) trips at about 23 mV, a fixed share of the PTAT voltage
       at every temperature, and its tail follows the core current. Above
       the trip the start-up device is off (VSG within 40 mV of zero).
     - startup (startup_time at both ramps, the project's
       startup_mismatch and startup_mismatch_final rows with 10 samples
       at the slow corner and 1 ms), trim rows with their per-sample
       operating points
   * - R5
     - Swapping the OTA inputs can latch the macro at high current, which
       passes func_typical_low, so that planted fault would not be caught.
     - serious
     - The planted fault builds the MSB segment from 8 units instead of
       16, so code 16 gives about 85 % of its current. The project row
       func_typical_error bounds the largest distance from 100 nA in
       either direction.
     - the msb_eight_units fault against func_typical_low,
       func_typical_error
   * - R6
     - About 20 pF of output-mirror gates charged by 91 nA alone take
       over 100 us at the slow corner.
     - serious
     - The start-up charges the gate line. While it overdrives the core,
       the trim bank delivers tens of microamperes into IIN, and the gate
       line, now the input's own diode node through a wide-swing cascode,
       is past its final voltage within microseconds.
     - startup (startup_time at the slow corner, both ramps)
   * - R7
     - With its n-well on the tail, the lvt pair at the fast corner,
       125 C loses its drain voltage and runs in triode.
     - serious
     - n-well on VDD, OTA load and MNLS at W/L of at least 8, so the load
       VGS stays near threshold plus 0.17 V.
     - loop (phase_margin at 125 C), drift (drift_high, drift_low at the
       fast corner)
   * - R8
     - The offset budget counted only the input pair, so the untrimmed
       spread was understated by about 1 %.
     - minor
     - The load's share is carried into the range and drift budgets. The
       load is not made larger, to keep its mirror pole high.
     - trim (trim_range_low, trim_range_high with samples)
   * - R9
     - Junction leakage of 81 unit drains on IOUT at 125 C adds 0.9 to
       2.7 % to every output, and the 27 C trim cannot see it.
     - minor
     - Drain switching leaves only five minimum switch drains and the
       base units on IOUT. Cut-off replicas in kumra_leak return the
       switch leakage.
     - drift (drift_high at the fast corner)
   * - R10
     - At the slow corner the supply ends exactly at 1.62 V, so a crossing
       of 1.62 V measured at the pin may never happen.
     - minor
     - The start-up bench computes t0 = ramp x 1.62 / vdd.
     - startup (startup_time at the slow corner)
   * - R11
     - ngspice keeps a failed measurement's old value, and Tcl's number
       test accepts NaN and Inf, so the trim procedure could compute a
       code from a stale or non-finite value.
     - minor
     - The trim bench clears its result before each code, and the
       procedure rejects non-finite, non-positive and repeated values.
     - tcltests (test_trim_errors.tcl, test_ngspice_output.tcl), trim and
       drift benches

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up bench compares each output with its own final value,
       so a sample held in the dead zone (say at 35 nA), or stuck near
       zero, is flat and passes with a settle time of 0.
     - serious
     - The start-up bench also prints the lowest and highest final
       output current, and reports the whole 500 us window as its settle
       time when a final current lies outside 70 to 130 nA.
     - startup (startup_final_low, startup_final_high at both ramps, and
       startup_mismatch, startup_mismatch_final_low,
       startup_mismatch_final_high with 10 samples at the slow corner)
   * - S2
     - The gate-line follower closes a second loop through the mirror
       input device, with about 6 degrees of phase margin for 1 pF on IIN
       and 20 pF on the gate line, and no bench showed its stability.
     - serious
     - A follower compensated with 9.8 pF from IIN to the gate line held
       70 degrees of margin but took 437 us to settle in the macro, so it
       was removed. The gate line is the input device's own diode node
       through its cascode, a single pole near 7 us with no second loop,
       and the start-up charges it.
     - startup (startup_time at every corner and both ramps),
       func (func_typical_low, func_typical_high)

Review of the first circuit
---------------------------

The first circuit was run outside the signed-off corners (crossings, the
skewed corners, supply events, ripple and 300 mismatch samples) and its
changed parts were read again. Each finding below has a fix in the circuit
as built and a row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At fs, 1.62 V, 125 C the OTA input pair keeps 14 mV of drain
       voltage, the loop gain falls below 0 dB and the untrimmed output
       is 142.7 nA, with +19.8 % of drift after trim.
     - serious
     - Pair W/L 286 instead of 870, a low-threshold load and level shift
       at W/L 39 and 94, and 28 tail units. The pair keeps at least
       100 mV at every process corner at 125 C and 1.62 V.
     - the skew corner in the lock, on which every row runs; the
       project's row pair_headroom (func.pair_vsd_mv) at every corner;
       the crossings record
   * - C2
     - At zero drop across R1 the start-up comparator can hold the
       start-up device off in some mismatch samples at the slow corner,
       so the dead zone is a second stable state.
     - serious
     - The comparator compares the VB-side share of its pair with the
       VE-side share, each through its own mirror, so the tail and the
       core current cancel. It releases at n Vt ln(8/5), 25.5 mV at the
       slow corner, with a sigma of 4.2 mV over 30 samples, and two core
       units into each mirror keep it answering within about 20 us in the
       dead zone.
     - the project's rows startup_dead_zone_drive
       (startup_dead.startup_vsg_frac, 30 samples at the slow and skew
       corners) and startup_trip_spread (sigma of startup_dead.trip_mv)
   * - C3
     - A supply dip to 0.4 or 0.6 V at the slow corner takes 135 to
       179 us to recover, because VX and SG hold their charge.
     - serious
     - The comparator's output QB is high for a start and is carried up
       with the supply by CQB (8 x 8 um) and the PMOS drain junctions, so
       every return from a dip below the junction clamp starts the core
       again, even while VG, risen with the supply, leaves the comparator's
       bias nearly off. The start-up current is limited to 0.2 to 0.4 uA
       by RSU.
     - the project's rows brownout_recovery and brownout_shift at every
       corner
   * - C4
     - The phase margin is 56.4 degrees at worst on the schematic and
       falls below 55 with 50 % more wire load.
     - serious
     - A zero resistor of about 0.33 MOhm in series with the VX
       capacitor, and CVA on VA. The margin is at least 67 degrees with
       the drawn leaves extracted.
     - phase_margin (locked) and the project's phase_margin_design (at
       least 62 degrees) on the extracted leaves; the crossings record
   * - C5
     - The 70 x 70 um MIM on VX cannot be drawn, because the kit's
       generator clamps a unit to 30 x 30 um.
     - serious
     - Eight equal units of 25 x 25 um in the schematic and the layout.
     - lvs of kumra_ota and of kumra_bias, phase_margin on the
       extracted leaves
   * - C6
     - 50 mV peak to peak of 1 MHz supply ripple lowers every output by
       0.7 to 1.7 %.
     - serious
     - The ripple reached VA through the pair's gate-to-well capacitance
       and the mirror array's wiring, and Q1 and Q2 rectified their
       emitters' unequal shares. The smaller pair of C1 couples a third as
       much, and CVA (VA to VSS, about 1 pF) and CVE (VE to VDD, about
       0.2 pF) give both emitters the same share. The shift is at most
       0.21 % with the drawn leaves extracted.
     - the project's row ripple_shift (ripple.shift_pct, at most 0.5 %)
       at every corner; the crossings record
   * - C7
     - A 1 us supply step from 1.62 to 1.98 V fires the start-up again
       and moves the outputs by 70 to 100 % for tens of microseconds.
     - minor
     - SG is held at VDD by 16 core units, not by a capacitor to VSS, so a
       fast supply rise leaves the start-up device off.
     - the brownout bench's supply step, in brownout_recovery and
       brownout_shift
   * - C8
     - An output held at 0 V lowers the other three by about 17 % while
       it is held.
     - minor
     - None in this circuit. The cascode bias leg is shared by the four
       outputs.
     - the rail bench of the datasheet's curves (benches/rail.sp), whose
       figures the datasheet states
   * - C9
     - The start-up time is 82 to 104 us at some corners and crossings,
       and the gate line is charged by the trim current.
     - minor
     - A precharge in kumra_mirror drives the gate line toward a
       replica's level with a current capped at a few microamperes, and
       stops as the line arrives. doc/mirror.rst describes how the line
       is charged.
     - startup_time (locked, at most 100 us) and the crossings record
       (startup_time_design, at most 75 us)
   * - C10
     - The leaf schematics are device lists with net labels, so the
       topology cannot be read from the drawing.
     - minor
     - Every leaf schematic is redrawn with wires, the signal flowing left
       to right and the reasons for the sizes beside the devices. The
       netlists are unchanged.
     - the datasheet's schematic figure of the core and OTA, and LVS of
       kumra_bias against the netlists of the redrawn leaves

Review of the drawn core
------------------------

The drawn core was run outside CI on its extracted leaves (supply events,
ripple, the loop at the crossings, the trim procedure at the resistor
crossings with samples, drift at codes 0 and 31, temperatures from -40 to
175 C), and its netlists, scripts, benches, model and documents were read
again. Each finding has a fix in the macro as built and a row or run that
covers it. The serious ones are covered by rows that run in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff with resistors high, 2 of 30 samples keep 0.79 and 0.90 LSB
       between 100 nA and code 31, because the range of 38 base units
       spans code-16 currents in a ratio of only 1.74.
     - serious
     - 33 base units on core branches of 48 units, so every unit copied
       from VG carries 12.5 % more and code 16 sits at 103.6 nA at tt. The
       narrow margin keeps 3.05 LSB at 3 sigma at fast_res_high and
       1.57 LSB at ss with resistors low.
     - the fifth corner fast_res_high in the lock; trim_range_low,
       trim_range_high, trim_accuracy_low, trim_accuracy_high (30 samples
       at tt) and the project's trim_*_corners rows (30 samples at the
       other four corners); the crossings record (ss with resistors low,
       sf and fs); the yield record over the five corners
   * - D2
     - The code enters the model only as a factor on the whole current,
       which cancels from each code's own drift, so the model's drift over
       every code cannot see the code, and no transistor run covers codes
       0 and 31 over temperature.
     - serious
     - The drift bench sweeps codes 0 and 31 after the trimmed code in the
       same session. The model carries a temperature coefficient of the
       switched units against the base units and junction leakage per
       switched unit and per off switch, fitted from block runs at codes 0
       and 31, and is compared with the transistors at codes 0, 16 and 31.
     - drift_code0_high, drift_code0_low, drift_code31_high,
       drift_code31_low at every corner and supply; model_agreement (worst
       of the three codes); model_drift_high, model_drift_low
   * - D3
     - The start-up comparator re-arms 52 to 157 us after the core reaches
       its dead zone, because its bias collapses with the core current and
       its output node carries CQB.
     - serious
     - The comparator drives a small node QA with no capacitor, and a gain
       stage charges QB and CQB from VDD and empties QB once the core runs.
       It re-arms in at most 33.1 us from the start of the fall.
     - startup_rearm (every corner) and startup_rearm_mismatch (30 samples
       at slow, skew and fast_res_high), at most 50 us; the crossings record
   * - D4
     - startup_mismatch and its final-current rows run at the 1 ms ramp,
       where the outputs have settled before the supply reaches 1.62 V, so
       they read 0 in every sample and cannot fail.
     - serious
     - startup_mismatch runs at the 10 us ramp, and its final-current rows
       at both ramps.
     - startup_mismatch, startup_mismatch_final_low,
       startup_mismatch_final_high (10 samples at slow); startup_time_design
       stays the project's 75 us target, pending at fast_res_high with its
       figure
   * - D5
     - kumra_bias has its ports inside the block, so an integrator would
       have to route into it.
     - minor
     - The output mirror is drawn, and the macro kumra places kumra_bias and
       kumra_mirror with every pin on its edge and a LEF view written by
       Magic.
     - drc, lvs and lef of kumra_macro; macro_output_compliance on its flat
       extraction; the project's LEF test of pin sides in make test
   * - D6
     - The datasheet's drift row gives the figure without mismatch.
     - minor
     - The datasheet states the drift with mismatch from the crossings
       record beside the figure without it.
     - the crossings record (drift with 20 samples at fast and skew)
   * - D7
     - Stale figures: the start-up replica's geometry, the mirror input
       voltage and the comparator trip.
     - minor
     - Corrected from runs named beside them (Trim bank and leakage
       compensation, Bias generator).
     - the documents' named runs
   * - D8
     - The documents credit the leakage replicas with the trimmed current's
       hold at 125 C, which the figures do not support.
     - minor
     - The replicas' contribution is stated as measured, with and without
       them at 125 and 150 C at the fast corner, and the project's overview says what
       they do and no more.
     - the replicas bench of make curves (Trim bank and leakage
       compensation, Leakage replicas in the macro)
   * - D9
     - Cold at 1.98 V the start-up re-fires every 20 us after a dip: its
       pulse overdrives the core, which then sags below the trip.
     - serious
     - Start-up current cut by 41 RSU segments; faster release.
     - brownout_recovery_cold, overdrive_recovery, overdrive_recovery_cold
