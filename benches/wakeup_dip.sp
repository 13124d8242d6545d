Baulo VIN dip in GOOD: the source collapses for 250 us, 3.3 V setting, 5 mA
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/ldo_rig.sp
.include spice/baulo_analog.sp
.include spice/baulo_seq_cosim.sp
.include spice/baulo_ldo.sp

.csparam vlogic={vccd}

* the corner's VIN, raised to 3.6 V at the 3.3 V setting
.param vcorner={vdd}

* the pin sags to about 2 V, well below the UVLO falling threshold, then recovers;
* PGOOD must fall, and the next wake-up must pass through the bias start and SOFT
* a longer ddip takes the pin to 0 V (make wakeup-vin-drop)
.param ddip=250u
.csparam tstop={850e-6 + ddip + 1.3e-3}
Xsource pin 0 baulo_source vpin={max(vcorner, 3.6)} iload=5m tdip=850u ddip={ddip}
Viin pin vin 0
Xrig vin vout vccd en pgood baulo_ldo_rig vset=3.3 vref={vref} vlogic={vccd}

Vvccd vccd 0 PWL(0 0 1u 0 11u {vccd})
Ven en_source 0 PWL(0 0 470u 0 470.005u {vccd})
Ren en_source en 1k

.control
save v(en) v(vout) v(pgood) v(vin) i(viin) v(xrig.xdut.vccd_ok) v(xrig.xdut.xsequencer.unknown)
tran 0.1u $&tstop 0 200n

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
meas tran pgood_low min v(pgood) from=1.0m to=1.3m
write wakeup.raw v(en) v(vout) v(pgood) v(vin) i(viin)
print pgood_low
.endc
.end
