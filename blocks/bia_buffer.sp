* ----------------------------------------------------------------------------
* bia_buffer.sp  pass-gate buffer with dynamically biased shunt feedback
* ----------------------------------------------------------------------------
.subckt bia_buffer VIN VSS EA_OUT GATE HOLD IB HEAVY

* ============================================================================
* Bias and fixed pull-up
* ============================================================================
XPB    IB      IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58    $ diode for the 1 uA bias sink
XPU    GATE    IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 3 uA, gate pole 4 MHz at no load, follower near 0.3 uA

* ============================================================================
* Gate side at 1.5 V and 20 mA
* ============================================================================
* The pull-up is XPU and half the replica current, about 53 uA at tt, because
* the pass device sits near triode at 1.5 V and the replica runs above its
* 1/250. The follower's share with K = 8 is a ninth of it. The follower can
* carry the gate where the GATE that the pass device needs lies above both
* of its own floors: the amplifier's EA_OUT floor at 55 dB plus the
* follower's VSG at its share (gate side), and the shunt diode plus the drop
* of XSW plus the follower's saturation voltage (drain side). The figures
* below are from buffer_table at 1.5 V and each corner, for the signed-off
* buffer and for this one (low-threshold shunt mirror).
*
*   corner   buffer       GATE    EA floor  VSG     gate floor  drain floor
*   tt       signed-off   0.599   0.256     0.555   0.811       0.843
*            this         0.599   0.256     0.549   0.804       0.728
*   ss_cold  signed-off   0.487   0.242     0.728   0.970       0.857
*            this         no operating point of the copy
*   ss_hot   signed-off   0.560   0.292     0.554   0.846       0.853
*            this         0.560   0.292     0.547   0.840       0.747
*   ff_hot   signed-off   0.704   0.306     0.371   0.677       0.837
*            this         0.704   0.306     0.366   0.672       0.718
*
* At ss_cold the copy of this buffer finds no operating point with its
* ground lowered, and the gate side there is that of the signed-off buffer,
* whose follower and amplifier are unchanged. The drain floor is taken
* with the saturation voltage that the model reports, so the follower still
* carries 0.62 of the diode current at ff_hot in triode (buffer_loop ff_hot).
* Neither floor is met at tt, ss_hot or ss_cold, so the load-following
* assist carries the gate there, with the gate pole held by its feedback
* from GATE. A follower of 20 um at 0.35 um brought the tt gate floor to
* 0.57 V, but at ff_hot it conducted at so small a VSG that EA_OUT reached
* its own ceiling from 0.2 to 5 mA and the gate pole fell to 1.4 times the
* crossing. The amplifier floor is left as it is, because lvt folding sinks
* and cascodes move the amplifier's gain, offset and trim. The pass device
* keeps its width, because with its gate at VIN it already leaks 44 uA at
* fs, 85 C, 1.95 V against the 55 uA of the lightest load and the divider.

* ============================================================================
* Follower
* ============================================================================
* Sized for 4 uA at tt, 20 mA with EA_OUT near 0.42 V. A wider or shorter
* follower conducts at so small a VSG at ff_hot that EA_OUT reaches its own
* ceiling from 0.2 to 5 mA, where the ceiling pull-up then carries GATE.
XSF    FOLLOW  EA_OUT  GATE    GATE  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.53 V VSG at 4 uA, tt
XSW    FOLLOW  HOLD_N  DIODE   VSS   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ HOLD opens the follower path

* follower diode and shunt, K = 8
* Low threshold, so the diode sits about 0.1 V lower and the follower keeps
* more of its drain headroom at 1.5 V.
XND    DIODE   DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ unit of the shunt mirror
XNS1   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS2   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS3   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS4   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS5   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS6   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS7   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS8   GATE    DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ============================================================================
* Assists
* ============================================================================
* floor assist
* A pair compares EA_OUT with FLOOR and steers a fixed tail into its own
* diode and shunt, for the floor of GATE in dropout and for large steps. Its
* tail does not follow the replica, because against a fixed FLOOR a tail
* that rises as GATE falls latches GATE low. The assist has its own diode,
* because lifting the follower's diode above GATE runs the follower
* backwards into GATE at low input.
XFP    FLOOR   IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=2     ad=0.15  as=0.15  pd=1.58   ps=1.58    $ 0.5 uA
XRF1   FLOOR   rf1     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125                                                    $ FLOOR 0.22 V at tt, 0.15 V at ss_cold
XRF2   rf1     rf2     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125
XRF3   rf2     VSS     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125
XAT    ATAIL   IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 8 uA at tt, 5 uA at ss_cold
XA1    ADIODE  EA_OUT  ATAIL   ATAIL sky130_fd_pr__pfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ standard Vt, so ATAIL keeps ADIODE out of triode
XA2    VSS     FLOOR   ATAIL   ATAIL sky130_fd_pr__pfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ matched to XA1, turn-on at EA_OUT = FLOOR

