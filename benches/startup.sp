* ----------------------------------------------------------------------------
* startup.sp  start-up and calibration at 1 mA
* ----------------------------------------------------------------------------
* Settling is taken from the start of the input ramp to the last time the
* output is outside 1 % of its final value. The final value is read over the
* 20 us that end 62 us after READY, with the drift across that window printed
* beside it. At 1 mA the plate was held near its own level, so the tail is
* small. Simulated time 130 us a run, with a run at each corner at its own
* input and at 1.5 V, and eight mismatch samples at tt.

.include benches/ldo_bench.inc
Rload vout  0     1.2k

.control
tran 10n 130u 0 50n
meas tran vout_final avg v(vout) from=110u to=130u
meas tran vout_early avg v(vout) from=110u to=115u
meas tran vout_late avg v(vout) from=125u to=130u
let vout_error_mv = 1000*abs(vout_final - 1.2)
let drift_mv_per_10us = 1000*abs(vout_late - vout_early)*10/15
let band = 0.01*vout_final
let outside = abs(v(vout) - vout_final) gt band
let settle_time_us = 1e6*vecmax(outside*time)
meas tran ready_time when v(ready)=0.75 rise=1
meas tran search_end when v(xldo.cal)=0.75 fall=1
meas tran cross_time when v(vout)=1.188 rise=1
meas tran vout_ready find v(vout) at=ready_time
let ready_us = 1e6*ready_time
let search_end_us = 1e6*search_end
let cross_us = 1e6*cross_time
let ready_error_mv = 1000*(vout_ready - vout_final)
meas tran gate_end find v(xldo.gate) at=129u
meas tran ea_end find v(xldo.ea_out) at=129u
meas tran th_end find v(xldo.threshold) at=129u
let code_vec = (v(t0) gt 0.75) + 2*(v(t1) gt 0.75) + 4*(v(t2) gt 0.75) + 8*(v(t3) gt 0.75) + 16*(v(t4) gt 0.75) + 32*(v(t5) gt 0.75)
let code = code_vec[length(code_vec) - 1]
echo "vout_error_mv = $&vout_error_mv"
echo "drift_mv_per_10us = $&drift_mv_per_10us"
echo "settle_time_us = $&settle_time_us"
echo "vout_final_v = $&vout_final"
echo "error_at_ready_mv = $&ready_error_mv"
echo "search_end_us = $&search_end_us"
echo "cross_1188_us = $&cross_us"
echo "ready_us = $&ready_us"
echo "trim_code = $&code"
echo "gate_v = $&gate_end"
echo "ea_out_v = $&ea_end"
echo "threshold_v = $&th_end"
.endc
.end
