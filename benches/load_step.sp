* ----------------------------------------------------------------------------
* load_step.sp  load step from 0.1 mA, 100 ns edges
* ----------------------------------------------------------------------------
* The step from 0.1 mA to istep comes at 10 us and the release at 60 us.
* Settling is taken from the start of the step to the last time the output
* is outside 2 mV of the settled value, the mean of the last 10 us of the
* plateau, and the plateau's drift over its last 20 us is printed beside it.
* The overshoot peaks about 2 us after the release. The gate then climbs
* slowly, because the pull-up falls with the replica current, so the output is
* also read 10, 50 and 200 us after the release of the 20 mA step. Simulated
* time 260 us for that step and 80 us for the others, one run a corner and
* step.

.param istep = 20m
.csparam tstop = {istep > 10m ? 260u : 80u}
.param vin_ac = 0
.include benches/released.inc

* KLU solves this deck a fifth faster than the default solver, with the
* same figures. The AC and noise decks that share released.inc keep the
* default, because KLU breaks .noise.
.option klu
Vjoin ea_in ea_out 0
Iload vout  0     PWL(0 0.1m 10u 0.1m 10.1u {istep} 60u {istep} 60.1u 0.1m)

.save v(vin) v(vout) v(gate) v(ea_out) v(xcore.xamp.cz_plate) v(xcore.xamp.off1) v(xcore.xamp.off2) v(xcore.xamp.off3)

.control
tran 5n $&tstop 0 20n
meas tran v_before find v(vout) at=9u
meas tran v_low min v(vout) from=10u to=60u
meas tran v_heavy avg v(vout) from=50u to=60u
meas tran v_heavy_early avg v(vout) from=40u to=45u
meas tran v_heavy_late avg v(vout) from=55u to=60u
meas tran v_high max v(vout) from=60u to=$&tstop
meas tran v_release_10u find v(vout) at=70u
meas tran gate_release_10u find v(gate) at=70u
meas tran gate_heavy find v(gate) at=59u
let dev_down = v_before - v_low
let dev_up = v_high - v_heavy
let peak_deviation_mv = 1000*dev_down
if dev_up > dev_down
  let peak_deviation_mv = 1000*dev_up
end

* settling to 2 mV of the plateau value
let plateau = (time ge 10u) and (time le 60u)
let outside = plateau and (abs(v(vout) - v_heavy) gt 2m)
let settle_2mv_us = 1e6*(vecmax(outside*time) - 10u)
let plateau_drift_mv_per_10us = 1000*abs(v_heavy_late - v_heavy_early)*10/15

* segments open on the plateau
let half = v(vin)[0]/2
let last = length(time) - 1
let open_at = time ge 59u
let segments_open = vecmax(open_at*((v(xcore.xamp.off1) gt half) + (v(xcore.xamp.off2) gt half) + (v(xcore.xamp.off3) gt half)))

let dev_down_mv = 1000*dev_down
let dev_up_mv = 1000*dev_up
let release_10us_mv = 1000*(v_release_10u - v_before)
echo "peak_deviation_mv = $&peak_deviation_mv"
echo "settle_2mv_us = $&settle_2mv_us"
echo "plateau_drift_mv_per_10us = $&plateau_drift_mv_per_10us"
echo "undershoot_mv = $&dev_down_mv"
echo "overshoot_mv = $&dev_up_mv"
echo "gate_at_plateau_v = $&gate_heavy"
echo "segments_open = $&segments_open"
echo "release_10us_mv = $&release_10us_mv"
if tstop > 200u
  meas tran v_release_50u find v(vout) at=110u
  meas tran v_release_200u find v(vout) at=259u
  let release_50us_mv = 1000*(v_release_50u - v_before)
  let release_200us_mv = 1000*(v_release_200u - v_before)
  echo "release_50us_mv = $&release_50us_mv"
  echo "release_200us_mv = $&release_200us_mv"
end
echo "gate_release_10us_v = $&gate_release_10u"
.endc
.end
