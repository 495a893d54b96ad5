#!/bin/sh
# ----------------------------------------------------------------------------
# logic.sh  controller testbench around the model, every typed case
# ----------------------------------------------------------------------------
set -eu

log="$SIGNOFF_DIR/logic.log"

fail() {
  echo "logic: $1" >&2
  exit 1
}

# ============================================================================
# Model parameters and build
# ============================================================================
# The model takes its parameters from the block benches at this corner.
sh benches/model_params.sh "$SIGNOFF_DIR/model.params" || fail "the parameter benches failed"

iverilog -g2012 -DMODEL_PARAMS="\"$SIGNOFF_DIR/model.params\"" -o "$SIGNOFF_DIR/logic_tb.vvp" \
  model/ldo_model.sv rtl/ldo_ctrl.sv tests/logic_tb.sv > "$log" 2>&1 || fail "Icarus could not build the testbench, see $log"

# ============================================================================
# Cases
# ============================================================================
# A failing case is counted and listed. A case that prints no verdict stops
# the bench, because its result is unknown.
total=0
failures=0
for cases in tests/cases/*.cases; do
  for name in $(awk '!/^#/ && NF == 6 { print $1 }' "$cases"); do
    total=$((total + 1))
    verdict=$(vvp -n "$SIGNOFF_DIR/logic_tb.vvp" +cases="$cases" +case="$name" 2>&1 | tee -a "$log" \
      | sed -n "s/^case $name: \([a-zA-Z]*\).*/\1/p" | tail -n 1)
    case $verdict in
      pass) ;;
      FAIL) failures=$((failures + 1)); echo "failed case: $name" ;;
      *)    fail "case $name gave no verdict, see $log" ;;
    esac
  done
done

[ "$total" -gt 0 ] || fail "no cases under tests/cases"
echo "cases = $total"
echo "failures = $failures"
