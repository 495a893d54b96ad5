* ----------------------------------------------------------------------------
* load_step.sp  0.1 to 20 mA load step, 100 ns edges
* ----------------------------------------------------------------------------
* After the release the gate climbs slowly, because the pull-up falls with the
* replica current, so the output is also read 10, 50 and 200 us later.

.param vin_ac = 0
.include benches/released.inc
Vjoin ea_in ea_out 0
Iload vout  0     PWL(0 0.1m 100u 0.1m 100.1u 20m 200u 20m 200.1u 0.1m)

.control
tran 5n 400u 0 20n
meas tran v_before find v(vout) at=99u
meas tran v_low min v(vout) from=100u to=200u
meas tran v_high max v(vout) from=200u to=400u
meas tran v_release_10u find v(vout) at=210u
meas tran v_release_50u find v(vout) at=250u
meas tran v_release_200u find v(vout) at=400u
meas tran t_peak when v(vout)=v_high
meas tran gate_release_10u find v(gate) at=210u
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
let release_10us_mv = 1000*(v_release_10u - v_before)
let release_50us_mv = 1000*(v_release_50u - v_before)
let release_200us_mv = 1000*(v_release_200u - v_before)
let release_peak_us = 1e6*(t_peak - 200e-6)
echo "peak_deviation_mv = $&peak_deviation_mv"
echo "undershoot_mv = $&dev_down_mv"
echo "overshoot_mv = $&dev_up_mv"
echo "gate_at_20ma_v = $&gate_heavy"
echo "release_10us_mv = $&release_10us_mv"
echo "release_50us_mv = $&release_50us_mv"
echo "release_200us_mv = $&release_200us_mv"
echo "release_peak_us = $&release_peak_us"
echo "gate_release_10us_v = $&gate_release_10u"
.endc
.end
