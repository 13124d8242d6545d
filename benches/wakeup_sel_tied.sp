Baulo wake-up at the 1.8 V setting with SEL tied low from time 0, whole macro with its sequencer
.include benches/lib/load.sp
.include spice/baulo_analog.sp
.include spice/baulo_seq_cosim.sp
.include spice/baulo_ldo.sp

.csparam vlogic={vccd}

* No source here has a time point before 1 us, so the sequencer view alone decides
* whether the tap decoded at time 0 reaches the divider. The supply is written out
* here because benches/lib/source.sp's ramp and dip sources put points at 1 and 2 ns.
.param rsrc=75
.param iload=5m

* supply: the source raised by the load's drop, the input filter at the pin, and a
* 50 kHz ripple current that leaves 50 mV peak to peak there
.param xfilter={1/(2*3.14159265*50k*4.7u)}
.param zpin={rsrc*sqrt(0.02*0.02 + xfilter*xfilter)/sqrt((rsrc + 0.02)*(rsrc + 0.02) + xfilter*xfilter)}
Vsource source 0 {vdd + rsrc*iload}
Rsource source vin_pin {rsrc}
Cfilter vin_pin filter 4.7u
Rfilter filter 0 20m
Iripple vin_pin 0 SIN(0 {0.025/zpin} 50k)
Viin vin_pin vin 0

* reference, clock, enable and SEL pins
Vref vref_source 0 {vref}
Rref vref_source vref 1k
Vvccd vccd 0 PWL(0 0 2u 0 12u {vccd})
Vclk clock_source 0 PULSE(0 {vccd} 20u 5n 5n 1.66167u 3.33333u)
Rclk clock_source clk 100
Ven en_source 0 PWL(0 0 480u 0 480.005u {vccd})
Ren en_source en 100
Rsel0 sel0 0 100
Rsel1 sel1 0 100

Xdut vin vout vout vref vccd 0 clk en sel0 sel1 pgood baulo_ldo

* load, and PGOOD into one hd inverter
Xload vout 0 baulo_load vset=1.8 iload={iload} esr=50m
Xpgood pgood 0 0 vccd vccd pgood_b sky130_fd_sc_hd__inv_1
Cpgood pgood_b 0 10f

.control
save v(en) v(vout) v(pgood) v(vin) i(viin) v(xdut.vccd_ok) v(xdut.xsequencer.unknown)
tran 0.1u 800u 0 0.4u

* every sequencer output must be known from the first rise of VCCD_OK on
let half = vlogic/2
let t_vccd_ok = -1
meas tran t_vccd_ok when v(xdut.vccd_ok)=$&half rise=1
if t_vccd_ok lt 0
  echo "error: VCCD_OK never rises"
else
  meas tran unknown_max max v(xdut.xsequencer.unknown) from=$&t_vccd_ok
  if unknown_max gt half
    echo "error: a sequencer output is unknown after VCCD_OK rises"
  end
end
write wakeup.raw v(en) v(vout) v(pgood) v(vin) i(viin)
.endc
.end
