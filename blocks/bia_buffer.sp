* ----------------------------------------------------------------------------
* bia_buffer.sp  pass-gate buffer with dynamically biased shunt feedback
* ----------------------------------------------------------------------------
.subckt bia_buffer VIN VSS EA_OUT GATE HOLD IB REPP

* ============================================================================
* Bias and fixed pull-up
* ============================================================================
XPB    IB      IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58    $ diode for the 1 uA bias sink
XPU    GATE    IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 3 uA, gate pole 4 MHz at no load, follower near 0.3 uA

* ============================================================================
* Gate side at 1.5 V and 20 mA
* ============================================================================
* The pull-up is XPU and three fifths of the replica current, about 62 uA at
* tt, because the pass device sits near triode at 1.5 V and the replica runs
* above its 1/250. The follower's share with K = 8 is a ninth of it. The
* follower can carry the gate where the GATE that the pass device needs lies
* above both of its own floors: the amplifier's EA_OUT floor at 55 dB plus
* the follower's VSG at its share (gate side), and the shunt diode plus the
* drop of XSW plus the follower's saturation voltage (drain side). The
* figures below are from buffer_table at 1.5 V and each corner (make
* buffer-table), for the signed-off buffer and for this one.
*
*   corner   buffer       GATE    EA floor  VSG     gate floor  drain floor
*   tt       signed-off   0.599   0.256     0.555   0.811       0.843
*            this         0.599   0.256     0.566   0.822       0.750
*   ss_cold  signed-off   0.487   0.242     0.728   0.970       0.857
*            this         -       -         -       -           -
*   ss_hot   signed-off   0.560   0.292     0.554   0.846       0.853
*            this         0.560   0.292     0.567   0.859       0.772
*   ff_hot   signed-off   0.704   0.306     0.371   0.677       0.837
*            this         0.704   0.306     0.386   0.692       0.743
*
* The deck has no ss_cold row for this buffer, because its first operating
* point there falls to a false state with VOUT far below ground. It does so
* with XRP2 at half as well.
*
* The drain floor is taken with the saturation voltage that the model
* reports, so the follower still carries about 0.6 of the diode current at
* ff_hot in triode.
*
* Neither floor is met at tt, ss_hot or ss_cold. The follower alone would
* carry its share with EA_OUT at 32 mV at tt. At ss_hot it would need EA_OUT
* 7 mV below ground, and at ss_cold its VSG exceeds the GATE that the pass
* device needs. The amplifier's floor is the folding node (near 0.13 V)
* plus the drop of the nfet cascode. Both devices need about 4 kT/q to
* saturate in weak inversion whatever their threshold, so low-threshold
* folding sinks and cascodes would only lower their gate bias, and the
* floor cannot come much below 0.2 V against the 0.03 V needed.
* A follower of 16 to 32 um at 0.35 um carried 0.53 to 0.67 of the diode
* current at tt (buffer_loop tt, 1.5 V, 20 mA), but at ff_hot it conducts at
* so small a VSG that EA_OUT reaches its ceiling at medium load. One of 20 um
* at 0.5 um already let the gate pole fall to 2.9 times the crossing at 1 mA
* (buffer_loop ff_hot).
* The follower keeps its size and the floor assist carries the gate there.
* The pass device keeps its width, because with its gate at VIN it already
* leaks 44 uA at fs, 85 C, 1.95 V against the 55 uA of the lightest load and
* the divider.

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
* diode and shunt, for the floor of GATE in dropout and for large steps. The
* assist has its own diode, because lifting the follower's diode above GATE
* runs the follower backwards into GATE at low input.
*
* The pair is 12 um wide, near weak inversion. Its lower VSG leaves XAT more
* drain headroom in dropout, where the pair must overcome the larger XRP2
* pull-up. With XRP2 at 3 um and the 4 um pair, VOUT fell 12 mV below its
* 1.8 V level at an input of 1.336 V. The 12 um pair brings that back to
* 1.316 V, the level with XRP2 at half (buffer_loop at ss_cold, 20 mA and
* inputs from 1.30 to 1.40 V).
XFP    FLOOR   IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=2     ad=0.15  as=0.15  pd=1.58   ps=1.58    $ 0.5 uA
XRF1   FLOOR   rf1     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125                                                    $ FLOOR 0.22 V at tt, 0.15 V at ss_cold
XRF2   rf1     rf2     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125
XRF3   rf2     VSS     VSS   sky130_fd_pr__res_high_po  w=0.35  l=125
XAT    ATAIL   IB      VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 8 uA at tt, 5 uA at ss_cold
XA1    ADIODE  EA_OUT  ATAIL   ATAIL sky130_fd_pr__pfet_01v8      w=12    l=0.5   ad=3.48  as=3.48  pd=24.58  ps=24.58   $ standard Vt for ADIODE headroom, 12 um for XAT headroom in dropout
XA2    VSS     FLOOR   ATAIL   ATAIL sky130_fd_pr__pfet_01v8      w=12    l=0.5   ad=3.48  as=3.48  pd=24.58  ps=24.58   $ matched to XA1, turn-on at EA_OUT = FLOOR

