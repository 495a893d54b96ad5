* ----------------------------------------------------------------------------
* error_amp.sp  folded-cascode error amplifier
* ----------------------------------------------------------------------------
.subckt error_amp VIN VSS VREF FB EA_OUT THRESHOLD FOLD_OUT FOLD_REF IB CAL EQ READY REPP

* ============================================================================
* Control inverters
* ============================================================================
XICP  cal_n      CAL        VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26  ps=2.26
XICN  cal_n      CAL        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42
XIEP  eq_n       EQ         VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26  ps=2.26
XIEN  eq_n       EQ         VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42
XIRP  ready_n    READY      VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.244 as=0.244 pd=2.26  ps=2.26
XIRN  ready_n    READY      VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42

* ============================================================================
* Bias
* ============================================================================
XPB   IB         IB         VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=8    l=2          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ reference diode, 1 uA from the bias block
XPT   tail       IB         VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=48   l=2    nf=6  ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 6x, 7 uA, fingers as wide as XPB

* sink bias
XPS   bias_n     IB         VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=8    l=4          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ half of IB
XNS   bias_n     bias_n     VSS        VSS  sky130_fd_pr__nfet_01v8     w=8    l=3          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ one finger of the folding sinks

* nfet cascode bias
* The foot device sits in triode and sets the folding nodes near 0.13 V, so
* EA_OUT keeps its gain down to 0.3 V.
XPN   cascode_n  IB         VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=8    l=8          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ quarter of IB
XNCT  cascode_n  cascode_n  foot_n     VSS  sky130_fd_pr__nfet_01v8     w=1    l=1          ad=0.29  as=0.29  pd=2.58  ps=2.58  $ current density of XNC1
XNCB  foot_n     cascode_n  VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=5          ad=0.122 as=0.122 pd=1.42  ps=1.42  $ sets the folding-node voltage

* pfet cascode bias
* The foot device leaves the mirror about 0.25 V of drain headroom, so EA_OUT
* keeps its gain up to VIN - 0.4 V.
XNP   cascode_p  bias_n     VSS        VSS  sky130_fd_pr__nfet_01v8     w=4    l=3          ad=1.16  as=1.16  pd=8.58  ps=8.58  $ about 0.3 uA
XPCT  cascode_p  cascode_p  foot_p     VIN  sky130_fd_pr__pfet_01v8_lvt w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58  $ current density of XPC1
XPCB  foot_p     cascode_p  VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2          ad=0.122 as=0.122 pd=1.42  ps=1.42  $ sets the mirror drain voltage

* ============================================================================
* Input selection
* ============================================================================
* CAL high ties the FB-side gate to VREF and leaves FB open.
XSFN  FB         cal_n      fb_gate    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XSFP  FB         CAL        fb_gate    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58  ps=2.58
XSRN  VREF       CAL        fb_gate    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XSRP  VREF       cal_n      fb_gate    VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29  as=0.29  pd=2.58  ps=2.58

* ============================================================================
* Amplifier
* ============================================================================
* input pair
* FB drives the diode side of the mirror, so EA_OUT rises with FB.
XP1   FOLD_REF   fb_gate    tail       tail sky130_fd_pr__pfet_01v8_lvt w=240  l=0.5  nf=24 ad=69.6  as=69.6  pd=480.6 ps=480.6 $ weak inversion for gm, 120 um2 for offset
XP2   FOLD_OUT   VREF       tail       tail sky130_fd_pr__pfet_01v8_lvt w=240  l=0.5  nf=24 ad=69.6  as=69.6  pd=480.6 ps=480.6 $ matched to XP1

* folding sinks
XN1   FOLD_REF   bias_n     VSS        VSS  sky130_fd_pr__nfet_01v8     w=72   l=3    nf=9  ad=20.88 as=20.88 pd=144.6 ps=144.6 $ 9x XNS, room for the whole trim current
XN2   FOLD_OUT   bias_n     VSS        VSS  sky130_fd_pr__nfet_01v8     w=72   l=3    nf=9  ad=20.88 as=20.88 pd=144.6 ps=144.6 $ matched to XN1

