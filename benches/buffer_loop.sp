* ----------------------------------------------------------------------------
* buffer_loop.sp  buffer currents, gate pole and shunt-loop margin
* ----------------------------------------------------------------------------
* The regulator runs closed at DC with its own amplifier, and the buffer is
* split from the pass gate at GATE alone. A test current into GATE divides
* between the buffer (Y_buf) and the pass gate with its wire (Y_pass, read in
* Vsplit). The poles of GATE are the zeros of Y_buf + Y_pass, so
* T = Y_buf / Y_pass is the return ratio there, and its crossing is the gate
* pole. The regulation loop is then cut at the buffer input by Middlebrook's
* double injection, as in the stability bench, for the crossing that the gate
* pole is compared with.

.param iload = 1m
.param itest_ac = 1 vac = 0 iac = 0

.include benches/block_sources.inc

* regulator, pass gate split from the buffer
* The core's blocks are instantiated one by one, so they stay schematic
* where core is drawn and the diode currents can be read by device name.
Xbias  vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Xamp   vin 0 vref fb ea_out threshold fold_out fold_ref ib_amp cal eq ready repp error_amp
Xtrim  vin 0 ib_trim t0 t1 t2 t3 t4 t5 fold_out fold_ref trim_dac
Xbuf   vin 0 ea_in gate hold ib_buf repp bia_buffer
Vsplit gate   gate_p  0
Xpass  vin gate_p vout pass
Xdiv   vout fb 0 divider
Cw_gate gate_p 0 100f
Cw_vout vout   0 500f
Cw_fb   fb     0 20f

* output capacitor and load
Cout  vout  esr   1u
Resr  esr   0     20m
Iload vout  0     {iload}

* test current and loop probe
Itest 0     gate  DC 0 AC {itest_ac}
Vinj  ea_in ea_out DC 0 AC {vac}
Iinj  0     ea_out DC 0 AC {iac}

* operating point searched from the regulated state
* A cold search at ss under load has failed to converge and left a false
* point with VOUT far below ground.
.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)=0.8 v(ea_out)=0.5

.save v(gate) v(ea_out) v(ea_in) v(vout) i(vsplit) i(vinj)
.save @m.xbuf.xnd.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbuf.xnad.msky130_fd_pr__nfet_01v8[id]

.control
op
let gate_v = v(gate)
let ea_out_v = v(ea_out)
let vout_v = v(vout)

* follower and assist, each read in its own diode
let follower_ua = @m.xbuf.xnd.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let assist_ua = @m.xbuf.xnad.msky130_fd_pr__nfet_01v8[id]*1e6
let diode_ua = follower_ua + assist_ua
let follower_share = follower_ua/diode_ua
echo "gate_v = $&gate_v"
echo "ea_out_v = $&ea_out_v"
echo "vout_v = $&vout_v"
if abs(vout_v - 1.2) > 0.05
  echo "Error: the operating point is off regulation, VOUT = $&vout_v"
end
echo "follower_ua = $&follower_ua"
echo "assist_ua = $&assist_ua"
echo "diode_ua = $&diode_ua"
echo "follower_share = $&follower_share"

ac dec 40 10 1g
let i_pass = i(vsplit)
let i_buf = 1 - i_pass
let loop = i_buf/i_pass
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)

* Fails here leave a negative figure, which the rows reject.
let gate_pole_hz = -1
let ph_u = -180
meas ac gate_pole_hz when loop_db=0 fall=last
if gate_pole_hz > 0
  meas ac ph_u find loop_ph at=gate_pole_hz
end
let phase_margin_deg = 180 + ph_u
echo "gate_pole_hz = $&gate_pole_hz"
echo "phase_margin_deg = $&phase_margin_deg"
set gate_pole = $&gate_pole_hz

* regulation loop crossing
alterparam itest_ac = 0
alterparam vac = 1
reset
ac dec 20 10 100meg
let tv = -v(ea_out)/v(ea_in)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 10 100meg
let ti = (1 + i(vinj))/(-i(vinj))
let tv2 = ac2.tv
let regulation = (tv2*ti - 1)/(tv2 + ti + 2)
let regulation_db = vdb(regulation)
let crossing_hz = -1
meas ac crossing_hz when regulation_db=0 fall=1
let gate_pole_over_crossing = $gate_pole/crossing_hz
echo "crossing_hz = $&crossing_hz"
echo "gate_pole_over_crossing = $&gate_pole_over_crossing"
.endc
.end
