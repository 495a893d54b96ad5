# Donbia

Donbia is a 1.2 V low-dropout regulator for the core rail of an inference-accelerator tile in SKY130. It
regulates from a 1.5 to 1.95 V input into a 1 uF output capacitor (20 mOhm ESR) and trims the offset of its
own error amplifier at every start-up, so the output is within 15 mV of 1.2 V. The pass device is driven by a
buffer with load-tracking shunt feedback (buffer impedance attenuation): a replica of the pass device sets
the buffer's pull-up current, so the gate pole rises with the load.

## 1. Block diagram

The amplifier, trim DAC and buffer form the core (blocks/core.sp). The controller runs the trim search and
reaches the analog blocks through kit buffer cells powered from VIN.

```
                  CAL, EQ                    HOLD
                     │                         │
  VREF ──────► ┌─────▼─────┐  EA_OUT   ┌───────▼────┐  GATE  ┌──────┐
               │ error_amp ├──┬───────►│ bia_buffer ├───────►│ pass ├──┬──► VOUT
  FB ────────► │ folded    │  │        │ follower,  │        └──────┘  │
               │ cascode   │  Rz       │ shunt,     │                  │
               └─▲───┬───┬─┘  │        │ replica    │            ┌─────▼─────┐
    folding nodes│   │   │    Cz─ VIN  └────────────┘            │ divider   │
               ┌─┴───┴┐ ┌▼──────┐ THRESHOLD                      │ R1=R2, Cff│
  TRIM[5:0] ──►│ trim │ │ latch │◄── CLK and STROBE_EN           └─────┬─────┘
               │ _dac │ └───┬───┘                                      │
               └──────┘     │ DECISION                                 └──► FB
                        ┌───▼──────┐
  CLK, EN ─────────────►│ ldo_ctrl ├──► TRIM[5:0], CAL, EQ, HOLD, STROBE_EN, READY
  BIAS_OK ─────────────►└──────────┘
  bias ──► currents for error_amp, trim_dac, bia_buffer, and BIAS_OK
```

The blocks are listed below, one subcircuit a file.

| Block      | File                 | Contents                                                                 |
|------------|----------------------|--------------------------------------------------------------------------|
| bias       | blocks/bias.sp       | beta multiplier, start-up, current outputs, power-on detector (BIAS_OK)   |
| error_amp  | blocks/error_amp.sp  | lvt folded cascode, CAL input switch, EQ switch, Rz-Cz compensation with Cz in a fixed part and three segments opened by the load, their comparators and follower |
| trim_dac   | blocks/trim_dac.sp   | six binary cells steering a unit of IB/60 between the folding nodes      |
| bia_buffer | blocks/bia_buffer.sp | follower with K = 8 shunt, floor assist with K = 24 shunt, ceiling pull-up, 1/250 pass replica mirrored into GATE at three fifths, HOLD pull-up |
| pass       | blocks/pass.sp       | pfet_01v8_lvt, 1900 um at L 0.5 um                                        |
| divider    | blocks/divider.sp    | res_high_po 120 kOhm legs, 1 pF Cff                                       |
| latch      | blocks/latch.sp      | StrongARM comparator with NAND output latch                              |
| control    | blocks/control.sp    | d_cosim controller (rtl/ldo_ctrl.sv), bridges, kit buf_2 and and2_1 cells |

## 2. Results

The figures below were made by `make test` (`signoff run` on signoff/core.toml and signoff/donbia.toml) on
commit 8105080, with the five locked corners, in 18.5 minutes on 8 cores. signoff/core.toml ended in SIGNOFF
PASS and signoff/donbia.toml in SIGNOFF OPEN, with one project row open in signoff/pending and recorded as
out of reach with three attempts (follower_share_1v5, below). Benches that instantiate `core` (start-up,
regulation, dropout, stability, load step, quiescent, supply rejection, restart, en_tied, droop, bias
start-up) simulate the extracted core, with the bias, pass device, divider, latch and controller drivers
from their schematics. The trim, buffer_loop, cb_switch, latch_residual and model_mismatch benches
instantiate the blocks themselves and stay on the schematic. The worst column names the corner of the worst
figure over tt, ss_cold, ss_hot, ff_hot and ss_cold_low_passives.

