* ----------------------------------------------------------------------------
* psrr.sp  supply rejection at 20 mA
* ----------------------------------------------------------------------------

.param vin_ac = 1
.include benches/released.inc
Vjoin ea_in ea_out 0
Iload vout  0     20m

.control
ac dec 20 100 10meg
let rej = -vdb(vout)
meas ac psrr_100k find rej at=100k
meas ac psrr_1k find rej at=1k
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_1k_db = $&psrr_1k"
.endc
.end
