* rectifier and step-down stage as seen from the VIN pin
.subckt baulo_source VIN VSS vpin=4.0 rsrc=75 iload=5m ripple=50m acmag=0 tramp=0 vstart=0 tfall=0 vfall=0 tfallstart=100u tdip=0 ddip=250u tdelay=0

* ripple amplitude at the source that leaves ripple peak-to-peak at the pin
.param xfilter = {1/(2*3.14159265*50k*4.7u)}
.param zfilter = {sqrt(0.02*0.02 + xfilter*xfilter)}
.param ztotal = {sqrt((rsrc + 0.02)*(rsrc + 0.02) + xfilter*xfilter)}
.param amplitude = {ripple/2*ztotal/zfilter}

* source raised by the load's drop, so the pin sits at vpin in regulation
Vstep step VSS DC {vpin + rsrc*iload} AC {acmag} SIN({vpin + rsrc*iload} {amplitude} 50k)

* optional start from vstart, held for tdelay, then rising linearly over tramp
Vramp ramped step PWL(0 {(tramp > 0 ? 1 : 0)*(vstart - vpin - rsrc*iload)} {tdelay + 1n} {(tramp > 0 ? 1 : 0)*(vstart - vpin - rsrc*iload)}
+ {tdelay + max(tramp, 2n)} 0)

* optional slow fall by vfall over tfall, from tfallstart, for quasi-static sweeps
Vfall falling ramped PWL(0 0 {tfallstart} 0 {tfallstart + max(tfall, 1n)} {(tfall > 0 ? 1 : 0)*(0 - vfall)})

* optional collapse of the source to 0 V for ddip from tdip, the coupler losing its field
Vdip dipped falling PWL(0 0 {max(tdip, 1n)} 0 {max(tdip, 1n) + 1u} {(tdip > 0 ? 1 : 0)*(0 - vpin - rsrc*iload)}
+ {max(tdip, 1n) + ddip} {(tdip > 0 ? 1 : 0)*(0 - vpin - rsrc*iload)} {max(tdip, 1n) + ddip + 1u} 0)
Rsource dipped VIN {rsrc}

* input filter, 4.7 uF with 20 mOhm ESR
Cfilter VIN filter 4.7u
Rfilter filter VSS 20m
.ends baulo_source
