#!/bin/sh
# ----------------------------------------------------------------------------
# model_params.sh  block benches that set the real-number model
# ----------------------------------------------------------------------------
# Usage: sh benches/model_params.sh [VIN] [PARAMS]
# The parameters come from the schematic blocks (error_amp, trim_dac,
# bia_buffer, pass, divider, bias, latch), even where $SIGNOFF_NETLIST also
# holds the extracted core, because model_mismatch lists the blocks alone and
# both benches must share one model.
set -eu

vin=${1:-$SIGNOFF_VDD}
params=${2:-$SIGNOFF_DIR/model.params}
dir=$SIGNOFF_DIR
root=$PWD

fail() {
  echo "model_params: $1" >&2
  exit 1
}


# Decks that do not depend on each other run beside each other while cores
# are idle (jobs.sh), each ngspice on one thread; start NAME runs a deck.
. "$root/benches/jobs.sh"
start() {
  beside "$1" spice "$1"
}

header() {
  echo "* model_params $1"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".param vin_fit = $vin"
}

calc() {
  awk "BEGIN { print $1 }"
}

# the control blocks take the input as @VIN@ and THRESHOLD as @THRESHOLD@
fill() {
  sed -e "s/@VIN@/$vin/g" -e "s/@THRESHOLD@/${threshold:-0}/g" \
      -e "s/@TOP@/$(calc "$vin - 0.3")/g" -e "s/@GATE_TOP@/$(calc "$vin - 0.05")/g" \
      -e "s/@GATE_BOTTOM@/$(calc "$vin - 1.4")/g" -e "s/@HALF@/$(calc "$vin / 2")/g"
}

figure() {
  value=$(sed -n "s/^$2 = \(.*\)$/\1/p" "$dir/$1.log" | tail -n 1)
  case $value in
    '' | *[!0-9eE.+-]* ) fail "no figure $2 in $dir/$1.log" ;;
  esac
  echo "$value"
}

# ============================================================================
# Trim table
# ============================================================================
# The servo deck of the mismatch bench, at the model's input. Each code's
# offset is read with EA_OUT equal to THRESHOLD. TRIM_TABLE names a table
# to take instead, because model_mismatch replaces the offset and every trim
# shift with those of its own deck and need not run this one.
if [ -n "${TRIM_TABLE:-}" ]; then
  cp "$TRIM_TABLE" "$dir/trim_table.txt" || fail "no trim table $TRIM_TABLE"
else
  {
    header "trim table"
    echo ".param vdd = $vin"
    echo ".include \"$root/benches/trim_servo.inc\""
    cat <<'DECK'
Rhold      vin              hold      1k
Xbuf       vin 0 ea_out gate hold ib_buf repp bia_buffer

.control
dc Vcode 0 63 1
let offset_code = v(fb) - v(vref)
wrdata trim_table.txt offset_code
.endc
.end
DECK
  } | fill > "$dir/trim.sp"
  start trim
fi

