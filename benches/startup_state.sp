Baulo analog top started from a low supply, for the operating-point starting guess
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

* The supply ramps from 0.6 V, so the first solution is trivial and the rest is a
* start-up transient that ends in regulation at 5 mA. make build runs it for each
* setting in RUN (ilim=0) and in SOFT (ilim=1, current limit enabled). It starts
* below every threshold of the 5 V devices but not at 0 V: within a few hundred
* mV of 0 V the extracted core's subthreshold nodes took ngspice to sub-ns steps
* at ff_hot (9,400 points in the first 20 us).
.param vset=1.8 ilim=0
.param vcorner={vdd}
.csparam vset={vset}
Xrig vin vout vout baulo_rig vset={vset} vpin={vset > 3 ? max(vcorner, 3.6) : vcorner} iload=5m ripple=0 tramp=200u vstart=0.6
+ ilim={ilim} vccd={vccd} vref={vref}

.control
save all
tran 1u 1.5m 0 5u
let vout_end = v(vout)[length(v(vout)) - 1]
if abs(vout_end/vset - 1) gt 0.02
  echo "error: the start-up ends at VOUT $&vout_end V, not in regulation"
else
  write startup.raw all
end
.endc
.end