| Row               | Bench          | Figure at tt                     | Worst, corner                  | Limit           | Source      |
|-------------------|----------------|----------------------------------|--------------------------------|-----------------|-------------|
| function_tt       | startup        | 0.24 mV, code 31                 | 0.24 mV, tt                    | at most 15 mV   | extracted   |
| function          | startup        | 0.24 mV                          | 0.46 mV, ff_hot                | at most 15 mV   | extracted   |
| vout_calibrated   | regulation     | 0.65 mV, 1.5 V input             | 1.24 mV, ss_hot                | at most 15 mV   | extracted   |
| dropout           | dropout        | 107 mV at 20 mA                  | 126 mV, ss_cold                | at most 250 mV  | extracted   |
| phase_margin      | stability      | 66.0 deg (2 mA) to 83.3 deg      | 57.0 deg, ff_hot, 2 mA         | at least 45 deg | extracted   |
| load_step         | load_step      | 20.8 mV                          | 20.8 mV, tt                    | at most 60 mV   | extracted   |
| startup           | startup        | 47.6 us at 1.5 V input           | 51.9 us, ss_cold               | at most 80 us   | extracted   |
| quiescent_current | quiescent      | 40.2 uA in regulation, code 31   | (tt only)                      | at most 60 uA   | extracted   |
| psrr (stretch)    | psrr           | 42.8 dB at 100 kHz, 20 mA        | 35.1 dB, ss_cold_low_passives  | at least 30 dB  | extracted   |
| trim_step         | trim           | 0.518 mV                         | 0.597 mV, ff_hot               | at most 0.8 mV  | schematic   |
| trim_span         | model_mismatch | 0.086 sigma, 20 samples          | (tt only)                      | at most 0.2     | schematic   |
| offset_sigma (stretch) | model_mismatch | 1.35 mV sigma, 20 samples   | (tt only)                      | at most 3 mV    | schematic   |
| buffer_stability  | buffer_loop    | 74.5 deg (50 uA), 91.3 deg (20 mA) | 74.5 deg, tt, 50 uA          | at least 45 deg | schematic   |
| bias_startup      | bias_startup   | 7.2 us, into its consumers       | 8.0 us, ss_cold_low_passives   | at most 20 us   | extracted   |
| vout_calibrated_mismatch | model_mismatch | 20 of 20 within 15 mV, worst 1.19 mV | (tt only)          | at least 0.95   | model       |
| error_before_trim (stretch) | model_mismatch | 7.79 mV, 3 sigma of 20 samples | (tt only)            | at most 15 mV   | model       |
| model_agreement   | model_step     | 6.4 %, 19.48 mV against 20.81 mV | (tt only)                      | at most 15 %    | model       |
| logic_bench       | logic          | 0 of 34 cases failed             | (no corner)                    | at most 0       | logic       |
| logic_reset       | logic_reset    | 0 unknown output bits of 22      | (no corner)                    | at most 0       | logic       |
| flow_route        | flow           | 0 violations                     | (no corner)                    | at most 0       | flow        |
| flow_setup        | flow           | 396.5 ns, slow corner            | (no corner)                    | at least 0 ns   | flow        |
| flow_hold         | flow           | 0.18 ns, fast corner             | (no corner)                    | at least 0 ns   | flow        |

signoff/core.toml holds the phase margin on the extracted core alone: 56.97 deg at worst (ff_hot, 2 mA), and
57.32 deg at worst in the state with more segments open wherever a load lies in a threshold's hysteresis
(row phase_margin_states, ss_hot, 800 uA).

The project's own rows, from the reviews of the plan, of the first circuit, of the signed-off regulator and
of the load-following zero (Donbia design review, sections 3, 4, 6 and 7), are listed below with the same run.