# ============================================================================
# Error amplifier
# ============================================================================
# EA_OUT is forced. With the servo on, FB moves until EA_OUT draws no current,
# which gives the input-referred residue at each level of EA_OUT. Each deck
# below starts from this circuit and its balance at THRESHOLD.
amp_deck() {
  header "$1"
  if [ -n "${2:-}" ]; then
    echo "$2"
  fi
  printf '%-11s%-17s%-10s%s\n' Vsegments amp_repp "${3:-repp}" 0
  cat <<'DECK'
Vsupply    vin              0         {vin_fit}
Xbias      vin 0 vref ib_amp ib_trim ib_buf bias_ok bias

* controls, code 100000
Vreference reference_source 0         0.6
Rreference reference_source vref      1k
Vcal       cal_source       0         DC 0 PWL(0 0)
Rcal       cal_source       cal       1k
Veq        eq_source        0         0
Req        eq_source        eq        1k
Vready     ready_source     0         DC {vin_fit} PWL(0 {vin_fit})
Rready     ready_source     ready     1k
Rt0        0                t0        1k
Rt1        0                t1        1k
Rt2        0                t2        1k
Rt3        0                t3        1k
Rt4        0                t4        1k
Rt5        vin              t5        1k

* input and servo
Vdiff      diff             0         DC 0 AC 0
Vservo     servo            0         1
Bfb        fb_source        0         V = v(reference_source) + v(diff) - v(servo)*1e8*i(Vea)
Vfb        fb_source        fb        0
Cw_fb      fb               0         20f

* forced output
Vea        ea_out           0         DC 0.6 AC 1 PWL(0 0.6)

* amplifier with its loads: trim DAC, buffer, pass gate and latch
Xamp       vin 0 vref fb ea_out threshold fold_out fold_ref ib_amp cal eq ready amp_repp error_amp
Xtrim      vin 0 ib_trim t0 t1 t2 t3 t4 t5 fold_out fold_ref trim_dac
Vhold      hold             0         0
Xbuf       vin 0 ea_out gate hold ib_buf repp bia_buffer
Xpass      vin gate vout pass
Vout       vout             0         1.2
Xlatch     vin 0 ea_out threshold strobe decision latch
Vstrobe    strobe           0         0
Cdec       decision         0         5f

.control
* balance at THRESHOLD
op
let value = v(threshold)
set threshold = $&value
echo "threshold = $threshold"
alter Vea dc = $threshold
op
let value = v(fb) - v(vref)
set offset_mid = $&value
echo "offset_mid = $offset_mid"
* inputs 100 mV either side of the balance, for the transfer and range decks
let value = $offset_mid - 0.1
set low = $&value
let value = $offset_mid + 0.1
set high = $&value
DECK
}

# The residue over the range of EA_OUT, 0.2 V to @TOP@ in 25 mV steps, takes
# most of the amplifier's time, so three decks share its points.
#
# Most points of the DC decks fail to converge from the point before, even
# with nodesets on the latch's SR pair and on the compensation's floating
# nodes, and fall back to a solution from scratch. Those nodes, the plate
# hold (zb_foot, cz_hold) and the buffer's CDRV carry only leakage, so their
# levels are set by gmin and differ between gmin and source stepping, which
# moves the residue by up to 0.2 uV. Gmin stepping is therefore skipped in
# these decks, so every such point goes straight to source stepping, which
# gives them one state and takes a sixth of the time. Points that converge
# from the point before keep its state, so the balance before the sweep,
# which is not read, still moves the first points of a deck by 0.1 uV and
# stays.
#
# The segment comparators have a bistable point where their replica current
# meets the sink, and near it source stepping failed on a few mismatch
# samples and stopped the sweep. They switch only capacitors and load REPP
# with gates, so these decks hold the amplifier's REPP at VIN, which keeps
# every segment on the plate. A deck that still stops runs again with gmin
# stepping, and a note in the bench's log names it.
dc_options=".options gminsteps=0"

dc_spice() {
  if ! ( spice "$1" ) 2> /dev/null; then
    echo "model_params: $1.sp runs again with gmin stepping" >&2
    grep -v -x -F "$dc_options" "$dir/$1.sp" > "$dir/$1_gmin.sp"
    spice "$1_gmin"
  fi
}

dc_start() {
  beside "$1" dc_spice "$1"
}
levels=$(awk -v top="$(calc "$vin - 0.3")" 'BEGIN { print int((top - 0.2) / 0.025 + 0.5) + 1 }')
residue_parts="residue_1 residue_2 residue_3"
first=0
part=0
for name in $residue_parts; do
  part=$((part + 1))
  last=$((levels * part / 3 - 1))
  {
    amp_deck "error amplifier, $name" "$dc_options" vin
    echo "dc Vea $(calc "0.2 + 0.025 * $first") $(calc "0.2 + 0.025 * $last") 0.025"
    echo "let residue = v(fb) - v(vref)"
    echo "wrdata $name.txt residue"
    echo ".endc"
    echo ".end"
  } | fill > "$dir/$name.sp"
  dc_start "$name"
  first=$((last + 1))
