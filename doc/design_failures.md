# Donbia design failures

Each failure met while the first circuit was built, with its cause and its fix. The runs named are plain
ngspice runs of the block at the corner given, or `signoff sim` runs of the bench named.

## 1. Bias held at zero by its own detector pull-down

The power-on comparator's output node was held low by a long nfet with its gate at VIN, meant to carry a few
tens of nanoamperes. In strong inversion it sank about 3 uA, more than the comparator's 0.5 uA tail, so
BIAS_OK never rose (bias block at tt, 1.8 V). The pull-down is now driven by the start-up node, which is high
only while the bias is still off, and draws nothing once the bias runs.

## 2. Long start-up devices outside the model bins

A 0.42 um by 20 um device stopped the ss runs with a BSIM parameter error (Pclm not positive), and lengths
above 20 um have no model at all. The start-up pull-up is now four 0.42 um by 8 um pfets in series.

## 3. Pass device that cannot be turned off at ff_hot

The planned pass device, pfet_01v8_lvt at L 0.35 um and 1200 um wide, conducted 108 uA with its gate at VIN
and 481 uA at VIN - 0.1 V at ff_hot and 1.95 V (plain ngspice, pass alone). That is more than the 50 uA
minimum load plus the 5 uA divider, so the output would rise at light load whatever the buffer did. The pass
device is now pfet_01v8_lvt at L 0.5 um, 1900 um wide, which leaks 15 uA with the gate at VIN and 23 uA at
VIN - 0.026 V (the highest GATE the buffer reaches there) while still giving 46 mA saturated at ss_cold,
1.5 V, GATE 0.35 V. The replica in the buffer follows it (7.6 um at L 0.5 um).

## 4. Follower driven backwards by the pull-down assist

With the assist pfet feeding the nfet diode through the follower's HOLD switch, the switch drop lifted the
follower's drain above GATE at low input, so the follower conducted into GATE and the GATE floor at ss_cold
was 0.87 V instead of 0.35 V (buffer DC run, ss_cold, 1.438 V, EA_OUT 0.2 V). The assist now feeds the diode
node directly through its own HOLD switch. The floor is 0.325 V.

## 5. Current-buffer compensation with almost no phase margin when the loop is cut at EA_OUT

With Cc (20 pF) from VOUT into the folding node, the loop cut at EA_OUT crossed at 95 kHz with 39 degrees at
50 uA and at 2 MHz with 10 degrees at 20 mA (`signoff sim signoff/donbia.toml stability --corner tt`). The
Cc path gives a zero at beta gm_in/Cc but turns resistive above gm_c/Cc, where gm_c is the cascode's
transconductance; the cascode carries only 1 uA, so gm_c is below beta gm_in and the zero and pole sit a
factor 1.6 apart, which gives at most 14 degrees of lead over the two integrators of VOUT and EA_OUT. With
1 uF at VOUT the Cc loop alone crosses at G Cc/(Cout C_EA), which is 100 times higher at 20 mA than at
50 uA, so no single Cc serves every load without tens of microamperes in the cascode. The compensation is now
a series Rz-Cz from EA_OUT to VIN. Above its zero the amplifier output is resistive, and the loop falls at
20 dB a decade through its crossing. With 800 kOhm and 40 pF the loop crossed at 8 kHz at 50 uA and 1 MHz
at 20 mA with 61 to 84 degrees at tt. The network is opened during CAL, which takes over the role of the
plan's opened Cc path, and the plate coupled to VOUT in the review's restart case no longer exists.

## 6. Phase margin at ff_hot and 50 uA with the first Rz-Cz

With Rz 800 kOhm and Cz 40 pF the loop had 34.8 degrees at ff_hot and 50 uA (`signoff sim
signoff/donbia.toml stability --corner ff_hot`). EA_OUT sits at 1.56 V there, so the pass gate can reach
VIN - 0.07 V, and the pfet cascode of the mirror is at the edge of its headroom. The lower amplifier gain
(68 dB of loop gain against 84 dB at tt) put the crossing at 3.2 kHz, below the 5 kHz zero. Rz is now
1 MOhm and Cz 60 pF (zero at 2.7 kHz): 47.2 degrees at ff_hot and 50 uA, and 58.7 to 85.2 degrees at tt
(crossing 9 kHz at 50 uA, 1.15 MHz at 20 mA). The margin at ff_hot is thin, and the ceiling of EA_OUT is
left to the corner work.

## 7. Trim search spoiled by the compensation plate on THRESHOLD

With the Rz-Cz plate held at THRESHOLD during CAL and Cz raised to 60 pF, the search found code 56 instead
of 32 and the output was 28 mV low (`signoff sim signoff/donbia.toml regulation --corner tt`). THRESHOLD
is the gate of the mirror, so 60 pF on it slowed the mirror to about 2 us, and the mirror current still
lagged each new trial code when the latch decided. The plate is now held by its own pair of diodes, copies
of the pass device and of the buffer's follower, which draw current only while they hold it.