| Row                    | Bench          | Figure at tt                     | Worst, corner                  | Limit             | Source    |
|------------------------|----------------|----------------------------------|--------------------------------|-------------------|-----------|
| vout_calibrated_model  | model_mismatch | 0.42 mV, code 31, nominal blocks | (tt only)                      | at most 15 mV     | model     |
| model_settle           | model_step     | 4.8 %, 11.24 us against 11.80 us | (tt only)                      | at most 15 %      | model     |
| load_step_settle       | load_step      | 11.8 us to 2 mV, 0.1 to 20 mA    | 13.9 us, ss_hot                | at most 20 us     | extracted |
| load_step_settle_2ma   | load_step      | 12.4 us, 0.1 to 2 mA             | 14.8 us, ss_hot                | at most 20 us     | extracted |
| load_step_settle_5ma   | load_step      | 10.6 us, 0.1 to 5 mA             | 13.4 us, ss_hot                | at most 20 us     | extracted |
| load_step_plateau      | load_step      | 0.013 mV per 10 us, 20 mA        | 0.052, ss_hot                  | at most 0.2       | extracted |
| load_step_plateau_part | load_step      | 0.007 (2 mA), 0.002 (5 mA)       | 0.030, ss_hot, 5 mA            | at most 0.2       | extracted |
| zero_light             | stability      | 1604 Hz at 50 uA                 | 2225 Hz, ss_cold_low_passives  | at most 2400 Hz   | extracted |
| zero_heavy             | stability      | 33.7 kHz at 20 mA                | 26.6 kHz, ss_hot               | at least 20 kHz   | extracted |
| cb_switch_edges        | cb_switch      | 2 edges of each segment          | 2, every corner                | exactly 2         | schematic |
| cb_switch_edges_long_hold | cb_switch   | (ff_hot only)                    | 2 of each segment, ff_hot      | exactly 2         | schematic |
| por_en_tied            | en_tied        | 0.24 mV, EN tied to VIN          | 0.44 mV, ff_hot                | at most 15 mV     | extracted |
| restart_error          | restart        | 0.47 mV at 20 mA                 | 0.87 mV, ss_cold               | at most 15 mV     | extracted |
| restart_code           | restart        | 0 codes                          | 0 codes                        | at most 1 code    | extracted |
| function_mismatch      | startup        | 0.05 to 0.59 mV, 8 samples       | (tt only)                      | at most 15 mV     | extracted |
| startup_drift          | startup        | 0.001 mV per 10 us               | 0.040, ss_cold_low_passives    | at most 0.2       | extracted |
| regulation_drift       | regulation     | 0.097 mV per 10 us               | 0.097, tt                      | at most 0.2       | extracted |
| restart_drift          | restart        | 0.003 mV per 10 us               | 0.003, tt                      | at most 0.2       | extracted |
| en_tied_drift          | en_tied        | 0 mV per 10 us                   | 0.053, ss_cold_low_passives    | at most 0.2       | extracted |
| droop_reset            | droop          | 0 resets, input 1.5 V to 1.25 V  | 0                              | at most 0         | extracted |
| droop_code             | droop          | 0 codes                          | 0                              | at most 0         | extracted |
| follower_share         | buffer_loop    | 1.000 (50 uA), 1.000 (1 mA), 0.864 (20 mA) | (tt only)            | at least 0.5      | schematic |
| follower_share_1v5     | buffer_loop    | 0.090 at 20 mA, 1.5 V input      | 0.0002, ss_cold_low_passives (out of reach) | at least 0.5 | schematic |
| gate_pole_ratio        | buffer_loop    | 34.4 at 20 mA                    | 6.39, ss_cold_low_passives, 20 mA | at least 5     | schematic |
| gate_pole_ratio_1v5    | buffer_loop    | 9.85 at 20 mA, 1.5 V input       | 9.85, tt (tt and ff_hot only)  | at least 5        | schematic |
| latch_residual         | latch_residual | 0 wrong decisions                | 0                              | at most 0         | schematic |

follower_share_1v5 is met at ff_hot (0.646) and missed at tt (0.090), ss_hot (0.042), ss_cold (0.0004) and
ss_cold_low_passives (0.0002), where the GATE that the pass device needs lies below the EA_OUT floor plus the
follower's VSG (gate-side table in blocks/bia_buffer.sp, design failure 33). Its three attempts are recorded in
doc/attempts, and the row carries out_of_reach, so it is printed as unmet and may stand at a release. The
replica-tailed floor assist carries the gate there, with the gate pole at 6.39 times the loop crossing or
more. gate_pole_ratio_1v5 runs at tt and ff_hot only, because the other corners run at 1.5 V already.

The run labels every figure of this configuration as schematic, because blocks other than the core stay
schematic; the core in those runs is Magic's extraction, and the phase margins equal those of
signoff/core.toml, where the label is layout.

The quiescent figure comes from `signoff sim signoff/donbia.toml quiescent --corner tt` on commit 58e4ab7.
The bench reads the input current with the loop regulating and the code found at start-up held (code 31,
output capacitor current below 1e-7 uA, row quiescent_window). The specification sets the quiescent current
at typical only. With no load the output is not regulated at the fast, hot corners, because the pass device
leaks more than the divider's 5 uA, so the output rises toward VIN. At least 50 uA, the specification's
lightest load, must be drawn at every corner.

The load step's figures for the three steps at every corner are listed below (0.1 mA to the step, settling
to 2 mV in us and peak deviation in mV, extracted core).

