#!/bin/sh
# ----------------------------------------------------------------------------
# model_sweep.sh  model error over input, load and injected offset
# ----------------------------------------------------------------------------
# Run by make model-sweep through model/sweep.toml, outside CI. A failed
# point is kept in the record and does not stop the sweep.
set -eu

dir=$SIGNOFF_DIR
inputs="1.5 1.65 1.8 1.95"
calibration_input=1.5

fail() {
  echo "model_sweep: $1" >&2
  exit 1
}

iverilog -g2012 -P model_error_tb.STEP_NS=5 -o "$dir/model_error.vvp" tests/model_error_tb.sv model/ldo_model.sv rtl/ldo_ctrl.sv \
  || fail "the model does not compile"

# ============================================================================
# Input and load
# ============================================================================
for vin in $inputs; do
  run="$dir/vin_$vin"
  mkdir -p "$run"
  if SIGNOFF_DIR="$run" sh benches/model_params.sh "$vin" "$run/model.params" 2> "$run/params.err" \
     && ( cd "$run" && vvp -n ../model_error.vvp +vin="$vin" +heavy ) > "$run/error.log" 2>&1; then
    echo "ok" > "$run/status"
  else
    echo "failed" > "$run/status"
  fi
done

# ============================================================================
# Injected offset
# ============================================================================
# Offsets run across the trim span, a quarter of the mean step apart, and
# each is read at 1 mA after the calibration.
params="$dir/vin_$calibration_input/model.params"
[ "$(cat "$dir/vin_$calibration_input/status")" = ok ] || fail "no parameters at $calibration_input V"
offsets=$(awk '
  $1 == "trim_shift_0"  { low = $2 }
  $1 == "trim_shift_63" { high = $2 }
  END {
    quarter = (high - low) / 63 / 4
    for (offset = low; offset <= high + quarter / 2; offset += quarter)
      printf "%.7f\n", offset
  }' "$params")

table="$dir/calibration.txt"
: > "$table"
for offset in $offsets; do
  if ( cd "$dir/vin_$calibration_input" && vvp -n ../model_error.vvp +vin="$calibration_input" +offset="$offset" +only=2 ) \
       > "$dir/point.log" 2>&1; then
    code=$(sed -n 's/^trim_code = //p' "$dir/point.log")
    residual=$(sed -n 's/^residual_offset_mv = //p' "$dir/point.log")
    error=$(sed -n 's/^error_mv = //p' "$dir/point.log")
    echo "$offset ${code:-none} ${residual:-none} ${error:-none}" >> "$table"
  else
    echo "$offset failed failed failed" >> "$table"
  fi
done

# ============================================================================
# Figures
# ============================================================================
for vin in $inputs; do
  value=$(sed -n 's/^error_mv = //p' "$dir/vin_$vin/error.log" 2>/dev/null)
  echo "error_mv_at_$(echo "$vin" | tr . v) = ${value:-nan}"
done
awk '$4 != "failed" && $4 != "none" { if ($4 > worst) worst = $4; points++ }
     END { print "calibration_points = " points + 0; print "calibration_worst_error_mv = " worst + 0 }' "$table"
