#!/bin/sh
# ----------------------------------------------------------------------------
# logic_reset.sh  controller reset from unknown power-up in Icarus
# ----------------------------------------------------------------------------
set -eu

work=${SIGNOFF_DIR:-build/logic_reset}
mkdir -p "$work"
image="$work/logic_reset.vvp"
log="$work/logic_reset.log"

fail() {
  echo "logic_reset: $1" >&2
  exit 1
}

# ============================================================================
# Compile and run
# ============================================================================

iverilog -g2012 -o "$image" tests/logic_reset_tb.sv rtl/ldo_ctrl.sv > "$log" 2>&1 \
  || { cat "$log" >&2; fail "Icarus could not compile the testbench, see $log"; }
vvp -n "$image" >> "$log" 2>&1 \
  || { tail -n 20 "$log" >&2; fail "vvp stopped, see $log"; }

# ============================================================================
# Figures
# ============================================================================

figure() {
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$log" | tail -n 1)
  [ -n "$value" ] || fail "no figure $1 in $log"
  echo "$value"
}

unknown=$(figure unknown_outputs)
after=$(figure unknown_after_release)
missing=$(figure missing_ready)
wrong=$(figure wrong_codes)
echo "unknown_outputs = $unknown"

# The row judges the outputs at the end of reset. The calibration that
# follows must also keep every output known and end with READY on the
# expected code, or the reset state proved nothing.
grep '^logic_reset:' "$log" >&2 || true
[ "$after" -eq 0 ] || fail "$after output samples unknown after reset was released"
[ "$missing" -eq 0 ] || fail "READY not reached after $missing releases"
[ "$wrong" -eq 0 ] || fail "$wrong calibrations ended on the wrong code"
