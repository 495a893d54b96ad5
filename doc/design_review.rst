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
     - Not built yet. The core's layout and a configuration of kind analog, with DRC, LVS and the
       phase_margin row on the extracted core at every corner and load, come with the layout.
     - Listed in signoff/pending as core_layout and core_analog_config.
