* ----------------------------------------------------------------------------
* droop.sp  input droop under 20 mA after calibration
* ----------------------------------------------------------------------------
* The input falls from 1.5 V to 1.25 V, below the dropout input of every
* corner at 20 mA, and returns. The controller must keep its code and READY.
* The input is back at 1.5 V at 140 us, and the output is within 0.1 mV of
* its final value about 30 us later. Simulated time 180 us a run, one run a
* corner.

.include benches/ldo_bench.inc
.param tdroop = 100u vdroop = 1.25
Rload vout  0     60

.control
tran 10n 180u 0 50n
let code_vec = (v(t0) gt 0.75) + 2*(v(t1) gt 0.75) + 4*(v(t2) gt 0.75) + 8*(v(t3) gt 0.75) + 16*(v(t4) gt 0.75) + 32*(v(t5) gt 0.75)
meas tran ready_time when v(ready)=0.75 rise=1
meas tran code_before find code_vec at=99u
meas tran code_high max code_vec from=99u to=180u
meas tran code_low min code_vec from=99u to=180u
meas tran ready_low min v(ready) from=99u to=180u
meas tran vin_low min v(vin) from=99u to=180u
meas tran vout_low min v(vout) from=99u to=180u
meas tran ok_low min v(xldo.bias_ok) from=99u to=180u
meas tran vout_final avg v(vout) from=170u to=180u
let code_shift = max(abs(code_high - code_before), abs(code_before - code_low))
let resets = ready_low lt 0.75
let vout_error_mv = 1000*abs(vout_final - 1.2)
let ready_us = 1e6*ready_time
echo "resets = $&resets"
echo "code_shift = $&code_shift"
echo "trim_code = $&code_before"
echo "vin_min_v = $&vin_low"
echo "vout_min_v = $&vout_low"
echo "bias_ok_min_v = $&ok_low"
echo "vout_error_mv = $&vout_error_mv"
echo "ready_us = $&ready_us"
.endc
.end
