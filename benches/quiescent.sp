* ----------------------------------------------------------------------------
* quiescent.sp  input current at no load after calibration
* ----------------------------------------------------------------------------
* Taken from a transient, because a failed operating point would leave the
* latch metastable. The latch is idle once the code is held.

.include benches/ldo_bench.inc

.control
tran 10n 150u 0 50n
meas tran supply avg i(vsrc) from=130u to=150u
meas tran ready_time when v(ready)=0.75 rise=1
meas tran vout_end avg v(vout) from=130u to=150u
let input_current_ua = -1e6*supply
let ready_us = 1e6*ready_time
echo "input_current_ua = $&input_current_ua"
echo "vout_v = $&vout_end"
echo "ready_us = $&ready_us"
.endc
.end