done

# transfer and output range, decks of their own
{
  amp_deck "error amplifier, transfer" "$dc_options" vin
  cat <<'DECK'

* transconductance, servo off
alter Vservo dc = 0
alter Vea dc = $threshold
dc Vdiff $low $high 0.002
let current = -i(Vea)
wrdata transfer.txt current
.endc
.end
DECK
} | fill > "$dir/amp_transfer.sp"
dc_start amp_transfer

{
  amp_deck "error amplifier, output range" "$dc_options" vin
  cat <<'DECK'

* output current limits with a large input either way, servo off
alter Vservo dc = 0
alter Vdiff dc = $high
dc Vea 0.02 @VIN@ 0.04
let current = -i(Vea)
wrdata range_high.txt current
alter Vdiff dc = $low
dc Vea 0.02 @VIN@ 0.04
let current = -i(Vea)
wrdata range_low.txt current
.endc
.end
DECK
} | fill > "$dir/amp_range.sp"
dc_start amp_range

{
  amp_deck "error amplifier"
  cat <<'DECK'

* servo off
alter Vservo dc = 0

* output and input capacitance at 10 MHz, balanced
alter Vdiff dc = $offset_mid
alter Vea dc = $threshold
op
ac lin 1 10meg 10meg
let y = -i(Vea)
let y_re = real(y)
let y_im = imag(y)
echo "ea_admittance_10meg_re = $&y_re"
echo "ea_admittance_10meg_im = $&y_im"
alter Vea acmag = 0
alter Vdiff acmag = 1
ac lin 1 10meg 10meg
let y = i(Vfb)
let y_im = imag(y)
echo "fb_admittance_10meg_im = $&y_im"
alter Vdiff acmag = 0
alter Vea acmag = 1

* plate hold until READY
* The copy's level is read with READY low and CAL high, where it alone
* holds the plate. Its sink is off once READY is high, so cz_hold rests near
* VIN and kicks the plate up when READY falls. The plate starts at EA_OUT
* 30 mV above the level, with CAL low and READY high, and at 1 us CAL rises
* and READY falls. The copy's resistance is read from the tail of the
* plate's return, between 6 and 2.2 mV above the level, against the
* capacitance of the plate and of the segments closed at that load.
alter Vready dc = 0
alter Vcal dc = @VIN@
op
let level = v(xamp.cz_plate)
set hold_level = $&level
echo "plate_hold_level = $hold_level"
let value = level + 0.03
set start = $&value
alter Vready dc = @VIN@
alter Vcal dc = 0
alter Vea dc = $start
alter @Vea[pwl] = [ 0 $start ]
alter @Vcal[pwl] = [ 0 0 1u 0 1.01u @VIN@ ]
alter @Vready[pwl] = [ 0 @VIN@ 1u @VIN@ 1.01u 0 ]
tran 2n 20u 0 10n
meas tran hold_off_1 find v(xamp.off1) at=0.99u
meas tran hold_off_2 find v(xamp.off2) at=0.99u
meas tran hold_off_3 find v(xamp.off3) at=0.99u
let target = $hold_level + 0.006
meas tran tail_start when v(xamp.cz_plate)=$&target fall=1 td=1.01u
let target = $hold_level + 0.0022
meas tran tail_end when v(xamp.cz_plate)=$&target fall=1 td=1.01u
let plate_hold_time = (tail_end - tail_start)/ln(0.006/0.0022)
echo "plate_hold_time = $&plate_hold_time"
echo "hold_off_1 = $&hold_off_1"
echo "hold_off_2 = $&hold_off_2"
echo "hold_off_3 = $&hold_off_3"
alter @Vcal[pwl] = [ 0 0 ]
alter @Vready[pwl] = [ 0 @VIN@ ]
alter Vea dc = $threshold
alter @Vea[pwl] = [ 0 $threshold ]

* equalizer, 10 mV either side of THRESHOLD, open and closed
let value = $threshold + 0.01
set level_high = $&value
let value = $threshold - 0.01
set level_low = $&value
alter Vea dc = $level_high
op
let current = -i(Vea)
set open_high = $&current
alter Vea dc = $level_low
op
let current = -i(Vea)
set open_low = $&current
alter Veq dc = @VIN@
alter Vea dc = $level_high
op
let current = -i(Vea)
set closed_high = $&current
alter Vea dc = $level_low
op
let current = -i(Vea)
set closed_low = $&current
let eq_conductance = ($closed_high - $closed_low - $open_high + $open_low)/0.02
echo "eq_conductance = $&eq_conductance"
.endc
.end
DECK
} | fill > "$dir/amp.sp"
start amp