## 8. Slow settling tail after start-up

With the plate released together with CAL, the rising output dragged the plate far from its level, and the
network's time constant Rz Cz (60 us) left a tail of a few millivolts. At tt the output error 50 us after
the search was 4.3 mV (`signoff sim signoff/donbia.toml startup --corner tt`), and the quiescent bench read
68.6 uA at 130 to 150 us, most of it charging the 1 uF output through the tail
(`signoff sim signoff/donbia.toml quiescent --corner tt`). The plate is now held until READY, 32 cycles
after the search, so the output rises with a resistive amplifier load and the plate starts near its final
level. The same runs give 0.58 mV and 26.7 uA.

## 9. Wide follower alone against the pass leakage at fs, 85 C

The first repaired buffer had a wide lvt follower (w=10 l=0.5) and no other pull-up near the top. At fs,
85 C, 1.95 V and 50 uA the follower conducts at almost zero VSG, so GATE followed EA_OUT to its ceiling and
stopped at 1.900 V, and the pass leakage lifted VOUT to 1.774 V (plain ngspice run of the buffer with the
pass device and divider). A pair now turns on a pull-up (XCU) once EA_OUT rises past CEIL, VIN less about
0.25 V. As a plain 40:1 mirror that pull-up gave only 4.4 uA with 14 mV across it (VOUT 1.223 V), so its
gate is driven from a long diode and it works in triode with a large VSG.

## 10. Floor assist that shared the follower's diode

With the assist pair feeding the follower's nfet diode, the diode (0.67 to 0.72 V) rose above GATE (0.49 to
0.60 V) and ran the follower backwards into GATE with 2.6 uA, and VOUT was 12 mV low at tt, 1.5 V, 20 mA.
An lvt assist pair clamped its tail at FLOOR plus VSG (0.77 V) and left GATE stuck at 0.66 V. A FLOOR level
from an nfet diode sat at 0.59 V at tt, where the assist took 8.9 of 10.7 uA at 20 mA. The assist is now a
standard-Vt pair against a FLOOR of 0.22 V (tt) from res_high_po, with its own diode and K = 24 shunt.

## 11. Assist tail from the replica latched GATE low

A tail taken from the pass replica (a fifth of its current) rises as GATE falls, which closes a
regenerative loop. The operating point failed at ss_cold from 1 to 10 mA, and the stability bench found
false points with VOUT at -28 and -85 V (`signoff sim signoff/donbia.toml stability --corner ss_cold`); a
sf, -20 C, 1.5 V crossing gave 39.9 degrees at 2 mA. The tail is now a fixed 8 uA mirrored from the bias.

## 12. Plate hold too weak to leave VIN

The plate of Cz starts near VIN, where Cz couples it during the input ramp, and a single 0.5 uA sink
finger moved it at 8 mV/us. At ss_cold it was still at 1.2 V when the search ended, against the 0.33 V that
the loop needs at 1 mA, and the output was 12.5 mV low at READY and settled at 69.8 us (`signoff sim
signoff/donbia.toml startup --corner ss_cold`). A path of 375 kOhm from the plate to EA_OUT during SETTLE
was tried too; it loaded the amplifier during the rise, which slowed the start-up to 74 us in one mismatch
sample. The hold now sinks eight fingers (4 uA) through diodes that copy the pass device and the new
follower at their 1 mA current density. The plate is within 20 mV of its level before READY, and the error
at READY is below 1 mV at the four corners.

## 13. Phase margin of the first drawn core

The first floorplan spread the EA_OUT devices over three rows and routed every net that spans rows to a
spine at the right edge. EA_OUT carried 58 fF and the node between the network switch and Rz 66 fF, which
put the pole of Rz with that capacitance near the 1 MHz crossing at 20 mA: 37.9 degrees at tt (`signoff sim
signoff/core.toml stability --corner tt`). All EA_OUT devices now sit in one row beside the Rz chain, with
spines near their pins and free tracks beside EA_OUT, EA_IN and the network node. Removing each net's
extracted capacitance in turn showed EA_OUT worth 3.8 degrees, the folding nodes 1.8, the network node 1.8
and EA_IN 1.2.

## 14. Trim units too far from their well taps

Magic's LU.3 rule found 125 trim units more than 15 um from an n-tap, because the 17 um units had a tap
strip below them only, and the gate contacts of the trim dummies sat 0.19 um from p-diffusion (licon.9,
psdm.5a). A second tap strip was added above the drains and the contacts moved out to 0.24 um
(`signoff run signoff/core.toml --only drc`).

## 15. Phase margin lost to the buffer's input wiring

