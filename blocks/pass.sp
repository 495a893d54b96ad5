* ----------------------------------------------------------------------------
* pass.sp  pass device, 1900 um pfet_01v8_lvt at L 0.5
* ----------------------------------------------------------------------------
* L is 0.5 um, not the minimum 0.35 um, because at 0.35 um the device leaks
* over 100 uA at ff_hot with its gate at VIN and the loop loses control at
* 50 uA. At 0.5 um it leaks 15 uA there.
.subckt pass VIN GATE VOUT

* twenty finger cells, w=95 nf=5 (19 um fingers)
* 46 mA at ss_cold with GATE 0.35 V, 24 mA at VIN 1.438 V and VOUT 1.188 V
XP1   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP2   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP3   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP4   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP5   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP6   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP7   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP8   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP9   VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP10  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP11  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP12  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP13  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP14  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP15  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP16  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP17  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP18  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP19  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
XP20  VOUT  GATE  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt  w=95  l=0.5  nf=5  ad=16.5  as=16.5  pd=116  ps=116
.ends pass
