Baulo line regulation over the VIN range at 5 mA
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

.param vset=2.5
.csparam vset={vset}
.param startup=1
.param vpin_dc=5.08

* Start from 0.6 V and a slow fall of the pin from 5.08 V, as in the dropout bench.
* The post step solves the .op at VIN 5.0 V and at the low end from the
* transient's state at each, and fails if the two differ by more than 0.05% of
* the setting.
Xrig vin vout vout baulo_rig vset={vset} vpin={vpin_dc} iload=5m ripple=0 tramp={startup*200u} vstart=0.6
+ tfallstart=2.5m tfall={startup*4m} vfall=2.4 vccd={vccd} vref={vref}

.control
save all
tran 1u 6.6m 2.501m 10u
meas tran vout_start avg v(vout) from=2.501m to=2.55m
if abs(vout_start/vset - 1) gt 0.05
  echo "error: VOUT $&vout_start V at VIN 5.0 V is more than 5% from the setting"
else
  write linereg.raw
end
.endc
.end
