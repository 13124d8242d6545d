Baulo wake-up at 5 mA, 3.3 V setting, whole macro with its sequencer
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/ldo_rig.sp
.include spice/baulo_analog.sp
.include spice/baulo_seq_cosim.sp
.include spice/baulo_ldo.sp

.csparam vlogic={vccd}

.param rsrc=75

* supply with a charged filter
* the corner's VIN, raised to 3.6 V at the 3.3 V setting
.param vcorner={vdd}
Xsource pin 0 baulo_source vpin={max(vcorner, 3.6)} rsrc={rsrc} iload=5m
Viin pin vin 0
Xrig vin vout vccd en pgood baulo_ldo_rig vset=3.3 vref={vref} vlogic={vccd}

* logic supply rises after VIN, so the monitor's power-on reset clears the sequencer
Vvccd vccd 0 PWL(0 0 1u 0 11u {vccd})

* EN low until the sequencer's VIN-settle count has run out
Ven en_source 0 PWL(0 0 470u 0 470.005u {vccd})
Ren en_source en 1k

.control
save v(en) v(vout) v(pgood) v(vin) i(viin) v(xrig.xdut.vccd_ok) v(xrig.xdut.xsequencer.unknown)
tran 0.1u 920u 0 100n

* every sequencer output must be known from the first rise of VCCD_OK on
let half = vlogic/2
let t_vccd_ok = -1
meas tran t_vccd_ok when v(xrig.xdut.vccd_ok)=$&half rise=1
if t_vccd_ok lt 0
  echo "error: VCCD_OK never rises"
else
  meas tran unknown_max max v(xrig.xdut.xsequencer.unknown) from=$&t_vccd_ok
  if unknown_max gt half
    echo "error: a sequencer output is unknown after VCCD_OK rises"
  end
end
write wakeup.raw v(en) v(vout) v(pgood) v(vin) i(viin)
.endc
.end
