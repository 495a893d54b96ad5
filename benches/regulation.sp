* ----------------------------------------------------------------------------
* regulation.sp  output error from 50 uA to 10 mA with the found code
* ----------------------------------------------------------------------------
* The load only steps upward, because an overshoot at 50 uA drains at about
* 55 mV/ms. Each level is read over the last 5 us of its plateau.

.include benches/ldo_bench.inc
Rload vout  0     24k
Istep vout  0     PWL(0 0 120u 0 120.1u 150u 160u 150u 160.1u 950u
+                   200u 950u 200.1u 4.95m 240u 4.95m 240.1u 9.95m)

.control
tran 10n 280u 0 50n
meas tran level_50u avg v(vout) from=115u to=120u
meas tran level_200u avg v(vout) from=155u to=160u
meas tran level_1m avg v(vout) from=195u to=200u
meas tran level_5m avg v(vout) from=235u to=240u
meas tran level_10m avg v(vout) from=275u to=280u
let worst = 0
foreach level $&level_50u $&level_200u $&level_1m $&level_5m $&level_10m
  let error = abs($level - 1.2)
  if error > worst
    let worst = error
  end
end
let vout_error_mv = 1000*worst
meas tran gate_10m find v(xldo.gate) at=279u
meas tran ea_10m find v(xldo.ea_out) at=279u
meas tran th_10m find v(xldo.threshold) at=279u
let code_vec = (v(t0) gt 0.75) + 2*(v(t1) gt 0.75) + 4*(v(t2) gt 0.75) + 8*(v(t3) gt 0.75) + 16*(v(t4) gt 0.75) + 32*(v(t5) gt 0.75)
let code = code_vec[length(code_vec) - 1]
echo "vout_error_mv = $&vout_error_mv"
echo "vout_50u_v = $&level_50u"
echo "vout_10m_v = $&level_10m"
echo "trim_code = $&code"
echo "gate_10m_v = $&gate_10m"
echo "ea_out_10m_v = $&ea_10m"
echo "threshold_10m_v = $&th_10m"
.endc
.end
