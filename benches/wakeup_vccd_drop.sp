Baulo loses VCCD in GOOD, 3.3 V setting, 5 mA: the regulator must turn off and discharge VOUT
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/ldo_rig.sp
.include spice/baulo_analog.sp
.include spice/baulo_seq_cosim.sp
.include spice/baulo_ldo.sp

.csparam vlogic={vccd}

* supply with a charged filter, the corner's VIN raised to 3.6 V at the 3.3 V setting
.param vcorner={vdd}
Xsource pin 0 baulo_source vpin={max(vcorner, 3.6)} iload=5m
Viin pin vin 0
Xrig vin vout vccd en pgood baulo_ldo_rig vset=3.3 vref={vref} vlogic={vccd}

* wake-up as in the wakeup bench, then VCCD falls to 0 V at 900 us with EN left
* high through its resistor, as a logic supply lost in GOOD
Vvccd vccd 0 PWL(0 0 1u 0 11u {vccd} 900u {vccd} 910u 0)
Ven en_source 0 PWL(0 0 470u 0 470.005u {vccd})
Ren en_source en 1k

.control
save v(vout) v(pgood) v(vin) i(viin) v(xrig.xdut.vccd_ok) v(xrig.xdut.xanalog.amp_en_h) v(xrig.xdut.xanalog.bias_en_h)
tran 0.1u 3m 0 200n

* in GOOD before the drop, then every shifted enable off and VOUT discharged
meas tran pgood_before find v(pgood) at=890u
meas tran vout_before find v(vout) at=890u
meas tran amp_en_after max v(xrig.xdut.xanalog.amp_en_h) from=950u to=3m
meas tran bias_en_after max v(xrig.xdut.xanalog.bias_en_h) from=950u to=3m
meas tran vout_end find v(vout) at=3m
meas tran iin_end avg i(viin) from=2.9m to=3m
if pgood_before lt 0.9*vlogic
  echo "error: PGOOD is not high before VCCD falls"
else
  if abs(vout_before/3.3 - 1) gt 0.02
    echo "error: VOUT $&vout_before V is not regulated before VCCD falls"
  else
    let enable_after_v = max(amp_en_after, bias_en_after)
    let vout_end_v = vout_end
    print enable_after_v vout_end_v
  end
end
.endc
.end