| Corner               | 2 mA settle | 2 mA peak | 5 mA settle | 5 mA peak | 20 mA settle | 20 mA peak |
|----------------------|-------------|-----------|-------------|-----------|--------------|------------|
| tt                   |        12.4 |       7.2 |        10.6 |      10.8 |         11.8 |       20.8 |
| ss_cold              |         8.4 |       4.8 |         7.6 |       6.2 |          9.0 |       10.2 |
| ss_hot               |        14.8 |       8.0 |        13.4 |      12.2 |         13.9 |       19.2 |
| ff_hot               |         5.6 |       3.3 |         6.3 |       6.2 |          8.4 |       16.2 |
| ss_cold_low_passives |         4.9 |       3.5 |         4.0 |       4.7 |          4.8 |        8.0 |

Each block's shortest bench was run once at the crossings of the specified ranges by `make crossings` on
dd37384 (doc/crossings.md; the load_step runs were made again with their drift printed as is, figures
unchanged). Every row is met at every crossing except the follower's share at 20 mA at ff_cold_1v5,
sf_cold_1v5 and ss_cold_1v95 (0.29, 0.00002 and 0.0003), where the follower has no headroom at 1.5 V and
cold, as at the ss corners. The phase margin on the extracted core is at least 48.46 deg at every crossing (ss_cold_1v95, 20 mA, against 49.99 deg on 6d8fe9c) and
load, startup_drift is at most 0.125 mV per 10 us (sf_cold_1v5) and every segment switches exactly twice,
also after 10 ms at 20 mA at fs_hot_1v95.

## 3. Use

The whole regulator at typical, with its controller, is simulated by

```
make sim
```

which prints the output error after start-up and over the load range. The sign-off of every configuration
in signoff/ is run by

```
make test
```

which builds the controller and the core layout from source, runs `signoff run` on each configuration and
prints signoff/pending. Both need PDK_ROOT (the sky130A kit), ngspice with d_cosim, Icarus Verilog, a Python
with the klayout module (PYTHON_EXE), the OpenROAD flow (FLOW_HOME) and the `signoff` command, and stop at
once with a message naming whichever is missing. `.ci/run` calls `make test`.

Each block's shortest bench is run once at the crossings of the specified ranges (crossings/crossings.toml),
outside CI, by

```
make crossings
```

which writes doc/crossings.md from the runs, failures included. CROSSING_JOBS (default 2) caps the parallel
ngspice runs.

The datasheet (doc/datasheet.md) takes its typical curves from runs of its own and its characteristics from a
sign-off run, outside CI, by

```
make plots
make datasheet-table SIGNOFF_RUN=build/signoff
```

The first installs matplotlib and numpy into a virtual environment under build/, runs each curve's bench
under build/plots and writes doc/curve_*.png with the record of their runs. The second writes the table of
every row between the markers in the datasheet.

The real-number model's error over input and load and its calibration over injected offsets are run at tt,
outside CI, by

```
make model-sweep
```

which writes doc/model_records.md from the run, failures included.

The project needs the `signoff` command, which judges every row of the specification. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every item that failed is listed in
signoff/pending with its reason.

## 4. Core layout

The core (error amplifier, trim DAC and buffer with the Rz-Cz network) is drawn as one cell `core` by
layout/core.py, a klayout.db script run by `make layout`, which writes build/core.gds. `make picture`
renders doc/core_layout.png. The script holds one device table for each block, copied from its netlist, and
places the devices in rows of diffusion islands with a tap strip under each well group. Islands and groups
stand with their tops level under the channel, so short devices beside a tall one keep short risers. Every
terminal rises in metal 1 to a metal 2 track in the channel above its row, and nets that leave a row run on
metal 3 spines. Cs and the seven 12 pF unit plates of the three segments stand in a grid of two rows to the
right of the spines, with VIN as the rightmost spine, and the three resistor strings (Rz, FLOOR and CEIL)
each fill a row of their own. The segment comparators, their inverters and the segment switches take the
top row, with each comparator's XHC plate right above it, because cmp1 to cmp3, on1 to on3 and off1 to off3
swing rail to rail and must stay away from EA_OUT, EA_IN, rz_top, bias_n and REPP. They take the top tracks
of that channel, where no spine runs over them.

Every device is drawn in the fingers of its netlist, one unless nf is given, because split fingers fall in
other model bins. XCU is therefore one 40 um finger, with a tap column beside it for the latch-up distance,
and XCD stands beside it, so CDRV stays short.

Matching is drawn as follows:

