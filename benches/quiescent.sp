* ----------------------------------------------------------------------------
* quiescent.sp  input current at no load after calibration
* ----------------------------------------------------------------------------
* Taken from a transient, because a failed operating point would leave the
* latch metastable. The latch is idle once the code is held.
* The output capacitor is metered and its charge current subtracted, because
* the output is still creeping up by a few tenths of a millivolt when the
* window opens and 1 uF turns that into tens of microamperes.

.include blocks/ldo.sp

.param tramp = 10u

* ============================================================================
* Supply, reference, clock and enable
* ============================================================================
Vsrc   src        0          PWL(0 0 {tramp} {vdd})
Rsrc   src        vin        0.1
Vref0  ref0       0          0.6
Rref   ref0       vref       1k
Cref   vref       0          1p
Vclk   clk0       0          PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk   clk0       clk        1k
Ven    en0        0          PWL(0 0 {tramp} 0 {tramp+5n} {vdd})
Ren    en0        en         1k

Xldo   vin 0 vout vref clk en ready t0 t1 t2 t3 t4 t5 ldo

* ============================================================================
* Output capacitor, metered
* ============================================================================
Cout   vout       esr        1u
Resr   esr        cout_meter 20m
Vcout  cout_meter 0          0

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
