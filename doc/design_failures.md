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
