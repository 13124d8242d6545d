Baulo shunt limiter: VIN while 5 mA is forced into the pin, enable low
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

* the source is parked below the clamp, so all of the forced current goes to the limiter
Xrig vin vout vout baulo_rig vset=1.8 vpin=3.0 iload=0 ripple=0 rsrc=1g bias=0 amp=0 ilim=0 vccd={vccd} vref={vref}
Iforce 0 vin 5m

* Starting guess at the clamp with the output off, and more Newton, gmin and
* source steps: from 0 V Newton missed the solution at ss_cold, -40 C.
.nodeset v(vin)=5.17
.nodeset v(vout)=0
.options itl1=1000 gminsteps=100 srcsteps=100

.control
save v(vin) v(vout)
op
let vin_at_5ma_v = v(vin)
if v(vout) gt 0.1
  echo "error: VOUT $&v(vout) V is not off with enable low"
else
  print vin_at_5ma_v
end
.endc
.end
