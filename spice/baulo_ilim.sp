* baulo_ilim: soft-start current limit through a P1 replica
.subckt baulo_ilim VIN VSS VREF VOUT GATE EAOUT ILIM_BIAS ILIM_EN_H ILIM_EN_HB

* bias
XNEN ILIM_BIAS ILIM_EN_H NBI VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch, drop only
XNB NBI NBI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.88 l=1 ad=1.1252 as=1.1252 pd=8.34 ps=8.34  ; gm/ID 12
XNOFF NBI ILIM_EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; off clamp

* reference current, VREF across XRR
XAT AT NBI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.94 l=1 ad=0.5626 as=0.5626 pd=4.46 ps=4.46  ; gm/ID 12, half of ILIM_BIAS
XA1 AD1 VREF AT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.99 l=1 ad=0.5771 as=0.5771 pd=4.56 ps=4.56  ; gm/ID 15
XA2 AO VRS AT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.99 l=1 ad=0.5771 as=0.5771 pd=4.56 ps=4.56  ; gm/ID 15
XA3 AD1 AD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; gm/ID 12
XA4 AO AD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; gm/ID 12
XAOFF AO ILIM_EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; off clamp
XCA AO VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF, V-to-I loop margin
XMF PR AO VRS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.9 l=1 ad=2.871 as=2.871 pd=20.38 ps=20.38  ; gm/ID 10
XRR0 VRS rr1 VSS sky130_fd_pr__res_high_po w=1 l=45  ; 60 k in all, 20 uA at 1.2 V
XRR1 rr1 rr2 VSS sky130_fd_pr__res_high_po w=1 l=45
XRR2 rr2 rr3 VSS sky130_fd_pr__res_high_po w=1 l=45
XRR3 rr3 VSS VSS sky130_fd_pr__res_high_po w=1 l=45
XPR0 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92  ; gm/ID 10, unit of 1 uA
XPR1 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR2 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR3 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR4 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR5 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR6 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR7 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR8 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR9 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR10 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR11 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR12 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR13 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR14 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR15 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR16 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR17 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR18 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPR19 PR PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XPRM CMP PR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92  ; gm/ID 10, one unit

* replica
XREP RD GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1/1000 of P1
XRC RC VX RD RD sky130_fd_pr__pfet_g5v0d10v5 w=11.03 l=0.5 ad=3.1987 as=3.1987 pd=22.64 ps=22.64  ; gm/ID 10, same density as XMX
XREN RN ILIM_EN_HB RC VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; switch, drop only

* drain of the replica follows VOUT
XMX VX VX VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78  ; gm/ID 10, one tenth of XRC
XMXS VX NBI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68  ; gm/ID 12, 2 uA
XNR0 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; gm/ID 10, unit of 1 uA
XNR1 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR2 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR3 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR4 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR5 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR6 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR7 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR8 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR9 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR10 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR11 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR12 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR13 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR14 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR15 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR16 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR17 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR18 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNR19 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XNRM CMP RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; gm/ID 10, one unit

* EAOUT pull-up
XCPU CMP ILIM_EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; off clamp
XCC CMP CM sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; 5 pF Miller, dominant pole of the limit loop
* The amplifier output sits at 1.1 to 1.2 V in soft start, where the PMOS alone is
* off at ss, -40 C, so an NMOS beside it makes a transmission gate.
XCSW EAOUT ILIM_EN_HB CM VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; Miller cap off EAOUT in RUN, upper half of the swing
XCSWN EAOUT ILIM_EN_H CM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; TG at most 12 kOhm (ss, -40 C, VIN 3.0 V), zero with 5 pF above 2.6 MHz
XPU EAOUT CMP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=22.06 l=0.5 ad=6.3974 as=6.3974 pd=44.7 ps=44.7  ; gm/ID 10, 40 uA

CVRS VRS VSS 5f  ; wire estimate
CAD1 AD1 VSS 5f  ; wire estimate
.ends baulo_ilim
