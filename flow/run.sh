#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  ldo_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# The work folder is the first argument, else $SIGNOFF_DIR/flow, else
# build/flow. It is emptied first, so no earlier run is reused.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -gt 0 ]; then
  work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
case $work in
  /*) ;;
  *) work=$PWD/$work ;;
esac
log=$work/flow.log

fail() {
  echo "flow: $1" >&2
  exit 1
}

# ============================================================================
# Tools
# ============================================================================

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# ============================================================================
# Flow
# ============================================================================

case $work in
  / | "$root" | "$root"/ ) fail "refusing to empty $work" ;;
esac
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$log" 2>&1; then
  grep -E '^\[ERROR|^Error|\*\*\*' "$log" | head -n 5 >&2 || true
  fail "the flow stopped, see $log"
fi
echo "flow run time: $(( $(date +%s) - start )) s"

# ============================================================================
# Figures
# ============================================================================

python3 "$root/flow/figures.py" "$work" || fail "figures incomplete, see $work/reports and $work/logs"
