* ----------------------------------------------------------------------------
* divider.sp  output divider with feedforward capacitor
* ----------------------------------------------------------------------------
* R1 (VOUT to FB) and R2 (FB to VSS) are eight 15 kOhm units each, drawn
* interleaved. 2.85 um x 1040 um a leg keeps the ratio's 3 sigma near 0.15 %.
.subckt divider VOUT FB VSS

* R1, upper leg
XRA1  VOUT  A1    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRA2  A1    A2    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRA3  A2    A3    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRA4  A3    A4    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRA5  A4    A5    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRA6  A5    A6    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRA7  A6    A7    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRA8  A7    FB    VSS  sky130_fd_pr__res_high_po w=2.85 l=130

* R2, lower leg
XRB1  FB    B1    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRB2  B1    B2    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRB3  B2    B3    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRB4  B3    B4    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRB5  B4    B5    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRB6  B5    B6    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRB7  B6    B7    VSS  sky130_fd_pr__res_high_po w=2.85 l=130
XRB8  B7    VSS   VSS  sky130_fd_pr__res_high_po w=2.85 l=130

* Cff, zero near 1.3 MHz, above the loop's unity gain
XCFF  VOUT  FB         sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
.ends divider
