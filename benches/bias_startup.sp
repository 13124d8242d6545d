* Baulo bias start-up from the enable edge, VIN already up
* The run starts from the operating point with the enable low. The bias lines
* load the real amplifier, inputs tied, and the real gate follower. The
* reference current is read as its copy out of ILIM_BIAS (two core units),
* since the bias and the amplifier share one supply pin in the drawn core.

* supply
VSUP vin 0 {vdd}

* enable edge, as from a level shifter
VEN en_src 0 pwl(0 0 1u 0 1.01u {vdd})
REN en_src en_h 1k
VENB enb_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
RENB enb_src en_hb 1k

* core and the follower on its bias lines
VVREF ref 0 {vref}
XCORE vin 0 ref ref eaout en_h en_hb vin 0 vbp vbpc vbnc ilim baulo_core
VMI ilim ilim_load 0
RILIM ilim_load 0 100k
XBUF vin 0 eaout gate vbp baulo_buf
CGATE gate 0 6p

.control
set num_threads=1
save vmi#branch en_h xcore.xbias.st vbp
tran 10n 60u 0 20n
let ib = i(vmi) * 1e6
meas tran ioff find ib at=0.9u
meas tran ifin avg ib from=50u to=60u
meas tran iearly avg ib from=40u to=50u
let ioffv = ioff
let ifinv = ifin
let drift = abs(iearly - ifin)
let vst = v(xcore.xbias.st)
meas tran stend find vst at=60u
print ioffv ifinv drift stend
let ok = (ioffv lt 0.05) & (ifinv gt 2) & (ifinv lt 15) & (drift lt 0.01 * ifinv)
if ok = 0
  echo error: reference on while disabled, or final current out of range
  quit 1
end

* last entry into the 10% band
let band = abs(ib - ifinv) - 0.1 * ifinv
let tset = -1
meas tran tset when band = 0 cross=last
let tsetv = tset
if tsetv gt 1u
  let settle = (tsetv - 1u) * 1e6
  echo settle_us = $&settle
else
  echo error: no entry into the band found
end
echo i_off_ua = $&ioffv
echo i_ref_ua = $&ifinv
.endc
.end
