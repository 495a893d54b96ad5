* ----------------------------------------------------------------------------
* psrr.sp  supply rejection at 20 mA
* ----------------------------------------------------------------------------

.param vin_ac = 1
.include benches/released.inc
Vjoin ea_in ea_out 0
Iload vout  0     20m

.control
op
let v_out = v(vout)
let v_gate = v(gate)
let v_ea = v(ea_out)
let v_th = v(threshold)
echo "vout_v = $&v_out"
echo "gate_v = $&v_gate"
echo "ea_out_v = $&v_ea"
echo "threshold_v = $&v_th"

ac dec 20 100 10meg
let rej = -vdb(vout)
meas ac psrr_100k find rej at=100k
meas ac psrr_1k find rej at=1k
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_1k_db = $&psrr_1k"
.endc
.end
