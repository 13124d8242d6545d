Baulo gate-drive headroom at the ripple trough, 5 mA
.include benches/lib/source.sp
.include benches/lib/load.sp
.include benches/lib/rig.sp
.include spice/baulo_analog.sp

* starting guess for Newton, from make build, under the schematic's node names:
* the device margins below need the schematic's instance names, so this bench
* runs with --schematic
.include build/nodeset/analog_schematic.sp

.param vset=2.5
.csparam vset={vset}

Xrig vin vout vout baulo_rig vset={vset} vpin=2.975 iload=5m ripple=0 vccd={vccd} vref={vref}

* |VDS| - |VDSAT| of each device in the gate-drive stack, smallest first
.control
op
if abs(v(vout)/vset - 1) gt 0.05
  echo "error: VOUT $&v(vout) V is more than 5% from the setting at VIN 2.975 V"
else
  let headroom_mv = 1e6
  foreach device xpass.xp1.msky130_fd_pr__pfet_g5v0d10v5 xbuf.xmf.msky130_fd_pr__pfet_g5v0d10v5 xbuf.xmfs.msky130_fd_pr__pfet_g5v0d10v5 xcore.xea.xmsb.msky130_fd_pr__nfet_g5v0d10v5 xcore.xea.xmcb.msky130_fd_pr__nfet_g5v0d10v5 xcore.xea.xmpcb.msky130_fd_pr__pfet_g5v0d10v5
    let margin = (abs(@m.xrig.xdut.{$device}[vds]) - abs(@m.xrig.xdut.{$device}[vdsat]))*1000
    echo "margin of $device: $&margin mV"
    if margin lt headroom_mv
      let headroom_mv = margin
    end
  end
  print headroom_mv
end
.endc
.end
