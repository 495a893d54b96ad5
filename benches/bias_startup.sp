* ----------------------------------------------------------------------------
* bias_startup.sp  bias start-up into its consumers, 10 us ramp
* ----------------------------------------------------------------------------
* The bias drives the core it feeds (about 1000 um2 of consumer gates) with
* every control as the controller holds it in reset.
* Simulated time 60 us a run, one run a corner.

.include blocks/core.sp

.param tramp = 10u

* ============================================================================
* Supply and reference
* ============================================================================
Vsrc   src        0          PWL(0 0 {tramp} {vdd})
Rsrc   src        vin        0.5
Vref0  ref0       0          0.6
Rref   ref0       vref       1k
Cref   vref       0          1p

* ============================================================================
* Controls in reset, code 100000
* ============================================================================
* The controller's output buffers run from VIN, so the high controls follow
* the ramp.
Vlow   low        0          0
Rcal   vin        cal        1k
Req    vin        eq         1k
Rhold  vin        hold       1k
Rrdy   low        ready      1k
Rt0    low        t0         1k
Rt1    low        t1         1k
Rt2    low        t2         1k
Rt3    low        t3         1k
Rt4    low        t4         1k
Rt5    vin        t5         1k

* ============================================================================
* Bias and its consumers
* ============================================================================
Xbias  vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Vmeter core_ib_amp ib_amp    0
Xcore  vin 0 vref fb ea_out ea_out gate threshold core_ib_amp ib_trim ib_buf
+      cal eq hold ready t0 t1 t2 t3 t4 t5 core
Cok    bias_ok    0          5f

* pass device and divider behind the core
Xpass  vin gate vout pass
Xdiv   vout fb 0 divider
Cout   vout       esr        1u
Resr   esr        0          20m
Rload  vout       0          1.2k

.control
tran 20n 60u

meas tran ib_final    find i(vmeter) at=59u
let threshold_a = 0.9*ib_final
meas tran start_time  when i(vmeter)=$&threshold_a rise=1
meas tran ok_time     when v(bias_ok)=0.75 rise=1

let start_time_us = 1e6*start_time
let ib_amp_ua     = 1e6*ib_final
let bias_ok_us    = 1e6*ok_time
echo "start_time_us = $&start_time_us"
echo "ib_amp_ua = $&ib_amp_ua"
echo "bias_ok_us = $&bias_ok_us"
.endc
.end