# ============================================================================
# Compensation segments
# ============================================================================
# EA_OUT sets the pass current through the buffer, and the replica current
# from REPP opens each segment. A fast ramp of EA_OUT finds the levels for
# 0.12 and 3 mA, because the buffer's offset moves them by tens of
# millivolts between samples, and EA_OUT then falls slowly between them and
# rises back, each way in 1 ms. A comparator node integrates the replica
# current less its sink, so each switch point reads late by a few percent on
# the slow ramp. Two load steps give each node's charge to its trip point
# either way, and the fit takes that lag off the ramp's points with the
# slope of the pass current printed at each of them. The network's
# admittance at 3 kHz is taken with and without it at four loads, one in
# each state, between the switch points. Simulated time 100 us, 2 ms and
# 55 us.
segment_state() {
  cat <<DECK

* state $1
alter Vea dc = \$state_level_$1
alter @Vea[pwl] = [ 0 \$state_level_$1 ]
alter Vcal dc = 0
op
let current = abs(i(Vout))
let off_1 = v(xamp.off1)
let off_2 = v(xamp.off2)
let off_3 = v(xamp.off3)
echo "state_current_$1 = \$&current"
echo "state_off_1_$1 = \$&off_1"
echo "state_off_2_$1 = \$&off_2"
echo "state_off_3_$1 = \$&off_3"
ac lin 1 3k 3k
let y = -i(Vea)
let y_re = real(y)
let y_im = imag(y)
echo "network_3k_re_$1 = \$&y_re"
echo "network_3k_im_$1 = \$&y_im"
alter Vcal dc = @VIN@
op
ac lin 1 3k 3k
let y = -i(Vea)
let y_re = real(y)
let y_im = imag(y)
echo "network_3k_open_re_$1 = \$&y_re"
echo "network_3k_open_im_$1 = \$&y_im"
DECK
}

# EA_OUT levels for 0.12 and 3 mA of pass current, the servo off
load_levels() {
  cat <<'DECK'

* servo off
alter Vservo dc = 0

* EA_OUT at 0.12 and 3 mA
let value = $threshold - 0.6
set deep = $&value
alter @Vea[pwl] = [ 0 $threshold 100u $deep ]
tran 0.1u 100u 0 0.5u
let pass_current = abs(i(Vout))
meas tran light_level find v(ea_out) when pass_current=0.12m cross=1
meas tran heavy_level find v(ea_out) when pass_current=3m cross=1
set light = $&light_level
set heavy = $&heavy_level
DECK
}

