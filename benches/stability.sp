* ----------------------------------------------------------------------------
* stability.sp  regulation loop gain, broken at EA_OUT
* ----------------------------------------------------------------------------
* Middlebrook's double injection at EA_OUT breaks the divider path and the Rz-Cz
* network together while the loop stays closed at DC. T = (Tv Ti - 1)/(Tv + Ti + 2).

.param iload = 1m state = 0
.param vac = 1 iac = 0 vin_ac = 0
.include benches/released.inc

* loop probe
Vinj  ea_in ea_out DC 0 AC {vac}
Iinj  0     ea_out DC 0 AC {iac}

* load
Iload vout  0     {iload}

* segment state
* Where the load lies inside a threshold's hysteresis both states of that
* segment are stable. state = 0 starts the operating point search with every
* segment closed and state = 1 with every segment open, so the search settles
* in the closed or the open state wherever both exist.
.nodeset v(xcore.xamp.cmp1)={state*vdd} v(xcore.xamp.on1)={(1-state)*vdd} v(xcore.xamp.off1)={state*vdd}
.nodeset v(xcore.xamp.cmp2)={state*vdd} v(xcore.xamp.on2)={(1-state)*vdd} v(xcore.xamp.off2)={state*vdd}
.nodeset v(xcore.xamp.cmp3)={state*vdd} v(xcore.xamp.on3)={(1-state)*vdd} v(xcore.xamp.off3)={state*vdd}

.control
op
let v_out = v(vout)
let v_gate = v(gate)
let v_ea = v(ea_out)
let v_th = v(threshold)
let segments_open = (v(xcore.xamp.off1) gt v(vin)/2) + (v(xcore.xamp.off2) gt v(vin)/2) + (v(xcore.xamp.off3) gt v(vin)/2)
echo "vout_v = $&v_out"
if abs(v_out - 1.2) > 0.05
  echo "Error: the operating point is off regulation, VOUT = $&v_out"
end
echo "gate_v = $&v_gate"
echo "ea_out_v = $&v_ea"
echo "threshold_v = $&v_th"
echo "segments_open = $&segments_open"
let drive_mv = 1000*(v(xcore.xamp.drive) - v(xcore.xamp.cz_plate))
let plate_v = v(xcore.xamp.cz_plate)
echo "drive_offset_mv = $&drive_mv"
echo "plate_v = $&plate_v"

ac dec 20 10 100meg
let tv = -v(ea_out)/v(ea_in)

* compensation zero, where the plate's reactance equals the drop across Rz
let plate_ratio = abs(v(xcore.xamp.cz_plate))/abs(v(xcore.xamp.rz_top) - v(xcore.xamp.cz_plate))
meas ac zero_at when plate_ratio=1 cross=1
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 10 100meg
let ti = (1 + i(vinj))/(-i(vinj))
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac ph_u find loop_ph at=fu
let pm = 180 + ph_u
let dc_db = loop_db[0]
let dc_ph = loop_ph[0]
echo "phase_margin_deg = $&pm"
echo "unity_gain_hz = $&fu"
echo "zero_hz = $&ac1.zero_at"
echo "loop_gain_dc_db = $&dc_db"
echo "loop_phase_dc_deg = $&dc_ph"
.endc
.end
