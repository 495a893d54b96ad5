* ----------------------------------------------------------------------------
* buffer_loop.sp  buffer shunt-feedback loop and gate pole
* ----------------------------------------------------------------------------
* The buffer closes its own loops through GATE alone, so they are opened at
* that node. A test current into GATE splits between the buffer (Y_buf) and
* the pass gate with its wire (Y_pass, read in Vsplit). The closed-loop poles
* are the zeros of Y_buf + Y_pass, so T = Y_buf / Y_pass is the return ratio.

.param iload = 1m

* supply and bias
Vin    vin     0        {vdd}
Vmeter vin     vin_buf  0
Vref0  ref0    0        0.6
Rref   ref0    vref     1k
Xbias  vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
XLa    ib_amp  ib_amp   vin  vin  sky130_fd_pr__pfet_01v8_lvt  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XLt    ib_trim ib_trim  vin  vin  sky130_fd_pr__pfet_01v8_lvt  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
Vhold  hold    0        0

* buffer and pass device, output held at 1.2 V
Xbuf   vin_buf 0 ea_out gate hold ib_buf bia_buffer
Vsplit gate    gate_p   0
Xpass  vin gate_p vout pass
Cwire  gate_p  0        100f
Vout   vout    0        1.2
Iload  vout    0        {iload}

* EA_OUT servo
* It trims the pass current to iload within 20 nA at DC and cannot leave
* 0 to vdd. The 1 GH and 1 F hold EA_OUT at AC ground from 10 Hz up.
Bservo ea_set  0        V = {vdd}/2*(1 + tanh((0.9 - {vdd}/2 + 1e8*i(Vout))*2/{vdd}))
Lservo ea_set  ea_out   1e9
Cservo ea_out  0        1

* test current
Itest  0       gate     DC 0 AC 1

.save v(gate) v(ea_out) v(vout) i(vsplit) i(vmeter) i(vout)
.save @m.xbuf.xpu.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xrp2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
op
let gate_v = v(gate)
let ea_out_v = v(ea_out)
let servo_error_ua = i(vout)*1e6
let buffer_ua = i(vmeter)*1e6
let pullup_ua = (abs(@m.xbuf.xpu.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbuf.xrp2.msky130_fd_pr__pfet_01v8_lvt[id]))*1e6
let iload_a = @iload[dc]

echo "gate_v = $&gate_v"
echo "ea_out_v = $&ea_out_v"
echo "pullup_ua = $&pullup_ua"
echo "buffer_ua = $&buffer_ua"
echo "servo_error_ua = $&servo_error_ua"

* the servo must have settled, otherwise no loop figure is printed
set servo_ok = 1
if abs(servo_error_ua) > 0.02*iload_a*1e6
  set servo_ok = 0
end

ac dec 40 10 1g
let i_pass = i(vsplit)
let i_buf = 1 - i_pass
let loop = i_buf/i_pass
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let z_rel = mag(v(gate))/mag(v(gate)[0])

* a failed meas keeps the value set here
let unity_gain_hz = -1
let gate_pole_hz = -1
let ph_u = 0
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac gate_pole_hz when z_rel=0.7071 fall=1
if unity_gain_hz > 0
  meas ac ph_u find loop_ph at=unity_gain_hz
end
let phase_margin_deg = 180 + ph_u

if $servo_ok = 0
  echo "buffer_loop: pass current not trimmed to iload, no figures"
else
  if unity_gain_hz < 0
    echo "buffer_loop: no unity-gain crossing, no phase margin"
  else
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "unity_gain_hz = $&unity_gain_hz"
  end
  if gate_pole_hz < 0
    echo "buffer_loop: no gate pole found"
  else
    echo "gate_pole_hz = $&gate_pole_hz"
  end
end
.endc
.end
