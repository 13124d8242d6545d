* baulo_mon: UVLO, VOUT-good and VCCD-present monitors
.subckt baulo_mon VIN VSS VCCD VREF FB PBIAS UVLO_RISE UVLO_FALL BIAS_EN_H VOK VIN_OK VOUT_OK VCCD_OK

* bias
XPN NB PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.61 l=4 ad=0.1769 as=0.1769 pd=1.8 ps=1.8  ; gm/ID 12, quarter of the limiter bias
XNB NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; gm/ID 16, L 4

* UVLO, tap select
XUSR UIN VIN_OK_B UVLO_RISE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; select switch, into a gate
XUSF UIN VIN_OK_H UVLO_FALL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; select switch, into a gate

* UVLO comparator
XUT UT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; gm/ID 16, one unit
XU1 UD1 UIN UT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 16, L 4 for offset
XU2 UO1 VREF UT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 16, L 4 for offset
XU3 UD1 UD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 12, L 4
XU4 UO1 UD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 12, L 4
XUS UN2 UO1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, the sink sets the current
XUN UN2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; gm/ID 16, one unit
XIP1 VIN_OK_H UN2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic
XIN1 VIN_OK_H UN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic
XIP2 VIN_OK_B VIN_OK_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic
XIN2 VIN_OK_B VIN_OK_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic

* VCCD divider
XRD0 VCCD VD VSS sky130_fd_pr__res_high_po w=1 l=614  ; 200 k unit, trips at VCCD 1.3 V
XRD1 VD rd2 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD2 rd2 rd3 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD3 rd3 rd4 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD4 rd4 rd5 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD5 rd5 rd6 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD6 rd6 rd7 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD7 rd7 rd8 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD8 rd8 rd9 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD9 rd9 rd10 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD10 rd10 rd11 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD11 rd11 rd12 VSS sky130_fd_pr__res_high_po w=1 l=614
XRD12 rd12 VSS VSS sky130_fd_pr__res_high_po w=1 l=614

* VCCD comparator
XDT DT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; gm/ID 16, one unit
XD1 DD1 VD DT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 16, L 4 for offset
XD2 DO1 VREF DT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 16, L 4 for offset
XD3 DD1 DD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 12, L 4
XD4 DO1 DD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 12, L 4
XDS DN2 DO1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, the sink sets the current
XDN DN2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; gm/ID 16, one unit

* VCCD-present buffer
* No release delay here: a nanoampere source charging a capacitor left this node
* without a DC path, which stopped Newton on many mismatch samples. The sequencer
* releases its registers through two flops after VCCD_OK rises instead.
XDP DC DN2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic
XDC DC DN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic
XIP5 VOK_B DC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long L limits crowbar current
XIN5 VOK_B DC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long L limits crowbar current
XIP6 VOK VOK_B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic
XIN6 VOK VOK_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic

* VOUT-good reference, 16/17 of VREF
XRG0 VREF VR VSS sky130_fd_pr__res_high_po w=1 l=460  ; 150 k unit
XRG1 VR rg2 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG2 rg2 rg3 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG3 rg3 rg4 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG4 rg4 rg5 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG5 rg5 rg6 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG6 rg6 rg7 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG7 rg7 rg8 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG8 rg8 rg9 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG9 rg9 rg10 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG10 rg10 rg11 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG11 rg11 rg12 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG12 rg12 rg13 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG13 rg13 rg14 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG14 rg14 rg15 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG15 rg15 rg16 VSS sky130_fd_pr__res_high_po w=1 l=460
XRG16 rg16 rgb VSS sky130_fd_pr__res_high_po w=1 l=460
XGRS rgb BIAS_EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; enable switch

* VOUT-good comparator
XGT GT NB GTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.59 l=4 ad=1.6211 as=1.6211 pd=11.76 ps=11.76  ; gm/ID 16, eight units
XGTS GTS BIAS_EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; enable switch
XG1 GD1 FB GT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.79 l=4 ad=0.8091 as=0.8091 pd=6.16 ps=6.16  ; gm/ID 16, area for offset
XG2 GO1 VR GT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.79 l=4 ad=0.8091 as=0.8091 pd=6.16 ps=6.16  ; gm/ID 16, area for offset
XG3 GD1 GD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.42 l=4 ad=0.7018 as=0.7018 pd=5.42 ps=5.42  ; gm/ID 12, L 4
XG4 GO1 GD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.42 l=4 ad=0.7018 as=0.7018 pd=5.42 ps=5.42  ; gm/ID 12, L 4
XGS GN2 GO1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, the sink sets the current
XGN GN2 NB GNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; gm/ID 16, one unit
XGNS GNS BIAS_EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; enable switch
XGPU GN2 BIAS_EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pull-up while disabled
XIP3 VOUT_OK_H GN2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic
XIN3 VOUT_OK_H GN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic

* down-shifters to VCCD
* Each flag is two VCCD inverters from the true VIN-side node. With VIN absent
* or below about 0.8 V every VIN-side node sits near 0 V, so the first inverter
* reads it as low and the flag stays low; an odd count would read it as high and
* release the sequencer with no VIN. The first stage's gate swings to VIN, so it
* is a 5 V device; its PMOS is off whenever the input is at VIN above VCCD.
XLP1 VIN_OK_N VIN_OK_H VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; minimum L, 1.6 V gate drive at ss cold
XLN1 VIN_OK_N VIN_OK_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; minimum L, same as XLP1
XLP4 VIN_OK VIN_OK_N VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; minimum L, drives a few logic gates
XLN4 VIN_OK VIN_OK_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; minimum L, drives a few logic gates
XLP2 VOUT_OK_N VOUT_OK_H VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLP1
XLN2 VOUT_OK_N VOUT_OK_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLN1
XLP5 VOUT_OK VOUT_OK_N VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLP4
XLN5 VOUT_OK VOUT_OK_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLN4

* VCCD_OK is taken with VIN_OK_H, because the VCCD comparator runs from VIN and
* reads VCCD as present well below the UVLO threshold
XLP3 VCCD_OK_N VOK VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLP1
XLP7 VCCD_OK_N VIN_OK_H VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLP1
XLN3 VCCD_OK_N VOK NS3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair, each gate at VIN levels
XLN7 NS3 VIN_OK_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair, each gate at VIN levels
XLP6 VCCD_OK VCCD_OK_N VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLP4
XLN6 VCCD_OK VCCD_OK_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XLN4

CUIN UIN VSS 5f  ; wire estimate
CUO1 UO1 VSS 5f  ; wire estimate
CUN2 UN2 VSS 5f  ; wire estimate
CDO1 DO1 VSS 5f  ; wire estimate
CDN2 DN2 VSS 5f  ; wire estimate
CVD VD VSS 5f  ; wire estimate
CGO1 GO1 VSS 5f  ; wire estimate
CGN2 GN2 VSS 5f  ; wire estimate
CVR VR VSS 5f  ; wire estimate
.ends baulo_mon
