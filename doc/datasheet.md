# Donbia datasheet

Donbia is a 1.2 V low-dropout regulator for the core rail of an inference-accelerator tile in SKY130. It
regulates from a 1.5 to 1.95 V input into a 1 uF output capacitor with 20 mOhm ESR, holds its output within 15
mV of 1.2 V from 50 uA to 10 mA down to a 1.5 V input, and trims the offset of its own error amplifier at
every start-up. The pass gate is driven by a buffer with load-tracking shunt feedback (buffer impedance
attenuation), so the gate pole rises with the load and stays above the loop's unity gain without a
low-frequency zero or much quiescent current.

## 1. Description

A folded-cascode error amplifier with a pfet_01v8_lvt input pair compares the divided output (FB) with the 0.6
V reference. Its output EA_OUT drives the pass gate through the attenuated buffer, a pfet_01v8_lvt source
follower whose current is repeated K = 8 times at the gate by an nfet shunt device. A 1/250 replica of the
pass device mirrors a share of the load current into the buffer's pull-up. A floor assist carries the gate
where the follower runs out of headroom at low input and heavy load, and a ceiling pull-up takes the gate to
within 13 mV of VIN at light load (fs, 85 C, 1.95 V, Donbia design review, section 3, L1). The pass device is
a 1900 um pfet_01v8_lvt at L 0.5 um. The divider is made of res_high_po legs of 120 kOhm with a 1 pF
cap_mim_m3_1 feedforward capacitor, and the loop is compensated by a series Rz-Cz from EA_OUT to VIN (1 MOhm
with 88 pF under light load). Cz is a fixed 4 pF and three segments of 48, 24 and 12 pF that open one by one
as the replica current passes their thresholds (near 0.3, 0.5 and 1.0 mA at tt), so the zero follows the load
and the output settles within 2 mV 10 to 14 us after a step from 0.1 mA to 2, 5 or 20 mA.

At start-up a controller holds the pass device off, ties both amplifier inputs to VREF and runs a
successive-approximation search on a 6-bit current trim DAC in the amplifier's folding nodes. A StrongARM
latch compares EA_OUT with THRESHOLD, the drain of the diode side of the amplifier's mirror, so the latch
offset is divided by the amplifier gain. The code found is held until EN falls.

The block diagram is shown below. The amplifier, trim DAC and buffer form the core, which is drawn.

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

## 2. Pins

The top subcircuit `ldo` has the pins listed below.

| Pin   | Direction | Description                                                          |
|-------|-----------|----------------------------------------------------------------------|
| VIN   | supply    | input, 1.5 to 1.95 V, also supplies the controller and its drivers   |
| VSS   | ground    |                                                                      |
| VOUT  | output    | 1.2 V, 50 uA to 20 mA load, external 1 uF capacitor with 20 mOhm ESR |
| VREF  | input     | 0.6 V reference, high impedance                                      |
| CLK   | input     | 1 MHz clock at VIN levels                                            |
| EN    | input     | asserted high, starts the calibration and then releases the loop     |
| READY | output    | asserted once the loop is released with its code held                |
| T0    | output    | trim code bit 0 (LSB), for observation                               |
| T1    | output    | trim code bit 1                                                      |
| T2    | output    | trim code bit 2                                                      |
| T3    | output    | trim code bit 3                                                      |
| T4    | output    | trim code bit 4                                                      |
| T5    | output    | trim code bit 5 (MSB)                                                |

## 3. Electrical characteristics

Every figure holds at the corners listed below, with the input, the temperature and the passives' corner given
by the corner. The reference is 0.6 V through 1 kOhm, and the clock is 1 MHz with 5 ns edges.

| Corner  | Process | Input (V) | Temperature (C) | Passives |
|---------|---------|-----------|-----------------|----------|
| tt      | tt      | 1.8       | 27              | typical  |
| ss_cold | ss      | 1.5       | -20             | high     |
| ss_hot  | ss      | 1.5       | 85              | high     |
| ff_hot  | ff      | 1.95      | 85              | low      |

Rows that name a 1.5 V input run every corner at 1.5 V. The source column names what was simulated. Every
bench that instantiates `core`, directly or through the whole regulator, simulates Magic's capacitance
extraction of the drawn core with the bias, pass device, divider, latch and controller drivers from their
schematics. signoff labels these figures "on the schematic" in the donbia configuration, because those other
blocks stay schematic. The trim, buffer_loop, latch_residual and model_mismatch benches instantiate the blocks
themselves and simulate the schematic of the core's blocks. The rows of the model are judged on the
real-number model of section 7, whose parameters come from the schematic blocks, and the logic and flow rows
on the controller in Icarus and in the OpenROAD flow (section 6).

<!-- BEGIN characteristics: generated by doc/characteristics.py (make datasheet-table), do not edit -->

The rows of the specification are listed below from `signoff run` on commit 4183b27 (donbia OPEN, core PASS). Min and max are taken over every corner, point and sample of the row, typ is the worst value at tt, and a dash stands where the row is judged at one point alone.

