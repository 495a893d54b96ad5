* ----------------------------------------------------------------------------
* bias_startup.sp  bias start-up from a 10 us input ramp
* ----------------------------------------------------------------------------

.param tramp = 10u

* supply ramp through the source's own resistance
Vsrc  src   0     PWL(0 0 {tramp} {vdd})
Rsrc  src   vin   0.5
Vref0 ref0  0     0.6
Rref  ref0  vref  1k
Cref  vref  0     1p

Xbias vin 0 vref ib_amp ib_trim ib_buf bias_ok bias

* consumers' pfet diodes, with a meter on the amplifier's
XLa   da    da    vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas da    ib_amp 0
XLt   ib_trim ib_trim vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb   ib_buf ib_buf vin  vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cok   bias_ok 0   5f

.control
tran 20n 60u
meas tran ib_final find i(vmeas) at=59u
let thr = 0.9*ib_final
meas tran start_time find time when i(vmeas)=$&thr rise=1
let start_time_us = start_time*1e6
let ib_ua = ib_final*1e6
meas tran ok_time find time when v(bias_ok)=0.75 rise=1
let bias_ok_us = ok_time*1e6
echo "start_time_us = $&start_time_us"
echo "ib_amp_ua = $&ib_ua"
echo "bias_ok_us = $&bias_ok_us"
.endc
.end
