Baulo wake-up with EN high while VIN rises from 0 V over 1 ms, 2.5 V setting, 5 mA
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/ldo_rig.sp
.include spice/baulo_analog.sp
.include spice/baulo_seq_cosim.sp
.include spice/baulo_ldo.sp

.csparam vlogic={vccd}

* the source rises to 3.375 V, so the pin sits at 3.0 V in regulation; UVLO
* releases near 2.9 V while the filter is still charging
Xsource pin 0 baulo_source vpin=3.0 iload=5m tramp=1m
Viin pin vin 0
Xrig vin vout vccd en pgood baulo_ldo_rig vset=2.5 vref={vref} vlogic={vccd}

* logic supply present from the start, EN tied to it
Vvccd vccd 0 PWL(0 0 1u 0 11u {vccd})
Ren vccd en 1k

.control
save v(en) v(vout) v(pgood) v(vin) i(viin) v(xrig.xdut.vccd_ok) v(xrig.xdut.xsequencer.unknown)
tran 0.1u 2.2m 0 200n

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
