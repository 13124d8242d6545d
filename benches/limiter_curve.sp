Baulo shunt limiter: VIN against the current forced into the pin, enable low
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

* as the limiter bench, with the forced current swept from 0.1 to 10 mA; the
* source at the corner's VIN is behind 1 GOhm, so the forced current sets VIN
Xrig vin vout vout baulo_rig vset=1.8 vpin={vdd} iload=0 ripple=0 rsrc=1g bias=0 amp=0 ilim=0 vccd={vccd} vref={vref}
Iforce 0 vin 5m

.nodeset v(vin)=5.17
.nodeset v(vout)=0
.options itl1=1000 gminsteps=100 srcsteps=100

.control
save v(vin) v(vout)
dc Iforce 0.1m 10m 0.1m
let vin_at_10ma_v = v(vin)[length(v(vin)) - 1]
let vout_max_v = vecmax(v(vout))
if vout_max_v gt 0.1
  echo "error: VOUT $&vout_max_v V is not off with enable low"
else
  print vin_at_10ma_v
  write limiter_curve.raw
end
.endc
.end