| Row                      | Parameter                                                                           | Min    | Typ     | Max    | Limit                 | Unit  | Source         | Run            | Status |
|--------------------------|-------------------------------------------------------------------------------------|--------|---------|--------|-----------------------|-------|----------------|----------------|--------|
| function_tt              | whole regulator with logic, output error at 1 mA after start-up, typical            | -      | 0.238   | -      | at most 15            | mV    | extracted core | donbia 4183b27 | met    |
| function                 | whole regulator with logic, output error at 1 mA after start-up                     | 0.065  | 0.238   | 0.459  | at most 15            | mV    | extracted core | donbia 4183b27 | met    |
| vout_calibrated          | worst output error from 50 uA to 10 mA, 1.5 V input, found trim code held           | 0.534  | 0.649   | 1.235  | at most 15            | mV    | extracted core | donbia 4183b27 | met    |
| vout_calibrated_mismatch | model fed each sample's offset, trim step and divider ratio, 1.5 V input            | -      | 1       | -      | at least 0.95         | share | model          | donbia 4183b27 | met    |
| error_before_trim        | worst output error at mid-scale trim code, reported                                 | -2.593 | 7.792   | 7.792  | at most 15 (stretch)  | mV    | model          | donbia 4183b27 | met    |
| dropout                  | input minus output at 20 mA where the output is 12 mV below its 1.8 V input value   | 103.9  | 106.5   | 126.3  | at most 250           | mV    | extracted core | donbia 4183b27 | met    |
| phase_margin             | regulation loop, 50 uA to 20 mA load                                                | 56.97  | 66.03   | 84.4   | at least 45           | deg   | extracted core | donbia 4183b27 | met    |
| load_step                | 0.1 to 20 mA load step with 100 ns edges                                            | 8.012  | 20.81   | 20.81  | at most 60            | mV    | extracted core | donbia 4183b27 | met    |
| startup                  | calibrated and within 1 %, from the start of a 10 us input ramp to 1.5 V, 1 mA load | 46.37  | 47.61   | 51.9   | at most 80            | us    | extracted core | donbia 4183b27 | met    |
| quiescent_current        | input current at no load, latch idle                                                | -      | 40.17   | -      | at most 60            | uA    | extracted core | donbia 4183b27 | met    |
| model_agreement          | model against transistors, peak deviation of the load step                          | -      | 6.397   | -      | at most 15            | %     | model          | donbia 4183b27 | met    |
| psrr                     | supply rejection at 100 kHz, 20 mA load                                             | 35.1   | 42.8    | 47.17  | at least 30 (stretch) | dB    | extracted core | donbia 4183b27 | met    |
| offset_sigma             | error amplifier input offset before trim                                            | -      | 1.352   | -      | at most 3 (stretch)   | mV    | schematic      | donbia 4183b27 | met    |
| trim_step                | largest change of input-referred offset between adjacent codes                      | 0.4704 | 0.5178  | 0.5972 | at most 0.8           | mV    | schematic      | donbia 4183b27 | met    |
| trim_span                | offset over half the trim span, so the span covers five sigma each way              | -      | 0.08565 | -      | at most 0.2           | ratio | schematic      | donbia 4183b27 | met    |
| buffer_stability         | shunt-feedback loop of the attenuated buffer, 50 uA to 20 mA load                   | 74.51  | 74.51   | 104.5  | at least 45           | deg   | schematic      | donbia 4183b27 | met    |
| bias_startup             | self-biased reference current at 90 %, from the start of a 10 us input ramp         | 6.841  | 7.221   | 8.02   | at most 20            | us    | extracted core | donbia 4183b27 | met    |
| logic_bench              | self-checking bench of the controller around the model                              | -      | 0       | -      | at most 0             | count | logic          | donbia 4183b27 | met    |
| logic_reset              | outputs unknown after reset in Icarus                                               | -      | 0       | -      | at most 0             | count | logic          | donbia 4183b27 | met    |
| flow_route               | routing violations of the controller in the stock OpenROAD flow                     | -      | 0       | -      | at most 0             | count | flow           | donbia 4183b27 | met    |
| flow_setup               | worst setup slack at the slow corner with 5 % derate                                | -      | 396.5   | -      | at least 0            | ns    | flow           | donbia 4183b27 | met    |
| flow_hold                | worst hold slack at the fast corner with 5 % derate                                 | -      | 0.18    | -      | at least 0            | ns    | flow           | donbia 4183b27 | met    |
| core: phase_margin       | regulation loop with the drawn and extracted core, 50 uA to 20 mA load              | 56.97  | 66.03   | 84.4   | at least 45           | deg   | extracted core | core 4183b27   | met    |

The project's own rows, from the Donbia design review, are listed below from the same run.

