Baulo soft start at the current limit, output precharged
.include benches/lib/source.sp
.include benches/lib/load.sp
.include spice/baulo_analog.sp

* vstart: VOUT at the start. tswitch: ILIM_EN falls (SOFT to RUN), beyond the run by default.
.param vstart=0.1 vset=3.3 iload=5m tswitch=1
.param vpin={max(vdd, 3.6)}
.param tstop={tswitch < 1m ? tswitch + 2u : 20u}
.csparam vstart={vstart}
.csparam tswitch={tswitch}
.csparam tstop={tstop}
.csparam vset={vset}

* A stiff source keeps the pin at the corner's VIN while P1 carries the limit current.
Xsource pin 0 baulo_source vpin={vpin} rsrc=1 iload={iload} ripple=0
Viin pin vin 0
Vvccd vccd 0 {vccd}
Vref vref_source 0 {vref}
Rref vref_source vref 1k

Xdut vin vout vout vref vccd 0 bias_en amp_en ilim_en tap0 tap1 tap2 vin_ok vout_ok vccd_ok baulo_analog
Xload vout 0 baulo_load vset={vset} iload={iload} esr=50m

* Power-down at the operating point, so that it solves from any guess, then
* BIAS at 0.2 us and SOFT at 3 us, through 1 kOhm with 5 ns edges
Vbias bias_source 0 PWL(0 0 200n 0 205n {vccd})
Rbias bias_source bias_en 1k
Vamp amp_source 0 PWL(0 0 3u 0 3.005u {vccd})
Ramp amp_source amp_en 1k
Vilim ilim_source 0 PWL(0 0 200n 0 205n {vccd} {tswitch} {vccd} {tswitch + 5n} 0)
Rilim ilim_source ilim_en 1k
Rtap0 tap0 0 1k
Rtap1 tap1 0 1k
Vtap2 tap2_source 0 {vccd}
Rtap2 tap2_source tap2 1k

.ic v(vout)={vstart}

.control
save v(vout) v(xdut.eaout) v(xdut.gate) i(viin)
tran 1n $&tstop 0 1n

let vout0 = v(vout)[0]
if abs(vout0 - vstart) gt 0.05
  echo "error: VOUT starts at $&vout0 V, not at $&vstart V"
end

if tswitch gt tstop
  * limited: the input current over the fifth microsecond after it first reaches 10 mA
  let tlim = -1
  meas tran tlim when i(viin)=10m rise=1
  if tlim gt 0
    let t0 = tlim + 4u
    let t1 = tlim + 5u
    let tlim_us = tlim * 1e6
    let ipp = -1
    let iavg = -1
    let vend = -1
    meas tran ipp pp i(viin) from=$&t0 to=$&t1
    meas tran iavg avg i(viin) from=$&t0 to=$&t1
    meas tran vend find v(vout) at=$&t1
    if (iavg gt 10m) & (iavg lt 40m) & (ipp ge 0) & (vend gt 0) & (vend lt vset - 0.01)
      let ipp_ma = ipp * 1000
      let iavg_ma = iavg * 1000
      echo "vstart_v = $&vstart"
      echo "limit_reached_us = $&tlim_us"
      echo "vout_end_v = $&vend"
      echo "iin_avg_ma = $&iavg_ma"
      echo "iin_pp_ma = $&ipp_ma"
    else
      echo "error: after the limit is reached the input current averages $&iavg A and VOUT reaches $&vend V, not held at the limit"
    end
  else
    echo "error: the input current never reaches 10 mA"
  end
else
  * SOFT to RUN: the largest excursion that the edge leaves on the amplifier output and on VOUT
  let t0 = tswitch - 200n
  let before = -1
  let high = -1
  let low = -1
  let vbefore = -1
  let vhigh = -1
  let vlow = -1
  meas tran before avg v(xdut.eaout) from=$&t0 to=$&tswitch
  meas tran high max v(xdut.eaout) from=$&tswitch to=$&tstop
  meas tran low min v(xdut.eaout) from=$&tswitch to=$&tstop
  meas tran vbefore avg v(vout) from=$&t0 to=$&tswitch
  meas tran vhigh max v(vout) from=$&tswitch to=$&tstop
  meas tran vlow min v(vout) from=$&tswitch to=$&tstop
  if (before gt 0) & (high gt 0) & (low gt 0) & (vbefore gt 0) & (vhigh gt 0) & (vlow gt 0)
    let eaout_step_mv = max(high - before, before - low) * 1000
    let vout_step_mv = max(vhigh - vbefore, vbefore - vlow) * 1000
    echo "vstart_v = $&vstart"
    echo "eaout_step_mv = $&eaout_step_mv"
    echo "vout_step_mv = $&vout_step_mv"
  else
    echo "error: a measure around the SOFT to RUN edge found no value"
  end
end
write softstart.raw v(vout) v(xdut.eaout) v(xdut.gate) i(viin)
.endc
.end
