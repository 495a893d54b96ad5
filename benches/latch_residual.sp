* ----------------------------------------------------------------------------
* latch_residual.sp  latch decisions on a quarter-step residual
* ----------------------------------------------------------------------------
* A bench current into FOLD_OUT sets the residual. It is half a unit current
* either side of the current that balances EA_OUT against THRESHOLD with EQ
* open, which is a quarter of the two units that one code step moves between
* the folding nodes. The transient runs at the step of the whole-regulator
* decks. Simulated time 5 us a run, one run a corner.

.param ibalance = 0 iquarter = 10n eq_closed = 0

* ============================================================================
* Supply, reference and bias
* ============================================================================
Vsrc     src          0          {vdd}
Rsrc     src          vin        0.1
Vref0    ref0         0          0.6
Rref     ref0         vref       1k
Cref     vref         0          1p

Xbias    vin 0 vref ib_amp ib_trim ib_buf bias_ok bias
Vtrim    trim_ib      ib_trim    0
Cok      bias_ok      0          5f

* ============================================================================
* Controls, calibration at code 100000
* ============================================================================
Vlow     low          0          0
Rcal     vin          cal        1k
Rhold    vin          hold       1k
Rrdy     low          ready      1k
Rt0      low          t0         1k
Rt1      low          t1         1k
Rt2      low          t2         1k
Rt3      low          t3         1k
Rt4      low          t4         1k
Rt5      vin          t5         1k

* controller outputs through the kit buffers
* The controller acts 2 ns after each falling edge of CLK. EQ is released
* and the strobe enabled for 2 to 3 us and for 4 to 5 us. EQ is open for the
* balance sweep and closed in the operating point of the transient.
Veq      eq_drive     0          DC {vdd*eq_closed} PWL(0 {vdd} 2.002u {vdd} 2.004u 0 3.002u 0 3.004u {vdd} 4.002u {vdd} 4.004u 0)
Req      eq_drive     eq_in      1k
Vstb     stb_drive    0          DC 0 PWL(0 0 2.002u 0 2.004u {vdd} 3.002u {vdd} 3.004u 0 4.002u 0 4.004u {vdd})
Rstb     stb_drive    stb_in     1k
Xeq      eq_in  0 0 vin vin eq        sky130_fd_sc_hd__buf_2
Xstb     stb_in 0 0 vin vin strobe_en sky130_fd_sc_hd__buf_2

* clock and latch clock gate
Vclk     clk0         0          PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk     clk0         clk        1k
Xgate    clk strobe_en 0 0 vin vin strobe sky130_fd_sc_hd__and2_1

* ============================================================================
* Amplifier, trim DAC, buffer and latch
* ============================================================================
Xamp     vin 0 vref fb ea_out threshold fold_out fold_ref ib_amp cal eq ready repp error_amp
Xtrim    vin 0 trim_ib t0 t1 t2 t3 t4 t5 fold_out fold_ref trim_dac
Xbuf     vin 0 ea_out gate hold ib_buf repp bia_buffer
Xlatch   vin 0 ea_out threshold strobe decision latch
Cdec     decision     0          5f

* wire loads as in the core
Cw_ea    ea_out       0          30f
Cw_fo    fold_out     0          15f
Cw_fr    fold_ref     0          15f
Cw_th    threshold    0          10f

* pass device, divider and output, held off
Xpass    vin gate vout pass
Xdiv     vout fb 0 divider
Cout     vout         esr        1u
Resr     esr          0          20m

* ============================================================================
* Residual
* ============================================================================
* It turns from plus to minus during the second EQ cycle.
Iresid   0            fold_out   DC {ibalance+iquarter} PWL(0 {ibalance+iquarter} 3.1u {ibalance+iquarter} 3.2u {ibalance-iquarter})

.control
* unit current and balance
op
let quarter = i(vtrim)/120
let unit_current_na = 1e9*i(vtrim)/60
set unit_current_na = $&unit_current_na
* Most DC points here need gmin stepping, so a sweep in 5 nA steps finds
* the balance and one in 0.5 nA steps, on the grid from -200 nA, reads it
* over 20 nA about it.
dc Iresid -200n 200n 5n
let imbalance = v(ea_out) - v(threshold)
meas dc balance_coarse when imbalance=0 cross=1
let fine_from = -200e-9 + 0.5e-9*floor((balance_coarse + 190e-9)/0.5e-9)
let fine_to = fine_from + 20e-9
dc Iresid $&fine_from $&fine_to 0.5n
let imbalance = v(ea_out) - v(threshold)
meas dc balance when imbalance=0 cross=1
let balance_na = 1e9*balance
set balance_na = $&balance_na
alterparam ibalance = $&balance
alterparam iquarter = $&op1.quarter
alterparam eq_closed = 1
reset

* two decisions at the step of the regulator decks
tran 10n 5u 0 50n
meas tran ea_plus      find v(ea_out)    at=2.5u
meas tran th_plus      find v(threshold) at=2.5u
meas tran ea_minus     find v(ea_out)    at=4.5u
meas tran th_minus     find v(threshold) at=4.5u
meas tran out_plus     find v(decision)  at=2.98u
meas tran out_minus    find v(decision)  at=4.98u

* A level between the input thresholds of the controller's bridge counts as
* no decision (0.5).
let decision_plus   = 0.5 + 0.5*(out_plus gt 0.9) - 0.5*(out_plus lt 0.6)
let decision_minus  = 0.5 + 0.5*(out_minus gt 0.9) - 0.5*(out_minus lt 0.6)
let wrong_decisions = (decision_plus ne 1) + (decision_minus ne 0)
let input_plus_mv   = 1000*(ea_plus - th_plus)
let input_minus_mv  = 1000*(ea_minus - th_minus)
let residual_na     = 1e9*op1.quarter
echo "decision_plus = $&decision_plus"
echo "decision_minus = $&decision_minus"
echo "wrong_decisions = $&wrong_decisions"
echo "input_plus_mv = $&input_plus_mv"
echo "input_minus_mv = $&input_minus_mv"
echo "unit_current_na = $unit_current_na"
echo "residual_na = $&residual_na"
echo "balance_na = $balance_na"
.endc
.end