| Row                       | Parameter                                                                                                                                                           | Min       | Typ        | Max       | Limit                         | Unit    | Source         | Run            | Status  |
|---------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------|-----------|------------|-----------|-------------------------------|---------|----------------|----------------|---------|
| vout_calibrated_model     | model fed the nominal blocks' offset, trim table and divider ratio, worst output error from 50 uA to 10 mA at 1.5 V after its own calibration                       | -         | 0.4153     | -         | at most 15                    | mV      | schematic      | donbia 4183b27 | met     |
| quiescent_window          | output capacitor current while the quiescent current is read, so the loop regulates and the pass device feeds the divider                                           | -         | -2.555e-08 | -         | at least -0.5 and at most 0.5 | uA      | extracted core | donbia 4183b27 | met     |
| load_step_settle          | from the start of the 0.1 to 20 mA step to the last time the output is outside 2 mV of its settled 20 mA value                                                      | 4.767     | 11.82      | 13.91     | at most 20                    | us      | extracted core | donbia 4183b27 | met     |
| load_step_settle_2ma      | the same for a step from 0.1 to 2 mA                                                                                                                                | 4.941     | 12.39      | 14.81     | at most 20                    | us      | extracted core | donbia 4183b27 | met     |
| load_step_settle_5ma      | the same for a step from 0.1 to 5 mA                                                                                                                                | 3.971     | 10.59      | 13.41     | at most 20                    | us      | extracted core | donbia 4183b27 | met     |
| load_step_plateau         | drift of the 20 mA plateau that the step's settling is read against                                                                                                 | 0.002     | 0.01333    | 0.052     | at most 0.2                   | mV/10us | extracted core | donbia 4183b27 | met     |
| load_step_plateau_part    | drift of the 2 mA and 5 mA plateaus that those steps' settling is read against                                                                                      | 0.0006667 | 0.007333   | 0.03      | at most 0.2                   | mV/10us | extracted core | donbia 4183b27 | met     |
| zero_light                | compensation zero at the lightest load, below the 50 uA crossing                                                                                                    | 1266      | 1604       | 2225      | at most 2400                  | Hz      | extracted core | donbia 4183b27 | met     |
| zero_heavy                | compensation zero at full load, so the tail after a load step is short                                                                                              | 2.661e+04 | 3.367e+04  | 4.665e+04 | at least 2e+04                | Hz      | extracted core | donbia 4183b27 | met     |
| cb_switch_edges           | edges of each segment's switch over a slow 0.05 to 12 mA ramp and back, so each opens once and closes once                                                          | 2         | 2          | 2         | at least 2 and at most 2      | count   | schematic      | donbia 4183b27 | met     |
| cb_switch_edges_long_hold | the same after 20 mA held for 10 ms, where a segment that kept a floating level would close with a kick                                                             | 2         | -          | 2         | at least 2 and at most 2      | count   | schematic      | donbia 4183b27 | met     |
| por_en_tied               | output error at 1 mA with EN tied to VIN and a 100 us input ramp, reset by the power-on detector alone                                                              | 0.05      | 0.239      | 0.44      | at most 15                    | mV      | extracted core | donbia 4183b27 | met     |
| restart_error             | output error at 20 mA after EN is low for 15 us and the search runs again with VOUT falling                                                                         | 0.243     | 0.467      | 0.867     | at most 15                    | mV      | extracted core | donbia 4183b27 | met     |
| restart_code              | trim code found after the restart against the cold-start code, 20 mA                                                                                                | 0         | 0          | 0         | at most 1                     | codes   | extracted core | donbia 4183b27 | met     |
| function_mismatch         | whole regulator with logic under mismatch, output error at 1 mA after start-up, every sample                                                                        | 0.052     | 0.593      | 0.593     | at most 15                    | mV      | extracted core | donbia 4183b27 | met     |
| startup_drift             | output drift across the read window of the start-up bench, 1 mA                                                                                                     | 0         | 0.0006667  | 0.04      | at most 0.2                   | mV/10us | extracted core | donbia 4183b27 | met     |
| regulation_drift          | output drift across the read window of the worst load level, 1.5 V input                                                                                            | 0.05467   | 0.09733    | 0.09733   | at most 0.2                   | mV/10us | extracted core | donbia 4183b27 | met     |
| restart_drift             | output drift across the read window after a restart under 20 mA                                                                                                     | 0         | 0.002667   | 0.002667  | at most 0.2                   | mV/10us | extracted core | donbia 4183b27 | met     |
| en_tied_drift             | output drift across the read window with EN tied to VIN                                                                                                             | 0         | 0          | 0.05267   | at most 0.2                   | mV/10us | extracted core | donbia 4183b27 | met     |
| droop_reset               | READY lost when the input droops from 1.5 V to 1.25 V and back under 20 mA after calibration                                                                        | 0         | 0          | 0         | at most 0                     | count   | extracted core | donbia 4183b27 | met     |
| droop_code                | trim code change over the same droop                                                                                                                                | 0         | 0          | 0         | at most 0                     | codes   | extracted core | donbia 4183b27 | met     |
| follower_share            | follower current over diode current in the attenuated buffer                                                                                                        | 0.8639    | 0.8639     | 1         | at least 0.5                  | ratio   | schematic      | donbia 4183b27 | met     |
| follower_share_1v5        | follower current over diode current in the attenuated buffer, 1.5 V input, 20 mA                                                                                    | 0.0001718 | 0.09028    | 0.6457    | at least 0.5                  | ratio   | schematic      | donbia 4183b27 | not met |
| gate_pole_ratio           | gate pole over the regulation loop's crossing, 50 uA to 20 mA load                                                                                                  | 6.391     | 34.36      | 1.628e+04 | at least 5                    | ratio   | schematic      | donbia 4183b27 | met     |
| gate_pole_ratio_1v5       | gate pole over the regulation loop's crossing, 1.5 V input                                                                                                          | 9.848     | 9.848      | 7239      | at least 5                    | ratio   | schematic      | donbia 4183b27 | met     |
| latch_residual            | latch decisions on a residual of a quarter trim step either side of balance, at the step of the regulator decks                                                     | 0         | 0          | 0         | at most 0                     | count   | schematic      | donbia 4183b27 | met     |
| model_settle              | model against transistors, settling to 2 mV of the 20 mA level after the load step                                                                                  | -         | 4.75       | -         | at most 15                    | %       | model          | donbia 4183b27 | met     |
| core: phase_margin_states | regulation loop with the extracted core and the segments of Cz closed (state 0) or open (state 1) wherever both are stable, over the loads where the thresholds lie | 57.32     | 58.12      | 84.4      | at least 45                   | deg     | extracted core | core 4183b27   | met     |

