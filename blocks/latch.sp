* ----------------------------------------------------------------------------
* latch.sp  pfet-input StrongARM comparator with NAND latch
* ----------------------------------------------------------------------------
.subckt latch VIN VSS INP INN CLK OUT

* clock inverter
XCKP  CLKB CLK  VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKN  CLKB CLK  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail switch, on while CLK is high
* Its length limits the evaluation current to about 20 uA, ample for a
* 1 MHz strobe, so a decision takes a few nanoseconds.
XTAIL TAIL CLKB VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 uA, little kickback onto EA_OUT

* input pair
* A pfet pair because the inputs sit near VIN minus a pfet VSG, which is too
* low for an nfet pair at ss_cold and 1.5 V. Each gate adds about 4 fF to
* EA_OUT or THRESHOLD, and its offset is divided by the amplifier gain.
XINP  X    INP  TAIL VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ pair alone about 8 mV sigma; whole latch 18.4 mV over 20 samples
XINN  Y    INN  TAIL VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matched to XINP

* regeneration
XRGP1 OUTA OUTB X    VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XRGP2 OUTB OUTA Y    VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XRGN1 OUTA OUTB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XRGN2 OUTB OUTA VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58

* reset to VSS while CLK is low
XRSX  X    CLKB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSY  Y    CLKB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSA  OUTA CLKB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSB  OUTB CLKB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* active-low set and reset
* OUTB rises when INP is above INN, because XINN then carries more current.
XSBP  SETB OUTB VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN  SETB OUTB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBP  RSTB OUTA VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRBN  RSTB OUTA VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND latch, OUT = NAND(SETB, OUTN)
XQP1  OUT  SETB VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQP2  OUT  OUTN VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN1  OUT  SETB QS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN2  QS   OUTN VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NAND latch, OUTN = NAND(RSTB, OUT)
XNP1  OUTN RSTB VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNP2  OUTN OUT  VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN1  OUTN RSTB NS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN2  NS   OUT  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends latch
