Baulo wake-up with VCCD and EN high while VIN stays at 0 V for 1 ms, then rises, 3.3 V setting, 5 mA
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/ldo_rig.sp
.include spice/baulo_analog.sp
.include spice/baulo_seq_cosim.sp
.include spice/baulo_ldo.sp

.csparam vlogic={vccd}

* the corner's VIN, raised to 3.6 V at the 3.3 V setting, reached 100 us after 1 ms at 0 V
.param vcorner={vdd}
Xsource pin 0 baulo_source vpin={max(vcorner, 3.6)} iload=5m tdelay=1m tramp=100u
Viin pin vin 0
Xrig vin vout vccd en pgood baulo_ldo_rig vset=3.3 vref={vref} vlogic={vccd}

* logic supply present from the start, EN tied to it; only VIN_OK may hold the sequencer
Vvccd vccd 0 PWL(0 0 1u 0 11u {vccd})
Ren vccd en 1k

.control
save v(en) v(vout) v(pgood) v(vin) i(viin) v(xrig.xdut.vccd_ok) v(xrig.xdut.xsequencer.unknown)
+ v(xrig.xdut.vin_ok) v(xrig.xdut.bias_en) v(xrig.xdut.amp_en) v(xrig.xdut.ilim_en)
tran 0.1u 2.3m 0 200n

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

* while VIN is absent, the flags and every enable stay low
meas tran held_vin_ok_max max v(xrig.xdut.vin_ok) from=20u to=1m
meas tran held_bias_max max v(xrig.xdut.bias_en) from=20u to=1m
meas tran held_amp_max max v(xrig.xdut.amp_en) from=20u to=1m
meas tran held_ilim_max max v(xrig.xdut.ilim_en) from=20u to=1m
meas tran held_pgood_max max v(pgood) from=20u to=1m
write wakeup.raw v(en) v(vout) v(pgood) v(vin) i(viin)
.endc
.end
