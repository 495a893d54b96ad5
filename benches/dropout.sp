* ----------------------------------------------------------------------------
* dropout.sp  dropout at 20 mA
* ----------------------------------------------------------------------------
* The input is swept down from 1.95 V. Dropout is VIN - VOUT where VOUT has
* fallen 12 mV below its value at 1.8 V.

.param vin_ac = 0
.include benches/released.inc
Vjoin ea_in ea_out 0
Iload vout  0     20m

.control
dc vsrc 1.95 1.2 -2m
meas dc vout_18 find v(vout) at=1.8
let limit = vout_18 - 0.012
meas dc vin_drop find v(vin) when v(vout)=$&limit fall=1
meas dc vout_drop find v(vout) when v(vout)=$&limit fall=1
meas dc gate_drop find v(gate) when v(vout)=$&limit fall=1
meas dc ea_drop find v(ea_out) when v(vout)=$&limit fall=1
let dropout_mv = (vin_drop - vout_drop)*1000
echo "dropout_mv = $&dropout_mv"
echo "vout_18_v = $&vout_18"
echo "gate_at_dropout_v = $&gate_drop"
echo "ea_out_at_dropout_v = $&ea_drop"
.endc
.end