* nfet cascodes
XNC1  THRESHOLD  cascode_n  FOLD_REF   VSS  sky130_fd_pr__nfet_01v8     w=5    l=1          ad=1.45  as=1.45  pd=10.58 ps=10.58 $ about 1 uA, long for gain
XNC2  EA_OUT     cascode_n  FOLD_OUT   VSS  sky130_fd_pr__nfet_01v8     w=5    l=1          ad=1.45  as=1.45  pd=10.58 ps=10.58

* cascoded mirror load
XPM1  mirror_ref THRESHOLD  VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=6    l=4          ad=1.74  as=1.74  pd=12.58 ps=12.58 $ strong inversion for matching
XPM2  mirror_out THRESHOLD  VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=6    l=4          ad=1.74  as=1.74  pd=12.58 ps=12.58
XPC1  THRESHOLD  cascode_p  mirror_ref VIN  sky130_fd_pr__pfet_01v8_lvt w=10   l=1          ad=2.9   as=2.9   pd=20.58 ps=20.58 $ wide for a low saturation voltage
XPC2  EA_OUT     cascode_p  mirror_out VIN  sky130_fd_pr__pfet_01v8_lvt w=10   l=1          ad=2.9   as=2.9   pd=20.58 ps=20.58

* ============================================================================
* Equalizer
* ============================================================================
XEQN  EA_OUT     EQ         THRESHOLD  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum size, little load on EA_OUT
XEQP  EA_OUT     eq_n       THRESHOLD  VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42

* ============================================================================
* Compensation
* ============================================================================
* A series Rz-Cz from EA_OUT to VIN turns the amplifier output resistive
* (Rz) above its zero, so the loop cut at EA_OUT falls at 20 dB a decade
* through its crossing f_u = beta gm1 Rz A_buf gm_p / (2 pi C_out), from about
* 5 kHz at 50 uA to 0.3 to 1 MHz at 20 mA, below the gate pole. The plate
* goes to VIN, so EA_OUT and the pass gate follow a ripple on VIN.
*
* After a load step EA_OUT must move by dV_EA while Cz follows only through
* Rz, so the output keeps an error of dV_EA / (beta gm1 Rz), 5 to 20 mV,
* which decays with Rz Cz. The zero must stay below the lightest load's
* crossing (2.4 kHz at 50 uA), while a tail under 2 mV 20 us after a step
* to 2 mA needs Rz Cz near 5 us (a fixed 8 pF left 15 to 20 us). Cz is
* therefore Cs and three segments, each opened once the replica current
* passes its own threshold, so the zero follows the load in four steps while
* Rz, and with it gm1 Rz, stays fixed.
*
*   segments open   Cz      zero over the corners   opens near (tt)
*   none            88 pF   1.3 to 2.3 kHz
*   1               40 pF   2.9 to 5.1 kHz          0.3 mA
*   1, 2            16 pF   7.2 to 12.8 kHz         0.5 mA
*   1, 2, 3         4 pF    28 to 51 kHz            1.0 mA
*
* The last segment opens where the crossing is only 1.3 to 1.5 times the
* zero of Cs, because a step to 2 mA needs Cs alone, but the margin there is
* still 57 deg or more in every state the hysteresis allows (stability,
* schematic). Every segment is open from 1.3 mA at every corner, so the
* steps to 2, 5 and 20 mA all settle with Cs alone.
*
* An open segment is held by a follower of the plate, so it closes onto the
* plate's level whatever the time it was open. A floating foot kept the
* level of the opening, drifted with the switch's leakage, and closed with
* a kick.
*
* The network is opened during CAL, so the search sees EA_OUT alone. Its
* plate is held near the level of EA_OUT at about 1 mA until READY, because
* the output's rise would otherwise drag it far away and leave a tail of a
* few millivolts that decays with Rz Cz.
XRZ1  rz_top     rz_1      VSS  sky130_fd_pr__res_high_po w=0.35 l=134 $ eight 125 kOhm segments, Rz = 1 MOhm
XRZ2  rz_1       rz_2      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ3  rz_2       rz_3      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ4  rz_3       rz_4      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ5  rz_4       rz_5      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ6  rz_5       rz_6      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ7  rz_6       rz_7      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ8  rz_7       cz_plate  VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XCS   cz_plate   VIN       sky130_fd_pr__cap_mim_m3_1 w=45  l=45  $ Cs = 4 pF, zero above 30 kHz at full load

