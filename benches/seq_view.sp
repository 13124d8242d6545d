Baulo sequencer d_cosim view alone, SEL tied from time 0, outputs read once VCCD is up
.include spice/baulo_seq_cosim.sp

* SEL code and the supply flags, each tied from time 0. With flags=0 the flags and
* EN are low, so every register is cleared and every enable reads low. With flags=1
* they are high and the clock never runs, so the registers stay unknown and only
* the unknown flag reads high.
.param sel=0
.param flags=0
.csparam vlogic={vccd}
.csparam code={sel}
.csparam held={flags}

* No source here has a time point before 1 us, so the view alone decides whether
* what the logic sets at time 0 reaches its bridges.
Vvccd vccd 0 PWL(0 0 1u 0 11u {vccd})
Vsel1 sel1_source 0 {floor(sel/2)*vccd}
Rsel1 sel1_source sel1 1k
Vsel0 sel0_source 0 {(sel - 2*floor(sel/2))*vccd}
Rsel0 sel0_source sel0 1k
Vflags flags_source 0 {flags*vccd}
Ren flags_source en 1k
Rvin_ok flags_source vin_ok 1k
Rvout_ok flags_source vout_ok 1k
Rvccd_ok flags_source vccd_ok 1k
Vclk clock_source 0 PULSE(0 {(1 - flags)*vccd} 20u 5n 5n 1.66167u 3.33333u)
Rclk clock_source clk 100

Xseq vccd 0 clk en vin_ok vout_ok vccd_ok sel0 sel1 bias_en amp_en ilim_en tap0 tap1 tap2 pgood baulo_seq_cosim

.control
save v(bias_en) v(amp_en) v(ilim_en) v(tap0) v(tap1) v(tap2) v(pgood) v(xseq.unknown)
tran 0.1u 40u 0 0.1u

* expected level of each output as a fraction of VCCD
let tap_index = code
if code eq 3
  let tap_index = 0
end
let last = length(time) - 1
let error = 0
let index = 0
foreach node tap0 tap1 tap2
  let expected = 0
  if index eq tap_index
    let expected = 1
  end
  let deviation = abs(v($node)[last]/vlogic - expected)
  if deviation gt error
    let error = deviation
  end
  let index = index + 1
end
if held eq 0
  foreach node bias_en amp_en ilim_en pgood
    let deviation = abs(v($node)[last]/vlogic)
    if deviation gt error
      let error = deviation
    end
  end
end
let deviation = abs(v(xseq.unknown)[last]/vlogic - held)
if deviation gt error
  let error = deviation
end
let output_error_pct = error*100
print output_error_pct
.endc
.end