After the first drawing of the repaired buffer, ss_hot at 20 mA gave 54.1 degrees on the extracted core
against 69.7 degrees on the schematic (`signoff sim signoff/core.toml stability --corner ss_hot`). EA_IN
carried 25.4 fF and EA_OUT 17.3 fF, because their tracks sat at the top of their channels, so every riser
crossed the other tracks, and the input devices of the two buffer pairs stood in a row of 4 um islands with
their gate risers beside the source and drain risers. Removing the EA_IN capacitance alone gave 4.8
degrees. These nets now take the lowest track, and every device on EA_IN stands in one row of short
islands: 59.7 degrees at ss_hot and 58.1 degrees at ss_cold, both at 20 mA.

## 16. Latch decision made by the time step

With a minimum-length tail (several hundred uA), the whole evaluation of the latch fell inside one 2 ns step
of `tran 10n 5u 0 50n`, and latch_residual at ss_cold decided a residual of -44.6 mV at the latch as a 1
(`signoff sim signoff/donbia.toml latch_residual --corner ss_cold`). A 0.1 ns step decided it right. The
tail is now 0.42 um by 1 um (about 20 uA, 2.7 ns to a decision at tt, with less kickback onto EA_OUT), and
every deck runs with trtol=1, with which a tenth of a quarter step is still decided right.

## 17. Start-up overshoot still draining in the regulation read window

With the plate at its 1 mA level and the first plateau at 50 uA, the output overshoot after start-up was
still draining 230 to 250 us into the regulation run, 0.27 mV per 10 us at tt and 1.5 V (`signoff sim
signoff/donbia.toml regulation --corner tt`). The loop is slowest at 50 uA and the plate must move 0.22 V
there. The first plateau now lasts 450 us and the others 200 us; the worst drift is 0.13 mV per 10 us.

## 18. Model parameters taken without the kit's mismatch setting

The parameter decks of the real-number model first wrote a .spiceinit of their own into the run folder. It
replaced the one that signoff provides and dropped the kit's HSPICE compatibility setting, which the
mismatch models need, so the offset sigma read 2.00 mV over 20 samples against 1.37 mV, and sample 1 gave
+2.676 mV against -0.110 mV from the same deck (`signoff sim signoff/donbia.toml model_mismatch --corner tt
--samples 20`). The decks no longer write a .spiceinit, and the rerun gives 1.37 mV again.

## 19. Latch offset beyond the deck's ramp

The model's latch deck ramped its input by 20 mV either way, and one sample's latch offset lay outside it
(model_mismatch, 2 samples, sample 2). The ramp now spans 60 mV either way. Over 20 samples the latch offset
sigma is 18.4 mV with a worst sample of -42 mV, against about 8 mV for its input pair alone. In the model at
tt a quarter-step residual moves EA_OUT by about 90 mV in the half cycle between the release of EQ and the
strobe, so the latch offset stays small against it.

## 20. False power-on threshold in the model's bias deck

The detector's output inverters crossed VIN/2 at 0.59 V on the input ramp, before the bias had started, and
the model took that as the rising threshold of BIAS_OK (model_mismatch, sample 1). The crossings are now
read only after the input has passed 1.0 V, and give 1.400 V rising and 1.013 V falling at tt.

## 21. Pass-device fit too weak at heavy load

A five-parameter forward-minus-reverse fit of the pass device from 0.1 uA gave 15.5 % rms error and -12 % at
20 mA in saturation (model_step at tt). Channel-length modulation, mobility reduction, DIBL and a
saturation-softening factor, fitted from 10 uA, give 4.1 % rms, and the model's load-step peak is 22.06 mV
against 22.16 mV for the transistors.

## 22. Calibration plateaus too short for the model's error read

With 150 us load plateaus, the model's output still drifted 0.35 mV per 10 us and read 1.57 mV against
0.38 mV once settled (model_mismatch, tt). The plateaus are now 300 us, with 0.058 mV per 10 us of drift.

## 23. Model residue read at the wrong input

The amplifier's residue table is taken at one input against the absolute level of EA_OUT, while THRESHOLD
sits a fixed drop below VIN. With parameters fitted at 1.8 V and a case run at 1.5 V, the latch saw a
residual about 0.4 of a step off, and 14 of 34 controller cases found the code one below the one expected
(`signoff sim signoff/donbia.toml logic --corner tt`). The model now reads the residue at the same distance
from THRESHOLD at any input, which leaves the fitted input itself unchanged, and every case passes.

## 24. Clock uncertainty that also applied to hold

A clock uncertainty of 1 ns in the controller's constraints applied to hold as well as setup, so the repair
after the clock tree found 45 hold violations and added 80 buffers (201 cells against 121). The uncertainty
was removed, which leaves the 5 % derate and the flow's hold margin of 0.1 ns. Hold slack is 0.18 ns at the
fast corner with no repair.

## 25. Tie cell padding given the wrong object

The first flow run stopped at detailed placement (DPL-0039), because the padding of conb_1 was given the
Liberty cell handles rather than the cell's name. The padding now names sky130_fd_sc_hd__conb_1, and only
when such a cell is placed.