* segments, 12 pF units
XC1A  seg1       VIN       sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 $ four units, 48 pF
XC1B  seg1       VIN       sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
XC1C  seg1       VIN       sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
XC1D  seg1       VIN       sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
XC2A  seg2       VIN       sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 $ two units, 24 pF
XC2B  seg2       VIN       sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
XC3A  seg3       VIN       sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 $ one unit, 12 pF

* segment switches, closed while the segment is on
XS1N  cz_plate   on1        seg1       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ a few kOhm, small against Rz
XS1P  cz_plate   off1       seg1       VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XS2N  cz_plate   on2        seg2       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XS2P  cz_plate   off2       seg2       VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XS3N  cz_plate   on3        seg3       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XS3P  cz_plate   off3       seg3       VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58

* drive switches, closed while the segment is open
XD1N  drive      off1       seg1       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42
XD1P  drive      on1        seg1       VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42
XD2N  drive      off2       seg2       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42
XD2P  drive      on2        seg2       VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42
XD3N  drive      off3       seg3       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42
XD3P  drive      on3        seg3       VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42  ps=1.42

* segment follower
* A five-transistor follower copies cz_plate onto drive, which holds every
* open segment, so a segment closes onto the level of the plate. Its long
* devices keep drive within 7 mV of the plate at every corner (stability,
* schematic), because a segment that closes a few tens of millivolts off the
* plate moves EA_OUT and GATE with it, and at a light-load threshold the pass
* device runs in weak inversion, where 10 mV of GATE changes the replica
* current by a quarter and flips the comparator back.
XFT   ftail      IB         VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=8    l=2          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 1 uA, as XPB
XF1   fdiode     cz_plate   ftail      ftail sky130_fd_pr__pfet_01v8_lvt w=4    l=4          ad=1.16  as=1.16  pd=8.58  ps=8.58  $ long for gain and matching
XF2   drive      drive      ftail      ftail sky130_fd_pr__pfet_01v8_lvt w=4    l=4          ad=1.16  as=1.16  pd=8.58  ps=8.58
XFM1  fdiode     fdiode     VSS        VSS  sky130_fd_pr__nfet_01v8     w=4    l=8          ad=1.16  as=1.16  pd=8.58  ps=8.58
XFM2  drive      fdiode     VSS        VSS  sky130_fd_pr__nfet_01v8     w=4    l=8          ad=1.16  as=1.16  pd=8.58  ps=8.58

* segment thresholds
* Each comparator node takes a mirror of the replica current from REPP
* against a sink of 0.5 uA, plus 0.125 uA while its segment is on, so each
* segment opens at its threshold and closes about 15 % below it. The sinks
* have a bias leg of their own. On bias_n, the folding sinks' line, a
* comparator near its trip point coupled the replica current into the
* amplifier and raised the crossing by half (42.6 deg at ss, 1.5 V, -20 C,
* 5 mA). The
* cascodes keep REPP and the sinks still while a node swings rail to rail,
* and the MIM on each node keeps a kick at the switching from flipping it
* back.
XPH   bias_h     IB         VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=8    l=4          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ half of IB
XNH   bias_h     bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=8    l=3          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ one sink