{
  amp_deck "error amplifier, segments"
  load_levels
  cat <<'DECK'

* switch points, pass current where each segment opens and closes again
* A DC sweep would lose the hysteresis wherever a point falls back to
* source stepping.
alter @Vea[pwl] = [ 0 $light 20u $light 1020u $heavy 1040u $heavy 2040u $light ]
tran 1u 2040u 0 1u
let pass_current = abs(i(Vout))
let pass_slope = abs(deriv(pass_current))
meas tran open_time_1 when v(xamp.off1)=@HALF@ rise=1
meas tran open_time_2 when v(xamp.off2)=@HALF@ rise=1
meas tran open_time_3 when v(xamp.off3)=@HALF@ rise=1
meas tran close_time_1 when v(xamp.off1)=@HALF@ fall=1
meas tran close_time_2 when v(xamp.off2)=@HALF@ fall=1
meas tran close_time_3 when v(xamp.off3)=@HALF@ fall=1
meas tran segment_open_1 find pass_current at=open_time_1
meas tran segment_open_2 find pass_current at=open_time_2
meas tran segment_open_3 find pass_current at=open_time_3
meas tran segment_close_1 find pass_current at=close_time_1
meas tran segment_close_2 find pass_current at=close_time_2
meas tran segment_close_3 find pass_current at=close_time_3
echo "segment_open_1 = $&segment_open_1"
echo "segment_open_2 = $&segment_open_2"
echo "segment_open_3 = $&segment_open_3"
echo "segment_close_1 = $&segment_close_1"
echo "segment_close_2 = $&segment_close_2"
echo "segment_close_3 = $&segment_close_3"
meas tran open_slope_1 find pass_slope at=open_time_1
meas tran open_slope_2 find pass_slope at=open_time_2
meas tran open_slope_3 find pass_slope at=open_time_3
meas tran close_slope_1 find pass_slope at=close_time_1
meas tran close_slope_2 find pass_slope at=close_time_2
meas tran close_slope_3 find pass_slope at=close_time_3
echo "open_slope_1 = $&open_slope_1"
echo "open_slope_2 = $&open_slope_2"
echo "open_slope_3 = $&open_slope_3"
echo "close_slope_1 = $&close_slope_1"
echo "close_slope_2 = $&close_slope_2"
echo "close_slope_3 = $&close_slope_3"

* one load in each state
* State 0 is THRESHOLD, below every switch point. States 1 and 2 lie
* midway, on a log scale, between one segment's opening and the next one's
* closing, and state 3 is the heavy end of the sweep. The comparator steps
* go to 1.7 times the last opening point, where the first node still takes
* over 0.1 us.
let point = sqrt(segment_open_1*segment_close_2)
meas tran level_1 find v(ea_out) when pass_current=$&point cross=1
let point = sqrt(segment_open_2*segment_close_3)
meas tran level_2 find v(ea_out) when pass_current=$&point cross=1
let point = 1.7*segment_open_3
meas tran step_level find v(ea_out) when pass_current=$&point cross=1
set raised = $&step_level
set state_level_0 = $threshold
set state_level_1 = $&level_1
set state_level_2 = $&level_2
set state_level_3 = $heavy
DECK
  for state in 0 1 2 3; do
    segment_state "$state"
  done
  cat <<'DECK'

* comparator delays
* EA_OUT steps from state 0 up and back, and each node's delay is read at
* the pass current held after the step.
alter Vcal dc = 0
alter Vea dc = $threshold
alter @Vea[pwl] = [ 0 $threshold 5u $threshold 5.01u $raised 30u $raised 30.01u $threshold 55u $threshold ]
tran 10n 55u 0 200n
let pass_current = abs(i(Vout))
meas tran step_high find pass_current at=29u
meas tran step_low find pass_current at=54u
echo "step_high = $&step_high"
echo "step_low = $&step_low"
meas tran open_step_1 when v(xamp.off1)=@HALF@ rise=1 td=5u
meas tran open_step_2 when v(xamp.off2)=@HALF@ rise=1 td=5u
meas tran open_step_3 when v(xamp.off3)=@HALF@ rise=1 td=5u
meas tran close_step_1 when v(xamp.off1)=@HALF@ fall=1 td=30u
meas tran close_step_2 when v(xamp.off2)=@HALF@ fall=1 td=30u
meas tran close_step_3 when v(xamp.off3)=@HALF@ fall=1 td=30u
let open_delay_1 = open_step_1 - 5u
let open_delay_2 = open_step_2 - 5u
let open_delay_3 = open_step_3 - 5u
let close_delay_1 = close_step_1 - 30u
let close_delay_2 = close_step_2 - 30u
let close_delay_3 = close_step_3 - 30u
echo "open_delay_1 = $&open_delay_1"
echo "open_delay_2 = $&open_delay_2"
echo "open_delay_3 = $&open_delay_3"
echo "close_delay_1 = $&close_delay_1"
echo "close_delay_2 = $&close_delay_2"
echo "close_delay_3 = $&close_delay_3"

.endc
.end
DECK
} | fill > "$dir/amp_segments.sp"
start amp_segments

