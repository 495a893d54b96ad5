====================
Donbia design review
====================

1. Findings on the plan
=======================

The plan was reviewed before any circuit existed (Donbia design review, section 1). Each finding is listed
below with the fix that the circuit carries and the run that shows it now. A run named
``stability tt`` is ``signoff sim signoff/donbia.toml stability --corner tt``; the figures are from the
schematic. The corner row is the locked or project row that will show the finding at its corner once the
corners are closed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run
   * - R1
     - high
     - ss_cold, 1.438 V, 20 mA: a plain follower cannot take GATE below about 0.9 V, so the pass device
       cannot carry 20 mA.
     - Pull-down assist pfet from VIN, driven by EA_OUT, feeding the shunt diode directly (not through the
       follower's HOLD switch, design failure 4). GATE floor 0.325 V at ss_cold.
     - Now: dropout tt, 112 mV with GATE 0.092 V at the dropout point. Corner: dropout and
       vout_calibrated at ss_cold and ss_hot.
   * - R2
     - high
     - ff_hot, 1.95 V, 50 uA: GATE stops short of VIN and the pass device leaks more than the load.
     - Pass device at L 0.5 um (15 uA with GATE at VIN, design failure 3) and a weak follower, so GATE
       reaches VIN - 0.026 V (buffer DC run at ff_hot).
     - Now: stability tt at 50 uA, GATE 1.507 V against VIN 1.8 V with VOUT regulated. Corner:
       vout_calibrated and quiescent_current at ff_hot.
   * - R3
     - high
     - Mid-load damping of the current-buffer loop too low for 45 degrees.
     - The loop is cut at EA_OUT (case 2 below), where the Cc design gave 10 to 39 degrees. Cc is replaced
       by a series Rz-Cz (1 MOhm, 60 pF) from EA_OUT to VIN, so the loop falls at 20 dB a decade through
       its crossing (design failures 5 and 6).
     - Now: stability tt, 74.9 degrees at 50 uA (9.0 kHz) and 58.7 degrees at 20 mA (1.15 MHz), the
       lowest of eight loads. Corner: phase_margin at every corner.
   * - R4
     - high
     - ss_cold, 1.5 V, 1 mA: start-up over 80 us with a weak pass device and a long search.
     - Pass device for 46 mA saturated at ss_cold, GATE 0.35 V. Search of two cycles a bit with EQ.
     - Now: startup tt at 1.5 V, 47.3 us, search over at 36.0 us, 1.188 V crossed at 48.1 us. Corner:
       startup at ss_cold.
   * - R5
     - medium
     - Dropout judged at 1.45 V instead of 1.438 V.
     - Pass device sized at 1.438 V and 1.188 V (24 mA at ss_cold, 20 % above 20 mA).
     - dropout at every corner.
   * - R6
     - medium
     - Gate pole below five times the unity gain with a 1/1000 replica.
     - Replica 1/250 (7.6 um at L 0.5 um), mirrored 1:1 into GATE.
     - buffer_loop tt, gate pole 1.16 MHz at 50 uA and 10.5 MHz at 20 mA, against loop crossings of
       9.0 kHz and 1.15 MHz in stability tt.
   * - R7
     - medium
     - EN tied to VIN: the search starts before the bias is up.
     - BIAS_OK from the bias block's power-on detector is combined with EN in the controller's reset,
       and the 12-cycle wait follows (case 1 below).
     - bias_startup tt (7.2 us); en_tied tt; row por_en_tied.
   * - R8
     - medium
     - Restart under 20 mA: current from the compensation capacitor into the folding node during the
       search is trimmed out as offset.
     - No capacitor reaches the folding node any more. The Rz-Cz network at EA_OUT is opened during CAL,
       and its plate is held by its own diode pair until READY.
     - restart tt; rows restart_error and restart_code.
   * - R9
     - low
     - Output-error budget at ss_cold, 10 mA, with the calibration residue and the divider mismatch.
     - Divider legs of eight 371 um2 segments (2964 um2 a leg), trim step 0.518 mV at tt. THRESHOLD
       still sits above the regulating range of EA_OUT at tt (1.17 V against 0.71 to 1.01 V). The whole
       output error at tt, residue included, is 0.58 mV (startup tt) and 2.46 mV (regulation tt); moving
       THRESHOLD inside the range is left to the corner work.
     - vout_calibrated at ss_cold; trim_step at every corner; vout_calibrated_mismatch (not built yet).

2. Cases from the second review
===============================

The cases below were found by reading the plan. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Finding
     - Resolution
     - Run or row
   * - 1
     - With EN tied to VIN the controller was reset only by a low EN, which never comes.
     - Fixed. The bias block's power-on detector asserts BIAS_OK above about 1.40 V of input with the
       bias running, and the controller is held in reset while EN and BIAS_OK are not both high.
     - en_tied tt: reset released at 77.7 us with VIN at 1.398 V, search over at 103 us at 1.8 V,
       error 0.54 mV. Row por_en_tied.
   * - 2
     - A phase margin measured at FB leaves the Cc loop closed.
     - Fixed. The stability bench injects at EA_OUT (Middlebrook's voltage and current injection), where
       the divider path and the compensation path are both broken, and the compensation was redesigned
       against that cut (R3 above).
     - stability tt, 58.7 to 85.2 degrees over eight loads.
   * - 3
     - On restart a floating Cc plate goes below ground and leaks into the folding node.
     - Fixed. The capacitor to VOUT is gone. The Rz-Cz network at EA_OUT is opened during CAL, and its
       plate is held by its own diode pair until READY, so nothing that follows VOUT reaches the amplifier
       during the search.
     - restart tt: code 31 before and after, error 1.85 mV at 20 mA. Rows restart_error and
       restart_code.
   * - 4
     - No configuration checks the drawn core, so phase margin passes on the schematic.
     - Fixed. The core is drawn (layout/core.py), and signoff/core.toml, of kind analog, runs DRC, LVS and
       a capacitance extraction and holds the phase_margin row on the extracted core at every corner and
       load. signoff/donbia.toml gives every bench that instantiates core the same extracted netlist.
     - signoff run signoff/core.toml, row phase_margin at 45 degrees or more.

3. Findings on the first circuit
================================

The first whole circuit was reviewed by reading every block and bench and by runs outside CI (Donbia design
review, section 3). Each finding is listed below with its fix and the run or row that shows it now. Runs are
``signoff sim signoff/donbia.toml BENCH --corner C`` unless another configuration is named, and simulate
the extracted core wherever the deck instantiates ``core``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 32 27

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run
   * - L1
     - high
     - The standard-Vt assist, referred to VIN, carried the diode current (10.5 uA at tt, 20 mA) while the
       follower carried 0.4 nA.
     - Follower XSF widened to w=4 l=0.5, fixed pull-up 3 uA. The assist is a standard-Vt pair that
       compares EA_OUT with FLOOR (0.22 V at tt) and steers a fixed 8 uA tail into its own diode and K = 24
       shunt. A ceiling pull-up turns on above CEIL (VIN less about 0.25 V) so GATE still reaches within
       13 mV of VIN at fs, 85 C, 1.95 V. Design failures 9 to 11.
     - buffer_loop tt: follower share 1.000 (50 uA), 1.000 (1 mA), 0.925 (20 mA), row follower_share.
       At ss_cold, 20 mA the share is 0.0005, because GATE (0.49 V) minus the EA_OUT floor is below the
       follower's VSG (lvt threshold 0.63 to 0.72 V there); the assist carries the gate by design.
   * - L2
     - high
     - A droop of VIN to 1.39 V under 20 mA reset the controller and lost the code.
     - The power-on detector switches to VIN/1.67 once BIAS_OK is high (falling threshold near 1.0 V,
       rising 1.41 V), with 2 pF on its divider tap as a filter.
     - droop at the four corners (1.5 V to 1.25 V and back, 20 mA): 0 resets, code unchanged. Rows
       droop_reset and droop_code. With the old detector the same bench gave a reset and a code moved by
       32. en_tied still releases at 1.41 V (row por_en_tied).
   * - L3
     - high
     - Figures read inside a 60 us Rz-Cz tail; the plate held 0.4 V away from the level the loop needed.
     - The plate hold copies the pass device and the new follower at their 1 mA current density and sinks
       eight fingers, so the plate leaves VIN during the ramp and waits within 20 mV of the 1 mA level
       (design failure 12). At other loads the plate starts from the 1 mA level and settles with Rz Cz
       after READY, as after a load step. Every bench reads after settling and prints its drift.
     - startup at the four corners: error at READY below 1 mV, drift at most 0.02 mV per 10 us. Rows
       startup_drift, regulation_drift, restart_drift and en_tied_drift (0.2 mV per 10 us). startup at
       ss_cold with the window 200 us later: 0.343 mV against 0.207 mV.
   * - L4
     - high
     - 47.3 deg at ff_hot, 50 uA on the schematic, no room for the extracted core.
     - The ceiling pull-up adds buffer gain near the top of EA_OUT, which lifts the light-load crossing
       to 5 to 6 kHz, above the 2.7 kHz zero. Rz and Cz are unchanged.
     - stability on the schematic: at least 58.7 deg at every corner and crossing (ss_cold with low-corner
       passives, 20 mA). On the extracted core: at least 58.0 deg at the four corners (signoff/core.toml,
       ss_cold, 20 mA) and 55.2 deg at the crossings (doc/crossings.md).
   * - L5
     - medium
     - The quiescent bench counted the charge of the output capacitor.
     - The current is read in regulation with the found code held, not in the start-up's tail, where the
       output capacitor fed the divider (design failure 50).
     - quiescent tt: 40.2 uA; rows quiescent_current and quiescent_window.
   * - L6
     - medium
     - Benches that replaced or underloaded a block.
     - buffer_loop is driven by the real amplifier and opened at GATE alone; bias_startup drives the core,
       pass device and divider; released.inc loads EA_OUT and THRESHOLD with the latch, STROBE low.
     - buffer_loop at ss_cold with low-corner passives and 20 mA gives a figure (crossings record);
       bias_startup at the four corners.
   * - L7
     - medium
     - The latch's decisions depended on the simulator's step.
     - Regeneration devices at minimum length, tail 0.42/1 um, and trtol=1 in every deck (design failure
       16).
     - latch_residual at the four corners: a quarter step either side of balance is decided right, both
       signs (row latch_residual).
   * - L8
     - medium
     - fs, 85 C, 1.95 V, 50 uA: the pass leakage held VOUT at 1.2049 V with 26 dB of loop gain.
     - The ceiling pull-up holds GATE at VIN less 13 mV.
     - stability at fs_hot_1v95 (crossings): VOUT 1.2007 V, loop gain 37.2 dB, 72.2 deg at 50 uA.
   * - L9
     - low
     - Calibration taken at THRESHOLD, above the regulating range of EA_OUT.
     - No change. The worst error with mismatch stays far below 7.5 mV, so THRESHOLD is not moved.
     - regulation tt with 8 samples: 0.46 to 1.49 mV; row function_mismatch (8 samples at tt).
   * - L10
     - low
     - Slow gate rise after a 20 to 0.1 mA release.
     - None. The load-step bench records the release for the model.
     - load_step tt prints the output against its value before the step 10, 50 and 200 us after the
       release: +12.8, +11.5 and -1.1 mV, with a peak deviation of 22.2 mV.

4. Findings on the signed-off regulator
=======================================

The regulator signed off at 77d1c62 was reviewed by reading its blocks and benches and by runs outside CI
(Donbia design review, section 4). Each finding is listed below with its fix, or the work that will carry it,
and the run or row that shows it now. Runs marked schematic use a copy of signoff/donbia.toml without the
core's layout key; the others simulate the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 32 27

   * - ID
     - Severity
     - Failing case
     - Fix, or the work that will carry it
     - Test or run
   * - M1
     - high
     - 0.1 to 20 mA step: the output stayed outside 2 mV of its 20 mA level for 150.8 us at tt, 113.5 us at
       ss_cold, 174.3 us at ss_hot and 110.5 us at ff_hot (load_step at 77d1c62 with a 390 us plateau,
       schematic), because the tail decayed with the fixed Rz-Cz zero (2.5 kHz at tt, 2.0 to 3.1 kHz over
       the corners).
     - Cz is split into Cs (4 pF) and Cb (76 pF). A cascoded current comparator with hysteresis switches
       Cb off once the replica share exceeds its sink, so the zero is 1.5 to 2.3 kHz at 50 uA and 28 to
       45 kHz at 20 mA while gm1 Rz stays. Design failures 27 to 30.
     - load_step on the extracted core in the sign-off run on 879c0f6: settle_2mv_us 13.37 us at tt, 9.78
       us at ss_cold, 15.36 us at ss_hot and 9.66 us at ff_hot, peak 21.6, 9.5, 18.4 and 16.8 mV (rows
       load_step_settle and load_step). stability, same run: zero 1396 to 2173 Hz at 50 uA and 24.2 to
       36.7 kHz at 20 mA (rows zero_light and zero_heavy); cb_switch_edges 2 at every corner; phase
       margin at least 58.2 deg at every corner and load.
   * - M2
     - high
     - 1.5 V, 20 mA: follower share 0.085 at tt, 0.047 at ss_hot and 0.0005 at ss_cold; the gate pole fell
       to 4.70 times the crossing at tt, 3.81 at ss_hot and 4.58 at ss_cold (10 mA).
     - The gate-side table is written in the buffer's comments. The shunt mirror is low-threshold, and the
       floor assist has a second tail mirrored from the replica with a clamp on GATE, so its current and
       the gate pole follow the load. The share cannot be closed at tt, ss_hot and ss_cold (design failure
       33) and stays pending there.
     - buffer_loop at 1.5 V, 20 mA (schematic, 5832d4d): share 0.081 at tt, 0.036 at ss_hot, 0.0004 at
       ss_cold and 0.632 at ff_hot; gate pole 4.94, 4.27, 7.21 and 9.06 MHz, 6.36, 5.95, 8.95 and 21.9
       times the crossing. Rows gate_pole_ratio and gate_pole_ratio_1v5 (lowest 5.34, ss_cold, 5 mA),
       follower_share at tt, 1.8 V (0.839 at 20 mA) and follower_share_1v5 (pending at tt, ss_hot and
       ss_cold). At the ss_cold crossing with low passives the ratio is 3.36 and the phase margin 42.6
       degrees (design failure 38).
   * - M3
     - medium
     - A clean-clone .ci/run took 33.5 minutes, 1427 s of it in the spec phase.
     - Every transient bench simulates what the new settling needs, written in its header, and the planted
       faults are aimed at short benches.
     - .ci/run on a clean clone of 879c0f6 with an empty HOME: 589 s on 8 cores (spec phase 515 s,
       faults 53 s). Each bench's simulated time is in its header.
   * - M4
     - medium
     - EN low leaves the bias, amplifier and buffer running (35.0 uA at tt, 125.9 uA at fs, 85 C, 1.95 V)
       and VOUT undefined.
     - Carried by the power-down mode (bias stopped, GATE at VIN, output discharged, code kept, wake-up
       with a soft start and no search), which is not built yet.
     - No row yet. The power-down and wake-up benches and their rows come with that mode.
   * - M5
     - low
     - benches/model_params.sh writes eleven decks from heredocs.
     - Not changed in this round. The switch points of Cb were added to the amplifier deck.
     - model_step and model_mismatch at tt.
   * - M6
     - low
     - Start-up inrush of 125.3 mA at tt, printed by nothing.
     - Carried by the wake-up work, whose soft start and inrush row come with the power-down mode.
     - No row yet. The start-up bench's inrush figure and the wake_inrush row come with that work.
   * - M7
     - low
     - model_mismatch with 100 samples misses sample 57, whose latch offset lies outside the latch deck's
       window.
     - Not changed in this round. The sign-off runs 20 samples, and every one is measured.
     - model_mismatch tt, 20 samples.

5. Findings on the revised plan
===============================

The plan revised after section 4 was reviewed by reading (Donbia design review, section 5). N1 to N3 concern
the power-down mode, which is not built yet, and N4 and N5 the work of section 4 above.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 32 27

   * - ID
     - Severity
     - Failing case
     - Fix, or the work that will carry it
     - Test or run
   * - N1
     - high
     - Stopping the bias in power-down drops BIAS_OK, which resets the controller and loses the code.
     - Carried by the power-down mode: VIN_OK from its own detector as the only reset with EN, and
       BIAS_RDY waited for, never a reset.
     - Not built yet, no row yet.
   * - N2
     - high
     - The detector's hysteresis string and comparator draw 2.0 uA against a 1 uA power-down budget.
     - Carried by the power-down mode: a detector on a bias of tens of nanoamperes, with the budget written
       per contributor.
     - Not built yet, no row yet.
   * - N3
     - high
     - A 30 us wake-up has no room for the bias, the synchroniser and the soft start at the slow corner.
     - Carried by the power-down mode: a 45 us wake-up with a 60 mA inrush, written as a time line at the
       slowest corner.
     - Not built yet, no row yet.
   * - N4
     - high
     - tt, 1.5 V, 20 mA: for GATE 0.60 V the follower would need EA_OUT at 0.07 V, below the amplifier's
       floor, and at ss_cold below ground.
     - The gate-side table (buffer_table at 1.5 V) is in the buffer's comments. Where it does not close,
       the replica-tailed floor assist carries the gate with the gate pole following the load.
     - buffer_table at 1.5 V (make buffer-table): gate floor 0.804 V against a needed GATE of 0.599 V at
       tt, 0.840 against 0.560 V at ss_hot, 0.962 against 0.487 V at ss_cold, and 0.672 against 0.704 V at
       ff_hot, where the table closes. Rows as for M2.
   * - N5
     - high
     - A fixed zero low enough for the lightest load leaves a time constant of 65 us or more.
     - The zero follows the load (M1), with gm1 Rz unchanged, so the crossing and the tail's amplitude stay
       and only its time constant falls to Rz Cs (4.4 us).
     - As M1: rows load_step_settle, zero_light and zero_heavy at every corner, and stability at every
       load and corner (phase margin 58.2 deg or more on the extracted core).

6. Findings on the load-following zero
======================================

The regulator with the single switched part of Cz was reviewed by reading and by runs outside CI (Donbia
design review, section 6). Figures named "extracted" are from signoff/core.toml on 333ba48, and the others
from ``signoff sim signoff/core.toml stability --schematic`` and ``signoff sim signoff/donbia.toml BENCH
--schematic`` on the same circuit, and the rows from ``make test`` on 8105080.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 32 27

   * - ID
     - Severity
     - Failing case
     - Fix, or the work that carries it
     - Test or run
   * - P1
     - high
     - ss, 1.5 V, -20 C, low passives, 5 mA: phase margin 42.55 deg on the extracted core, gate pole 3.36
       times the crossing, zero_light 2452 Hz.
     - The corner is the fifth corner of the locked limits. The comparator's sinks sat on bias_n and coupled
       the replica's signal into the folding sinks near the trip point (design failure 41); the segment
       comparators have their own bias leg. XRP2 copies three fifths of the replica current into GATE and
       XA1/XA2 are 12 um, so the gate pole rises with the load (design failure 47). Cz is 88 pF under light
       load.
     - phase_margin and phase_margin_states at five corners: 56.97 deg or more extracted (ff_hot, 2 mA),
       56.93 deg or more on the schematic (ss_hot, 800 uA, three segments open); gate_pole_ratio 6.39 or
       more (that corner, 20 mA); zero_light 2225 Hz extracted and 2342 Hz on the schematic there.
   * - P2
     - medium
     - Both circuit faults were caught on transistor rows.
     - The divider fault is aimed at vout_calibrated_model, the model fed the nominal blocks' parameters,
       one short run at tt.
     - [[fault]] divider_lower_unit_missing, row vout_calibrated_model.
   * - P3
     - medium
     - Start-up inrush of 178 mA at tt and 239 mA at ff_hot.
     - Carried by the power-down work: a soft start at start-up and wake-up, held to 60 mA.
     - Not built yet, no row yet.
   * - P4
     - low
     - buffer_loop found no crossing at ss, 1.95 V, -20 C, 50 uA.
     - The operating point search ended on a false point; the decks now start it from the running bias
       with more direct iterations, and stop when VOUT is more than 50 mV off (design failure 45).
     - make crossings, buffer_loop and stability at ss_cold_1v95, every load.
   * - P5
     - low
     - After a long hold at 20 mA the release overshoots and the open Cb's foot drifts.
     - The segments are held by a follower of the plate while open, so nothing drifts; the release still
       takes the light-load zero once the segments close (13.3, 12.6 and 1.3 mV at 10, 50 and 200 us at
       tt). Not a fault of any row.
     - load_step prints the release at 10, 50 and 200 us; cb_switch after 10 ms at 20 mA.

7. Findings on the switched compensation
========================================

The switched Cb, its comparator and the buffer's floor assist were reviewed by reading, with runs outside CI
(Donbia design review, section 7). Q4 and Q5 are carried by the work on the model at every corner and sample,
and Q6 by the current limit of the power-down work.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 32 27

   * - ID
     - Severity
     - Failing case
     - Fix, or the work that carries it
     - Test or run
   * - Q1
     - high
     - tt, 0.1 to 3.5 mA: within 2 mV only 150 us after the step, because the step ends below the switch's
       off point.
     - Cz is Cs and three segments of 48, 24 and 12 pF, opened near 0.3, 0.5 and 1.0 mA at tt and all open
       from 1.3 mA at every corner (design failure 42).
     - Rows load_step_settle, load_step_settle_2ma and load_step_settle_5ma at five corners, read against
       plateaus that drift 0.04 mV per 10 us or less (row load_step_plateau).
   * - Q2
     - medium
     - fs, 85 C, 1.95 V, 10 ms at 20 mA: Cb closed, opened and closed again, and VOUT rose 6.9 mV.
     - An open segment is held by a follower of the plate with long devices, within 7 mV of the plate
       (design failure 43).
     - cb_switch with 20 mA held for 10 ms: row cb_switch_edges_long_hold at ff_hot, and at fs, 85 C,
       1.95 V in make crossings; each closing moves VOUT by 0.25 mV or less.
   * - Q3
     - low
     - The plate copy before READY misses by 50 mV at sf, 1.5 V, -20 C: startup_drift 0.297 mV per 10 us.
     - The copy holds the plate until READY; at 1 mA two or three segments are open, so its miss decays with
       4 to 17 us. A follower of EA_OUT on the plate before READY was tried and dropped (design failure 46).
     - startup_drift at five corners and at sf_cold_1v5 in make crossings.
