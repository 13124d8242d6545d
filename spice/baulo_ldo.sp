* Baulo macro top: analog core and its wake-up sequencer
* The sequencer here is its routed netlist in d_cosim (spice/baulo_seq_cosim.sp),
* which keeps the long transients affordable; baulo_seq as extracted transistors is
* compared with the same netlist in its own bench, seq_transistor.
.subckt baulo_ldo VIN VOUT SENSE VREF VCCD VSS CLK EN SEL0 SEL1 PGOOD
Xanalog VIN VOUT SENSE VREF VCCD VSS bias_en amp_en ilim_en tap0 tap1 tap2 vin_ok vout_ok vccd_ok baulo_analog
Xsequencer VCCD VSS CLK EN vin_ok vout_ok vccd_ok SEL0 SEL1 bias_en amp_en ilim_en tap0 tap1 tap2 PGOOD baulo_seq_cosim
.ends baulo_ldo
