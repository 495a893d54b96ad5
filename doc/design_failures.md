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
