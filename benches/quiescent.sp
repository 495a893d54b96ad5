* ----------------------------------------------------------------------------
* quiescent.sp  input current at no load after calibration
* ----------------------------------------------------------------------------
* Taken from a transient, because a failed operating point would leave the
* latch metastable. The latch is idle once the code is held.
* The output capacitor is metered and its charge current subtracted, because
* the output is still moving by a few tenths of a millivolt when the
* window opens and 1 uF turns that into tens of microamperes. The input
* current itself settles last and still falls by about 0.1 uA over the final
* 20 us at tt, so the window stays at 280 to 300 us. Simulated time 300 us a
* run, one run at tt.

.include benches/ldo_bench.inc

.control
tran 10n 300u 0 50n

meas tran supply      avg i(vsrc)  from=280u to=300u
meas tran charge      avg i(vcout) from=280u to=300u
meas tran vout_start  find v(vout) at=280u
meas tran vout_end    find v(vout) at=300u
meas tran ready_time  when v(ready)=0.75 rise=1

let input_current_ua  = -1e6*supply - 1e6*charge
let charge_current_ua = 1e6*charge
let vout_drift_mv     = 1000*(vout_end - vout_start)
let ready_us          = 1e6*ready_time
echo "input_current_ua = $&input_current_ua"
echo "charge_current_ua = $&charge_current_ua"
echo "vout_v = $&vout_end"
echo "vout_drift_mv = $&vout_drift_mv"
echo "ready_us = $&ready_us"
.endc
.end
