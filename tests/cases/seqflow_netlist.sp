* baulo_seq with three cells, for the instance comparison
.subckt baulo_seq VCCD VSS CLK EN VIN_OK VOUT_OK VCCD_OK SEL0 SEL1 BIAS_EN AMP_EN ILIM_EN TAP0 TAP1 TAP2 PGOOD
X139 n_019_ VSS VSS VCCD VCCD vok_count_0 net17 clknet_2_0__leaf_clk
+ sky130_fd_sc_hd__dfrtp_1
Xclkbuf_0_clk CLK VSS VSS VCCD VCCD clknet_0_clk sky130_fd_sc_hd__clkbuf_16
Xinput3 EN VSS VSS VCCD VCCD net2 sky130_fd_sc_hd__clkdlybuf4s15_1
.ends
