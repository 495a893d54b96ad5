* ----------------------------------------------------------------------------
* ldo.sp  Donbia regulator, top level
* ----------------------------------------------------------------------------
.include blocks/core.sp
.include blocks/control.sp

.subckt ldo VIN VSS VOUT VREF CLK EN READY T0 T1 T2 T3 T4 T5

Xbias  VIN VSS VREF IB_AMP IB_TRIM IB_BUF BIAS_OK bias
Xcore  VIN VSS VREF FB EA_OUT EA_OUT GATE THRESHOLD IB_AMP IB_TRIM IB_BUF
+      CAL EQ HOLD READY T0 T1 T2 T3 T4 T5 core
Xpass  VIN GATE VOUT pass
Xdiv   VOUT FB VSS divider
Xlatch VIN VSS EA_OUT THRESHOLD STROBE DECISION latch
Xctrl  VIN VSS CLK EN BIAS_OK DECISION T0 T1 T2 T3 T4 T5 CAL EQ HOLD STROBE READY control

* wire load estimates
Cw_gate  GATE  VSS  100f
Cw_vout  VOUT  VSS  500f
Cw_fb    FB    VSS  20f
.ends ldo
