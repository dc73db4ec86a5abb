* core_leakage: core start-up with the collector leakage of the full arrays, imbalanced either way, run at 160 C

* A row of eight dummy units, base and emitter on vss as the core's own dummies
.subckt leak_row c vss
xq0 c vss vss vss npn13G2 Nx=1 selft=0
xq1 c vss vss vss npn13G2 Nx=1 selft=0
xq2 c vss vss vss npn13G2 Nx=1 selft=0
xq3 c vss vss vss npn13G2 Nx=1 selft=0
xq4 c vss vss vss npn13G2 Nx=1 selft=0
xq5 c vss vss vss npn13G2 Nx=1 selft=0
xq6 c vss vss vss npn13G2 Nx=1 selft=0
xq7 c vss vss vss npn13G2 Nx=1 selft=0
.ends leak_row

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


* Imbalance: 40 more junctions (10% of the 384 on each core collector), on c3 in one run and on c4 in the other
xextra_0 leakx 0 leak_row
xextra_1 leakx 0 leak_row
xextra_2 leakx 0 leak_row
xextra_3 leakx 0 leak_row
xextra_4 leakx 0 leak_row

* Bench connections that each run sets to a wire (1 ohm) or an open (1 Tohm)
rextra3 leakx c3 1
rextra4 leakx c4 1e12

* KLU is faster here, and the ramp starts from a dead circuit that needs no operating-point stepping
.option klu

.control
set num_threads=1
option noinit
save v(xcore.ecore) i(vunit) i(vpg) i(vpcas) v(vt)

* Reference: the core's own junctions, 384 on each collector
alter rextra3 = 1e12
alter rextra4 = 1e12
tran 20n 200u
let last = length(time) - 1
let rt = 11 * 0.1 / abs(i(vunit)[last])
let icore = v(xcore.ecore) / (2 * rt)
let ifinal = icore[last]
let band = abs(icore / ifinal - 1)
meas tran tout when band=0.01 cross=last
let r3 = 2 * 0.1 / abs(i(vunit)[last])
let iideal = v(vt)[last] * ln(8) / r3
set none_current = "$&ifinal"
set none_ideal = "$&iideal"
set none_settle = "$&tout"

* Extra junctions on c3
alter rextra3 = 1
tran 20n 200u
let last = length(time) - 1
let rt = 11 * 0.1 / abs(i(vunit)[last])
let icore = v(xcore.ecore) / (2 * rt)
let ifinal = icore[last]
let band = abs(icore / ifinal - 1)
meas tran tout when band=0.01 cross=last
let residual = (abs(i(vpg)[last]) + abs(i(vpcas)[last])) / ifinal
set c3_current = "$&ifinal"
set c3_settle = "$&tout"
set c3_residual = "$&residual"

* Extra junctions on c4
alter rextra3 = 1e12
alter rextra4 = 1
tran 20n 200u
let last = length(time) - 1
let rt = 11 * 0.1 / abs(i(vunit)[last])
let icore = v(xcore.ecore) / (2 * rt)
let ifinal = icore[last]
let band = abs(icore / ifinal - 1)
meas tran tout when band=0.01 cross=last
let residual = (abs(i(vpg)[last]) + abs(i(vpcas)[last])) / ifinal

* Errors against the reference run, so that they hold the leakage's share alone
let leak_none_current_ua = $none_current * 1e6
let leak_none_error_pct = 100 * ($none_current / $none_ideal - 1)
let leak_none_settle_us = $none_settle * 1e6
let leak_c3_error_pct = 100 * ($c3_current / $none_current - 1)
let leak_c3_settle_us = $c3_settle * 1e6
let leak_c3_residual_pct = 100 * $c3_residual
let leak_c4_error_pct = 100 * (ifinal / $none_current - 1)
let leak_c4_settle_us = tout * 1e6
let leak_c4_residual_pct = 100 * residual
print leak_none_current_ua leak_none_error_pct leak_none_settle_us
print leak_c3_error_pct leak_c3_settle_us leak_c3_residual_pct
print leak_c4_error_pct leak_c4_settle_us leak_c4_residual_pct
.endc

.end
