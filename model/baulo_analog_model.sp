* baulo_analog as its Verilog-A model (build/model/baulo_ldo.osdi, card baulo_ldo_fit from baulo/model.py)
.subckt baulo_analog VIN VOUT SENSE VREF VCCD VSS BIAS_EN AMP_EN ILIM_EN TAP0 TAP1 TAP2
+ VIN_OK VOUT_OK VCCD_OK
N1 VIN VOUT SENSE VREF VCCD VSS BIAS_EN AMP_EN ILIM_EN TAP0 TAP1 TAP2 baulo_ldo_fit

* the monitors are not modelled, so their flags are held low
Rvin_ok VIN_OK VSS 1meg
Rvout_ok VOUT_OK VSS 1meg
Rvccd_ok VCCD_OK VSS 1meg
.ends baulo_analog
