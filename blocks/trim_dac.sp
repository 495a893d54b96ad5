* ----------------------------------------------------------------------------
* trim_dac.sp  six-bit current trim into the folding nodes
* ----------------------------------------------------------------------------
.subckt trim_dac VIN VSS IB T0 T1 T2 T3 T4 T5 FOLD_OUT FOLD_REF

* ============================================================================
* Bit inverters
* ============================================================================
XIP0   t0_n    T0     VIN      VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN0   t0_n    T0     VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1   t1_n    T1     VIN      VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN1   t1_n    T1     VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2   t2_n    T2     VIN      VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN2   t2_n    T2     VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3   t3_n    T3     VIN      VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN3   t3_n    T3     VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP4   t4_n    T4     VIN      VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN4   t4_n    T4     VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP5   t5_n    T5     VIN      VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN5   t5_n    T5     VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ============================================================================
* Unit current
* ============================================================================
* The diode is 60 copies of the unit device, so the unit current is IB/60
* (about 19 nA) and follows the amplifier tail, which is mirrored from the
* same bias, at every corner. Copies made with m share one mismatch draw,
* which only scales every cell together.
XREF   IB       IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16   m=60 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ code step 0.5 mV at tt

* ============================================================================
* Cells
* ============================================================================
* Every cell is built from separate unit devices (w=0.5 l=16, strong
* inversion for matching), each with its own mismatch draw. Tk high steers
* the cell into FOLD_OUT, which raises EA_OUT.

* cell 0, 1 unit
XU0_0  cell0    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XSO0   FOLD_OUT t0_n    cell0    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58
XSR0   FOLD_REF T0      cell0    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58

* cell 1, 2 units
XU1_0  cell1    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU1_1  cell1    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XSO1   FOLD_OUT t1_n    cell1    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58
XSR1   FOLD_REF T1      cell1    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58

* cell 2, 4 units
XU2_0  cell2    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_1  cell2    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_2  cell2    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_3  cell2    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XSO2   FOLD_OUT t2_n    cell2    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58
XSR2   FOLD_REF T2      cell2    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58

* cell 3, 8 units
XU3_0  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_1  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_2  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_3  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_4  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_5  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_6  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_7  cell3    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XSO3   FOLD_OUT t3_n    cell3    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58
XSR3   FOLD_REF T3      cell3    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58

* cell 4, 16 units
XU4_0  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_1  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_2  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_3  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_4  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_5  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_6  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_7  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_8  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_9  cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_10 cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_11 cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_12 cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_13 cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_14 cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_15 cell4    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XSO4   FOLD_OUT t4_n    cell4    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58
XSR4   FOLD_REF T4      cell4    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58

* cell 5, 32 units
XU5_0  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_1  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_2  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_3  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_4  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_5  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_6  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_7  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_8  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_9  cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_10 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_11 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_12 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_13 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_14 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_15 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_16 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_17 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_18 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_19 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_20 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_21 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_22 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_23 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_24 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_25 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_26 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_27 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_28 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_29 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_30 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_31 cell5    IB       VIN      VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=16        ad=0.145 as=0.145 pd=1.58 ps=1.58
XSO5   FOLD_OUT t5_n    cell5    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58
XSR5   FOLD_REF T5      cell5    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends trim_dac
