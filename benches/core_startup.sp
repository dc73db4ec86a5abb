* core_startup: PTAT core, loop and start-up from a 10 us supply ramp

* Supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

* Core with the comparator pair on tap, as during calibration
xcore vdd 0 tap inp a mid c1 c2 c3 c4 g da db pg s1 s2 s3 core
rinp inp tap 1k

* Comparator collectors through their cascodes into the comparator mirror, both sides diode-connected
xnc1 db vcas c1 0 sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
xnc2 da vcas c2 0 sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
vda da g 0
vdb db g 0

* Loop and start-up, with probes on the Q4 collector and the start-up's pull-down
xptat vdd 0 tap c3 c4p pg pcas s1 s2 s3 a a itrim ibias vcas ptat
vc4 c4p c4 0
xstartup vdd 0 pgs pcass tap startup
vpcas pcass pcas 0
vpg pgs pg 0

* Comparator terminations of the trim and bias legs
xntrim itrim itrim 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xnbias ibias ibias 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u

* One unit segment of the ratio resistors: R3 is 2 units and RT 11, all from the same unit
vunit unittop 0 dc 0.1
xunit unittop 0 0 rhigh w=3u l=69.6u b=0

* Thermal voltage at the run temperature
bvt vt 0 v=8.617333e-5*(temper+273.15)

* KLU is faster here, and the ramp starts from a dead circuit that needs no operating-point stepping
.option klu

.control
set num_threads=1
tran 20n 200u
let last = length(time) - 1

* Core current per side from the common emitter, free of collector leakage
let rt = 11 * 0.1 / abs(i(vunit)[last])
let icore = v(xcore.ecore) / (2 * rt)
let ifinal = icore[last]
let band = abs(icore / ifinal - 1)
meas tran tout when band=0.01 cross=last
let settle_us = tout * 1e6

* Start-up current left after release
let residual_pct = 100 * (abs(i(vpg)[last]) + abs(i(vpcas)[last])) / ifinal

* Against VT ln8 / R3
let r3 = 2 * 0.1 / abs(i(vunit)[last])
let iideal = v(vt)[last] * ln(8) / r3
let current_error_pct = 100 * (ifinal / iideal - 1)
let core_current_ua = ifinal * 1e6
let collector_current_ua = i(vc4)[last] * 1e6
print settle_us residual_pct current_error_pct core_current_ua collector_current_ua
.endc

.end