| Devices              | Arrangement                                                               |
|----------------------|---------------------------------------------------------------------------|
| XP1, XP2             | (ABBA) x 6 in units of two 10 um fingers, own well on tail, end dummies    |
| XN1, XN2             | drains alternate ABAB and swap about the middle, 8 um fingers, end dummies |
| XPM1, XPM2           | single fingers on a shared source, dummies on either side                  |
| XND, XNS1 to XNS8    | single units in their own diffusions, diode in the middle, end dummies, each unit under its own lvtn |
| XNAD, XNA1 to XNA12  | as XND, standard threshold                                                 |
| XA1, XA2             | single fingers on a shared source, own well on ATAIL, dummies on either side |
| XA3, XA4             | as XA1 and XA2, own well on RTAIL shared with the clamp XAC, beside XA1 and XA2 |
| XRP1, XRP2, XAR, XR1 to XR3 | side by side in the replica group, XR1 next to XRP1, single fingers as in the netlists |
| XC1, XC2             | single fingers on a shared source, dummies on either side                  |
| XNH, XSK1 to XSK3, XHX1 to XHX3 | side by side at 3 um length, the sinks in XNH's 8 um finger, between dummies |
| XF1, XF2 and XFM1, XFM2 | each pair in single fingers on a shared source, dummies on either side  |
| trim units, XREF     | 123 upright units under one gate, pairs symmetric about the cell 0 unit, end dummies |

Every dummy has its gate, source and drain on one net, so LVS drops it. The capacitance of EA_OUT, EA_IN and
the Rz chain's top sets the output pole Rz C, so these nets are kept short. The cascodes XPC1 and XPC2 sit
beside the other devices on EA_OUT rather than beside the mirror, every device on EA_IN stands in one row of
short islands, and these nets take the lowest track of their channel. signoff/core.toml (kind analog) runs
the kit's KLayout deck, Magic's DRC, Magic and netgen LVS and a capacitance-only extraction, and holds phase
margin on the extracted core at every load and, where the load lies in a threshold's hysteresis, in both
states of the segments. signoff/donbia.toml gives the core the same layout, so every bench that instantiates
`core` simulates the extracted netlist. The buffer_loop, cb_switch, trim, latch_residual and model_mismatch
benches instantiate the blocks themselves and stay on the schematic.

The results of `signoff run signoff/core.toml` on commit 333ba48 (DRC, LVS and extraction, then the rows)
are listed below, with the wiring figures of the extraction.

| Item                                        | Figure                                  |
|---------------------------------------------|-----------------------------------------|
| DRC, kit's KLayout deck and Magic            | clean                                   |
| LVS, Magic and netgen                        | match, 254 devices and 21 ports         |
| area (core.area_um2)                         | 106 280 um2                             |
| wiring capacitance (core.wiring_fF)          | 7010 fF, 3571 fF of it from the unit plates to VIN |
| EA_OUT, EA_IN and rz_top wiring              | 7.4 fF, 8.7 fF and 6.7 fF               |
| GATE wiring                                  | 73.8 fF                                 |
| REPP and CDRV wiring                         | 19.0 fF and 13.9 fF                     |
| cmp1, cmp2 and cmp3 wiring                   | 36.9, 38.6 and 39.0 fF, about 29.5 fF of each to VSS, none to EA_OUT, EA_IN, rz_top, bias_n, REPP or GATE |
| drive and cz_plate wiring                    | 35.0 fF and 285 fF                      |
| phase margin, lowest over every load and state | 56.97 deg (ff_hot, 2 mA, three segments open) |
| phase margin, lowest in a hysteresis band    | 57.32 deg (ss_hot, 800 uA, three segments open) |
| compensation zero, 50 uA                     | 1266 Hz (ss_hot) to 2225 Hz (ss_cold_low_passives) |
| compensation zero, 20 mA                     | 26.6 kHz (ss_hot) to 46.7 kHz (ss_cold_low_passives) |

The phase margin of that run at every corner and load, with the segments closed wherever both states are
stable, is listed below, in degrees.

| Corner               | 50 uA | 200 uA | 500 uA | 1 mA | 2 mA | 5 mA | 10 mA | 20 mA |
|----------------------|-------|--------|--------|------|------|------|-------|-------|
| tt                   | 71.3  | 83.3   | 82.4   | 78.7 | 66.0 | 73.0 | 73.7  | 67.1  |
| ss_cold              | 74.6  | 84.4   | 78.3   | 68.9 | 67.5 | 58.4 | 58.9  | 61.9  |
| ss_hot               | 73.4  | 83.9   | 76.0   | 59.5 | 66.4 | 72.6 | 66.2  | 63.2  |
| ff_hot               | 70.5  | 83.7   | 78.7   | 71.4 | 57.0 | 67.6 | 72.7  | 74.1  |
| ss_cold_low_passives | 70.2  | 83.3   | 81.7   | 76.2 | 64.8 | 60.2 | 60.2  | 57.8  |

