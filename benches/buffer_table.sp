* ----------------------------------------------------------------------------
* buffer_table.sp  gate-side headroom of the attenuated buffer
* ----------------------------------------------------------------------------
* The regulator runs closed at DC and gives the GATE that the pass device
* needs and the buffer's pull-up. Copies of the amplifier and of the buffer,
* on their own bias, then give the lowest EA_OUT where the amplifier keeps
* 55 dB, the EA_OUT where the follower alone carries its share of that
* pull-up with its source at the needed GATE, and the follower's drain level
* there. The follower can carry the gate where both margins are positive.
*
* The amplifier copy is held by a servo on its input, and its gain is read
* from the input change over 5 mV of EA_OUT. Both levels are found by
* bisection on operating points, because every point of a DC sweep of this
* deck needs gmin stepping and a plain sweep runs for many minutes.

.param iload = 20m

.include benches/block_sources.inc

* regulator
Xbias  vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Xamp   vin 0 vref fb ea_out threshold fold_out fold_ref ib_amp cal eq ready repp error_amp
Xtrim  vin 0 ib_trim t0 t1 t2 t3 t4 t5 fold_out fold_ref trim_dac
Xbuf   vin 0 ea_out gate hold ib_buf repp bia_buffer
Xpass  vin gate vout pass
Xdiv   vout fb 0 divider
Cout   vout 0 1u
Iload  vout 0 {iload}
.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)=0.8 v(ea_out)=0.5 v(fb2)=0.6 v(ea_out2)=0.5

* amplifier copy, its output held at vtarget by a servo on its input
Xbias2 vin 0 vref ib_amp2 ib_trim2 ib_buf2 bias_ok2 bias
Xamp2  vin 0 vref fb2 ea_out2 threshold2 fold_out2 fold_ref2 ib_amp2 cal eq ready heavy2 error_amp
Xtrim2 vin 0 ib_trim2 t0 t1 t2 t3 t4 t5 fold_out2 fold_ref2 trim_dac
Vtarget target 0 0.5
Eservo  fb2 fbmid target ea_out2 100
Vfbmid  fbmid 0 0.6

* buffer copy with its gate held at the needed level
* Its ground sits 0.5 V low, so the follower's drain is free and its VSG
* reads apart from the drain headroom, which is taken against vss3.
Xbuf2  vin vss3 ea_in3 gate3 vss3 ib_buf2 heavy3 bia_buffer
Vss3   vss3   0 -0.5
Vea3   ea_in3 0 0.5
Vgate3 gate3  0 0.6
Vhv3   heavy3 0 0

.control
save v(gate) v(ea_out2) v(fb2) v(xbuf2.follow) v(xbuf2.diode)
save @m.xbuf.xpu.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbuf.xrp2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbuf2.xnd.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbuf2.xsf.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* regulator at the load
op
let gate_need_v = v(gate)
let pullup_ua = 1e6*abs(@m.xbuf.xpu.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xrp2.msky130_fd_pr__pfet_01v8_lvt[id])
let share_ua = pullup_ua/(1 + 8)
echo "gate_need_v = $&gate_need_v"
echo "pullup_ua = $&pullup_ua"
echo "follower_target_ua = $&share_ua"
set gate_need = $&gate_need_v
set target = $&share_ua

* amplifier floor at 55 dB
set lo = 0.05
set hi = 0.65
repeat 9
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alter vtarget dc = $mid
  op
  let fb_low = v(fb2)
  let ea_low = v(ea_out2)
  set fb_low = $&fb_low
  set ea_low = $&ea_low
  let upper = $mid + 0.005
  set upper = $&upper
  alter vtarget dc = $upper
  op
  let gain = (v(ea_out2) - $ea_low)/(v(fb2) - $fb_low)
  if gain > 562
    set hi = $mid
  else
    set lo = $mid
  end
end
let ea_floor_v = ($lo + $hi)/2 + 0.0025
echo "ea_floor_v = $&ea_floor_v"
set ea_floor = $&ea_floor_v

* follower at its share, source at the needed GATE
alter vgate3 dc = $gate_need
set lo = -0.6
set hi = 1.2
repeat 11
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alter vea3 dc = $mid
  op
  let follower_ua = 1e6*@m.xbuf2.xnd.msky130_fd_pr__nfet_01v8_lvt[id]
  if follower_ua > $target
    set lo = $mid
  else
    set hi = $mid
  end
end
let ea_need_v = ($lo + $hi)/2
set ea_need = $&ea_need_v
alter vea3 dc = $ea_need
op
let ea_need_v = $ea_need
let follower_ua = 1e6*@m.xbuf2.xnd.msky130_fd_pr__nfet_01v8_lvt[id]
let follow_v = v(xbuf2.follow) + 0.5
let diode_v = v(xbuf2.diode) + 0.5
let follower_vdsat_v = abs(@m.xbuf2.xsf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let follower_vsg_v = $gate_need - $ea_need
let drain_headroom_v = $gate_need - follow_v
let ea_margin_v = $ea_need - $ea_floor
let drain_margin_v = drain_headroom_v - follower_vdsat_v
let gate_floor_v = $ea_floor + follower_vsg_v
let drain_floor_v = follow_v + follower_vdsat_v
echo "ea_need_v = $&ea_need_v"
echo "follower_ua = $&follower_ua"
echo "follower_vsg_v = $&follower_vsg_v"
echo "diode_v = $&diode_v"
echo "follow_v = $&follow_v"
echo "drain_headroom_v = $&drain_headroom_v"
echo "follower_vdsat_v = $&follower_vdsat_v"
echo "ea_margin_v = $&ea_margin_v"
echo "drain_margin_v = $&drain_margin_v"
echo "gate_floor_v = $&gate_floor_v"
echo "drain_floor_v = $&drain_floor_v"
.endc
.end
