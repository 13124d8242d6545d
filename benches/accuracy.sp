Baulo accuracy: output error at the 2.5 V setting, untrimmed
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

.param vset=2.5 iload=5m
.csparam vset={vset}
.csparam iload={iload}

* A start-up transient reaches the DC state: Newton from scratch fails on some
* mismatch samples with the kit's models. The supply rises from 0.6 V in 200 us
* (the start-up bench says why not from 0 V), and the post step solves the .op
* from every node's value at 2 ms (startup=0 turns the ramp off) and fails if
* the two differ by more than 0.05% of the setting. The step stays at 5 us:
* at 20 us the output at no load ended up to 16 mV above its operating point.
.param startup=1
Xrig vin vout vout baulo_rig vset={vset} vpin={vdd} iload={iload} ripple=0 tramp={startup*200u} vstart=0.6
+ vccd={vccd} vref={vref}

.control
save all
tran 1u 2m 1.95m 5u
meas tran vout_dc avg v(vout) from=1.95m to=2m
meas tran iin_dc avg i(v.xrig.viin) from=1.95m to=2m
let tran_error_pct = (vout_dc/vset - 1)*100
let iq_ua = (iin_dc - vout_dc/(vset/max(iload, 1e-9)))*1e6
if abs(tran_error_pct) gt 5
  echo "error: VOUT $&vout_dc V is more than 5% from the setting"
else
  if (iq_ua lt 20) | (iq_ua gt 400)
    echo "error: supply current $&iq_ua uA above the load is out of range, bias not running"
  else
    write state.raw
  end
end
.endc
.end