## 26. Continuous integration over 30 minutes on a slower machine

On a machine slower than the one that gave 1455 s, `.ci/run` took 2516 s with no change to the design: 1247 s
for the specification and 1250 s for the planted faults. Two causes were found. Every DC point of the
dropout sweep (76 of 76 tried at tt) and most of the latch balance sweep fell back to gmin stepping, and
the amplifier's residue sweep and the trim servo decks did the same, at about one second a point. The
divider fault reruns the 20 mismatch samples on the two jobs that a fault's run is given, and each sample
ran its decks one after another in about 125 s. Dropout and latch balance now find their crossing with a
coarse sweep and read it with a fine sweep on the old grid (the figures at all four corners are the same
to the last digit printed); the amplifier's sweeps are split over six decks; and the model benches run
their decks beside each other while cores are idle. A first cut that always ran them at once crowded
the whole sign-off run (spec 1325 s, total 1893 s), so decks now go beside each other only while fewer
simulators than cores run.

## 27. Light-load zero above its bound at ff_hot

The first switched compensation kept 4 pF fixed and 70 pF switched (Cb). At ff_hot and 50 uA the zero sat
at 2448 Hz (`signoff sim` stability, ff_hot, 50 uA, schematic), above the 2.4 kHz that the lightest load
allows, because Rz is a poly resistor that reads low at the fast corner. Cb is now 76 pF (two 138 um MIM
plates), which puts the zero at 2277 Hz there and at 1453 to 1847 Hz at the other corners.

## 28. Load-step tail too long at ss_hot with 5 pF fixed

With Cs at 5 pF the heavy-load zero is at 1 / (2 pi Rz Cs), near 29 kHz at tt but lower at ss_hot, where the
0.1 to 20 mA step settled to 2 mV in 15.8 us (load_step, ss_hot, schematic), leaving little margin to the
20 us row. Cs is now 4 pF, which gives 12.9 us at ss_hot and keeps the phase margin at 67 degrees or more at
every load and corner, because the heavy-load crossing (0.3 to 0.8 MHz) sits well above the zero either way.

## 29. Cb switch point moved by a split replica finger

The first layout of the switched compensation drew XREP as two 3.8 um fingers where the netlist has one
7.6 um finger. The narrower fingers fall in another model size bin and carry more current at the same GATE,
so REPP sat 16 mV lower and HEAVY switched Cb off at a lower load: 0.607 V at 1 mA, tt, against 0.326 V on
the schematic. The extracted margin fell to 57.3 degrees at ss_cold, 20 mA, and to 62.2 degrees at ff_hot,
2 mA, against 76.2 degrees on the schematic (`signoff run signoff/core.toml`). XREP is now drawn as one
finger, which brings HEAVY to 0.3261 V and those margins to 59.9 and 68.8 degrees.

## 30. Cb switch hovering and toggling near its switch point

The first Cb switch drove XCBS straight from HEAVY, where the replica share (Iload/2500) met a 1 uA sink, near
1.5 mA at tt. Under mismatch at ss_cold the switch point ranged from 0.86 to 2.84 mA over 8 samples, so at the
1 mA of start-up HEAVY hovered near 0.3 V in two samples, which left Cb behind a half-on switch, and toggled
between 0 and 1.4 V in a third. Three of the 8 start-up samples did not settle (errors of 4.9 to 18.5 mV, drift
up to 6.5 mV per 10 us at ss_cold). A comparator node with an inverter pair, 0.5 uA of hysteresis and a 0.5 pF
filter was tried next, with XRP3 at L 2 um for matching. It still toggled at about 1 us a cycle in one of 16
ss_cold samples during a slow load ramp, because the comparator node swung the drain of XHS, whose channel
coupled into bias_n and moved the folding sinks, and the drain of XRP3, which coupled into REPP and moved the
gate pull-up. The kick of 90 mV on EA_OUT flipped the comparator back. The comparator node is now cascoded on
both sides (XHPC on cascode_p, XHSC on cascode_n), so HEAVY and the sink drains stay put. Cb goes off at 4.0 to
7.2 mA and on at 2.3 to 4.4 mA over the corners (cb_switch, schematic), and all 16 ss_cold samples of the same
ramp switch exactly once each way. The row cb_switch_edges holds the count at every corner.

## 31. A load-following pair that took the gate from the follower

The first assist built for 1.5 V and heavy load compared EA_OUT with GATE through a standard-threshold and a
low-threshold pfet and steered a fifth of the replica current into the assist diode. It held GATE near EA_OUT
plus the difference of the two thresholds, which is less than the follower's VSG, so it took the gate wherever
its tail had current. At tt, 1.8 V, 20 mA the follower was left with 0.439 of the diode current against 0.925
before (buffer_loop, tt), which broke the follower_share row. The replica tail now feeds its own copy of the
floor pair (XA3 at EA_OUT, XA4 at FLOOR), so it is off wherever EA_OUT sits above FLOOR. The share there is
0.839.