With a segment open inside its hysteresis the margin was 58.1 deg at tt and 1 mA (three open) and 57.3 deg at
ss_hot and 800 uA (three open), against 78.7 and 78.4 deg with that segment closed. At ff_hot and 2 mA the
schematic gives 60.3 deg against 57.0 deg extracted. Removing one net's wiring at a time showed CDRV, the
gate of the ceiling pull-up, worth 3 deg there before XCD was moved beside XCU (design failure 48), and every
other net 0.4 deg or less.

The planted layout fault (tests/faults/trim_switch_open_via.patch) leaves out one via of a trim switch,
which LVS must find.

## 5. Controller

The controller (rtl/ldo_ctrl.sv) is checked by three command benches with no analog corner. The logic
bench (benches/logic.sh) takes the model's parameters at tt, builds tests/logic_tb.sv around the
real-number model of section 6, and runs every case typed in tests/cases/ from power-up, four at a time.
The testbench checks the phase timing cycle by cycle from the rise of EN and BIAS_OK, every trial code,
that each bit is kept as the inverse of its decision, the code expected for the case and, where the offset
lies inside the trim span, the output within 15 mV after READY. The cases place the offset a quarter or
half step from the cancelling point of codes across the span and beyond both ends, drop EN in the wait, in
the search and after READY, droop the input to 1.25 V (no reset allowed) and to 0.5 V (brown-out), tie EN
to VIN, and hold the decision at 0 or 1. The bench prints the count of failing cases and names each one.

The logic_reset
bench runs it alone in Icarus with tests/logic_reset_tb.sv. Two copies start with every input unknown.
The first is reset by EN and BIAS_OK low, the second by BIAS_OK low with EN tied high, each for ten cycles
of a running clock. DECISION stays unknown until the latch is first strobed. The bench counts the output
bits that are X or Z at the end of reset, and fails if any output goes unknown after release, if READY
is not reached or if the search ends on the wrong code, through a cold start and a restart by EN.

The flow bench runs flow/run.sh, which takes the controller through the stock OpenROAD flow for sky130hd
from an empty work folder (`make flow` uses build/flow). The flow times two corners, slow
(sky130_fd_sc_hd ss, 100 C, 1.40 V, below the lowest input at which the controller runs) and fast (ff,
-40 C, 1.95 V), with a 5 % derate and a hold margin of 0.1 ns. Timing repair after the clock tree runs
from flow/post_cts.tcl, and every conb_1 tie cell is padded by one site on either side before each
legalisation. The port budgets of flow/constraint.sdc are listed below. Every register runs on the
falling edge of CLK and the latch fires on the rising edge.

| Port         | Constraint                                        | Reason                                             |
|--------------|---------------------------------------------------|----------------------------------------------------|
| CLK          | 1000 ns period, derate 0.95 early and 1.05 late   | 1 MHz clock                                        |
| DECISION     | arrives 100 ns after the rising edge at most      | the latch settles within a few ns                  |
| EN, BIAS_OK  | not timed                                         | asynchronous, taken in by a two-stage synchroniser |
| every output | settled 100 ns before the rising edge, 10 fF load | trim code and EQ settle before the latch fires     |

The figures below were made by the sign-off run of section 2 (35fb0a0). The setup and hold slacks are the
worst over both corners in the final report of the flow, and the bench fails unless the worst setup path
lies at the slow corner and the worst hold path at the fast corner.

| Row or item | Figure                                                      | Source                                | Limit         |
|-------------|-------------------------------------------------------------|---------------------------------------|---------------|
| logic_bench | 0 of 34 cases failed                                        | logic bench                           | at most 0     |
| logic_reset | 0 unknown output bits of 22                                 | Icarus log                            | at most 0     |
| flow_route  | 0 violations                                                | 5_route_drc.rpt                       | at most 0     |
| flow_setup  | 396.48 ns, slow corner                                      | 6_report.json, corner in 6_finish.rpt | at least 0 ns |
| flow_hold   | 0.18 ns, fast corner (synchroniser pair)                    | 6_report.json, corner in 6_finish.rpt | at least 0 ns |
| cells       | 121 standard cells, 24 of them flip-flops, and 48 tap cells | 6_report.json                         |               |
| core area   | 3744 um2, die 65.2 um by 65.2 um                            | 6_report.json                         |               |
| run time    | 55 to 65 s on two threads                                   | flow bench                            |               |

`make controller-picture` renders the final GDS of the flow as doc/controller_layout.png. The flow's own
`make lvs` fails as installed and is not used.

## 6. Real-number model

