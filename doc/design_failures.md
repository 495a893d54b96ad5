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
