* Baulo pass device and its disable switches
.subckt baulo_pass VIN VSS VOUT GATE EAOUT AMP_EN_H AMP_EN_HB

* P1, 1000 fingers of 4 um in 50 groups of 20, each group an instance as it
* will be a well-tap group. The kit's body network is fixed per instance, so a
* 250-finger instance sees 250 times the well current in the same 50 Ohm, and at
* VSD 4.9 V impact ionization then raised its current 1.3 to 1.8 times over
* that of the same fingers in small groups and of the current-limit replica.
XP1_00 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; headroom at ss cold, 2.975 V
XP1_01 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_02 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_03 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_04 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_05 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_06 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_07 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_08 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_09 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_10 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_11 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_12 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_13 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_14 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_15 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_16 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_17 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_18 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_19 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_20 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_21 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_22 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_23 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_24 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_25 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_26 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_27 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_28 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_29 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_30 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_31 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_32 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_33 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_34 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_35 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_36 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_37 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_38 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_39 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_40 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_41 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_42 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_43 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_44 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_45 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_46 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_47 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_48 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group
XP1_49 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 nf=20 w=80 l=0.5 ad=11.6 as=11.69 pd=80 ps=80.64 ; group

* disable
XMGU GATE AMP_EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; fast turn-off of P1
XMEU EAOUT AMP_EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-up only
XMDIS VOUT AMP_EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm, above 200 Ohm

.ends baulo_pass
