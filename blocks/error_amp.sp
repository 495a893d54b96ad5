* ----------------------------------------------------------------------------
* error_amp.sp  folded-cascode error amplifier
* ----------------------------------------------------------------------------
.subckt error_amp VIN VSS VREF FB EA_OUT THRESHOLD FOLD_OUT FOLD_REF IB CAL EQ READY HEAVY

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

* comparator sink bias, apart from the folding sinks
XPS2  bias_h     IB         VIN        VIN  sky130_fd_pr__pfet_01v8_lvt w=8    l=4          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ half of IB
XNS2  bias_h     bias_h     VSS        VSS  sky130_fd_pr__nfet_01v8     w=8    l=3          ad=2.32  as=2.32  pd=16.58 ps=16.58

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
* 5 kHz at 50 uA to 0.3 to 0.8 MHz at 20 mA, below the gate pole. The plate
* goes to VIN, so EA_OUT and the pass gate follow a ripple on VIN.
*
* After a load step EA_OUT must move by dV_EA (about 0.5 V from 0.1 to 20 mA)
* while Cz follows only through Rz, so the output keeps an error of
* dV_EA / (beta gm1 Rz) = dV_GATE gm_p / (2 pi C_out f_u), about 20 mV at tt,
* which decays with Rz Cz. A zero low enough for the 50 uA crossing (2.4 kHz,
* 66 us) leaves that error for over 100 us. Cz is therefore split. Cs stays
* on the plate, and Cb is switched off once the replica share in HEAVY
* (Iload/2500 from the buffer) exceeds the sink on HEAVY.
*
*   light load  Rz (Cs + Cb) = 80 us    zero 1.5 to 2.3 kHz over the corners
*   heavy load  Rz Cs        = 4.4 us   zero 28 to 45 kHz
*
* gm1 Rz is the same in both states, so the crossing and the tail's amplitude
* do not change and only its time constant does: 20 mV falls under 2 mV in
* about 10 us. At the switch point the 1 mA crossing (43 to 125 kHz) already
* lies above the heavy zero, so the margin stays above 65 deg at every load.
* Cb keeps its charge while it is off. When the load falls again it closes
* onto the plate with the light-load level it held, which shortens the
* release.
*
* HEAVY compares the replica share with 1 uA, plus 0.5 uA while Cb is on, so
* Cb goes off near 5.4 mA and back on near 3.3 mA at tt. A comparator without
* that hysteresis hovered or toggled under mismatch when its point fell near
* the 1 mA of start-up, and a half-on switch left Cb behind a large
* resistance that settled over hundreds of microseconds. The MIM on heavy_cmp
* keeps a short kick at the switching from flipping it back.
*
* The network is opened during CAL, so the search sees EA_OUT alone. Its
* plate is held near the level of EA_OUT at about 1 mA until READY, because the
* output's rise would otherwise drag it far away and leave a tail of a few
* millivolts that decays with Rz Cz.
XRZ1  rz_top     rz_1      VSS  sky130_fd_pr__res_high_po w=0.35 l=134 $ eight 125 kOhm segments, Rz = 1 MOhm
XRZ2  rz_1       rz_2      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ3  rz_2       rz_3      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ4  rz_3       rz_4      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ5  rz_4       rz_5      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ6  rz_5       rz_6      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ7  rz_6       rz_7      VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XRZ8  rz_7       cz_plate  VSS  sky130_fd_pr__res_high_po w=0.35 l=134
XCS   cz_plate   VIN       sky130_fd_pr__cap_mim_m3_1 w=45  l=45  $ Cs = 4 pF
XCB1  cz_plate   cb_foot   sky130_fd_pr__cap_mim_m3_1 w=138 l=138 $ two 38 pF plates, Cb = 76 pF
XCB2  cz_plate   cb_foot   sky130_fd_pr__cap_mim_m3_1 w=138 l=138
XCBS  cb_foot    cb_off    VIN        VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 2 kOhm on, standard Vt for little leakage off

* Cb switch control
* HEAVY is held near VIN - 0.25 V by XHPC and the sinks sit near 0.13 V under
* XHSC, so the comparator swings only heavy_cmp. Without the cascodes its
* swing coupled through XHS into bias_n and through XRP3 into REPP, and the
* kick to EA_OUT and GATE flipped the comparator back within a microsecond.
XHPC  heavy_cmp  cascode_p HEAVY      VIN  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5        ad=0.29  as=0.29  pd=2.58  ps=2.58  $ keeps XRP3 in saturation
XHSC  heavy_cmp  cascode_n heavy_sink VSS  sky130_fd_pr__nfet_01v8     w=1    l=1          ad=0.29  as=0.29  pd=2.58  ps=2.58  $ density of XNC1
XHS   heavy_sink bias_h    VSS        VSS  sky130_fd_pr__nfet_01v8     w=16   l=3    nf=2  ad=4.64  as=4.64  pd=33.16 ps=33.16 $ 2x XNS, 1 uA against the replica share
XHX   hys_foot   bias_h    VSS        VSS  sky130_fd_pr__nfet_01v8     w=8    l=3          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ one XNS, 0.5 uA of hysteresis
XHE   heavy_sink heavy_n   hys_foot   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ on while Cb is on
XHC   heavy_cmp  VSS       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, about 1 us to cross with 0.5 uA
XHIP  heavy_n    heavy_cmp VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long, little current while heavy_cmp crosses
XHIN  heavy_n    heavy_cmp VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1          ad=0.12  as=0.12  pd=1.42  ps=1.42
XHOP  cb_off     heavy_n   VIN        VIN  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.24  as=0.24  pd=2.26  ps=2.26
XHON  cb_off     heavy_n   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42  ps=1.42

* network switch, closed out of CAL
XZSN  EA_OUT     cal_n     rz_top     VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small against Rz
XZSP  EA_OUT     CAL       rz_top     VIN  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ passes EA_OUT up to VIN

* plate hold until READY
* Two diodes copy the pass device near 1 mA and the buffer's follower at the
* same current density, so the plate waits at the EA_OUT that the loop needs
* at 1 mA. The sink is eight fingers, because the plate starts near VIN,
* where Cz couples it during the input ramp, and must reach its level before
* the search ends. Loading THRESHOLD with Cz instead slowed the mirror and
* spoiled the search.
XZP   zp_mid     zp_mid    VIN        VIN    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5        ad=2.32  as=2.32  pd=16.58 ps=16.58 $ pass current density near 1 mA
XZF   cz_hold    cz_hold   zp_mid     zp_mid sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5  nf=4  ad=9.28  as=9.28  pd=66.32 ps=66.32 $ eight followers, well on its source
XZB   cz_hold    bias_n    zb_foot    VSS    sky130_fd_pr__nfet_01v8     w=64   l=3    nf=8  ad=18.56 as=18.56 pd=132.6 ps=132.6 $ eight sink fingers, 4 uA
XZE   zb_foot    ready_n   VSS        VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off once READY
XZHN  cz_hold    ready_n   cz_plate   VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XZHP  cz_hold    READY     cz_plate   VIN    sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends error_amp
