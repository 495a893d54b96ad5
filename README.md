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
| error_amp  | blocks/error_amp.sp  | lvt folded cascode, CAL input switch, EQ switch, Rz-Cz compensation       |
| trim_dac   | blocks/trim_dac.sp   | six binary cells steering a unit of IB/60 between the folding nodes      |
| bia_buffer | blocks/bia_buffer.sp | follower with K = 8 shunt, floor assist with K = 24 shunt, ceiling pull-up, 1/250 pass replica, HOLD pull-up |
| pass       | blocks/pass.sp       | pfet_01v8_lvt, 1900 um at L 0.5 um                                        |
| divider    | blocks/divider.sp    | res_high_po 120 kOhm legs, 1 pF Cff                                       |
| latch      | blocks/latch.sp      | StrongARM comparator with NAND output latch                              |
| control    | blocks/control.sp    | d_cosim controller (rtl/ldo_ctrl.sv), bridges, kit buf_2 and and2_1 cells |

## 2. Results at typical

The figures below are from the schematic at tt (1.8 V, 27 C), each made by
`signoff sim signoff/donbia.toml BENCH --corner tt` with the bench named in the table. The start-up and
regulation benches run the whole regulator with its controller through d_cosim. Mismatch is not covered
yet (section 5), and the drawn core is described in section 4.

| Row               | Bench        | Figure at tt                          | Limit           |
|-------------------|--------------|---------------------------------------|-----------------|
| function_tt       | startup      | 0.58 mV output error, code 31         | at most 15 mV   |
| startup           | startup      | 47.3 us at 1.5 V input                | at most 80 us   |
| vout_calibrated   | regulation   | 2.46 mV, 50 uA to 10 mA, 1.5 V input  | at most 15 mV   |
| dropout           | dropout      | 112 mV at 20 mA                       | at most 250 mV  |
| phase_margin      | stability    | 58.7 deg (20 mA) to 85.2 deg (500 uA) | at least 45 deg |
| load_step         | load_step    | 8.49 mV                               | at most 60 mV   |
| quiescent_current | quiescent    | 24.7 uA, output capacitor metered     | at most 60 uA   |
| trim_step         | trim         | 0.518 mV, span ±16.0 mV               | at most 0.8 mV  |
| psrr              | psrr         | 58.1 dB at 100 kHz, 20 mA             | at least 30 dB  |
| trim_span         | model_mismatch | 0.088 sigma, 20 samples             | at most 0.2     |
| offset_sigma      | model_mismatch | 1.41 mV sigma, 20 samples           | at most 3 mV    |
| buffer_stability  | buffer_loop  | 87.2 deg (50 uA), 90.5 deg (20 mA)    | at least 45 deg |
| bias_startup      | bias_startup | 7.3 us, into the core                 | at most 20 us   |
| por_en_tied       | en_tied      | 0.54 mV, EN tied to VIN, 100 us ramp  | at most 15 mV   |
| restart_error     | restart      | 1.85 mV at 20 mA                      | at most 15 mV   |
| restart_code      | restart      | 0 codes (31 cold, 31 after restart)   | at most 1 code  |
| latch_residual    | latch_residual | 0 wrong, ±57 mV at the strobe       | at most 0       |

The last four rows are the project's own, the first three from the second review of the plan (doc/design_review.rst)
and the last from the review of the first circuit (Donbia design review, section 3, L7).

Every bench was also run once at ss_cold, ss_hot and ff_hot with `signoff sim signoff/donbia.toml BENCH
--corner CORNER`. Every row was met there on the schematic. The tightest figures are listed below.

| Row             | Corner  | Figure                  |
|-----------------|---------|-------------------------|
| phase_margin    | ff_hot  | 47.3 deg at 50 uA       |
| function        | ss_cold | 5.89 mV                 |
| vout_calibrated | ff_hot  | 7.2 mV                  |
| startup         | ss_cold | 52.3 us                 |
| dropout         | ss_cold | 135 mV                  |
| load_step       | ff_hot  | 14.5 mV                 |
| psrr            | ss_hot  | 42.4 dB                 |
| trim_step       | ff_hot  | 0.597 mV                |

The quiescent current, which the specification sets at typical, reads 19.3 uA at ss_cold, 22.1 uA at ss_hot and
34.0 uA at ff_hot once the output capacitor's charge current is subtracted.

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
with the klayout module (PYTHON_EXE) and the `signoff` command, and stop at once with a message naming
whichever is missing. `.ci/run` calls `make test`.

