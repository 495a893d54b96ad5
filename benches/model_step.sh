#!/bin/sh
# ----------------------------------------------------------------------------
# model_step.sh  load step on the transistors and on the model
# ----------------------------------------------------------------------------
# The transistor view is the released regulator of the load_step deck with
# the extracted core from $SIGNOFF_NETLIST. The model's parameters come from the schematic blocks in
# the same netlist (see model_params.sh). Both views start released at code
# 100000 from their DC point, so neither runs the calibration.
set -eu

dir=$SIGNOFF_DIR
root=$PWD

fail() {
  echo "model_step: $1" >&2
  exit 1
}

# ============================================================================
# Transistors
# ============================================================================
# The bench sources of released.inc without its schematic core, and the
# step of the model's bench, which holds 20 mA for 90 us where the load_step
# deck holds it for 50 us. The run ends 210 us after the release, because the
# datasheet compares the two views up to 200 us after it, where the
# light-load zero sets the pace. KLU solves it faster than the default
# solver, with the same figures. Simulated time 310 us, one run at tt.
sed '/^\.include blocks\/core.sp/d' benches/released.inc > "$dir/released.inc"
{
  echo "* model_step  transistor load step"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".param vin_ac = 0"
  echo ".include \"$dir/released.inc\""
  cat <<'DECK'
Vjoin ea_in ea_out 0
Iload vout  0     PWL(0 0.1m 10u 0.1m 10.1u 20m 100u 20m 100.1u 0.1m)
.option klu

.control
tran 5n 310u 0 20n
wrdata transistor_step.txt v(vout)
.endc
.end
DECK
} > "$dir/transistor_step.sp"
# The transistor step and the parameter benches run at once where a core is
# idle, each ngspice on one thread.
. benches/jobs.sh
beside transistor_step spice transistor_step
sh benches/model_params.sh "$SIGNOFF_VDD" "$dir/model.params" || fail "the parameter benches failed"
joined transistor_step || fail "ngspice stopped, see $dir/transistor_step.log"

# ============================================================================
# Model
# ============================================================================
iverilog -g2012 -o "$dir/model_step.vvp" tests/model_step_tb.sv model/ldo_model.sv rtl/ldo_ctrl.sv \
  || fail "the model does not compile"
( cd "$dir" && vvp -n model_step.vvp +vin="$SIGNOFF_VDD" +waveform=model_step.txt > model_step.log 2>&1 ) \
  || fail "the model run failed, see $dir/model_step.log"

python3 "$root/benches/model_compare.py" "$dir/transistor_step.txt" "$dir/model_step.txt"
