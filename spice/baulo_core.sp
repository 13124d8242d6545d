* Baulo drawn core: bias and error amplifier, as laid out in layout/baulo_core.py
.subckt baulo_core VIN VSS VREF FB OUT BIAS_EN_H BIAS_EN_HB AMP_EN_H AMP_EN_HB VBP VBPC VBNC ILIM_BIAS
Xbias VIN VSS BIAS_EN_H BIAS_EN_HB VBP VBPC VBNC ILIM_BIAS baulo_bias
Xea VIN VSS VREF FB OUT VBP VBPC VBNC AMP_EN_H AMP_EN_HB baulo_ea
.ends baulo_core

* constant-gm beta multiplier, K = 4
.subckt baulo_bias VIN VSS BIAS_EN_H BIAS_EN_HB VBP VBPC VBNC ILIM_BIAS

* core
XMP1 VBN VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=13.53 l=2 ad=3.9237 as=3.9237 pd=27.64 ps=27.64 ; gm/ID 12, L 2 for mirror accuracy
XMP2 VBP VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=13.53 l=2 ad=3.9237 as=3.9237 pd=27.64 ps=27.64 ; gm/ID 12, L 2 for mirror accuracy
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.33 l=2 ad=2.9957 as=2.9957 pd=21.24 ps=21.24 ; gm/ID 15 at 2.5 uA
XMN2A VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.33 l=2 ad=2.9957 as=2.9957 pd=21.24 ps=21.24 ; unit of K = 4, as XMN1
XMN2B VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.33 l=2 ad=2.9957 as=2.9957 pd=21.24 ps=21.24 ; unit of K = 4, as XMN1
XMN2C VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.33 l=2 ad=2.9957 as=2.9957 pd=21.24 ps=21.24 ; unit of K = 4, as XMN1
XMN2D VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.33 l=2 ad=2.9957 as=2.9957 pd=21.24 ps=21.24 ; unit of K = 4, as XMN1
XR1 NS NR VSS sky130_fd_pr__res_high_po w=1 l=34 ; sets 2.5 uA
XR2 NR VSS VSS sky130_fd_pr__res_high_po w=1 l=34 ; sets 2.5 uA

* PMOS cascode line
XMNC VBPC VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.33 l=2 ad=2.9957 as=2.9957 pd=21.24 ps=21.24 ; copy of XMN1
XMPCB VBPC VBPC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.18 l=4 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 ; gm/ID 4.5, VSG 0.3 V above the cascodes

* NMOS cascode line
XMPN VBNC VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=13.53 l=2 ad=3.9237 as=3.9237 pd=27.64 ps=27.64 ; copy of XMP1
XMNCB VBNC VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 ; gm/ID 5, VGS 0.25 V above the cascodes

* current-limit bias
XMPIL ILC VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=27.07 l=2 ad=7.8503 as=7.8503 pd=54.72 ps=54.72 ; two XMP1 units, 5 uA
XMPILC ILIM_BIAS VBPC ILC VIN sky130_fd_pr__pfet_g5v0d10v5 w=19.37 l=1 ad=5.6173 as=5.6173 pd=39.32 ps=39.32 ; cascode, gm/ID 15

* start-up
* A weak pull-up holds ST high while the core is off, so XMSK drives current
* into it from any state, DC operating point included. Once VBN rises, XMSD
* pulls ST low and only the pull-up's 0.5 uA stays, while enabled.
XMSU1 SU1 BIAS_EN_HB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, four in series for 0.5 uA
XMSU2 SU2 BIAS_EN_HB SU1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, four in series for 0.5 uA
XMSU3 SU3 BIAS_EN_HB SU2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, four in series for 0.5 uA
XMSU4 ST BIAS_EN_HB SU3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, four in series for 0.5 uA
XMSK VBP ST VBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kick, strength only
XMSD ST VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sinks ten times the pull-up at VGS = VBN
XMSR ST BIAS_EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset while disabled

