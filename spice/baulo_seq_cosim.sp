* baulo_seq for long transients: the routed netlist in Icarus through d_cosim
.subckt baulo_seq_cosim VCCD VSS CLK EN VIN_OK VOUT_OK VCCD_OK SEL0 SEL1 BIAS_EN AMP_EN ILIM_EN TAP0 TAP1 TAP2 PGOOD

* inputs read at half the corner's logic supply, with no band left unknown
Ainputs [CLK EN VIN_OK VOUT_OK VCCD_OK SEL0 SEL1 start] [d_clk d_en d_vin_ok d_vout_ok d_vccd_ok d_sel0 d_sel1 d_start]
+ sequencer_in
.model sequencer_in adc_bridge in_low={vccd/2} in_high={vccd/2}

* The wrapper holds every output at 0 until start rises. This source rises from
* 0 V at time 0 with no corner, so it adds no time point of its own. The bridge
* reads it high at one of ngspice's time points and hands the edge on 1 ns later,
* after the first time point whatever steps the deck takes, so what the logic set
* at time 0 goes out as an ordinary change.
Vstart start VSS EXP(0 {vccd} 0 1n 1e9 1n)

* netlist with the kit's Verilog cell models, compiled by make build
Alogic [d_clk d_en d_vin_ok d_vout_ok d_vccd_ok d_sel0 d_sel1 d_start]
+ [d_bias_en d_amp_en d_ilim_en d_tap0 d_tap1 d_tap2 d_pgood d_unknown] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/baulo_seq_cosim.vvp"]

* Every output leaves through the kit's hd buffer as extracted transistors on
* VCCD, so the level shifters see real edges at levels that follow VCCD. The
* bridges drive only the buffers' inputs.
Aoutputs [d_bias_en d_amp_en d_ilim_en d_tap0 d_tap1 d_tap2 d_pgood]
+ [bias_en_d amp_en_d ilim_en_d tap0_d tap1_d tap2_d pgood_d] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=1n t_fall=1n
Xbias_en bias_en_d VSS VSS VCCD VCCD BIAS_EN sky130_fd_sc_hd__buf_2
Xamp_en amp_en_d VSS VSS VCCD VCCD AMP_EN sky130_fd_sc_hd__buf_2
Xilim_en ilim_en_d VSS VSS VCCD VCCD ILIM_EN sky130_fd_sc_hd__buf_2
Xtap0 tap0_d VSS VSS VCCD VCCD TAP0 sky130_fd_sc_hd__buf_2
Xtap1 tap1_d VSS VSS VCCD VCCD TAP1 sky130_fd_sc_hd__buf_2
Xtap2 tap2_d VSS VSS VCCD VCCD TAP2 sky130_fd_sc_hd__buf_2
Xpgood pgood_d VSS VSS VCCD VCCD PGOOD sky130_fd_sc_hd__buf_2

* unknown-output flag, for the benches to probe as v(...xsequencer.unknown)
Aunknown [d_unknown] [unknown] sequencer_out
.ends baulo_seq_cosim
