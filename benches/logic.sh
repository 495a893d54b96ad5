#!/bin/sh
# ----------------------------------------------------------------------------
# logic.sh  controller testbench around the model, every typed case
# ----------------------------------------------------------------------------
set -eu

dir=$SIGNOFF_DIR
log="$dir/logic.log"
jobs=4

fail() {
  echo "logic: $1" >&2
  exit 1
}

# ============================================================================
# Model parameters and build
# ============================================================================

sh benches/model_params.sh "$SIGNOFF_VDD" "$dir/model.params" || fail "the parameter benches failed"

iverilog -g2012 -DMODEL_PARAMS="\"$dir/model.params\"" -o "$dir/logic_tb.vvp" \
  model/ldo_model.sv rtl/ldo_ctrl.sv tests/logic_tb.sv > "$log" 2>&1 \
  || fail "Icarus could not build the testbench, see $log"

# ============================================================================
# Cases
# ============================================================================
# Each case runs alone from power-up, four at a time.

mkdir -p "$dir/cases"
for cases in tests/cases/*.cases; do
  awk -v file="$cases" '!/^#/ && NF == 6 { print file, $1 }' "$cases"
done > "$dir/case_list"
[ -s "$dir/case_list" ] || fail "no cases under tests/cases"

xargs -P "$jobs" -L 1 sh -c 'vvp -n "$0/logic_tb.vvp" +cases="$1" +case="$2" > "$0/cases/$2.log" 2>&1' "$dir" \
  < "$dir/case_list" || true

# A failing case is counted and listed. A case that gave no verdict stops the
# bench, because its result is unknown.
total=0
failures=0
while read -r cases name; do
  total=$((total + 1))
  cat "$dir/cases/$name.log" >> "$log"
  verdict=$(sed -n "s/^case $name: \([a-zA-Z]*\).*/\1/p" "$dir/cases/$name.log" | tail -n 1)
  case $verdict in
    pass) ;;
    FAIL) failures=$((failures + 1)); echo "failed case: $name" ;;
    *)    fail "case $name gave no verdict, see $dir/cases/$name.log" ;;
  esac
done < "$dir/case_list"

echo "cases = $total"
echo "failures = $failures"
