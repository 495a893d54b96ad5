* ----------------------------------------------------------------------------
* control.sp  calibration controller with bridges and drivers
* ----------------------------------------------------------------------------
.subckt control VIN VSS CLK EN BIAS_OK DECISION T0 T1 T2 T3 T4 T5 CAL EQ HOLD STROBE READY

* input bridges
* Thresholds suit every VIN from 1.5 to 1.95 V. Between them the bridge
* reports X, which the cosimulation wrapper ignores.
ASENSE [%vd(CLK VSS) %vd(EN VSS) %vd(BIAS_OK VSS) %vd(DECISION VSS)]
+      [clk_d en_d bias_ok_d decision_d] sense
.model sense adc_bridge (in_low=0.6 in_high=0.9 rise_delay=1n fall_delay=1n)

* controller
* The port order follows the wrapper vectors, MSB first.
ACTRL  [clk_d en_d bias_ok_d decision_d]
+      [t5_d t4_d t3_d t2_d t1_d t0_d cal_d eq_d hold_d strobe_d ready_d] controller
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ldo_ctrl.vvp"] delay=1n)

* output bridges
* The bridges swing to 1.5 V, the lowest VIN. The kit buffers restore a
* full VIN swing.
ADRIVE [t5_d t4_d t3_d t2_d t1_d t0_d cal_d eq_d hold_d strobe_d ready_d]
+      [t5_a t4_a t3_a t2_a t1_a t0_a cal_a eq_a hold_a strobe_a ready_a] drive
.model drive dac_bridge (out_low=0 out_high=1.5 out_undef=0.75 input_load=1e-12 t_rise=2n t_fall=2n)

* output buffers
XT5    t5_a     VSS VSS VIN VIN T5        sky130_fd_sc_hd__buf_2
XT4    t4_a     VSS VSS VIN VIN T4        sky130_fd_sc_hd__buf_2
XT3    t3_a     VSS VSS VIN VIN T3        sky130_fd_sc_hd__buf_2
XT2    t2_a     VSS VSS VIN VIN T2        sky130_fd_sc_hd__buf_2
XT1    t1_a     VSS VSS VIN VIN T1        sky130_fd_sc_hd__buf_2
XT0    t0_a     VSS VSS VIN VIN T0        sky130_fd_sc_hd__buf_2
XCAL   cal_a    VSS VSS VIN VIN CAL       sky130_fd_sc_hd__buf_2
XEQ    eq_a     VSS VSS VIN VIN EQ        sky130_fd_sc_hd__buf_2
XHOLD  hold_a   VSS VSS VIN VIN HOLD      sky130_fd_sc_hd__buf_2
XREADY ready_a  VSS VSS VIN VIN READY     sky130_fd_sc_hd__buf_2
XSTRB  strobe_a VSS VSS VIN VIN strobe_en sky130_fd_sc_hd__buf_2

* latch clock
* The controller changes state on the falling edge of CLK, so the latch
* fires on the rising edge in the middle of the strobe cycle.
XGATE  CLK strobe_en VSS VSS VIN VIN STROBE sky130_fd_sc_hd__and2_1

.ends control
