* ----------------------------------------------------------------------------
* regulation.sp  output error from 50 uA to 10 mA with the found code
* ----------------------------------------------------------------------------
* The load only steps upward, because an overshoot at 50 uA drains at about
* 55 mV/ms. Each plateau is read over its last 20 us, with the drift across
* that window printed for the worst level. The first plateau ends at 340 us,
* because the plate waits at its 1 mA level and the loop is slowest at 50 uA.
* At 200 uA every segment of Cz is still on the plate, so that plateau lasts
* 140 us. From 1 mA two or three segments are open and the zero's time
* constant is 17 us or less, so the plateaus at 1, 5 and 10 mA last 60, 50 and
* 50 us. Simulated time 640 us a run, one run a corner.

.include benches/ldo_bench.inc
Rload vout  0     24k
Istep vout  0     PWL(0 0 340u 0 340.1u 150u 480u 150u 480.1u 950u
+                   540u 950u 540.1u 4.95m 590u 4.95m 590.1u 9.95m)

.control
tran 10n 640u 0 50n
let worst = 0
let drift = 0
foreach end 340e-6 480e-6 540e-6 590e-6 640e-6
  let from = $end - 20e-6
  let early_end = $end - 15e-6
  let late_from = $end - 5e-6
  meas tran level avg v(vout) from=$&from to=$end
  meas tran early avg v(vout) from=$&from to=$&early_end
  meas tran late avg v(vout) from=$&late_from to=$end
  let error = abs(level - 1.2)
  if error > worst
    let worst = error
  end
  let shift = abs(late - early)
  if shift > drift
    let drift = shift
  end
end
let vout_error_mv = 1000*worst
let drift_mv_per_10us = 1000*drift*10/15
meas tran level_50u avg v(vout) from=320u to=340u
meas tran level_10m avg v(vout) from=620u to=640u
meas tran gate_10m find v(xldo.gate) at=639u
meas tran ea_10m find v(xldo.ea_out) at=639u
meas tran th_10m find v(xldo.threshold) at=639u
let code_vec = (v(t0) gt 0.75) + 2*(v(t1) gt 0.75) + 4*(v(t2) gt 0.75) + 8*(v(t3) gt 0.75) + 16*(v(t4) gt 0.75) + 32*(v(t5) gt 0.75)
let code = code_vec[length(code_vec) - 1]
echo "vout_error_mv = $&vout_error_mv"
echo "drift_mv_per_10us = $&drift_mv_per_10us"
echo "vout_50u_v = $&level_50u"
echo "vout_10m_v = $&level_10m"
echo "trim_code = $&code"
echo "gate_10m_v = $&gate_10m"
echo "ea_out_10m_v = $&ea_10m"
echo "threshold_10m_v = $&th_10m"
.endc
.end
