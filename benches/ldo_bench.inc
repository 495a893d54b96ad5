* ----------------------------------------------------------------------------
* ldo_bench.inc  whole regulator with its controller and bench sources
* ----------------------------------------------------------------------------
* The input ramps from 0 to vdd in tramp and may droop to vdroop from
* tdroop, EN rises at the end of the ramp and may fall at toff and rise again
* at ton, and the 1 MHz clock runs from time zero. The bench loads vout.

.include blocks/ldo.sp

* KLU solves the whole regulator with its controller a fifth to two fifths
* faster than the default solver, with the same figures.
.option klu

.param tramp = 10u toff = 1 ton = 1.1 tdroop = 1 vdroop = 0

* droop of 10 us fall, 20 us low and 10 us rise
Vsrc  src   0     PWL(0 0 {tramp} {vdd} {tdroop} {vdd} {tdroop+10u} {vdroop}
+                     {tdroop+30u} {vdroop} {tdroop+40u} {vdd})
Rsrc  src   vin   0.1
Vref0 ref0  0     0.6
Rref  ref0  vref  1k
Cref  vref  0     1p

* clock and enable, 5 ns edges through 1 kOhm
Vclk  clk0  0     PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk  clk0  clk   1k
Ven   en0   0     PWL(0 0 {tramp} 0 {tramp+5n} {vdd} {toff} {vdd} {toff+5n} 0 {ton} 0 {ton+5n} {vdd})
Ren   en0   en    1k

Xldo  vin 0 vout vref clk en ready t0 t1 t2 t3 t4 t5 ldo

* output capacitor, metered by Vcout
Cout  vout  esr   1u
Resr  esr   cout_meter 20m
Vcout cout_meter 0 0
