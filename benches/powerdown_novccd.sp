Baulo power-down with VCCD absent while VIN ramps from 0 V to 5.0 V, read 2 ms later
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

.param tramp=100u
.csparam tstop={tramp + 2m}
.csparam tstart={tramp + 1.95m}
.csparam tmax={min(tramp/200, 2u)}

* The run starts discharged: with VIN and VCCD at 0 every node is at 0 V, so the
* transient starts from that state (uic, every control pin and the rig's
* starting guess at 0) rather than from an operating point. Newton needs 170 s
* of gmin stepping for that point at 125 C, and the transient repeated it.
Xrig vin vout vout baulo_rig vset=1.8 vpin=5.0 iload=0 ripple=0 tramp={tramp} bias=0 amp=0 ilim=0 vccd=0
+ vref={vref}

* every shifted enable must stay low, so the largest of them is the figure
.control
save v(vin) v(vout) i(v.xrig.viin) v(xrig.xdut.bias_en_h) v(xrig.xdut.amp_en_h) v(xrig.xdut.ilim_en_h)
+ v(xrig.xdut.tap0_h) v(xrig.xdut.tap1_h) v(xrig.xdut.tap2_h)
tran 0.1u $&tstop 0 $&tmax uic
meas tran ipd avg i(v.xrig.viin) from=$&tstart to=$&tstop
meas tran vout_max_v max v(vout)
let shifter_max_v = 0
foreach node bias_en_h amp_en_h ilim_en_h tap0_h tap1_h tap2_h
  let highest = vecmax(v(xrig.xdut.$node))
  if highest gt shifter_max_v
    let shifter_max_v = highest
  end
end
let ipd_ua = ipd*1e6
print ipd_ua vout_max_v shifter_max_v
.endc
.end