Each block's shortest bench is run once at the crossings of the specified ranges (crossings/crossings.toml),
outside CI, by

```
make crossings
```

which writes doc/crossings.md from the runs, failures included. CROSSING_JOBS (default 2) caps the parallel
ngspice runs.

The project needs the `signoff` command, which judges every row of the specification. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every item that failed is listed in
signoff/pending with its reason.

## 4. Core layout

The core (error amplifier, trim DAC and buffer with the Rz-Cz network) is drawn as one cell `core` by
layout/core.py, a klayout.db script run by `make layout`, which writes build/core.gds. `make picture`
renders doc/core_layout.png. The script holds one device table for each block, copied from its netlist, and
places the devices in rows of diffusion islands with a tap strip under each well group. Every terminal rises
in metal 1 to a metal 2 track in the channel above its row, and nets that leave a row run on metal 3 spines.
The two Cz plates stand to the right, and the three resistor strings (Rz, FLOOR and CEIL) each fill a row of
their own.

Matching is drawn as follows:

| Devices              | Arrangement                                                               |
|----------------------|---------------------------------------------------------------------------|
| XP1, XP2             | (ABBA) x 6 in units of two 10 um fingers, own well on tail, end dummies    |
| XN1, XN2             | drains alternate ABAB and swap about the middle, 8 um fingers, end dummies |
| XPM1, XPM2           | ABBA in units of two 1.5 um fingers, end dummies                           |
| XND, XNS1 to XNS8    | single units in their own diffusions, diode in the middle, end dummies     |
| XNAD, XNA1 to XNA12  | as XND, each XNA unit two 4 um fingers                                     |
| XA1, XA2             | ABBA in units of two 1 um fingers, own well on ATAIL, end dummies          |
| XC1, XC2             | ABBA in units of two 0.5 um fingers, end dummies                           |
| trim units, XREF     | 123 upright units under one gate, pairs symmetric about the cell 0 unit, end dummies |

Every dummy has its gate, source and drain on one net, so LVS drops it. The capacitance of EA_OUT, EA_IN and
the Rz chain's top sets the output pole Rz C, so these nets are kept short. The cascodes XPC1 and XPC2 sit
beside the other devices on EA_OUT rather than beside the mirror, every device on EA_IN stands in one row of
short islands, and these nets take the lowest track of their channel. signoff/core.toml (kind analog) runs
the kit's KLayout deck, Magic's DRC, Magic and netgen LVS and a capacitance-only extraction, and holds phase
margin on the extracted core. signoff/donbia.toml gives the core the same layout, so every bench that
instantiates `core` simulates the extracted netlist. The buffer_loop and trim benches instantiate the blocks
themselves and stay on the schematic.

The results of `signoff run signoff/core.toml --only drc,lvs,pex` and of the stability bench on the
extracted core are listed below.

| Item                                        | Figure                                  |
|---------------------------------------------|-----------------------------------------|
| DRC, kit's KLayout deck and Magic            | clean                                   |
| LVS, Magic and netgen                        | match, 192 devices                      |
| area (core.area_um2)                         | 67 426 um2, 271 um by 248 um            |
| wiring capacitance (core.wiring_fF)          | 4907 fF, 2528 fF of it from Cz's top plate to VIN |
| EA_OUT, EA_IN and rz_top wiring              | 9.5 fF, 11.6 fF and 8.2 fF              |
| GATE wiring                                  | 60.1 fF                                 |
| phase margin, tt                             | 63.7 deg (50 uA) to 86.4 deg            |
| phase margin, ss_cold                        | 58.1 deg (20 mA) to 85.2 deg            |
| phase margin, ss_hot                         | 59.7 deg (20 mA) to 85.5 deg            |
| phase margin, ff_hot                         | 63.1 deg (50 uA) to 84.4 deg            |

At the crossings (crossings/crossings.toml, 50 uA and 20 mA) the extracted core gave at least 55.4 deg, at
ss_cold_low_passives and 20 mA. The planted layout fault (tests/faults/trim_switch_open_via.patch) leaves
out one via of a trim switch, which LVS must find.

## 5. Not built yet

The real-number model with its mismatch and load-step benches, the controller's own testbench and its
OpenROAD flow, and the three remaining planted faults are not built yet. Each is listed in signoff/pending,
which CI prints.