* park while disabled
XMKP1 VBP BIAS_EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, no DC current
XMKP2 VBPC BIAS_EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, no DC current
XMKN1 VBN BIAS_EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, no DC current
XMKN2 VBNC BIAS_EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, no DC current

.ends baulo_bias

* folded cascode, PMOS input
.subckt baulo_ea VIN VSS VREF FB OUT VBP VBPC VBNC AMP_EN_H AMP_EN_HB

* input pair, FB on the mirror side
XMTAIL TAIL VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=108.27 l=2 ad=31.3983 as=31.3983 pd=217.12 ps=217.12 ; gm/ID 12, eight VBP units
XMSWT CS AMP_EN_HB TAIL VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; switch, drop only
XMINA FOLDA FB CS CS sky130_fd_pr__pfet_g5v0d10v5 w=72.83 l=1 ad=21.1207 as=21.1207 pd=146.24 ps=146.24 ; gm/ID 17, weak inversion for gm
XMINB FOLDB VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=72.83 l=1 ad=21.1207 as=21.1207 pd=146.24 ps=146.24 ; gm/ID 17, weak inversion for gm

* folding sinks, mirrored from LEFT
XMSA FOLDA LEFT VSSA VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.6 l=2 ad=8.584 as=8.584 pd=59.78 ps=59.78 ; gm/ID 12, L 2 for ro
XMSB FOLDB LEFT VSSA VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.6 l=2 ad=8.584 as=8.584 pd=59.78 ps=59.78 ; gm/ID 12, L 2 for ro
XMSWN VSSA AMP_EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; switch, drop only
XMCA LEFT VBNC FOLDA VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.94 l=1 ad=2.3026 as=2.3026 pd=16.46 ps=16.46 ; cascode, gm/ID 15
XMCB OUT VBNC FOLDB VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.94 l=1 ad=2.3026 as=2.3026 pd=16.46 ps=16.46 ; cascode, gm/ID 15

* VIN-referenced cascode load
XMPLA PCA VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=27.07 l=2 ad=7.8503 as=7.8503 pd=54.72 ps=54.72 ; gm/ID 12, two VBP units
XMPLB PCB VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=27.07 l=2 ad=7.8503 as=7.8503 pd=54.72 ps=54.72 ; gm/ID 12, two VBP units
XMPCA LEFT VBPC PCA VIN sky130_fd_pr__pfet_g5v0d10v5 w=19.37 l=1 ad=5.6173 as=5.6173 pd=39.32 ps=39.32 ; cascode, gm/ID 15
XMPCB OUT VBPC PCB VIN sky130_fd_pr__pfet_g5v0d10v5 w=19.37 l=1 ad=5.6173 as=5.6173 pd=39.32 ps=39.32 ; cascode, gm/ID 15

* output load
* The gain is gm times this string and gm follows the core resistor, so the gain
* holds over corners. Its far end REP copies the P1 and follower VSG below VIN,
* so the string carries almost no DC current (no offset) and OUT follows VIN ripple.
XMRD1 RD1 RD1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=11.88 l=0.5 ad=3.4452 as=3.4452 pd=24.34 ps=24.34 ; gm/ID 17, as P1 plus follower
XMRD2 REP REP RD1 RD1 sky130_fd_pr__pfet_g5v0d10v5 w=11.88 l=0.5 ad=3.4452 as=3.4452 pd=24.34 ps=24.34 ; gm/ID 17, as P1 plus follower
XMRS REP LEFT VSSA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.93 l=2 ad=1.4297 as=1.4297 pd=10.44 ps=10.44 ; one unit of the sinks
XRL1 OUT R1 VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm
XRL2 R1 R2 VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm
XRL3 R2 R3 VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm
XRL4 R3 R4 VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm
XRL5 R4 R5 VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm
XRL6 R5 R6 VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm
XRL7 R6 R7 VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm
XRL8 R7 REP VSS sky130_fd_pr__res_high_po w=1 l=185 ; gain 39 dB with the pair gm

.ends baulo_ea