XR1   share1     REPP       VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=10   l=1          ad=2.9   as=2.9   pd=20.58 ps=20.58 $ replica current, threshold 0.2 mA
XRC1  cmp1       cascode_p  share1     VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5        ad=0.29  as=0.29  pd=2.58  ps=2.58
XSC1  cmp1       cascode_n  sink1      VSS  sky130_fd_pr__nfet_01v8     w=1    l=1          ad=0.29  as=0.29  pd=2.58  ps=2.58
XSK1  sink1      bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=8    l=3          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 0.5 uA
XHX1  hys1       bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=3          ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 0.125 uA of hysteresis
XHE1  sink1      on1        hys1       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XHC1  cmp1       VSS       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XIP1  on1        cmp1       VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long, little current while cmp crosses
XIN1  on1        cmp1       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42
XOP1  off1       on1        VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.24  as=0.24  pd=2.26  ps=2.26
XON1  off1       on1        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42  ps=1.42

XR2   share2     REPP       VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=4.5  l=1          ad=1.305 as=1.305 pd=9.58  ps=9.58  $ 0.45 of it, threshold 0.45 mA
XRC2  cmp2       cascode_p  share2     VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5        ad=0.29  as=0.29  pd=2.58  ps=2.58
XSC2  cmp2       cascode_n  sink2      VSS  sky130_fd_pr__nfet_01v8     w=1    l=1          ad=0.29  as=0.29  pd=2.58  ps=2.58
XSK2  sink2      bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=8    l=3          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 0.5 uA
XHX2  hys2       bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=3          ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 0.125 uA of hysteresis
XHE2  sink2      on2        hys2       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XHC2  cmp2       VSS       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XIP2  on2        cmp2       VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long, little current while cmp crosses
XIN2  on2        cmp2       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42
XOP2  off2       on2        VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.24  as=0.24  pd=2.26  ps=2.26
XON2  off2       on2        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42  ps=1.42

XR3   share3     REPP       VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=1.7  l=1          ad=0.493 as=0.493 pd=3.98  ps=3.98  $ 0.17 of it, threshold 1.2 mA
XRC3  cmp3       cascode_p  share3     VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5        ad=0.29  as=0.29  pd=2.58  ps=2.58
XSC3  cmp3       cascode_n  sink3      VSS  sky130_fd_pr__nfet_01v8     w=1    l=1          ad=0.29  as=0.29  pd=2.58  ps=2.58
XSK3  sink3      bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=8    l=3          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 0.5 uA
XHX3  hys3       bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=3          ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 0.125 uA of hysteresis
XHE3  sink3      on3        hys3       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XHC3  cmp3       VSS       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XIP3  on3        cmp3       VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long, little current while cmp crosses
XIN3  on3        cmp3       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42
XOP3  off3       on3        VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.24  as=0.24  pd=2.26  ps=2.26
XON3  off3       on3        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42  ps=1.42

* network switch, closed out of CAL
XZSN  EA_OUT     cal_n      rz_top     VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small against Rz
XZSP  EA_OUT     CAL        rz_top     VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ passes EA_OUT up to VIN

* plate hold until READY
* Two diodes copy the pass device near 1 mA and the buffer's follower at the
* same current density, so the plate waits near the EA_OUT that the loop
* needs at 1 mA. The sink is eight fingers, because the plate starts near
* VIN, where Cz couples it during the input ramp, and must reach its level
* before the search ends. Loading THRESHOLD with Cz instead slowed the mirror
* and spoiled the search. Where the copy misses (4 mV of output at READY at
* sf, 1.5 V, -20 C, where the floor assist carries the gate), the error
* decays with the Rz Cz of the segments open at 1 mA, 4 to 17 us.
XZP   zp_mid     zp_mid     VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5        ad=2.32  as=2.32  pd=16.58 ps=16.58 $ pass current density near 1 mA
XZF   cz_hold    cz_hold    zp_mid     zp_mid sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5  nf=4  ad=9.28  as=9.28  pd=66.32 ps=66.32 $ eight followers, well on its source
XZB   cz_hold    bias_n     zb_foot    VSS  sky130_fd_pr__nfet_01v8     w=64   l=3    nf=8  ad=18.56 as=18.56 pd=132.6 ps=132.6 $ eight sink fingers, 4 uA
XZE   zb_foot    ready_n    VSS        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off once READY
XZHN  cz_hold    ready_n    cz_plate   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XZHP  cz_hold    READY      cz_plate   VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends error_amp