<!-- END characteristics -->

## 4. Typical curves

The curves below were made by `make plots`, which runs each bench once at the corner named and draws its
vectors. Each caption names its run (commit, bench and corner), and the Donbia typical-curve runs record lists
the parameters of every run with the figures quoted here.

### 4.1 Load step

![Load step](curve_load_step.png)

VOUT and GATE through a 0.1 to 20 mA step with 100 ns edges and its release, on the transistors with the
extracted core, with the real-number model's VOUT under the same step drawn over it (section 7). Run:
f60ac7f, load_step, tt, and model_step, tt, from `make test` on 8105080.

### 4.2 Loop gain

![Loop gain](curve_loop_gain.png)

Loop gain and phase with the loop cut at EA_OUT by Middlebrook's double injection, at 50 uA and 20 mA. Run:
f60ac7f, stability, tt, iload 50u and 20m.

### 4.3 Supply rejection

![Supply rejection](curve_psrr.png)

Rejection of a small signal on VIN at the output under a 20 mA load. Run: f60ac7f, psrr, tt.

### 4.4 Start-up

![Start-up](curve_startup.png)

VIN, VOUT, READY and the trim code after a 10 us input ramp to 1.5 V with EN raised at its end and a 1 mA
load. Run: f60ac7f, startup, tt, vdd 1.5.

### 4.5 Trim transfer

![Trim transfer](curve_trim.png)

Input-referred offset of the amplifier at every trim code, read by a servo on FB that balances EA_OUT against
THRESHOLD. Run: f60ac7f, trim, tt.

### 4.6 Dropout

![Dropout](curve_dropout.png)

Input minus output where the output has fallen 12 mV below its value at 1.8 V input, against load. Run:
f60ac7f, dropout, tt and ss_hot, iload 2m to 20m.

### 4.7 Output error over load

![Output error over load](curve_regulation.png)

Output error at 1.5 V input from 50 uA to 20 mA with the code found at start-up held, at the four corners.
Each point is the mean of the last 20 us of its plateau. Run: f60ac7f, regulation, tt, ss_cold, ss_hot and
ff_hot, vdd 1.5, with a 20 mA plateau added after the bench's five.

### 4.8 Output noise

![Output noise](curve_noise.png)

Output noise density at 1 mA with the loop released, the code held at mid-scale and the latch clock low. The
figure is an estimate from a small-signal .noise analysis, because ngspice has no periodic noise analysis and
its devices are silent in transient. Integrated from 10 Hz to 100 kHz it gives 43.0 uV rms (35.6 uV on f3e96f1, before the segmented compensation). The poly resistors
were checked to make thermal noise in the same run. Run: f60ac7f, noise, tt.

## 5. Operation

### 5.1 Regulation

Once READY is asserted the loop regulates with the trim code fixed. The output pole is dominant at light load.
The Rz-Cz network puts the amplifier's pole low and its zero below the crossing, so the amplifier output is
resistive through the crossing, which moves from about 5 kHz at 50 uA to 0.3 to 1.1 MHz at 20 mA (section 4.2).
Cz is a 4 pF part Cs that stays on the plate and three segments of 48, 24 and 12 pF, each joined to the plate
by a transmission gate while the load is below its threshold. Each segment has its own current comparator,
which sets a mirror of the replica current (Iload/250, scaled 1, 0.45 and 0.17 times) against a 0.5 uA sink,
plus 0.125 uA while the segment is on, so each opens at its threshold and closes again about 15 % lower.
The thresholds and the zero in each state over the corners are listed below (cb_switch and stability on the
schematic).

| Segments open | Cz    | Zero over the corners | Opens near (tt) |
|---------------|-------|-----------------------|-----------------|
| none          | 88 pF | 1.3 to 2.3 kHz        |                 |
| 1             | 40 pF | 2.9 to 5.1 kHz        | 0.3 mA          |
| 1 and 2       | 16 pF | 7.2 to 12.8 kHz       | 0.5 mA          |
| 1, 2 and 3    | 4 pF  | 28 to 50 kHz          | 1.0 mA          |

gm1 Rz, and with it the crossing, is the same in every state. Every segment is open from 1.3 mA at every
corner, so after a step to 2, 5 or 20 mA the error of about dV_EA/(beta gm1 Rz) that the plate leaves decays
with Rz Cs (4.4 us). Each segment opens where the crossing lies well above the next zero, and the phase margin
in the state with more segments open, wherever the load lies in a hysteresis band, is given in section 3
(row phase_margin_states). An open segment is held by a follower of the plate with long devices, which stays
within 7 mV of the plate, so a segment closes without a kick however long it was open. The gate pole follows
the load through the replica and stays at least five times above the crossing. The divider's feedforward
capacitor adds a zero near 1.3 MHz.

