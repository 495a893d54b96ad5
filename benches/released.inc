* ----------------------------------------------------------------------------
* released.inc  regulator with its loop released and a fixed code
* ----------------------------------------------------------------------------
* The benches that need no start-up hold the controls from bench sources,
* CAL, EQ, HOLD and the latch clock low and the trim code at mid-scale. The
* amplifier output ea_out and the buffer input ea_in are left for the bench
* to join.

.include blocks/core.sp

* supply and reference through their source impedances
Vsrc  src   0     DC {vdd} AC {vin_ac}
Rsrc  src   vin   0.1
Vref0 ref0  0     0.6
Rref  ref0  vref  1k
Cref  vref  0     1p

* controls released, code 100000
Vlow  low   0     0
Rcal  low   cal   1k
Req   low   eq    1k
Rhold low   hold  1k
Rt0   low   t0    1k
Rt1   low   t1    1k
Rt2   low   t2    1k
Rt3   low   t3    1k
Rt4   low   t4    1k
Rt5   vin   t5    1k
Rrdy  vin   ready 1k
Rstb  low   strobe 1k

Xbias vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Xcore vin 0 vref fb ea_out ea_in gate threshold ib_amp ib_trim ib_buf
+     cal eq hold ready t0 t1 t2 t3 t4 t5 core
Xpass vin gate vout pass
Xdiv  vout fb 0 divider
Cw_gate gate 0 100f
Cw_vout vout 0 500f
Cw_fb   fb   0 20f

* latch idle on EA_OUT and THRESHOLD, its clock held low
Xlatch vin 0 ea_out threshold strobe decision latch
Cdec  decision 0 5f

* output capacitor
Cout  vout  esr   1u
Resr  esr   0     20m

* operating point searched from the regulated state
* A cold search at ss under load has failed to converge and left a false
* point with VOUT far below ground.
.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)=0.8 v(ea_out)=0.5

* operating point
* The bias and its detector are bistable, so the search starts from the
* running bias. In the kit's compatibility mode the direct search needs more
* than its default iterations to use the nodesets, and gmin stepping, which
* takes over when they run out, loses them: at ss, 1.95 V, -20 C it ended
* on a false point with VOUT far below ground.
.options itl1=1000
.nodeset v(xbias.ng)=0.7 v(xbias.pg)={vdd - 0.8} v(bias_ok)={vdd}