# ============================================================================
# Segment follower
# ============================================================================
# A 0 V source from EA_OUT forces the plate, the follower's input, so a step
# on it reaches the follower at once, while EA_OUT holds the pass current at
# 3 mA and every segment open on drive. A DC sweep of the plate gives the
# follower's level over the plate's range, a 4 mV step its time constant
# against the three segments, and a step from 200 mV above that load's level
# to 200 mV below it and back its sink and source limits, timed from 300 to
# 100 mV off the final level. Down to an input of 1.5 V the steps stay
# between 0.25 V and VIN - 0.45 V, where the follower's level lies within
# 10 mV of the plate. Simulated time 100 us, 45 us and 205 us.
{
  amp_deck "segment follower" "$(printf '%-11s%-17s%-10s%s' Vplate xamp.cz_plate ea_out 'DC 0 PWL(0 0)')"
  load_levels
  cat <<'DECK'
echo "follower_load_level = $heavy"
alter Vea dc = $heavy
alter @Vea[pwl] = [ 0 $heavy ]

* level over the plate's range, 0.02 V to VIN
let value = 0.02 - $heavy
set bottom = $&value
let value = @VIN@ - $heavy
set top = $&value
dc Vplate $bottom $top 0.05
let offset = v(xamp.drive) - v(xamp.cz_plate)
wrdata follower_offset.txt v(xamp.cz_plate) offset

* time constant, the plate 4 mV down
alter Vplate dc = 0
alter @Vplate[pwl] = [ 0 0 5u 0 5.01u -0.004 45u -0.004 ]
tran 50n 45u 0 200n
meas tran drive_start find v(xamp.drive) at=4.9u
meas tran drive_end find v(xamp.drive) at=44.9u
let target = drive_start + 0.632*(drive_end - drive_start)
meas tran near_time when v(xamp.drive)=$&target fall=1 td=5.01u
let follower_time = near_time - 5.01u
echo "follower_time = $&follower_time"

* sink and source limits, the plate 400 mV down and back
alter @Vplate[pwl] = [ 0 0.2 5u 0.2 5.01u -0.2 105u -0.2 105.01u 0.2 205u 0.2 ]
tran 50n 205u 0 200n
meas tran follower_open_1 min v(xamp.off1) from=1u
meas tran follower_open_2 min v(xamp.off2) from=1u
meas tran follower_open_3 min v(xamp.off3) from=1u
meas tran drive_low find v(xamp.drive) at=104.9u
meas tran drive_high find v(xamp.drive) at=204.9u
let target = drive_low + 0.3
meas tran sink_start when v(xamp.drive)=$&target fall=1 td=5.01u
let target = drive_low + 0.1
meas tran sink_end when v(xamp.drive)=$&target fall=1 td=5.01u
let target = drive_high - 0.3
meas tran source_start when v(xamp.drive)=$&target rise=1 td=105.01u
let target = drive_high - 0.1
meas tran source_end when v(xamp.drive)=$&target rise=1 td=105.01u
let follower_sink_time = sink_end - sink_start
let follower_source_time = source_end - source_start
echo "follower_open_1 = $&follower_open_1"
echo "follower_open_2 = $&follower_open_2"
echo "follower_open_3 = $&follower_open_3"
echo "follower_sink_time = $&follower_sink_time"
echo "follower_source_time = $&follower_source_time"
.endc
.end
DECK
} | fill > "$dir/follower.sp"
start follower