### 5.2 Start-up and calibration

The controller is held in reset while EN is low or, at power-on, while BIAS_OK is low. BIAS_OK rises once the
bias runs and VIN is above about 1.41 V. It then falls only below about 1.0 V, so a droop of the input after
READY does not reset the controller (Donbia design review, section 3, L2). In reset the pass gate is pulled to
VIN (HOLD), the follower path is opened, both amplifier inputs are tied to VREF (CAL), and the Rz-Cz network
is opened from EA_OUT with its plate held near the level the loop needs at 1 mA.

After EN and BIAS_OK are synchronised, the controller waits 12 clock cycles and then searches the code from
the MSB, two cycles a bit. In the first cycle the trial code is applied and EA_OUT is shorted to THRESHOLD
(EQ). In the second EQ is released, EA_OUT integrates the residual current from balance, and the latch is
strobed on the rising clock edge in the middle of the cycle. A decision of 1 (EA_OUT above THRESHOLD) clears
the bit under test. After the LSB the code is held, CAL and HOLD are released and the output rises. READY is
asserted 32 cycles later, when the plate is joined to the network.

The start-up time line at tt with a 1.5 V input and 1 mA is listed below, measured from the start of the input
ramp (84913b2, startup, tt, vdd 1.5).

| Step                                        | Time (us) |
|---------------------------------------------|-----------|
| input ramp to 1.5 V, EN raised at its end   | 0 to 10   |
| search starts (first EQ release)            | 25.0      |
| search ends, CAL and HOLD released          | 36.0      |
| output crosses 1.188 V and stays within 1 % | 47.1      |
| READY asserted                              | 68.0      |
| limit, calibrated and within 1 %            | 80        |

The trim removes the amplifier's offset only. Divider mismatch and the calibration residue, the difference
between THRESHOLD and the regulating level of EA_OUT divided by the amplifier gain, remain in the output error
of section 3.

### 5.3 Restart and input droop

When EN falls the controller returns to reset at once, the pass device is turned off and the code returns to
mid-scale. A new search starts when EN rises again. The restart bench shows the code found again under 20 mA
with the output falling during the search equal to the cold-start code (restart_code in section 3). A droop of
the input from 1.5 V to 1.25 V under 20 mA after READY neither resets the controller nor moves the code
(droop_reset and droop_code).

## 6. Controller

### 6.1 Ports

The controller `ldo_ctrl` (rtl/ldo_ctrl.sv) runs in ngspice by d_cosim under Icarus, with kit buffer cells
powered from VIN on its outputs. Its ports are listed below.

| Port      | Direction | Width | Description                                                    |
|-----------|-----------|-------|----------------------------------------------------------------|
| clk       | input     | 1     | 1 MHz clock, every flop runs on its falling edge               |
| en        | input     | 1     | enable, the controller is reset while it is low                |
| bias_ok   | input     | 1     | power-on detector of the bias block, reset while it is low     |
| decision  | input     | 1     | latch output, 1 when EA_OUT is above THRESHOLD                 |
| trim      | output    | 6     | trim code, 100000 in reset                                     |
| cal       | output    | 1     | ties both amplifier inputs to VREF, high until the search ends |
| eq        | output    | 1     | shorts EA_OUT to THRESHOLD in the first cycle of each bit      |
| hold      | output    | 1     | pulls the pass gate to VIN, high until the search ends         |
| strobe_en | output    | 1     | lets CLK through to the latch in the second cycle of each bit  |
| ready     | output    | 1     | asserted 32 cycles after the search ends                       |

The parameters WAIT_CYCLES (12) and READY_CYCLES (32) set the wait and the settling phase.

### 6.2 Phases

The controller passes through the phases listed below once EN and BIAS_OK are both high. Cycles are falling
edges of CLK.

| Phase  | Cycles | Outputs                                                                                              |
|--------|--------|------------------------------------------------------------------------------------------------------|
| reset  | -      | trim 100000, cal, eq and hold high, strobe_en and ready low                                          |
| sync   | 2      | as in reset, EN and BIAS_OK pass a two-flop synchroniser                                             |
| WAIT   | 12     | as in reset, the MSB trial code is already applied with EQ closed                                    |
| SEARCH | 12     | two cycles a bit from the MSB, EQ closed on the trial code, then released while the latch is strobed |
| SETTLE | 32     | code held, cal, hold and eq low, the output rises                                                    |
| DONE   | -      | ready high until EN or BIAS_OK falls                                                                 |

### 6.3 Reset

EN low or BIAS_OK low clears the synchroniser at once, and the synchroniser's low output resets the sequencer
asynchronously, so every output takes its reset value without a clock. Reset is released on the second falling
edge of CLK after EN and BIAS_OK are both high. The d_cosim wrapper forces one enable pulse in the first
picoseconds, because Icarus gives no reset edge for an enable that is already low at time zero.

### 6.4 Timing from EN to READY

