* ----------------------------------------------------------------------------
* dropout.sp  dropout at 20 mA
* ----------------------------------------------------------------------------
* The input is swept down from 1.95 V. Dropout is VIN - VOUT where VOUT has
* fallen 12 mV below its value at 1.8 V, read in 2 mV steps.

.param vin_ac = 0
.include benches/released.inc

* KLU solves this deck a fifth faster than the default solver, with the
* same figures.
.option klu

Vjoin ea_in ea_out 0
Iload vout  0     20m

.control
* Most DC points here need gmin stepping, so a sweep in 20 mV steps from
* 1.8 V finds the fall and one in 2 mV steps, on the grid from 1.95 V, reads
* it over 40 mV about it.
dc vsrc 1.8 1.2 -20m
meas dc vout_18 find v(vout) at=1.8
let limit = vout_18 - 0.012
meas dc src_coarse when v(vout)=$&limit fall=1
let fine_from = 1.95 - 0.002*floor((1.95 - src_coarse - 0.02)/0.002)
let fine_to = fine_from - 0.04
set vout_18 = $&vout_18
set limit = $&limit
dc vsrc $&fine_from $&fine_to -2m
meas dc vin_drop find v(vin) when v(vout)=$limit fall=1
meas dc vout_drop find v(vout) when v(vout)=$limit fall=1
meas dc gate_drop find v(gate) when v(vout)=$limit fall=1
meas dc ea_drop find v(ea_out) when v(vout)=$limit fall=1
let dropout_mv = (vin_drop - vout_drop)*1000
echo "dropout_mv = $&dropout_mv"
echo "vout_18_v = $vout_18"
echo "gate_at_dropout_v = $&gate_drop"
echo "ea_out_at_dropout_v = $&ea_drop"
.endc
.end
