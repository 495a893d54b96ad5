* ----------------------------------------------------------------------------
* en_tied.sp  start-up with EN tied to VIN and a slow input ramp
* ----------------------------------------------------------------------------
* EN never falls, so only the power-on detector resets the controller. The
* 100 us ramp would let a sequence started at 1 V end below 1.5 V. The output
* is read over the 20 us that end about 60 us after READY, with the drift
* across that window. Simulated time 210 us a run, one run a corner.

.include blocks/ldo.sp

* KLU solves the whole regulator with its controller a fifth to two fifths
* faster than the default solver, with the same figures.
.option klu

Vsrc  src   0     PWL(0 0 100u {vdd})
Rsrc  src   vin   0.1
Vref0 ref0  0     0.6
Rref  ref0  vref  1k
Cref  vref  0     1p
Vclk  clk0  0     PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk  clk0  clk   1k
Ren   vin   en    1k

Xldo  vin 0 vout vref clk en ready t0 t1 t2 t3 t4 t5 ldo

Cout  vout  esr   1u
Resr  esr   0     20m
Rload vout  0     1.2k

.control
tran 10n 210u 0 50n
meas tran vout_final avg v(vout) from=190u to=210u
meas tran vout_early avg v(vout) from=190u to=195u
meas tran vout_late avg v(vout) from=205u to=210u
let vout_error_mv = 1000*abs(vout_final - 1.2)
let drift_mv_per_10us = 1000*abs(vout_late - vout_early)*10/15
meas tran reset_release when v(xldo.bias_ok)=0.75 rise=1
meas tran vin_at_release find v(vin) when v(xldo.bias_ok)=0.75 rise=1
meas tran search_end when v(xldo.cal)=0.75 fall=1
meas tran vin_at_search_end find v(vin) when v(xldo.cal)=0.75 fall=1
let release_us = 1e6*reset_release
let search_end_us = 1e6*search_end
let code_vec = (v(t0) gt 0.75) + 2*(v(t1) gt 0.75) + 4*(v(t2) gt 0.75) + 8*(v(t3) gt 0.75) + 16*(v(t4) gt 0.75) + 32*(v(t5) gt 0.75)
let code = code_vec[length(code_vec) - 1]
echo "vout_error_mv = $&vout_error_mv"
echo "drift_mv_per_10us = $&drift_mv_per_10us"
echo "release_us = $&release_us"
echo "vin_at_release_v = $&vin_at_release"
echo "search_end_us = $&search_end_us"
echo "vin_at_search_end_v = $&vin_at_search_end"
echo "trim_code = $&code"
.endc
.end