At 1 MHz READY follows EN by 2 + 12 + 12 + 32 = 58 cycles, which is 58 us plus the part of a cycle between EN
and the next falling edge. In the start-up run of section 5.2 EN rises at 10 us and READY at 68.0 us.

### 6.5 Implementation

The controller is taken through the stock OpenROAD flow for sky130hd by flow/run.sh with flow/config.mk and
flow/constraint.sdc. The flow times two corners, slow (ss, 100 C, 1.40 V, below the lowest input at which
the controller runs) and fast (ff, -40 C, 1.95 V), with a 1 MHz clock, a 5 % derate and a hold margin of
0.1 ns, and repairs timing after the clock tree. The port budgets of the constraints are listed below.

| Port         | Constraint                                        | Reason                                             |
|--------------|---------------------------------------------------|----------------------------------------------------|
| CLK          | 1000 ns period, derate 0.95 early and 1.05 late   | 1 MHz clock                                        |
| DECISION     | arrives 100 ns after the rising edge at most      | the latch settles within a few ns                  |
| EN, BIAS_OK  | not timed                                         | asynchronous, taken in by a two-stage synchroniser |
| every output | settled 100 ns before the rising edge, 10 fF load | trim code and EQ settle before the latch fires     |

The flow's figures are rows flow_route, flow_setup and flow_hold of section 3. The slacks are read from the
flow's final report, and the bench fails unless the worst setup path lies at the slow corner and the worst hold
path at the fast corner. The controller has 121 standard cells, 24 of them flip-flops, and 48 tap cells
(flow bench in `signoff run` on commit 35fb0a0).

The controller is verified by two command benches in Icarus. The logic_reset bench starts it with every input
unknown, resets it by EN and BIAS_OK or by BIAS_OK alone, and counts the outputs that are still unknown. The
logic bench runs the controller inside the real-number model of section 7 through the cases of tests/cases/,
listed below, and counts the cases that fail. Each case checks the phase timing cycle by cycle, every trial
code, that each bit is kept as the inverse of its decision, the code found and, where the offset lies inside
the trim span, the output within 15 mV after READY.

| Cases                         | Stimulus                                                                           |
|-------------------------------|------------------------------------------------------------------------------------|
| calibration, 26 cases         | offsets a quarter or half step either side of codes across the span, both ends and 4 steps beyond each end |
| restart in wait and in search | EN low for 15 us at cycle 8 or 20, then a whole new search from mid-scale            |
| restart after READY           | EN low for 15 us after READY                                                        |
| droop after READY             | input from 1.5 V to 1.25 V and back, no reset and no code change                     |
| brown-out                     | input to 0.5 V and back, reset by BIAS_OK and a new search to the same code          |
| EN tied to VIN                | 100 us input ramp, reset released by BIAS_OK alone                                  |
| decision stuck at 0 or 1      | code 63 or 0 with the search timing unchanged                                        |

## 7. Model

model/ldo_model.sv is a real-number SystemVerilog model of the whole regulator for chip simulation in Icarus
(`iverilog -g2012`). It contains the controller rtl/ldo_ctrl.sv as it is and integrates one state variable a
node (EA_OUT, the Cz plate, GATE, FB and the output capacitor) by a semi-implicit Euler step of 1 ns (5 ns in
model_mismatch, which reads settled levels only), short against the gate pole of about 17 MHz at 20 mA. Its equations are listed below.

| Part            | Equation                                                                                             |
|-----------------|------------------------------------------------------------------------------------------------------|
| amplifier       | i = I_lim tanh(gm (v_d - r(EA_OUT)) / I_lim), v_d = FB - VREF - (V_os - shift(code))                   |
| EA_OUT          | C_ea dEA_OUT/dt = i + (plate - EA_OUT)/Rz + G_eq (THRESHOLD - EA_OUT)                                 |
| Cz plate        | (Cs + C_closed) dplate/dt = (EA_OUT - plate)/Rz + (V_hold - plate)/R_hold until READY, C_closed the segments on the plate |
| segment k       | C_cmp,k dv_k/dt = I_pass - I_k (v_k clamped to its rails), open once v_k trips, I_k = I_open,k while closed and I_close,k while open |
| drive           | C_open ddrive/dt = I_lim tanh(gm (f(plate) - drive)/I_lim), C_open the open segments; a closing segment shares its charge with the plate |
| buffer          | C_g(GATE) dGATE/dt = I_up (1 - exp((GATE - g(EA_OUT))/V_f)), I_up = I_fixed + I_pass/N, down to -I_down(GATE) |
| pass device     | I_pass = I_s (q_f^2 - q_r^2)(1 + lambda V_SD)/(1 + 2 theta n U_T q_f), q = ln(1 + exp(x/2))            |
| pass arguments  | x_f = (V_SG - V_T + eta V_SD)/(n U_T), x_r = x_f - V_SD/(k U_T)                                       |
| output          | VOUT = V_C + ESR i_C, C dV_C/dt = i_C = I_pass - I_load - (VOUT - FB)/R1                              |
| divider         | (Cff + C_fb) dFB/dt = Cff dVOUT/dt + (VOUT - FB)/R1 - FB/R2                                           |
| BIAS_OK         | rises above V_rise, falls below V_fall                                                                |
| latch           | DECISION = EA_OUT - THRESHOLD - V_latch > 0 at the rising CLK edge while STROBE_EN is high             |

