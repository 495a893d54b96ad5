* ----------------------------------------------------------------------------
* trim_servo.inc  amplifier and trim DAC balanced by a servo on FB
* ----------------------------------------------------------------------------
* Vcode steps from 0 to 63 and the bit sources decode it, so one DC sweep
* covers every code. FB moves until EA_OUT equals THRESHOLD, so V(FB) - VREF
* is the input offset that the code leaves. The deck that includes this
* loads IB_BUF.

* ============================================================================
* Supply and bias
* ============================================================================
Vsupply    vin              0         {vdd}
Xbias      vin 0 vref ib_amp ib_trim ib_buf bias_ok bias

* ============================================================================
* Stimulus
* ============================================================================
Vreference reference_source 0         0.6
Rreference reference_source vref      1k
Vcal       cal_source       0         0
Rcal       cal_source       cal       1k
Veq        eq_source        0         0
Req        eq_source        eq        1k
Rready     vin              ready     1k

* code decoder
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
Eservo     fb_source reference_source threshold ea_out 10
Rfb        fb_source        fb        1k

* ============================================================================
* Device under test
* ============================================================================
Xamp       vin 0 vref fb ea_out threshold fold_out fold_ref ib_amp cal eq ready repp error_amp
Xtrim      vin 0 ib_trim t0 t1 t2 t3 t4 t5 fold_out fold_ref trim_dac

* One step is about 0.5 mV, so V(FB) must settle far finer than the default
* tolerance allows.
.options reltol=1e-6 vntol=1e-10