# ============================================================================
# Buffer and pass gate
# ============================================================================
# GATE is free and VOUT held at 1.2 V. The DC sweep gives GATE against EA_OUT;
# at four loads a current into GATE gives the buffer's conductance and the
# gate pole.
{
  header "buffer"
  cat <<'DECK'
Vsupply    vin              0         {vin_fit}
Vreference vref             0         0.6
Xbias      vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Vhold      hold             0         0
Vea        ea_out           0         0.6
Xbuf       vin 0 ea_out gate hold ib_buf repp bia_buffer
Xpass      vin gate vout pass
Cw_gate    gate             0         100f
Vout       vout             0         1.2
Igate      0                gate      DC 0 AC 1

.control
dc Vea 0 @VIN@ 0.02
let pass_current = i(Vout)
wrdata gate_curve.txt v(gate) pass_current
meas dc ea_50u find v(ea_out) when pass_current=50u fall=1
meas dc ea_1m find v(ea_out) when pass_current=1m fall=1
meas dc ea_5m find v(ea_out) when pass_current=5m fall=1
meas dc ea_20m find v(ea_out) when pass_current=20m fall=1
set levels = ( $&ea_50u $&ea_1m $&ea_5m $&ea_20m )
foreach level $levels
  alter Vea dc = $level
  op
  let gate_level = v(gate)
  let load = i(Vout)
  echo "point_gate = $&gate_level"
  echo "point_current = $&load"
  ac dec 20 100 1g
  let z = mag(v(gate))
  let z0 = z[0]
  let zp = z0/sqrt(2)
  meas ac pole when z=$&zp fall=1
  echo "point_resistance = $&z0"
  echo "point_pole = $&pole"
end
.endc
.end
DECK
} | fill > "$dir/buffer.sp"
start buffer

# ============================================================================
# Buffer drive
# ============================================================================
# GATE is forced. EA_OUT 0.2 V below it leaves the follower off, so the
# current is the pull-up; EA_OUT at ground gives the pull-down, and HOLD adds
# its own pull-up.
{
  header "buffer drive"
  cat <<'DECK'
Vsupply    vin              0         {vin_fit}
Vreference vref             0         0.6
Xbias      vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Vhold      hold             0         0
Vselect    select           0         1
Bea        ea_out           0         V = v(select)*(v(gate) - 0.2)
Xbuf       vin 0 ea_out gate hold ib_buf repp bia_buffer
Xpass      vin gate vout pass
Vout       vout             0         1.2
Vgate      gate             0         0.8

.control
dc Vgate 0.3 @GATE_TOP@ 0.05
let pull = -i(Vgate)
let pass_current = i(Vout)
wrdata pull_up.txt pull pass_current
alter Vselect dc = 0
dc Vgate 0.3 @GATE_TOP@ 0.05
let pull = -i(Vgate)
wrdata pull_down.txt pull
alter Vselect dc = 1
alter Vhold dc = @VIN@
dc Vgate 0.3 @GATE_TOP@ 0.05
let pull = -i(Vgate)
wrdata pull_hold.txt pull
.endc
.end
DECK
} | fill > "$dir/drive.sp"
start drive

