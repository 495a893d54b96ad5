* ----------------------------------------------------------------------------
* noise.sp  output noise at 1 mA, latch idle
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate from
* .noise on the released loop with the code held and the latch clock low.
* KLU breaks .noise, so the sparse solver is chosen here.
* The poly resistors must make thermal noise for the estimate to hold. A
* res_high_po alone is compared with a plain resistor, and poly_noise_ratio
* is their noise densities over the square root of their resistances.

.param vin_ac = 0
.include benches/released.inc
.option sparse
Vjoin ea_in ea_out 0
Iload vout  0     1m

* ============================================================================
* Resistor check, apart from the regulator
* ============================================================================
Ipoly   0       poly    1n
Xpoly   poly    0       0   sky130_fd_pr__res_high_po w=0.35 l=125
Iplain  0       plain   1n
Rplain  plain   0       100k

.control
op
let vout_v       = v(vout)
let poly_ohm     = v(poly)/1n
let plain_ohm    = v(plain)/1n
echo "vout_v = $&vout_v"

* output noise, 10 Hz to 100 kHz
noise v(vout) vsrc dec 20 10 100k
* Twenty points a decade from 10 Hz put 1 kHz at index 40 and 10 kHz at 60.
let noise_uv_rms = 1e6*noise2.onoise_total
let noise_1k_nv  = 1e9*noise1.onoise_spectrum[40]
let noise_10k_nv = 1e9*noise1.onoise_spectrum[60]
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_1k_nv = $&noise_1k_nv"
echo "noise_10k_nv = $&noise_10k_nv"

* resistor check at 1 kHz
noise v(poly) vsrc lin 2 1k 2k
noise v(plain) vsrc lin 2 1k 2k
let poly_noise_ratio = (noise3.onoise_spectrum[0]/noise5.onoise_spectrum[0])/sqrt(op1.poly_ohm/op1.plain_ohm)
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