## 32. Clamp and replica tail of the floor assist

A replica tail that rises as GATE falls latches GATE low unless something takes it away (failure 11). XAC,
with its gate at GATE, takes the tail as GATE falls, and its width sets how far. At 4 um the gate pole fell to
4.89 times the crossing at ss_cold, 5 mA, where the crossing rose to 561 kHz. At 16 um it gave 4.86 at ss_hot,
20 mA. A tail of 2 um (two fifths of XRP1) with the 8 um clamp gave 4.41 at ss_cold, 2 mA, with the buffer loop
at 43.4 degrees. The 1 um tail with the 8 um clamp has its lowest ratio, 5.72, at ss_hot, 20 mA (buffer_loop at
every corner and load, at the corner's own input and at 1.5 V).

## 33. Follower share at 1.5 V and 20 mA out of reach at tt, ss_hot and ss_cold

The follower carries its share only if the GATE that the pass device needs lies above the EA_OUT floor plus the
follower's VSG at that share. buffer_table at 1.5 V gives a needed GATE of 0.599 V at tt against a gate floor of
0.804 V (EA floor 0.256 V, VSG 0.549 V), 0.560 against 0.840 V at ss_hot, and 0.487 against 0.962 V at ss_cold,
where EA_OUT would have to sit at -0.234 V. Three attempts were made, each read as the share at tt, ss_hot and
ss_cold from buffer_loop at 1.5 V and 20 mA.

| Attempt                                                            | tt    | ss_hot | ss_cold |
|--------------------------------------------------------------------|-------|--------|---------|
| signed-off buffer                                                  | 0.085 | 0.047  | 0.0005  |
| 1. low-threshold shunt mirror, follower 4 um at 0.5 um             | 0.109 | 0.057  | not run |
| 2. follower 16 um and 32 um at 0.35 um behind a current limit      | 0.559 and 0.669 | 0.358 and 0.473 | not run at 20 mA |
| 2a. follower 20 um at 0.5 um                                       | 0.199 | 0.090  | 0.0007  |
| 3. replica-tailed floor assist with the clamp, pair at 4 um        | 0.094 | 0.043  | 0.0005  |
| 3a. the same with the pair at 12 um (the circuit kept)             | 0.081 | 0.036  | 0.0004  |

The wide followers of attempt 2 conduct at so small a VSG at ff_hot that EA_OUT reaches its own ceiling from
0.2 to 5 mA, and the gate pole fell to 1.4 times the crossing there (20 um at 0.35 um) and to 2.89 times at
1 mA with 20 um at 0.5 um, so they were not kept. Low-threshold folding sinks and cascodes were not tried: the
EA_OUT floor is the folding node (about 0.13 V) plus the cascode's drop, each device needs a few kT/q to
saturate whatever its threshold, and the floor cannot come much below 0.2 V against the 0.05 V (tt) and 0.01 V
(ss_hot) needed. The pass width was left, because with its gate at VIN it already leaks 44 uA at fs, 85 C,
1.95 V against the 55 uA of the lightest load and the divider. The row follower_share_1v5 is met at ff_hot
(0.632) and stays in signoff/pending for the other three corners, where the replica-tailed assist keeps the
gate pole at 5.34 times the crossing or more (ss_cold, 5 mA).

## 34. Latch-up distance of a single 40 um finger

Drawing XCU in the one 40 um finger of its netlist put part of the finger more than 15 um from its tap strip,
and the kit's DRC flagged LU.3 twice (`signoff run signoff/core.toml`). A tap column now stands beside XCU in its
own group, and the layout script refuses any island taller than 13 um without one.

## 35. Longer risers from single fingers

With every device in its netlist's fingers and the islands aligned at their bottoms, the tall islands (XPC1 and
XPC2 at 10 um, XSF, XNA1 to XNA12, XCU) stretched every riser in their rows, and the extracted phase margin fell
to 55.4 degrees at ss_hot, 20 mA against 60.7 before. The same extraction with its wiring capacitance removed
gave 69.0 degrees, so the loss was in the wiring and not in the model bins. Islands and groups are now aligned
at the top, under their channel, and the contact columns are max(0.3, 0.8 - L) um wide, which gives 60.4
degrees there.

## 36. Replica pair in moderate inversion at 1.95 V

With XA3 and XA4 at 4 um, the replica part of the floor assist ran in moderate inversion and still steered
part of its tail at ss_cold, 1.95 V, 20 mA, where EA_OUT sits 0.2 V above FLOOR. Its gain raised the loop
crossing from 0.63 MHz to 1.98 MHz and lowered the gate pole to 3.5 MHz, so the phase margin there was 28.4
degrees (stability at the ss_cold_1v95 crossing, `make crossings`). At 16 um the margin was 58.2 degrees but
the gate pole ratio at ss_cold, 5 mA fell to 5.01 with two fingers and 4.998 at 32 um. At 12 um in one finger
the pair is near weak inversion and off there, the margin is 57.9 degrees on the schematic, and the lowest
gate pole ratio is 5.34 (ss_cold, 5 mA).

