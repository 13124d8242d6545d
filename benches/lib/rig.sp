* baulo_analog between the source model, its load and DC control pins
.subckt baulo_rig VIN VOUT SENSE vset=2.5 vpin=4.0 iload=5m esr=50m rsrc=75 ripple=50m acmag=0
+ tramp=0 vstart=0 tfall=0 vfall=0 tfallstart=100u
+ bias=1 amp=1 ilim=0 vccd=1.8 vref=1.2

* supply, reference and the current into the macro
Xsource pin 0 baulo_source vpin={vpin} rsrc={rsrc} iload={iload} ripple={ripple} acmag={acmag}
+ tramp={tramp} vstart={vstart} tfall={tfall} vfall={vfall} tfallstart={tfallstart}
Viin pin VIN 0
Vvccd vccd 0 {vccd}
Vref vref_source 0 {vref}
Rref vref_source vref 1k

Xdut VIN VOUT SENSE vref vccd 0 bias_en amp_en ilim_en tap0 tap1 tap2 vin_ok vout_ok vccd_ok baulo_analog
Xload VOUT 0 baulo_load vset={vset} iload={iload} esr={esr}

* control pins through 1 kOhm, tap from the setting
Vbias bias_source 0 {bias*vccd}
Rbias bias_source bias_en 1k
Vamp amp_source 0 {amp*vccd}
Ramp amp_source amp_en 1k
Vilim ilim_source 0 {ilim*vccd}
Rilim ilim_source ilim_en 1k
Vtap0 tap0_source 0 {vset < 2 ? vccd : 0}
Rtap0 tap0_source tap0 1k
Vtap1 tap1_source 0 {(vset > 2) && (vset < 3) ? vccd : 0}
Rtap1 tap1_source tap1 1k
Vtap2 tap2_source 0 {vset > 3 ? vccd : 0}
Rtap2 tap2_source tap2 1k

* starting guess for Newton; every bench still checks the state it lands in
.nodeset v(VOUT)={amp*vset}
.ends baulo_rig
