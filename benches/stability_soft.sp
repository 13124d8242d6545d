Baulo regulation loop phase margin in SOFT, Tian probe between VOUT and SENSE
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

* starting guess for Newton, from the start-up in SOFT that make build runs
.include build/nodeset/analog_soft.sp

.param vset=1.8 iload=5m esr=10m
* the corner's VIN, raised to 3.6 V at the 3.3 V setting
.param vcorner={vdd}
.param vpin={vset > 3 ? max(vcorner, 3.6) : vcorner}
.csparam vset={vset}

* SOFT: the current limit enabled and idle, its Miller capacitor on the amplifier output
Xrig vin vout sense baulo_rig vset={vset} vpin={vpin} iload={iload} esr={esr} ilim=1 vccd={vccd} vref={vref}

* probe: voltage in series from VOUT to SENSE, current into VOUT
Vprobe sense vout DC 0 AC 0
Iprobe 0 vout DC 0 AC 0

* return ratio from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
.control
save v(vout) v(sense) i(vprobe)
op
if abs(v(vout)/vset - 1) gt 0.05
  echo "error: VOUT $&v(vout) V is more than 5% from the setting"
else
  alter vprobe acmag = 1
  ac dec 40 1 100meg
  let voltage_ratio = -v(vout)/v(sense)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 100meg
  let current_ratio = 1/(-i(vprobe)) - 1
  let loopgain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
  write loop.raw loopgain
end
.endc
.end