## 37. Residue decks that fell back at every point

Every DC point of the amplifier's residue, transfer and range decks failed gmin stepping and was solved by
source stepping, about 1 s a point. Nodesets on the latch's SR pair and on the feet of the switched Cz did not
help (11 of 15 points still fell back, and the deck took 24.8 s against 15.3 s), because several nodes carry
only leakage (zb_foot, cz_hold, zp_mid, cdrv, the latch tail and cb_foot while Cb is off) and gmin sets their
level. Those decks now skip gmin stepping (`.options gminsteps=0`), so a failed point goes straight to source
stepping: the five decks take 19.1 s against 55.5 s for one sample, and the residue moves by 0.1 to 0.2 uV.
The trim code sweep keeps gmin stepping, because without it source stepping found wrong states (a span of
8.74 mV against 34.18 mV).

## 38. Phase margin below 45 degrees at the ss_cold crossing with low passives

`make crossings` on 6d8fe9c gave 42.6 degrees on the extracted core at ss, 1.5 V, -20 C with low-corner
passives and 5 mA, where the operating point lies inside the Cb switch's hysteresis with Cb on. The
follower carries 0.02 of the diode current there, the floor assist carries the gate, and its gain lifts the
crossing to 0.91 MHz against a gate pole of 3.0 MHz (gate pole ratio 3.36 in buffer_loop at that crossing).
The signed-off regulator gave 55.2 degrees at the same crossing. A clamp XAC of 5 um or 12 um instead of 8 um
left the ratio at 3.9 or 3.2 there. This is not fixed. The four sign-off corners hold 58.2 degrees or more on
the extracted core.

## 39. Regulation plateau at 5 mA shorter than the settling with Cb on

The regulation deck was first cut to 50 us plateaus at 5 and 10 mA, on the assumption that Cb was off there.
With the hysteresis of the Cb switch its off point moved to 4.0 to 7.2 mA, so at ff_hot (7.2 mA) the 5 mA
plateau ran with Cb on and the slow light-load zero, and the sign-off run on 034ebca gave a drift of 0.492 mV
per 10 us there against the 0.2 of regulation_drift. The 5 mA plateau now lasts 180 us, as the one at 1 mA,
which gives 0.085 mV per 10 us at ff_hot and 0.103 at tt (regulation on the extracted core, 1.5 V).

## 40. Model plateau at 5 mA shorter than the model's settling with Cb on

The model's error bench had been cut to 100 us at 5, 10 and 20 mA while Cb switched off near 1.5 mA. With the
hysteresis the model keeps Cb on at 5 mA (its off point is about 6 mA at tt), and the sign-off run on 84913b2
read sample 13 at 5 mA while it still drifted 0.24 mV per 10 us, so the worst calibrated error of 20 samples
was 3.15 mV against 1.48 mV before. The 5 mA plateau is back to 300 us.

## 41. Phase margin at the fifth corner lost to the Cb comparator

At ss, 1.5 V, -20 C with low passives the extracted core on 845a442 crossed at 513 kHz at 3 mA, 811 kHz at
4 mA and 907 kHz at 5 mA with Cb on, so the margin fell from 69.5 to 54.1 and 42.6 degrees, while 6 mA with
Cb off crossed at 652 kHz with 60.0 degrees (stability at that corner). The state of Cb was not the cause.
With Cb held on or off in a copy of the block, the crossing at 4 mA was 751 and 716 kHz on the schematic in
either state, as long as the comparator sat low with the replica share just under its sink. With the share
cut off (XRP3 drain at VIN), or with the comparator's sinks turned off, the crossing at 4 mA fell to 550 kHz
and the margin rose to 69.7 degrees. The sinks hung on bias_n, the gate line of the folding sinks. Near its
trip point the comparator node carried the replica's signal into heavy_sink, and the 16 um by 3 um XHS
coupled it into bias_n and so into both folding nodes. On a bias leg of their own the sinks left 548 kHz and
70.0 degrees at 4 mA. The floor assist's gain was not behind this loss. The comparators of the segments have
their own bias leg, bias_h.

## 42. One switch for the zero, and what the part-load steps need

A step that ended below the single switch's off point kept the light-load zero, 80 us, so the step from 0.1
to 3.5 mA at tt came within 2 mV only 150 us after it. The tail time constant that a part-load step needs was
measured with Cz fixed, in a copy of the block with the comparator disabled. From 0.1 to 2 mA it settled in
9.5, 15.3, 21.0, 26.7 and 34.7 us at tt with 4, 8, 12, 16 and 20 pF, and in 11.8, 19.7, 27.5, 34.6 and 43.2 us
at ss_hot. So Cs alone must carry every load from 2 mA at every corner, and the margin with Cs alone sets
how low the last segment may open: 58.1, 59.8 and 61.2 degrees at 1 mA at tt, ss_hot and ff_hot, but 48.6 at
500 uA at tt. Cz is now Cs and three segments of 48, 24 and 12 pF, opened near 0.3, 0.5 and 1.1 mA at tt and
all open from 1.3 mA at every corner.

