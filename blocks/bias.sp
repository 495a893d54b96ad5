* ----------------------------------------------------------------------------
* bias.sp  beta-multiplier bias and power-on detector
* ----------------------------------------------------------------------------
.subckt bias VIN VSS VREF IB_AMP IB_TRIM IB_BUF BIAS_OK

* beta multiplier, 1 uA a branch
XMN1  NG    NG    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
XMN2a PG    NG    NR    VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4, four unit devices
XMN2b PG    NG    NR    VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c PG    NG    NR    VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d PG    NG    NR    VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1   NR    VSS   VSS        sky130_fd_pr__res_high_po   w=1    l=200  $ sets 1 uA, I = 1/(2 uCox W/L R^2)
XMP1  NG    PG    VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=2    l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at 1.5 V
XMP2  PG    PG    VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=2    l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up, off once NG is up
XMS1a SU    VSS   S1    VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, four in series
XMS1b S1    VSS   S2    VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1c S2    VSS   S3    VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1d S3    VSS   VIN   VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2  SU    NG    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers XMS1 once biased
XMS3  PG    SU    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kicks the pfet mirror on

* consumer currents, sunk from their own pfet diodes
XMO1  IB_AMP  NG  VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2  IB_TRIM NG  VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3  IB_BUF  NG  VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* input detector
* VIN/2.33 against VREF, so BIAS_OK rises above 1.4 V. Once it is high the
* switch shorts two upper segments, VIN/1.67 is compared instead, and BIAS_OK
* falls only below about 1.0 V. A droop of VIN to the dropout input under full
* load must not reset the controller and lose the trim code.
XRD1  VIN   D1    VSS        sky130_fd_pr__res_high_po   w=0.35 l=256 
XRD2  D1    D2    VSS        sky130_fd_pr__res_high_po   w=0.35 l=256 
XRD3  D2    D3    VSS        sky130_fd_pr__res_high_po   w=0.35 l=256 
XRD4  D3    VDET  VSS        sky130_fd_pr__res_high_po   w=0.35 l=256 
XRD5  VDET  D5    VSS        sky130_fd_pr__res_high_po   w=0.35 l=256 
XRD6  D5    D6    VSS        sky130_fd_pr__res_high_po   w=0.35 l=256 
XRD7  D6    VSS   VSS        sky130_fd_pr__res_high_po   w=0.35 l=256 
XHN   D2    BIAS_OK VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis switch, 2 kOhm against 476 kOhm
XHP   D2    OKN   VDET  VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries it near 1 V, where XHN fades
XCF   VDET  VSS              sky130_fd_pr__cap_mim_m3_1  w=32   l=32   $ 2 pF, 0.8 us with the divider, rides out glitches

* comparator, held low until the bias runs
XMC0  CS    PG    VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA tail
XMC1  CA    VDET  CS    CS   sky130_fd_pr__pfet_01v8_lvt w=2    l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2  CB    VREF  CS    CS   sky130_fd_pr__pfet_01v8_lvt w=2    l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3  CA    CA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4  CB    CA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC5  CB    SU    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds CB low until the bias runs

* output inverters
XMI1  OKN   CB    VIN   VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, CB swings slowly
XMI2  OKN   CB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3  BIAS_OK OKN VIN   VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4  BIAS_OK OKN VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends bias
