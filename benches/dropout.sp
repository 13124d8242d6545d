Baulo dropout at 5 mA, 3.3 V setting
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

* The supply rises from 0.6 V in 200 us (the start-up bench says why not from
* 0 V) and the input filter settles by 2.5 ms, then the
* pin falls from 5.08 V to about 2.9 V over 4 ms (the source by 2.4 V). A .dc
* sweep of the whole loop needs gmin stepping at most points with the kit's
* models, and a point that falls back to a transient operating point is not a
* DC solution, so both the start and the sweep are transients. At 0.5 V/ms the
* output capacitor takes 0.5 mA of the 5 mA load once VOUT follows VIN, which
* lowers dropout by about 10%. The post step solves the .op at the dropout point
* from the transient's state there, with the ramps off (startup=0) and the pin
* at that VIN (vpin_dc), and fails if the two differ by more than 0.05% of the
* setting.
.param vset=3.3
.param startup=1
.param vpin_dc=5.08
Xrig vin vout vout baulo_rig vset={vset} vpin={vpin_dc} iload=5m ripple=0 tramp={startup*200u} vstart=0.6
+ tfallstart=2.5m tfall={startup*4m} vfall=2.4 vccd={vccd} vref={vref}

.control
save all
tran 1u 6.6m 2.501m 10u
meas tran vout_start avg v(vout) from=2.501m to=2.55m
if abs(vout_start/3.3 - 1) gt 0.05
  echo "error: VOUT $&vout_start V at VIN 5.0 V is more than 5% from the setting"
else
  write dropout.raw
end
.endc
.end
