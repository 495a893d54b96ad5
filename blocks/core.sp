* ----------------------------------------------------------------------------
* core.sp  amplifier, trim DAC and buffer, the drawn core
* ----------------------------------------------------------------------------
* EA_OUT (amplifier output) and EA_IN (buffer input) are joined one level up,
* so the stability bench can break the loop between them.
.subckt core VIN VSS VREF FB EA_OUT EA_IN GATE THRESHOLD
+ IB_AMP IB_TRIM IB_BUF CAL EQ HOLD READY T0 T1 T2 T3 T4 T5

Xamp   VIN VSS VREF FB EA_OUT THRESHOLD FOLD_OUT FOLD_REF IB_AMP CAL EQ READY REPP error_amp
Xtrim  VIN VSS IB_TRIM T0 T1 T2 T3 T4 T5 FOLD_OUT FOLD_REF trim_dac
Xbuf   VIN VSS EA_IN GATE HOLD IB_BUF REPP bia_buffer

.ends core
