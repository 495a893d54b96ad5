#!/bin/sh
# ----------------------------------------------------------------------------
# model_mismatch.sh  offset, trim span and divider ratio of one sample
# ----------------------------------------------------------------------------
# signoff runs this once a sample and reads the figures that it prints.
set -eu

deck="$SIGNOFF_DIR/mismatch.sp"
log="$SIGNOFF_DIR/mismatch.log"
figures="offset_mv offset_per_half_span step_max_mv step_min_mv span_mv divider_ratio"

fail() {
  echo "model_mismatch: $1, see $log" >&2
  exit 1
}

# ============================================================================
# Deck
# ============================================================================
{
  echo "* model_mismatch  amplifier offset, trim and divider at one sample"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$PWD/benches/trim_servo.inc\""
  cat <<'DECK'

Rhold      vin              hold      1k
Xbuf       vin 0 ea_out gate hold ib_buf bia_buffer

* divider at its regulated output
Vdivider   divider_out      0         1.2
Xdiv       divider_out divider_fb 0 divider

.control
op
let divider_ratio = v(divider_fb)/v(divider_out)
echo "divider_ratio = $&divider_ratio"

* a higher code lowers the offset
dc Vcode 0 63 1
let offset_code_mv       = (v(fb) - v(vref))*1000
let step_mv              = offset_code_mv[0,62] - offset_code_mv[1,63]
let step_max_mv          = vecmax(abs(step_mv))
let step_min_mv          = vecmin(step_mv)
let span_mv              = offset_code_mv[0] - offset_code_mv[63]
let offset_mv            = offset_code_mv[32]
let offset_per_half_span = offset_mv/(span_mv/2)
echo "offset_mv = $&offset_mv"
echo "offset_per_half_span = $&offset_per_half_span"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "span_mv = $&span_mv"
.endc
.end
DECK
} > "$deck"

# ============================================================================
# Run and figures
# ============================================================================
ngspice -b "$deck" > "$log" 2>&1 || fail "ngspice stopped"
if grep -Eqi '^ *(error|fatal)|timestep too small|singular matrix|simulation\(s\) aborted' "$log"; then
  fail "ngspice reported an error"
fi

for name in $figures; do
  value=$(sed -n "s/^$name = \(.*\)$/\1/p" "$log" | tail -n 1)
  case $value in
    '' | *[!0-9eE.+-]* ) fail "no figure $name" ;;
  esac
  echo "$name = $value"
done
