* ----------------------------------------------------------------------------
* restart.sp  EN low for 15 us under 20 mA, then calibrated again
* ----------------------------------------------------------------------------
* The output falls about 20 mV/us while the search runs. Nothing that follows
* VOUT may reach the folding node during CAL, or the code found again moves
* away from the cold-start code. READY rises again at 173 us. At 20 mA Cb is
* off, so the output settles with Rz Cs within about 40 us and is read over
* the 20 us that end 67 us after READY, with the drift across that window
* printed beside it. Simulated time 240 us a run, one run a corner.

.include benches/ldo_bench.inc
.param toff = 100u ton = 115u
Rload vout  0     60

.control
tran 10n 240u 0 50n
let code_vec = (v(t0) gt 0.75) + 2*(v(t1) gt 0.75) + 4*(v(t2) gt 0.75) + 8*(v(t3) gt 0.75) + 16*(v(t4) gt 0.75) + 32*(v(t5) gt 0.75)
meas tran code_first find code_vec at=99u
meas tran code_again find code_vec at=239u
meas tran vout_before find v(vout) at=99u
meas tran vout_final avg v(vout) from=220u to=240u
meas tran vout_early avg v(vout) from=220u to=225u
meas tran vout_late avg v(vout) from=235u to=240u
meas tran vout_min min v(vout) from=100u to=240u
let code_shift = abs(code_again - code_first)
let vout_error_mv = 1000*abs(vout_final - 1.2)
let drift_mv_per_10us = 1000*abs(vout_late - vout_early)*10/15
echo "vout_error_mv = $&vout_error_mv"
echo "drift_mv_per_10us = $&drift_mv_per_10us"
echo "code_first = $&code_first"
echo "code_again = $&code_again"
echo "code_shift = $&code_shift"
echo "vout_min_v = $&vout_min"
.endc
.end
