albedo comparator bias start-up from a zero start
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_bias.spice
.include ../build/xschem/albedo_preamp.spice

* supply ramps from zero in 1 us
vsupply vdda 0 pwl(0 0 1u {vdd})
vcm vcm_source 0 0.75
rcm vcm_source vcm 50

xbias vbn vcmi vdda 0 albedo_bias
xpre1 vcm vcm vdda vbn vcmi midp midn vdda 0 albedo_preamp
xpre2 midp midn vdda vbn vcmi latp latn vdda 0 albedo_preamp
* latch input pair
clatp latp 0 60f
clatn latn 0 60f

* copy of a preamp tail reads the bias current
vprobe probe 0 0.9
xprobe probe vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0

.control
set num_threads=1
save vbn vcmi vprobe#branch
tran 2n 4u uic
let ibias = -i(vprobe)
meas tran ibias_final find ibias at=4u
let error = abs(ibias/ibias_final - 1)
meas tran settle when error=0.01 cross=last
let settle_us = settle*1e6
let ibias_ua = ibias_final*1e6
echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"
.endc
.end
