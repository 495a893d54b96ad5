* ----------------------------------------------------------------------------
* block_sources.inc  bench sources for decks that place the blocks
* ----------------------------------------------------------------------------
* The decks that instantiate the core's blocks one by one hold the controls
* released from these sources, with the trim code at mid-scale.

* supply and reference through their source impedances
Vsrc  src   0     {vdd}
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

* operating point
* The bias and its detector are bistable, so the search starts from the
* running bias. In the kit's compatibility mode the direct search needs more
* than its default iterations to use the nodesets, and gmin stepping, which
* takes over when they run out, loses them: at ss, 1.95 V, -20 C it ended
* on a false point with VOUT far below ground.
.options itl1=1000
.nodeset v(xbias.ng)=0.7 v(xbias.pg)={vdd - 0.8} v(bias_ok)={vdd}
