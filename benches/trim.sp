* ----------------------------------------------------------------------------
* trim.sp  input offset at every trim code
* ----------------------------------------------------------------------------

.include benches/trim_servo.inc
Rbuffer    vin              ib_buf    300k

* replica off, as under HOLD
Rreplica   vin              repp      1k

* ============================================================================
* Analysis
* ============================================================================
.control
dc Vcode 0 63 1

* offset and steps
* A higher code lowers the offset, so a monotonic DAC has every step positive
* and step_min_mv turns negative at a reversal.
let offset_mv        = (v(fb) - v(vref))*1000
let step_mv          = offset_mv[0,62] - offset_mv[1,63]
let step_max_mv      = vecmax(abs(step_mv))
let step_min_mv      = vecmin(step_mv)
let offset_code0_mv  = offset_mv[0]
let offset_code63_mv = offset_mv[63]
let span_mv          = offset_mv[0] - offset_mv[63]

echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code63_mv = $&offset_code63_mv"
echo "span_mv = $&span_mv"
.endc

.end