CAL ties the amplifier's inputs together and opens Rz, EQ closes G_eq, and HOLD opens the follower and pulls
GATE to VIN. The residue r is zero at THRESHOLD, so the calibration residue (THRESHOLD - EA_OUT)/A comes out of
the table. It is read at the same distance from THRESHOLD at any input, because THRESHOLD sits a fixed drop
below VIN. shift(code) is the measured offset change of each code, so a non-uniform DAC is modelled. The other
tables are taken at the fitting input, so the model is closest to the transistors at the input at which its
parameters were taken.

Every parameter comes from a short block deck (benches/model_params.sh, fitted by benches/model_fit.py) run in
the same command at the same corner and sample, and is read by the model at time zero. The model_mismatch
bench takes each sample's offset, trim table and divider ratio from its own DC deck and the other parameters
from the block decks at 1.5 V. The model stops when a parameter is missing from the file.

<!-- BEGIN model: generated by doc/characteristics.py (make datasheet-table), do not edit -->

The parameters below were taken by the block decks of model_step at tt (input 1.80 V) in `signoff run` on commit 4183b27. The tables are in SI units and the model interpolates them linearly.

| Parameter                               | Name                    | Deck     | Value   | Unit |
|-----------------------------------------|-------------------------|----------|---------|------|
| amplifier input offset at code 32       | offset                  | trim     | -0.2505 | mV   |
| THRESHOLD below VIN                     | threshold_drop          | amp      | 0.631   | V    |
| transconductance gm                     | transconductance        | amp      | 62.75   | uS   |
| output source limit at THRESHOLD        | source_limit            | amp      | 2.411   | uA   |
| output sink limit at THRESHOLD          | sink_limit              | amp      | 2.339   | uA   |
| capacitance at EA_OUT, network open     | ea_capacitance          | amp      | 71.74   | fF   |
| capacitance at FB                       | fb_capacitance          | amp      | 170.5   | fF   |
| Rz                                      | zero_resistance         | amp      | 1.088   | MOhm |
| Cz with every segment open (Cs)         | plate_capacitance       | segments | 4.126   | pF   |
| segment follower gm                     | drive_transconductance  | follower | 6.608   | uS   |
| segment follower source limit           | drive_source_limit      | follower | 1.129   | uA   |
| segment follower sink limit             | drive_sink_limit        | follower | 0.9946  | uA   |
| plate hold resistance until READY       | plate_hold_resistance   | amp      | 84.09   | kOhm |
| plate hold level below VIN              | plate_hold_drop         | amp      | 0.8777  | V    |
| EQ switch conductance                   | eq_conductance          | amp      | 14.29   | uS   |
| buffer pull-up at no load               | pull_up_fixed           | drive    | 14.26   | uA   |
| pass current over added pull-up current | pull_up_ratio           | drive    | 518.7   |      |
| HOLD pull-up conductance                | hold_conductance        | drive    | 0.7749  | mS   |
| follower slope V_f                      | follower_slope          | buffer   | 0.119   | V    |
| pass device I_s                         | pass_scale              | pass     | 0.7617  | mA   |
| pass device V_T                         | pass_threshold          | pass     | 0.4296  | V    |
| pass device slope factor n              | pass_slope              | pass     | 1.756   |      |
| pass device lambda                      | pass_modulation         | pass     | 0.02035 | 1/V  |
| pass device theta                       | pass_mobility           | pass     | -0.2038 | 1/V  |
| pass device eta                         | pass_dibl               | pass     | 0.03939 |      |
| pass device saturation factor k         | pass_saturation         | pass     | 1.666   |      |
| pass device fit, rms error              | pass_fit_rms_error      | pass     | 4.145   | %    |
| divider ratio                           | divider_ratio           | divider  | 0.5     |      |
| divider upper leg R1                    | divider_upper           | divider  | 119.6   | kOhm |
| divider lower leg R2                    | divider_lower           | divider  | 119.6   | kOhm |
| feedforward capacitor Cff               | feedforward_capacitance | divider  | 1.349   | pF   |
| BIAS_OK rising threshold                | bias_ok_rising          | bias     | 1.4     | V    |
| BIAS_OK falling threshold               | bias_ok_falling         | bias     | 1.013   | V    |
| latch offset                            | latch_offset            | latch    | 0.748   | mV   |
| output capacitor                        | output_capacitance      | bench    | 1       | uF   |
| output capacitor ESR                    | output_esr              | bench    | 20      | mOhm |

The tables that the model reads from the same run are listed below.

