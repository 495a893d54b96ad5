* ----------------------------------------------------------------------------
* load_step.sp  0.1 to 20 mA load step, 100 ns edges
* ----------------------------------------------------------------------------
* Simulated time 310 us: the step at 10 us, a 90 us plateau at 20 mA whose
* last 10 us give the settled value, and 200 us after the release, where the
* light-load zero sets the pace. Settling is taken from the start of the step
* to the last time the output is outside 2 mV of the settled value.

.param vin_ac = 0
.include benches/released.inc
Vjoin ea_in ea_out 0
Iload vout  0     PWL(0 0.1m 10u 0.1m 10.1u 20m 100u 20m 100.1u 0.1m)

.save v(vout) v(gate) v(ea_out) v(xcore.xamp.cz_plate) v(xcore.xamp.cb_off)

.control
tran 5n 310u 0 20n
meas tran v_before find v(vout) at=9u
meas tran v_low min v(vout) from=10u to=100u
meas tran v_heavy avg v(vout) from=90u to=100u
meas tran v_heavy_early avg v(vout) from=80u to=85u
meas tran v_heavy_late avg v(vout) from=95u to=100u
meas tran v_high max v(vout) from=100u to=310u
meas tran v_release_10u find v(vout) at=110u
meas tran v_release_50u find v(vout) at=150u
meas tran v_release_200u find v(vout) at=300u
meas tran gate_release_10u find v(gate) at=110u
meas tran gate_heavy find v(gate) at=99u
meas tran cb_off_at_20ma find v(xcore.xamp.cb_off) at=99u
let dev_down = v_before - v_low
let dev_up = v_high - v_heavy
let peak_deviation_mv = 1000*dev_down
if dev_up > dev_down
  let peak_deviation_mv = 1000*dev_up
end

* settling to 2 mV of the 20 mA value
let plateau = (time ge 10u) and (time le 100u)
let outside = plateau and (abs(v(vout) - v_heavy) gt 2m)
let settle_2mv_us = 1e6*(vecmax(outside*time) - 10u)
let plateau_drift_mv_per_10us = 1000*abs(v_heavy_late - v_heavy_early)*10/15

let dev_down_mv = 1000*dev_down
let dev_up_mv = 1000*dev_up
let release_10us_mv = 1000*(v_release_10u - v_before)
let release_50us_mv = 1000*(v_release_50u - v_before)
let release_200us_mv = 1000*(v_release_200u - v_before)
echo "peak_deviation_mv = $&peak_deviation_mv"
echo "settle_2mv_us = $&settle_2mv_us"
echo "plateau_drift_mv_per_10us = $&plateau_drift_mv_per_10us"
echo "undershoot_mv = $&dev_down_mv"
echo "overshoot_mv = $&dev_up_mv"
echo "gate_at_20ma_v = $&gate_heavy"
echo "cb_off_at_20ma_v = $&cb_off_at_20ma"
echo "release_10us_mv = $&release_10us_mv"
echo "release_50us_mv = $&release_50us_mv"
echo "release_200us_mv = $&release_200us_mv"
echo "gate_release_10us_v = $&gate_release_10u"
.endc
.end