* load-following assist
* A pair compares EA_OUT with GATE, offset by the difference of the standard
* and low thresholds, and steers a fifth of the replica current into the
* assist diode. It pulls GATE toward EA_OUT plus that offset, so it shares the
* pull-up with the follower under heavy load and takes most of it where the
* follower runs out of headroom (0.56 of the diode current at tt, 1.8 V, 20 mA
* and 0.92 at 1.5 V, buffer_loop tt). Its current rises with the load, and its
* feedback from GATE gives the gate the conductance of a follower, so the gate
* pole follows the load. The tail rises as GATE falls, which closes the
* regenerative loop of the replica with the shunt. XG2 clamps it, because it
* takes the tail away once GATE falls to the offset above EA_OUT. At light
* load the tail is too small to matter at the ceiling.
XGT    GTAIL   REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ fifth of the replica
XG1    ADIODE  EA_OUT  GTAIL   GTAIL sky130_fd_pr__pfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ standard Vt, sets the offset
XG2    VSS     GATE    GTAIL   GTAIL sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ clamp, takes the tail as GATE falls

* assist diode and shunt, K = 24
XNAD   ADIODE  ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ unit of the assist mirror
XNA1    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ GATE reaches 0.11 V at the ss_cold dropout point
XNA2    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA3    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA4    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA5    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA6    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA7    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA8    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA9    GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA10   GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA11   GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
XNA12   GATE    ADIODE  VSS     VSS   sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58

* ============================================================================
* Ceiling, replica and hold
* ============================================================================
* ceiling pull-up
* GATE must come within 14 mV of VIN at fs, 85 C, 1.95 V and 50 uA, where the
* pass device leaks 44 uA. No follower that still works at tt under full
* load can hold GATE there from the ceiling of EA_OUT, so a pair turns on a
* pull-up once EA_OUT rises past CEIL, VIN less about 0.25 V.
XCP    CBIAS   IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=2     ad=0.15  as=0.15  pd=1.58   ps=1.58    $ 0.5 uA
XCB    CBIAS   CBIAS   VSS     VSS   sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58
XCS    CEIL    CBIAS   VSS     VSS   sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.5 uA through the CEIL resistor
XRC1   VIN     rc1     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125                                                    $ CEIL at VIN - 0.24 V at tt, VIN - 0.32 V at ff_hot
XRC2   rc1     rc2     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125
XRC3   rc2     CEIL    VSS   sky130_fd_pr__res_high_po  w=0.35  l=125
XCT    CTAIL   CBIAS   VSS     VSS   sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1 uA tail
XC1    CDRV    EA_OUT  CTAIL   VSS   sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XC2    VIN     CEIL    CTAIL   VSS   sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XCD    CDRV    CDRV    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=4     ad=0.12  as=0.12  pd=1.42   ps=1.42    $ long, so XCU gets a large VSG
XCU    GATE    CDRV    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.5   ad=11.6  as=11.6  pd=80.58  ps=80.58   $ works in triode, 35 uA at 14 mV, fs_hot

* pass replica, mirrored into GATE
XREP   REPN    GATE    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=7.6   l=0.5   ad=2.2   as=2.2   pd=15.8   ps=15.8    $ 1/250 of the pass device
XRN1   REPN    REPN    VSS     VSS   sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 1:1, 130 uA fits in 1.438 V
XRN2   REPP    REPN    VSS     VSS   sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58
XRP1   REPP    REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ lvt for headroom at GATE 0.35 V
XRP2   GATE    REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=2.5   l=0.5   ad=0.73  as=0.73  pd=5.58   ps=5.58    $ half, pull-up Iload/500, gate pole 16 MHz at 20 mA
XRP3   HEAVY   REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=0.5   ad=0.15  as=0.15  pd=1.58   ps=1.58    $ tenth, Iload/2500 against 1 uA in the amplifier

* hold
XIP    HOLD_N  HOLD    VIN     VIN   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ local inverter
XIN    HOLD_N  HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58   ps=1.58
XHU    GATE    HOLD_N  VIN     VIN   sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ GATE within 50 mV of VIN in 10 ns
XNC    DIODE   HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ keeps the follower shunt off
XNAC   ADIODE  HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ keeps the assist shunt off
.ends bia_buffer