## 43. A follower of EA_OUT that closed segments off the plate

The first segments were held, while open, by a five-transistor follower of EA_OUT with 1 um by 1 um inputs
and a 1 uA tail. Its gain error left drive 26 mV below the plate at ff_hot and 13 mV above it at ss_cold
(stability, schematic). At ff_hot segment 2 closed on the slow fall of cb_switch, opened 0.55 us later and
closed again, because the closing moved GATE by more than the hysteresis allows where the pass device runs
in weak inversion. The segments are now held by a follower of the plate itself, with 4 um by 4 um inputs and
a 4 um by 8 um mirror, which stays within 7 mV of the plate at every corner. Every segment switches exactly
twice on the ramp at every corner, also after 10 ms at 20 mA at ff_hot and at fs, 85 C, 1.95 V, and each
closing moves VOUT by 0.25 mV or less. A share of the replica current added to the follower's tail, so that
drive would keep up with the plate after a release, changed no load-step figure by more than 1 mV and was
taken out. The release after a 20 mA step is slower than with the single switch, which closed onto the
level of a 5 mA plate: at tt the output is 13.3, 12.6 and 1.3 mV high 10, 50 and 200 us after it, against
10.8, 6.6 and -3.1 mV before.

## 44. Segment state lost by gmin stepping

The stability deck chooses a segment's state where the load lies inside its hysteresis with nodesets on the
comparator nodes. In the kit's compatibility mode the direct search for the operating point ran out of its
default iterations, and gmin stepping, which took over, ignored the nodesets: at tt and 1 mA the open state
came back with two segments open instead of three. With itl1 = 1000 the direct search converges and keeps
the state that the nodesets ask for.

## 45. False operating point at ss, 1.95 V, -20 C

buffer_loop at ss, 1.95 V, -20 C and 50 uA found no crossing on 845a442 (`make crossings`), because gmin and
source stepping both failed and the transient operating point ended with VOUT at -0.94 V. The stability deck
of the new circuit did the same at 200 uA (VOUT at -7.8 V). The bias and its power-on detector are bistable,
and a nodeset on any one of several bias nodes was enough for the direct search to converge. The decks that
share released.inc and block_sources.inc now start from the running bias (NG, PG and BIAS_OK) with
itl1 = 1000, which on the old circuit gives a crossing of 5.78 kHz and a gate pole ratio of 928 there. The
stability and buffer_loop decks also stop with an error when the operating point is more than 50 mV from
1.2 V.

## 46. A follower on the plate before READY

Until READY the plate is held by a copy of the pass device near 1 mA and of the follower at its current
density. At 1.5 V and -20 C the floor assist carries the gate at 1 mA and the real follower only 0.09 to
0.11 uA, so the plate waited about 50 mV below the EA_OUT that the loop needs, and with the light-load zero
of 80 us the output drifted after READY: startup_drift read 0.297 mV per 10 us at sf, 1.5 V, -20 C
(`make crossings` on 6d8fe9c). A follower of EA_OUT on the plate from the end of CAL to READY was tried
first. While the output rose, EA_OUT sat near ground and the follower took the plate down with it, 0.05 to
0.15 V, and its 1 uA could not bring 88 pF back in the 32 us before READY. At 50 uA the plate was left 0.3 V
below EA_OUT at ff_hot, the output 13 mV high, and regulation_drift read 0.45 mV per 10 us at ff_hot and
0.23 at ss_cold (regulation, schematic). The copy holds the plate until READY again. At 1 mA two or three
segments are open, so the copy's miss now decays with 4 to 17 us: startup_drift is 0.114 mV per 10 us at
sf, 1.5 V, -20 C and 0.033 at ss, 1.5 V, -20 C with low passives (startup, schematic).

## 47. Gate pole ratio at the fifth corner

With the comparator's coupling gone (item 41) the gate pole at ss, 1.5 V, -20 C with low passives was still
only 4.99, 4.49 and 3.62 times the crossing at 5, 10 and 20 mA (3.84 MHz against 1.06 MHz at 20 mA,
buffer_loop, schematic), because the floor assist carries the gate there and the crossing is the highest of
the corners. Ways to lower the assist's gain were tried first, each read as the lowest ratio over the five
corners, both inputs and eight loads, with the dropout input read from buffer_loop operating points.