model/ldo_model.sv is a SystemVerilog model of the whole regulator for chip simulation in Icarus
(`iverilog -g2012`, `vvp`). It instantiates the controller rtl/ldo_ctrl.sv as `ctrl` and integrates one
state variable a node (EA_OUT, the Cz plate, GATE, FB and the output capacitor) at a fixed step of 1 ns.
Each node takes a semi-implicit Euler step, with its own conductance taken at the new voltage, so the step
stays stable wherever it is short against the node's time constant. The load step gives the same peak within
0.01 mV at 0.5, 1 and 2 ns. No figure is typed into the model. At time zero it reads a text file of
`name value` lines, which benches/model_params.sh writes from short block benches at the same corner and
sample.

The ports are listed below. The parameter PARAMS names the parameter file (default model.params) and
STEP_NS sets the step.

| Port  | Direction | Type        | Description                                   |
|-------|-----------|-------------|-----------------------------------------------|
| clk   | input     | logic       | 1 MHz clock                                   |
| en    | input     | logic       | starts the calibration and then the loop       |
| vin   | input     | real        | input, V                                      |
| vref  | input     | real        | reference, V                                  |
| iload | input     | real        | load drawn from VOUT, A                       |
| vout  | output    | real        | output, V                                     |
| ready | output    | logic       | loop released with its code held              |
| trim  | output    | logic [5:0] | trim code                                     |

A testbench reaches the following names inside the model.

| Name     | Kind       | Use                                                                  |
|----------|------------|----------------------------------------------------------------------|
| ctrl     | instance   | the controller, rtl/ldo_ctrl.sv as it is                              |
| decision | net        | latch decision into the controller, may be forced to 0 or 1           |
| bias_ok  | logic      | power-on detector output                                              |
| offset_v | real       | amplifier input offset in V, may be written after time zero and before EN |

The model's equations are summarized below. The tables named in them are read from the parameter file.

| Block             | Model                                                                                   |
|-------------------|-----------------------------------------------------------------------------------------|
| error amplifier   | i = I_lim tanh(gm (v_d - r(EA_OUT)) / I_lim) with v_d = FB - VREF - (offset_v - shift(code)). The residue r is the input that holds EA_OUT at each level, zero at THRESHOLD = VIN - drop and read at the same distance from THRESHOLD at any input, and I_lim is the source or sink limit at that level of EA_OUT |
| switches          | CAL ties the input to VREF and opens Rz-Cz; EQ joins EA_OUT to THRESHOLD through its measured conductance |
| compensation      | Rz in series with Cz to VIN, Cz = Cs plus the segments on the plate. Each segment has a comparator that integrates the pass current against its switch point, opens once it trips and closes again below its lower point; an open segment follows the plate through the follower, I = I_lim tanh(gm (f(plate) - drive) / I_lim), and shares its charge with the plate when it closes. Until READY the plate is held at VIN - hold drop through the hold resistance |
| buffer            | i = I_up (1 - exp((GATE - g(EA_OUT)) / V_f)), I_up = I_fixed + I_pass / N, limited to the pull-down current at that GATE; GATE capacitance interpolated between four loads; HOLD opens the follower and adds a conductance to VIN |
| pass device       | I = I_s (F(x_f)^2 - F(x_r)^2)(1 + lambda V_SD) / (1 + theta V_ov), F(x) = ln(1 + e^(x/2)), x_f = (V_SG - V_T + eta V_SD) / (n U_T), x_r = x_f - V_SD / (k U_T) |
| output            | C dV_C/dt = I_pass - I_load - (VOUT - FB)/R1, VOUT = V_C + ESR C dV_C/dt                |
| divider           | (Cff + C_FB) dFB/dt = Cff dVOUT/dt + (VOUT - FB)/R1 - FB/R2                              |
| power-on detector | BIAS_OK rises above its rising input threshold and falls below its falling one           |
| latch             | on each rising CLK edge with STROBE_EN, decision = (EA_OUT - THRESHOLD > latch offset)   |

The parameter benches each run one short deck on the schematic blocks, as listed below. Where the netlist
also holds the extracted core (model_step), the parameters still come from the schematic blocks, so
model_step and model_mismatch share one model.

