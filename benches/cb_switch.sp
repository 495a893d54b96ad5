* ----------------------------------------------------------------------------
* cb_switch.sp  switch points of the load-following zero
* ----------------------------------------------------------------------------
* The load ramps from 0.05 to 2 mA in 400 us and on to ipeak in 50 us,
* holds there, and comes back the same way, slowly against the loop where
* the thresholds lie. Every
* segment must open once and close once. The switch points are read as the
* load at each edge of off1, off2 and off3. The output's largest move in the
* 5 us after each segment closes is its kick, and its deviation from the
* level at 0.05 mA before the ramp is read over the whole fall. Simulated time 960 us plus the hold,
* one run a corner, and 10.96 ms for the case that holds 20 mA for 10 ms.

.param ipeak = 12m hold = 20u
.param fall = {470u + hold}
.csparam tfall = {470u + hold}
.csparam tstop = {960u + hold}
.csparam tmax = {hold > 1m ? 1u : 100n}

.include benches/block_sources.inc

* regulator
* The core's blocks are instantiated one by one, so the comparators' nodes
* can be read by name.
Xbias  vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Xamp   vin 0 vref fb ea_out threshold fold_out fold_ref ib_amp cal eq ready repp error_amp
Xtrim  vin 0 ib_trim t0 t1 t2 t3 t4 t5 fold_out fold_ref trim_dac
Xbuf   vin 0 ea_out gate hold ib_buf repp bia_buffer
Xpass  vin gate vout pass
Xdiv   vout fb 0 divider
Cw_gate gate   0 100f
Cw_vout vout   0 500f
Cw_fb   fb     0 20f

* output capacitor and ramped load, metered by Vload
Cout  vout  esr   1u
Resr  esr   0     20m
Vload vout  load  0
Iload load  0     PWL(0 0.05m 20u 0.05m 420u 2m 470u {ipeak} {fall} {ipeak}
+                     {fall + 50u} 2m {fall + 450u} 0.05m {fall + 490u} 0.05m)

.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)=0.8 v(ea_out)=0.5
.save v(vin) v(vout) v(xamp.off1) v(xamp.off2) v(xamp.off3) i(Vload)

.control
tran 20n $&tstop 0 $&tmax
let half = v(vin)[0]/2
let last = length(time) - 1

* edges of each segment's switch
foreach k 1 2 3
  meas tran open_time when v(xamp.off$k)=half rise=1
  meas tran close_time when v(xamp.off$k)=half fall=1
  meas tran open_load find i(Vload) at=open_time
  meas tran close_load find i(Vload) at=close_time
  let kick_end = close_time + 5u
  meas tran v_close find v(vout) at=close_time
  meas tran v_after_max max v(vout) from=$&close_time to=$&kick_end
  meas tran v_after_min min v(vout) from=$&close_time to=$&kick_end
  let close_kick_mv = 1000*max(v_after_max - v_close, v_close - v_after_min)
  let open_ma = 1000*open_load
  let close_ma = 1000*close_load
  let state = v(xamp.off$k) gt half
  let change = abs(state[1,last] - state[0,last - 1])
  let switch_edges = mean(change)*last
  echo "open_ma_segment$k = $&open_ma"
  echo "close_ma_segment$k = $&close_ma"
  echo "close_kick_mv_segment$k = $&close_kick_mv"
  echo "switch_edges = $&switch_edges"
end

* output over the fall
meas tran v_start find v(vout) at=19u
meas tran v_fall_max max v(vout) from=$&tfall to=$&tstop
meas tran v_fall_min min v(vout) from=$&tfall to=$&tstop
let fall_rise_mv = 1000*(v_fall_max - v_start)
let fall_dip_mv = 1000*(v_start - v_fall_min)
echo "fall_rise_mv = $&fall_rise_mv"
echo "fall_dip_mv = $&fall_dip_mv"
.endc
.end
