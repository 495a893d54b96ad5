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
  cat <<'DECK'

* supply and bias
Vsupply    vin              0         {vdd}
Xbias      vin 0 vref ib_amp ib_trim ib_buf bias_ok bias

* reference and controls, loop closed at the amplifier input
Vreference reference_source 0         0.6
Rreference reference_source vref      1k
Vcal       cal_source       0         0
Rcal       cal_source       cal       1k
Veq        eq_source        0         0
Req        eq_source        eq        1k
Rready     vin              ready     1k
Rhold      vin              hold      1k

* code decoder, so one DC sweep covers every code
Vcode      code             0         0
B0         t0_source        0         V = {vdd}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
B1         t1_source        0         V = {vdd}*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
B2         t2_source        0         V = {vdd}*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
B3         t3_source        0         V = {vdd}*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))
B4         t4_source        0         V = {vdd}*(floor((floor(v(code)+0.5))/16) - 2*floor((floor(v(code)+0.5))/32))
B5         t5_source        0         V = {vdd}*(floor((floor(v(code)+0.5))/32) - 2*floor((floor(v(code)+0.5))/64))
R0         t0_source        t0        1k
R1         t1_source        t1        1k
R2         t2_source        t2        1k
R3         t3_source        t3        1k
R4         t4_source        t4        1k
R5         t5_source        t5        1k

* balance servo
* FB moves until EA_OUT equals THRESHOLD, so V(FB) - VREF is the input
* offset that the code leaves.
Eservo     fb_source reference_source threshold ea_out 10
Rfb        fb_source        fb        1k

* amplifier, trim DAC and buffer
Xamp       vin 0 vref fb ea_out threshold fold_out fold_ref ib_amp cal eq ready error_amp
Xtrim      vin 0 ib_trim t0 t1 t2 t3 t4 t5 fold_out fold_ref trim_dac
Xbuf       vin 0 ea_out gate hold ib_buf bia_buffer

* divider at its regulated output
Vdivider   divider_out      0         1.2
Xdiv       divider_out divider_fb 0 divider

* One step is about 0.5 mV, so V(FB) must settle far finer than the default
* tolerance allows.
.options reltol=1e-6 vntol=1e-10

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