# ============================================================================
# Pass device
# ============================================================================
{
  header "pass device"
  cat <<'DECK'
Vsupply    vin              0         {vin_fit}
Vgate      gate             0         0
Vout       vout             0         1.2
Xpass      vin gate vout pass

.control
dc Vgate @GATE_BOTTOM@ @VIN@ 0.025 Vout 0 @VIN@ 0.05
let pass_current = i(Vout)
wrdata pass_sweep.txt v(vout) pass_current
.endc
.end
DECK
} | fill > "$dir/pass.sp"
start pass

# ============================================================================
# Divider
# ============================================================================
{
  header "divider"
  cat <<'DECK'
Vout       vout             0         DC 1.2 AC 1
Xdiv       vout fb 0 divider

.control
op
let ratio = v(fb)/v(vout)
let resistance = -v(vout)/i(Vout)
echo "divider_ratio = $&ratio"
echo "divider_resistance = $&resistance"
ac lin 1 1meg 1meg
let y = -i(Vout)
let y_re = real(y)
let y_im = imag(y)
echo "divider_admittance_1meg_re = $&y_re"
echo "divider_admittance_1meg_im = $&y_im"
.endc
.end
DECK
} | fill > "$dir/divider.sp"
start divider

# ============================================================================
# Power-on detector
# ============================================================================
# The input stays at 0.9 V and above, where the output inverters
# can swing, and rises and falls by 4 mV/us through both thresholds.
# Simulated time 420 us.
{
  header "power-on detector"
  cat <<'DECK'
Vsupply    vin              0         PWL(0 0 20u 0.9 220u 1.7 420u 0.9)
Vreference vref             0         0.6
Xbias      vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Vamp       vin              ib_amp    0
Vtrim      vin              ib_trim   0
Vbuf       vin              ib_buf    0
Cok        bias_ok          0         5f

.control
tran 50n 420u
let margin = v(bias_ok) - v(vin)/2
meas tran rise_time when margin=0 rise=1 td=50u
meas tran fall_time when margin=0 fall=1 td=220u
meas tran rising find v(vin) at=rise_time
meas tran falling find v(vin) at=fall_time
echo "bias_ok_rising = $&rising"
echo "bias_ok_falling = $&falling"
.endc
.end
DECK
} | fill > "$dir/bias.sp"
start bias

# THRESHOLD for the latch deck comes from the amplifier's balance.
joined amp || fail "the deck amp.sp failed"
threshold=$(figure amp threshold)

# ============================================================================
# Latch offset
# ============================================================================
# INP ramps 60 mV either side of INN at THRESHOLD, up and then down, with
# 160 strobes at 20 MHz each way. Simulated time 16 us.
{
  header "latch"
  echo ".param threshold = $threshold"
  cat <<'DECK'
Vsupply    vin              0         {vin_fit}
Vminus     inn              0         {threshold}
Vplus      inp              0         PWL(0 {threshold-0.06} 8u {threshold+0.06} 16u {threshold-0.06})
Vclock     clk              0         PULSE(0 {vin_fit} 25n 1n 1n 24n 50n)
Xlatch     vin 0 inp inn clk decision latch
Cdec       decision         0         5f

.control
tran 0.2n 16u 0 0.5n
meas tran up_time when v(decision)=@HALF@ rise=1 td=0.5u
meas tran down_time when v(decision)=@HALF@ fall=1 td=8u
meas tran up_level find v(inp) at=up_time
meas tran down_level find v(inp) at=down_time
let up_offset = up_level - @THRESHOLD@
let down_offset = down_level - @THRESHOLD@
echo "latch_up = $&up_offset"
echo "latch_down = $&down_offset"
.endc
.end
DECK
} | fill > "$dir/latch.sp"
start latch
joined || fail "a deck failed:$jobs_failed"
for name in $residue_parts; do
  cat "$dir/$name.txt"
done > "$dir/residue.txt"

# ============================================================================
# Parameters
# ============================================================================
python3 "$root/benches/model_fit.py" "$dir" "$vin" "${SIGNOFF_TEMP:-27}" > "$params" \
  || fail "the fit of the block benches failed"
