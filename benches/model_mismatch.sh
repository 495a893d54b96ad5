#!/bin/sh
# ----------------------------------------------------------------------------
# model_mismatch.sh  offset, trim, divider and model error of one sample
# ----------------------------------------------------------------------------
# signoff runs this once a sample and reads the figures that it prints. The
# model takes this sample's offset, code offsets and divider ratio from the
# DC deck below and every other parameter from model_params.sh at 1.5 V.
set -eu

dir=$SIGNOFF_DIR
deck="$dir/mismatch.sp"
log="$dir/mismatch.log"
figures="offset_mv offset_per_half_span step_max_mv step_min_mv span_mv divider_ratio"
model_input=1.5
limit_mv=15

fail() {
  echo "model_mismatch: $1" >&2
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
Xbuf       vin 0 ea_out gate hold ib_buf repp bia_buffer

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
wrdata code_offsets.txt offset_code_mv
.endc
.end
DECK
} > "$deck"

# ============================================================================
# Run and figures
# ============================================================================
# The DC deck runs first. Its code offsets stand in for the trim deck of the
# parameter benches, because the model takes this sample's offset and trim
# shifts from them below in any case.
. benches/jobs.sh
spice mismatch
awk '{ print $1, $2 / 1000 }' "$dir/code_offsets.txt" > "$dir/code_table.txt"
TRIM_TABLE="$dir/code_table.txt" sh benches/model_params.sh "$model_input" "$dir/bench.params" \
  || fail "the parameter benches failed"

for name in $figures; do
  value=$(sed -n "s/^$name = \(.*\)$/\1/p" "$log" | tail -n 1)
  case $value in
    '' | *[!0-9eE.+-]* ) fail "no figure $name, see $log" ;;
  esac
  echo "$name = $value"
  eval "$name=\$value"
done

# ============================================================================
# Model
# ============================================================================
# The sample's own offset, code offsets and divider ratio replace those of
# the parameter benches. A 5 ns step reads the same settled levels as 1 ns.
# The model simulates about 940 us calibrated and 870 us untrimmed.
awk -v ratio="$divider_ratio" -v offsets="$dir/code_offsets.txt" '
  BEGIN {
    while ((getline entry < offsets) > 0) {
      split(entry, field)
      code_offset[codes++] = field[2] / 1000
    }
  }
  $1 == "divider_upper" || $1 == "divider_lower" { total += $2 }
  { line[n++] = $0 }
  END {
    if (codes != 64) exit 1
    for (k = 0; k < n; k++) {
      split(line[k], field)
      name = field[1]
      if (name == "offset") print "offset", code_offset[32]
      else if (name ~ /^trim_shift_[0-9]+$/) {
        code = substr(name, 12)
        print name, code_offset[32] - code_offset[code]
      }
      else if (name == "divider_ratio") print name, ratio
      else if (name == "divider_upper") print name, (1 - ratio) * total
      else if (name == "divider_lower") print name, ratio * total
      else print line[k]
    }
  }' "$dir/bench.params" > "$dir/model.params" || fail "the code offsets of the DC deck are incomplete"

iverilog -g2012 -P model_error_tb.STEP_NS=5 -o "$dir/model_error.vvp" tests/model_error_tb.sv model/ldo_model.sv rtl/ldo_ctrl.sv \
  || fail "the model does not compile"

# The calibrated and the untrimmed runs go at once where a core is idle.
model_run() {
  name=$1
  shift
  ( cd "$dir" && vvp -n model_error.vvp +vin="$model_input" "$@" ) > "$dir/model_$name.log" 2>&1
}

error_of() {
  value=$(sed -n "s/^error_mv = \(.*\)$/\1/p" "$dir/model_$1.log")
  [ -n "$value" ] || fail "the model gave no error, see $dir/model_$1.log"
  echo "$value"
}

beside calibrated model_run calibrated
model_run untrimmed +untrimmed || fail "the model run failed, see $dir/model_untrimmed.log"
joined calibrated || fail "the model run failed, see $dir/model_calibrated.log"
error_calibrated=$(error_of calibrated)
error_untrimmed=$(error_of untrimmed)

echo "error_calibrated_mv = $error_calibrated"
echo "error_untrimmed_mv = $error_untrimmed"
echo "trim_code = $(sed -n 's/^trim_code = //p' "$dir/model_calibrated.log")"
echo "model_drift_mv_per_10us = $(sed -n 's/^drift_mv_per_10us = //p' "$dir/model_calibrated.log")"
awk -v error="$error_calibrated" -v limit="$limit_mv" 'BEGIN { print "within_limit = " (error <= limit ? 1 : 0) }'
