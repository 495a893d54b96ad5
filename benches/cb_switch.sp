* ----------------------------------------------------------------------------
* cb_switch.sp  switch points of the load-following zero
* ----------------------------------------------------------------------------
* The load ramps from 0.2 to 12 mA in 200 us and back, slowly against the
* loop, and the Cb switch must go off once and on once. The switch points are
* read as the load at each edge of cb_off. Simulated time 440 us, one run a
* corner.

.include benches/block_sources.inc

* regulator
* The core's blocks are instantiated one by one, so the comparator's nodes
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

* output capacitor and ramped load
Cout  vout  esr   1u
Resr  esr   0     20m
Iload vout  0     PWL(0 0.2m 20u 0.2m 220u 12m 240u 12m 440u 0.2m)

.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)=0.8 v(ea_out)=0.5
.save v(vin) v(xamp.cb_off)

.control
tran 20n 440u 0 100n
let half = v(vin)[0]/2
meas tran off_time when v(xamp.cb_off)=half rise=1
meas tran on_time when v(xamp.cb_off)=half fall=1
let cb_off_ma = 0.2 + 11.8*(off_time - 20u)/200u
let cb_on_ma = 12 - 11.8*(on_time - 240u)/200u

* edges of cb_off over the whole run
let state = v(xamp.cb_off) gt half
let last = length(state) - 1
let change = abs(state[1,last] - state[0,last - 1])
let switch_edges = mean(change)*last
echo "cb_off_ma = $&cb_off_ma"
echo "cb_on_ma = $&cb_on_ma"
echo "switch_edges = $&switch_edges"
.endc
.end