| Attempt                                                          | Lowest ratio | Why it was not kept                                              |
|------------------------------------------------------------------|--------------|------------------------------------------------------------------|
| XA1 and XA2 degenerated by 12.5, 25 and 50 kOhm                  | 5.32 to 8.08 | share at tt, 20 mA fell to 0.726, 0.574 and 0.414, because the wider transition leaked into the assist diode 230 mV above FLOOR |
| XA1 alone degenerated by 25, 50 and 100 kOhm                      | 5.30 to 6.47 | the pair no longer steered its whole tail in dropout: 199 to 226 mV at ss_cold, and at 100 kOhm GATE stuck at 0.31 V |
| fixed pair on two thirds of FLOOR                                | 4.72         | at 5 mA the replica pair took over while the clamp was weak      |
| XRP2 alone at 3, 3.5 and 4 um                                    | 5.87 to 9.96 | the harder pull-up raised the dropout to 150 to 191 mV at ss_cold |
| fixed tail XAT at 6 to 12 um, with XRP2 at 3 to 4 um             | 4.07 to 8.97 | ratios below 5 or dropout 147 to 166 mV                          |
| clamp XAC at 6 and 10 um, XAR at 1.5 um, XA3/XA4 at 16 um        | 3.39 to 4.26 | ratio still below 5                                              |
| XA1/XA2 at low threshold, 4 um, with XRP2 at 3 um                | 6.88         | dropout 169 mV at ss_cold                                        |
| XA1/XA2 at 16 and 24 um with XRP2 at 3 um                        | 6.71, 7.15   | the extra gate on EA_OUT cost the loop 1 to 3 degrees            |

XRP2 now copies three fifths of the replica current into GATE instead of half, so the conductance at GATE
and the gate pole rise with the load, and XA1/XA2 are 12 um wide, so their lower VSG leaves XAT the headroom
that the harder pull-up takes in dropout. The lowest ratio is 6.39 (that corner, 20 mA), the dropout is 112 to
125 mV over the five corners, the follower's share at tt, 20 mA is 0.864 and the load-step peak rose by 2 to
7 %.

## 48. Longer CDRV after the replica group grew

The first drawing of the new core gave 56.6 degrees at ff_hot and 2 mA on the extracted core against 60.3 on
the schematic, and 60.4 with all wiring removed. Removing one net's wiring at a time showed CDRV, the gate of
the ceiling pull-up XCU, worth 3.1 degrees at 23.7 fF, because XR1 to XR3 in the replica group had pushed XCD
away from XCU. EA_OUT, EA_IN, GATE, the folding nodes and rz_top were worth 0.3 to 0.4 degrees each. XCD now
stands beside XCU and CDRV is drawn as a quiet net, with the low tracks and wider spacing (14.1 fF, 57.4
degrees). When the plate follower of item 46 was taken out, the rows grew shorter and a comparator plate
came 0.9 um from the VSS spine, against the 1.34 um of capm.11 (Magic DRC). The script now places each
comparator plate over the spine or well clear of it.

## 49. Sign-off over 20 minutes with the fifth corner

The first whole sign-off of the segmented compensation (`make test` on 349f206) took 22.5 minutes on 8 cores,
against 9.6 minutes before. The fifth corner adds a quarter to every bench, the segment-state row ran 90 more
stability decks in each configuration, the model's new decks doubled the CPU time of each model_mismatch
sample (21 of them), and the dropout sweep at the slow corners fell back to source stepping or the
transient operating point at 14 of its points (246 s at ss_cold against 95 s before). The state row now runs
on the drawn core alone (signoff/core.toml), dropout's coarse sweep starts at 1.8 V in 20 mV steps (the same
figures to the digit), the regulation plateaus from 1 mA follow the segments' zero (640 us against 890 us a
run), the part-load steps end 20 us after their release, the 20 mA plateau's drift row no longer repeats the
locked row's run, gate_pole_ratio_1v5 runs only where the corner's input is not 1.5 V, and the model's
segment ramps, follower level and output range are read on coarser grids with the same model figures to the
printed digit. `make test` then took 18.5 minutes (8105080). Running the two configurations side by side
was tried and took 19.7 minutes, because both then crowd the same cores, so they run one after the other.

## 50. Quiescent current read outside regulation

The quiescent bench read the input current 280 to 300 us after a no-load start-up at tt and took the output
capacitor's current out of it. The output was then 7.9 mV above its regulated value and the capacitor fed the
divider's 5.0 uA, so the pass device carried almost nothing, and subtracting the capacitor's current does not
give back the regulated operating point. The bench read 36.1 uA against 40.2 uA in regulation. It now runs
the start-up only to READY, holds the found code in the released regulator and reads the current from its DC
point, with the latch's output set by an initial condition, because the DC search left its set-reset pair at
mid-rail (69.5 uA in a trial deck). The project row quiescent_window holds the output capacitor's current in
the read window within 0.5 uA (`signoff sim signoff/donbia.toml quiescent --corner tt`: -5.01 uA on 94bc3e0,
-2.6e-8 uA on 58e4ab7).