| Deck     | Blocks                                     | Parameters                                                   |
|----------|--------------------------------------------|--------------------------------------------------------------|
| trim     | bias, error_amp, trim_dac, bia_buffer      | offset and the shift of each of the 64 codes, EA_OUT at THRESHOLD |
| amp      | bias, error_amp, trim_dac, bia_buffer, pass, latch | THRESHOLD, residue over EA_OUT, gm, source and sink limits over EA_OUT, EA_OUT and FB capacitance, Rz, Cs and each segment, the segments' switch points and comparator delays, the follower's level, gm and limits, plate hold, EQ conductance (decks on one circuit, see below) |
| buffer   | bias, bia_buffer, pass                     | GATE against EA_OUT, conductance and pole at GATE at 50 uA, 1, 5 and 20 mA |
| drive    | bias, bia_buffer, pass                     | pull-up with the follower off, pull-down, HOLD conductance    |
| pass     | pass                                       | drain current over V_SG and V_SD, fitted                      |
| divider  | divider                                    | ratio, R1, R2, Cff                                            |
| bias     | bias                                       | BIAS_OK rising and falling input thresholds                   |
| latch    | latch                                      | latch offset from a ramp either way across THRESHOLD          |

The amplifier's figures come from decks that share one circuit and its balance at THRESHOLD: amp
(THRESHOLD, capacitances, Rz-Cz, plate hold, EQ), amp_transfer (gm), amp_range (source and sink limits),
amp_segments (the segments' capacitances, switch points and comparator delays), the follower deck, which
forces the plate, and residue_1 to residue_3, which split the residue's 25 mV points between them. The
residue, transfer and range decks hold REPP at VIN, so every segment stays on the plate and no comparator
sits near its bistable point during their DC sweeps. Decks that do not depend
on each other run at once, one ngspice thread each, while fewer simulators than cores run on the machine
(benches/jobs.sh), as in a fault's run; in a whole sign-off run they go one after another. Only the latch
deck waits, for THRESHOLD.

The output capacitor and its ESR are taken from benches/released.inc, as the regulator benches load it.

Three benches use the model. model_step runs a 0.1 to 20 mA load step with 100 ns edges, released after
90 us, on the transistors (extracted core) and on the model, both released at code 100000 from their DC point, and
prints both peaks, their settling times and the slow release. model_mismatch feeds each sample's offset,
code offsets and divider ratio to the model, lets the controller calibrate it at 1.5 V input, and reads the
worst error from 50 uA to 10 mA, and again at code 100000 with no calibration. `make model-sweep`, outside
CI, writes doc/model_records.md with the error over input and load and the calibration over injected
offsets.

The figures of these benches at tt, from the sign-off run of section 2, are listed below.

| Figure                                     | Transistors | Model     | Limit                      |
|--------------------------------------------|-------------|-----------|----------------------------|
| load step peak deviation                   | 20.81 mV    | 19.48 mV  | model within 15 % (6.4 %)  |
| settling to 2 mV of the 20 mA level        | 11.80 us    | 11.24 us  | model within 15 % (4.8 %)  |
| output 10 us after the release             | +13.94 mV   | +13.61 mV |                            |
| output 50 us after the release             | +13.93 mV   | +13.49 mV |                            |
| output 200 us after the release            | +1.68 mV    | +1.35 mV  |                            |
| within 15 mV after calibration, 20 samples |             | 20 of 20  | mean at least 0.95         |
| worst calibrated error, 20 samples         |             | 1.19 mV   | 15 mV                      |
| calibrated error, nominal blocks           |             | 0.42 mV   | 15 mV                      |
| codes found, 20 samples                    |             | 26 to 37  |                            |
| untrimmed error at code 100000, 3 sigma    |             | 7.79 mV   | 15 mV (stretch)            |

The model's parameters come from the schematic blocks while model_step's transistors use the extracted
core, whose wiring slows the gate a little, so the model's dip is 1.3 mV smaller than the transistors'.

## 7. Planted faults

Each fault is a patch that signoff applies to a copy of the project, whose first lines say that it is a
deliberate test bug. The four faults and the checks that catch them in the run of section 2 are listed below.
The divider fault moves a figure of the model: its divider ratio comes from the divider's DC deck, so the
model fed the nominal blocks leaves the output about 86 mV high after calibration.

| Patch                                          | Bug                                                        | Caught by                |
|------------------------------------------------|------------------------------------------------------------|--------------------------|
| tests/faults/trim_cell4_extra_unit.patch       | cell 4 of the trim DAC has a seventeenth unit              | trim_step                |
| tests/faults/divider_lower_unit_missing.patch  | the lower leg of the divider is one unit short             | vout_calibrated_model    |
| tests/faults/ctrl_index_stepped_early.patch    | the search stores each decision at the next lower bit      | logic_bench              |
| tests/faults/trim_switch_open_via.patch        | one via of a trim switch is left out of the core's layout  | core LVS                 |

signoff/pending holds one item after that run, the project row follower_share_1v5 (section 2).