* replica part of the floor assist
* A second tail mirrored from the replica feeds its own copy of the pair,
* so the assist current follows the load where EA_OUT comes down to FLOOR
* (1.5 V under heavy load, dropout and large steps) and stays off where
* EA_OUT sits above FLOOR. XAC is the clamp against the regenerative loop of
* this tail with the shunt. It takes the tail as GATE falls, which also
* gives GATE the conductance that holds the gate pole. The part has its own
* tail node, because on ATAIL the clamp would also take the fixed tail and
* hold GATE far above its dropout level. With the pair at 4 um in moderate
* inversion, it still steered part of the tail 0.2 V above FLOOR at ss_cold,
* 1.95 V, 20 mA, where its gain tripled the loop crossing (1.98 MHz) and left
* 28 degrees of margin. At 12 um it is near weak inversion and off there.
XAR    RTAIL   REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ fifth of the replica
XA3    ADIODE  EA_OUT  RTAIL   RTAIL sky130_fd_pr__pfet_01v8      w=12    l=0.5   ad=3.48  as=3.48  pd=24.58  ps=24.58    $ weak inversion, so the pair is off 0.2 V above FLOOR
XA4    VSS     FLOOR   RTAIL   RTAIL sky130_fd_pr__pfet_01v8      w=12    l=0.5   ad=3.48  as=3.48  pd=24.58  ps=24.58    $ matched to XA3
XAC    VSS     GATE    RTAIL   RTAIL sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ clamp, 4 um and 16 um each missed the gate pole at one ss corner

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
* XRP2 copies three fifths of the replica current into GATE. Its pull-up
* follows the pass device's transconductance, and where the floor assist
* carries the gate it is the main conductance at GATE that sets the gate
* pole. At half, the gate pole at ss, 1.5 V, -20 C with low passives and
* 20 mA was 3.8 MHz against a crossing of 1.06 MHz. At three fifths it is
* 6.7 MHz against 1.04 MHz (buffer_loop).
XREP   REPN    GATE    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=7.6   l=0.5   ad=2.2   as=2.2   pd=15.8   ps=15.8    $ 1/250 of the pass device
XRN1   REPN    REPN    VSS     VSS   sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 1:1, 130 uA fits in 1.438 V
XRN2   REPP    REPN    VSS     VSS   sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58
XRP1   REPP    REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ lvt for headroom at GATE 0.35 V
XRP2   GATE    REPP    VIN     VIN   sky130_fd_pr__pfet_01v8_lvt  w=3     l=0.5   ad=0.87  as=0.87  pd=6.58   ps=6.58    $ three fifths, pull-up Iload/420, gate pole at ss with low passives

* hold
XIP    HOLD_N  HOLD    VIN     VIN   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ local inverter
XIN    HOLD_N  HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58   ps=1.58
XHU    GATE    HOLD_N  VIN     VIN   sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ GATE within 50 mV of VIN in 10 ns
XNC    DIODE   HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ keeps the follower shunt off
XNAC   ADIODE  HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ keeps the assist shunt off
.ends bia_buffer
