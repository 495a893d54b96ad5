#!/bin/sh
# ----------------------------------------------------------------------------
# quiescent.sh  input current at no load after calibration
# ----------------------------------------------------------------------------
# A start-up ends about 8 mV above the regulated output at tt, and with no
# load only the divider's 5 uA brings it down, which takes about 1.6 ms. Until
# then the output capacitor feeds the divider and the pass device carries
# almost nothing, so the current is read from the regulated state. The
# start-up deck runs the whole regulator with its controller to READY and
# reads the code that it found. The regulated deck holds that code in the
# released regulator of released.inc, with CAL, EQ, HOLD and the latch clock
# low, and reads the input current from its DC point. Simulated time 80 us
# for the start-up and 20 us for the regulated deck, one run at tt.
set -eu

dir=$SIGNOFF_DIR
root=$PWD

fail() {
  echo "quiescent: $1" >&2
  exit 1
}

. benches/jobs.sh

# ============================================================================
# Start-up through the controller
# ============================================================================
# The controller's image is linked into the run folder, because d_cosim
# takes its path from the deck.
ln -sf "$root/build/ldo_ctrl.vvp" "$dir/controller.vvp"
sed 's|"\$ROOT/build/ldo_ctrl.vvp"|"./controller.vvp"|' blocks/control.sp > "$dir/control.sp"
grep -q '"./controller.vvp"' "$dir/control.sp" || fail "blocks/control.sp names no controller image"
sed -e '/^\.include blocks\/core.sp/d' \
    -e "s|^\.include blocks/control.sp|.include \"$dir/control.sp\"|" blocks/ldo.sp > "$dir/ldo.sp"
sed "s|^\.include blocks/ldo.sp|.include \"$dir/ldo.sp\"|" benches/ldo_bench.inc > "$dir/ldo_bench.inc"
{
  echo "* quiescent  start-up and calibration"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$dir/ldo_bench.inc\""
  cat <<'DECK'

.control
tran 10n 80u 0 50n

meas tran ready_time when v(ready)=0.75 rise=1
meas tran ready_end  find v(ready) at=79u
meas tran t0_end     find v(t0)    at=79u
meas tran t1_end     find v(t1)    at=79u
meas tran t2_end     find v(t2)    at=79u
meas tran t3_end     find v(t3)    at=79u
meas tran t4_end     find v(t4)    at=79u
meas tran t5_end     find v(t5)    at=79u

let ready_us = 1e6*ready_time
echo "ready_us = $&ready_us"
echo "ready_level = $&ready_end"
echo "bit_levels = $&t0_end $&t1_end $&t2_end $&t3_end $&t4_end $&t5_end"
.endc
.end
DECK
} > "$dir/startup.sp"
spice startup

ready_us=$(awk '$1 == "ready_us" && $2 == "=" { print $3 }' "$dir/startup.log")
[ -n "$ready_us" ] || fail "READY never rose, see $dir/startup.log"
ready_level=$(awk '$1 == "ready_level" && $2 == "=" { print $3 }' "$dir/startup.log")
[ -n "$ready_level" ] || fail "no READY level at the end, see $dir/startup.log"
awk -v level="$ready_level" -v vdd="$SIGNOFF_VDD" 'BEGIN { exit !(level > 0.9*vdd) }' \
  || fail "READY is low at the end of the start-up ($ready_level V)"

# Each bit must sit at a rail, or the code is not held.
levels=$(awk '$1 == "bit_levels" && $2 == "=" { $1 = ""; $2 = ""; print }' "$dir/startup.log")
[ "$(echo $levels | wc -w)" -eq 6 ] || fail "the code was not read, see $dir/startup.log"
code=$(echo $levels | awk -v vdd="$SIGNOFF_VDD" '{
  code = 0
  for (k = 1; k <= 6; k++) {
    if ($k > 0.9*vdd) code += 2^(k - 1)
    else if ($k > 0.1*vdd) { print "mid"; exit }
  }
  print code
}')
[ "$code" != mid ] || fail "a bit of the code is between the rails: $levels"
echo "ready_us = $ready_us"
echo "found_code = $code"

# ============================================================================
# Regulated, with the found code held
# ============================================================================
# released.inc holds code 100000; each bit's resistor is tied to the found
# level instead, and the output capacitor is metered. The latch's output is
# set by an initial condition, because the DC search leaves its set-reset
# pair at mid-rail, where it draws about 30 uA.
code_ties=""
bit_levels=""
for k in 0 1 2 3 4 5; do
  if [ $(( (code >> k) & 1 )) -eq 1 ]; then level=vin; else level=low; fi
  code_ties="$code_ties -e s/^Rt$k\([[:space:]]\{1,\}\)[a-z]\{1,\}\([[:space:]]\)/Rt$k\1$level\2/"
  bit_levels="$bit_levels $k:$level"
done
sed -e '/^\.include blocks\/core.sp/d' \
    -e 's/^Resr\([[:space:]]\{1,\}\)esr\([[:space:]]\{1,\}\)0\([[:space:]]\)/Resr\1esr\2cout_meter\3/' \
    $code_ties benches/released.inc > "$dir/released.inc"
grep -q '^Resr.*cout_meter' "$dir/released.inc" || fail "released.inc has no output capacitor to meter"
for tie in $bit_levels; do
  grep -Eq "^Rt${tie%%:*}[[:space:]]+${tie#*:}[[:space:]]+t${tie%%:*}[[:space:]]" "$dir/released.inc" \
    || fail "released.inc does not tie bit ${tie%%:*} to ${tie#*:}"
done
{
  echo "* quiescent  regulated at no load with the found code"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".param vin_ac = 0"
  echo ".include \"$dir/released.inc\""
  cat <<'DECK'

Vjoin ea_in ea_out 0
Vcout cout_meter 0 0
.ic v(decision)={vdd} v(xlatch.outn)=0
.option klu

.control
tran 10n 20u 0 50n

meas tran supply     avg i(vsrc)  from=10u to=20u
meas tran charge     avg i(vcout) from=10u to=20u
meas tran vout_start find v(vout) at=10u
meas tran vout_end   find v(vout) at=19u

let input_current_ua  = -1e6*supply
let charge_current_ua = 1e6*charge
let vout_drift_mv     = 1000*(vout_end - vout_start)
echo "input_current_ua = $&input_current_ua"
echo "charge_current_ua = $&charge_current_ua"
echo "vout_v = $&vout_end"
echo "vout_drift_mv = $&vout_drift_mv"
.endc
.end
DECK
} > "$dir/regulated.sp"
spice regulated

for name in input_current_ua charge_current_ua vout_v vout_drift_mv; do
  line=$(grep -E "^$name = " "$dir/regulated.log") || fail "no $name, see $dir/regulated.log"
  echo "$line"
done