| Table                                                    | Name                | Deck     | Points | First     | Last      |
|----------------------------------------------------------|---------------------|----------|--------|-----------|-----------|
| offset removed by each of the 64 codes                   | trim_shift          | trim     | 64     | -0.01629  | 0.01579   |
| input-referred residue against EA_OUT                    | residue             | amp      | 53     | -0.000853 | 0.0003147 |
| source limit against EA_OUT                              | source              | amp      | 45     | 6.793e-06 | 3.82e-07  |
| sink limit against EA_OUT                                | sink                | amp      | 45     | 0         | 2.353e-06 |
| GATE against EA_OUT                                      | gate                | buffer   | 91     | 0.1993    | 1.8       |
| gate capacitance at 50 uA, 1 mA, 5 mA and 20 mA          | gate_cap            | buffer   | 4      | 1.591e-12 | 5.994e-12 |
| capacitance of each segment                              | segment_capacitance | segments | 3      | 4.821e-11 | 1.206e-11 |
| pass current where each segment opens                    | segment_open        | segments | 3      | 0.000288  | 0.0009865 |
| pass current where each segment closes again             | segment_close       | segments | 3      | 0.0002618 | 0.0008658 |
| comparator charge from rail to rail                      | segment_charge      | segments | 3      | 5.449e-10 | 1.666e-09 |
| comparator trip point as a share of its swing            | segment_trip        | segments | 3      | 0.4761    | 0.4488    |
| segment follower level less the plate, against the plate | drive_offset        | follower | 36     | 0.08042   | -0.05554  |
| buffer pull-down limit against GATE                      | pull_down           | drive    | 30     | 0.0001198 | 0.001035  |

The load step of 0.1 to 20 mA with 100 ns edges at tt gave the figures below in the same run. The peak deviations differ by 6.40 % (model_agreement allows 15 %).

| Figure                               | Transistors | Model |
|--------------------------------------|-------------|-------|
| peak deviation (mV)                  | 20.81       | 19.48 |
| settling to 2 mV (us)                | 11.8        | 11.24 |
| output 10 us after the release (mV)  | 13.94       | 13.61 |
| output 50 us after the release (mV)  | 13.93       | 13.49 |
| output 200 us after the release (mV) | 1.681       | 1.352 |

<!-- END model -->

`make model-sweep` runs the model over input and load and its calibration over injected offsets across the
whole trim span a quarter step apart. Its results are in the Donbia model records.

## 8. Layout

### 8.1 Core

![Core layout](core_layout.png)

The core (error amplifier, trim DAC and buffer with the Rz-Cz network) is drawn as one cell by a klayout.db
script. Its figures from `signoff run signoff/core.toml` on commit 333ba48 are listed below.

| Item                            | Figure                                |
|---------------------------------|---------------------------------------|
| area                            | 106 280 um2                           |
| devices (LVS, Magic and netgen) | 254, match                            |
| DRC, kit's KLayout deck, Magic  | clean                                 |
| wiring capacitance              | 7010 fF, 3571 fF of it from the unit plates to VIN |
| phase margin, extracted core    | 56.97 deg (ff_hot, 2 mA) to 84.4 deg, every state of the segments included |

### 8.2 Controller

![Controller layout](controller_layout.png)

The controller's layout from the stock OpenROAD flow is shown above (`make controller-picture`, picture from
a flow run on commit fa1df33, whose controller and flow files are those of 35fb0a0). In the flow bench of
`signoff run` on commit 35fb0a0 its core area is 3744 um2 in a die of 65.2 um by 65.2 um, with 121 standard
cells and 48 tap cells.

## 9. Not met

Every row of the specification met its limit in the run of section 3. One project row stays open in
signoff/pending and is recorded as out of reach with three attempts: follower_share_1v5, the follower's share
of the diode current at 1.5 V and 20 mA, is 0.646 at ff_hot but 0.090 at tt, 0.042 at ss_hot, 0.0004 at ss_cold and 0.0002 at ss_cold_low_passives, because the GATE that the pass device needs lies below the
EA_OUT floor plus the follower's VSG there (Donbia design failures record, item 33). The floor assist with
its replica tail carries the gate at those corners, and the gate pole stays at 6.4 times the crossing or
more. The behaviours below lie outside the specified corners or are not judged by a row, and are given for
the user.

| Item                      | Behaviour                                                                                                  |
|---------------------------|------------------------------------------------------------------------------------------------------------|
| follower share at 20 mA   | below 0.5 at the 1.5 V cold crossings, where the floor assist carries the gate (Donbia crossings record) |
| segment hysteresis        | inside a segment's hysteresis band (about 15 % of its threshold) the state depends on the load's history; both states are stable and their margins are held by phase_margin_states |
| release after a step      | after a release from 20 mA the segments close onto the plate's level, so the last of the plate's travel takes the light-load zero: 13.9, 13.9 and 1.7 mV above the final value 10, 50 and 200 us after the release at tt on the transistors with the extracted core, and 13.6, 13.5 and 1.4 mV in the model (model_step, section 7) |
| no load                   | the output is not regulated at the fast, hot corners and rises toward VIN, because the pass device leaks more than the divider's 5 uA. At least 50 uA, the lightest specified load, must be drawn at every corner |
| model off its fitting input | every table but the residue is taken at one input, so the model is compared with the transistors at that input only (model_step at the corner's input, model_mismatch at 1.5 V) |
| model_mismatch inputs     | each sample's offset and trim table come from a DC deck at the corner's 1.8 V while the model runs at 1.5 V; the trim table differs by up to 0.27 mV between those inputs at the ends of the code range and by under 0.01 mV near mid-scale |
| model input source        | the model's testbenches drive VIN from an ideal source, while the transistor benches have 0.1 Ohm in series with the input |
| model's follower          | the model takes one source and sink limit for the segment follower at its fitting input, while the circuit's sink limit varies by about 12 % with the plate's level |
