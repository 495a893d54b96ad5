* ----------------------------------------------------------------------------
* load_step.sp  0.1 to 20 mA load step, 100 ns edges
* ----------------------------------------------------------------------------

.param vin_ac = 0
.include benches/released.inc
Vjoin ea_in ea_out 0
Iload vout  0     PWL(0 0.1m 100u 0.1m 100.1u 20m 200u 20m 200.1u 0.1m)

.control
tran 5n 300u 0 20n
meas tran v_before find v(vout) at=99u
meas tran v_low min v(vout) from=100u to=200u
meas tran v_high max v(vout) from=200u to=300u
meas tran v_heavy find v(vout) at=199u
meas tran gate_heavy find v(gate) at=199u
let dev_down = v_before - v_low
let dev_up = v_high - v_heavy
let peak_deviation_mv = 1000*dev_down
if dev_up > dev_down
  let peak_deviation_mv = 1000*dev_up
end
let dev_down_mv = 1000*dev_down
let dev_up_mv = 1000*dev_up
echo "peak_deviation_mv = $&peak_deviation_mv"
echo "undershoot_mv = $&dev_down_mv"
echo "overshoot_mv = $&dev_up_mv"
echo "gate_at_20ma_v = $&gate_heavy"
.endc
.end
