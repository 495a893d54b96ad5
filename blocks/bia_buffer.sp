* ----------------------------------------------------------------------------
* bia_buffer.sp  pass-gate buffer with dynamically biased shunt feedback
* ----------------------------------------------------------------------------
.subckt bia_buffer VIN VSS EA_OUT GATE HOLD IB

* fixed pull-up
XPB    IB      IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ diode for the 1 uA bias sink
XPU    GATE    IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 1 uA, sets the gate pole at no load

* follower, its path opened by HOLD
XSF    FOLLOW  EA_OUT  GATE    GATE  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=2     ad=0.12  as=0.12  pd=1.42   ps=1.42   $ weak, so GATE reaches VIN-0.1 V at ff_hot
XSW    FOLLOW  HOLD_N  DIODE   VSS   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ carries the follower current only

* pull-down assist
* It feeds DIODE directly. Through XSW its current would lift FOLLOW above
* GATE and run the follower backwards into GATE at low input.
XPAS   ASSIST  HOLD    VIN     VIN   sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ HOLD switch, 40 mV drop at tt, EA_OUT 0.5 V
XPA    DIODE   EA_OUT  ASSIST  VIN   sky130_fd_pr__pfet_01v8      w=10    l=0.5   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ standard Vt, 17 uA at ss_cold, VIN 1.438 V, EA_OUT 0.2 V

* diode and shunt, K = 8
XND    DIODE   DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit of the shunt mirror
XNS1   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ eight units sink 126 uA at GATE 0.33 V, ss_cold
XNS2   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS3   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS4   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS5   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS6   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS7   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS8   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58

* pass replica, mirrored into GATE
XREP   REPN    GATE    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=7.6   l=0.5   ad=2.2   as=2.2   pd=15.8   ps=15.8   $ 1/250 of the pass device
XRN1   REPN    REPN    VSS     VSS   sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 1:1, 130 uA fits in 1.438 V
XRN2   REPP    REPN    VSS     VSS   sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58
XRP1   REPP    REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 1:1, lvt for headroom at GATE 0.35 V
XRP2   GATE    REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58

* hold
XIP    HOLD_N  HOLD    VIN     VIN   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ local inverter
XIN    HOLD_N  HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58   ps=1.58
XHU    GATE    HOLD_N  VIN     VIN   sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ GATE within 50 mV of VIN in 10 ns
XNC    DIODE   HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ keeps the shunt off
.ends bia_buffer
