Baulo monitor flags with VIN from 0 V to 3.2 V and VCCD present, control pins low
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

* Below 0.6 V the flags are read from operating points, and above it from a
* slow ramp. A ramp from 0 V takes ngspice to sub-ns steps at ff_hot while VIN
* is within a few hundred mV of 0 V (the extracted core's subthreshold nodes).
* The pin lags the 2 ms source ramp by the filter's 0.35 ms, so the run ends
* 2 ms after the ramp with the pin settled.
.param tramp=2m
.param vlow=0.6
.csparam tstop={tramp + 2m}
.csparam vlogic={vccd}

Xrig vin vout vout baulo_rig vset=1.8 vpin=3.2 iload=0 ripple=0 tramp={tramp} vstart={vlow} bias=0 amp=0 ilim=0
+ vccd={vccd} vref={vref}

.control
save v(vin) v(xrig.vin_ok) v(xrig.vout_ok) v(xrig.vccd_ok)

* operating points at low VIN
set low_flag = 0
foreach level 0 0.1 0.2 0.3 0.4 0.5
  alterparam vlow=$level
  reset
  op
  foreach flag vin_ok vout_ok vccd_ok
    let flag_now = v(xrig.{$flag})
    if flag_now gt $low_flag
      set low_flag = $&flag_now
    end
  end
end
alterparam vlow=0.6
reset
op
tran 1u $&tstop 0 2u

* highest flag while the pin is below 2.6 V, under the UVLO threshold at every corner
let t_below = -1
meas tran t_below when v(vin)=2.6 rise=1
meas tran t_vin_ok when v(xrig.vin_ok)=$&vlogic/2 rise=1
meas tran vin_end find v(vin) at=$&tstop
meas tran vin_ok_end find v(xrig.vin_ok) at=$&tstop
meas tran vout_ok_end find v(xrig.vout_ok) at=$&tstop
meas tran vccd_ok_end find v(xrig.vccd_ok) at=$&tstop
if t_below le 0
  echo "error: VIN never reaches 2.6 V"
else
  meas tran vin_ok_max max v(xrig.vin_ok) from=0 to=$&t_below
  meas tran vout_ok_max max v(xrig.vout_ok) from=0 to=$&t_below
  meas tran vccd_ok_max max v(xrig.vccd_ok) from=0 to=$&t_below
  let flag_max_v = vin_ok_max
  if vout_ok_max gt flag_max_v
    let flag_max_v = vout_ok_max
  end
  if vccd_ok_max gt flag_max_v
    let flag_max_v = vccd_ok_max
  end
  echo "low_vin_flag_max_v = $low_flag"
  if $low_flag gt flag_max_v
    let flag_max_v = $low_flag
  end

  * above UVLO, VIN_OK and VCCD_OK must be high; VOUT_OK stays low with the bias off
  if vin_end lt 3.1
    echo "error: VIN reaches only $&vin_end V"
  else
    if vin_ok_end lt 0.9*vlogic
      echo "error: VIN_OK is $&vin_ok_end V at VIN $&vin_end V"
    else
      if vccd_ok_end lt 0.9*vlogic
        echo "error: VCCD_OK is $&vccd_ok_end V with VCCD present"
      else
        if vout_ok_end gt 0.1*vlogic
          echo "error: VOUT_OK is $&vout_ok_end V with the bias off"
        else
          meas tran vin_ok_rise_v find v(vin) at=$&t_vin_ok
          print flag_max_v vin_ok_rise_v
        end
      end
    end
  end
end
.endc
.end
