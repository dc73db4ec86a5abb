* core_leakage: core start-up with full-array collector leakage, imbalanced either way, run at 160 C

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
xcore vdd 0 tap inp a mid c1 c2 c3 c4 g da db core
rinp inp tap 1k

* Comparator collectors through their cascodes into the comparator mirror, both sides diode-connected
xnc1 db vcas c1 0 sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
xnc2 da vcas c2 0 sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
vda da g 0
vdb db g 0

* Loop and start-up, with probes on the Q4 collector and the start-up's pull-down
xptat vdd 0 tap c3 c4p pg a a itrim ibias vcas ptat
vc4 c4p c4 0
xstartup vdd 0 pgs tap startup
vpg pgs pg 0

* Comparator terminations of the trim and bias legs
xntrim itrim itrim 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xnbias ibias ibias 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u

* R3 replica, same segments as the core's R3, across the same drop
vr3 r3top 0 dc 53.76m
xr3_0 r3top r3_1 0 rhigh w=2u l=48.039u b=0
xr3_1 r3_1 r3_2 0 rhigh w=2u l=48.039u b=0
xr3_2 r3_2 0 0 rhigh w=2u l=48.039u b=0

* RT replica, same segments as the core's RT
vrt rttop 0 dc 0.5
xrt_0 rttop rt_1 0 rhigh w=2u l=58.756u b=0
xrt_1 rt_1 rt_2 0 rhigh w=2u l=58.756u b=0
xrt_2 rt_2 rt_3 0 rhigh w=2u l=58.756u b=0
xrt_3 rt_3 rt_4 0 rhigh w=2u l=58.756u b=0
xrt_4 rt_4 rt_5 0 rhigh w=2u l=58.756u b=0
xrt_5 rt_5 rt_6 0 rhigh w=2u l=58.756u b=0
xrt_6 rt_6 rt_7 0 rhigh w=2u l=58.756u b=0
xrt_7 rt_7 rt_8 0 rhigh w=2u l=58.756u b=0
xrt_8 rt_8 rt_9 0 rhigh w=2u l=58.756u b=0
xrt_9 rt_9 rt_10 0 rhigh w=2u l=58.756u b=0
xrt_10 rt_10 rt_11 0 rhigh w=2u l=58.756u b=0
xrt_11 rt_11 rt_12 0 rhigh w=2u l=58.756u b=0
xrt_12 rt_12 0 0 rhigh w=2u l=58.756u b=0

* Thermal voltage at the run temperature
bvt vt 0 v=8.617333e-5*(temper+273.15)


* Full arrays: 320 more junctions on each core collector node, so each carries 384
xfull3_0 leak3 0 leak_row
xfull3_1 leak3 0 leak_row
xfull3_2 leak3 0 leak_row
xfull3_3 leak3 0 leak_row
xfull3_4 leak3 0 leak_row
xfull3_5 leak3 0 leak_row
xfull3_6 leak3 0 leak_row
xfull3_7 leak3 0 leak_row
xfull3_8 leak3 0 leak_row
xfull3_9 leak3 0 leak_row
xfull3_10 leak3 0 leak_row
xfull3_11 leak3 0 leak_row
xfull3_12 leak3 0 leak_row
xfull3_13 leak3 0 leak_row
xfull3_14 leak3 0 leak_row
xfull3_15 leak3 0 leak_row
xfull3_16 leak3 0 leak_row
xfull3_17 leak3 0 leak_row
xfull3_18 leak3 0 leak_row
xfull3_19 leak3 0 leak_row
xfull3_20 leak3 0 leak_row
xfull3_21 leak3 0 leak_row
xfull3_22 leak3 0 leak_row
xfull3_23 leak3 0 leak_row
xfull3_24 leak3 0 leak_row
xfull3_25 leak3 0 leak_row
xfull3_26 leak3 0 leak_row
xfull3_27 leak3 0 leak_row
xfull3_28 leak3 0 leak_row
xfull3_29 leak3 0 leak_row
xfull3_30 leak3 0 leak_row
xfull3_31 leak3 0 leak_row
xfull3_32 leak3 0 leak_row
xfull3_33 leak3 0 leak_row
xfull3_34 leak3 0 leak_row
xfull3_35 leak3 0 leak_row
xfull3_36 leak3 0 leak_row
xfull3_37 leak3 0 leak_row
xfull3_38 leak3 0 leak_row
xfull3_39 leak3 0 leak_row
xfull4_0 leak4 0 leak_row
xfull4_1 leak4 0 leak_row
xfull4_2 leak4 0 leak_row
xfull4_3 leak4 0 leak_row
xfull4_4 leak4 0 leak_row
xfull4_5 leak4 0 leak_row
xfull4_6 leak4 0 leak_row
xfull4_7 leak4 0 leak_row
xfull4_8 leak4 0 leak_row
xfull4_9 leak4 0 leak_row
xfull4_10 leak4 0 leak_row
xfull4_11 leak4 0 leak_row
xfull4_12 leak4 0 leak_row
xfull4_13 leak4 0 leak_row
xfull4_14 leak4 0 leak_row
xfull4_15 leak4 0 leak_row
xfull4_16 leak4 0 leak_row
xfull4_17 leak4 0 leak_row
xfull4_18 leak4 0 leak_row
xfull4_19 leak4 0 leak_row
xfull4_20 leak4 0 leak_row
xfull4_21 leak4 0 leak_row
xfull4_22 leak4 0 leak_row
xfull4_23 leak4 0 leak_row
xfull4_24 leak4 0 leak_row
xfull4_25 leak4 0 leak_row
xfull4_26 leak4 0 leak_row
xfull4_27 leak4 0 leak_row
xfull4_28 leak4 0 leak_row
xfull4_29 leak4 0 leak_row
xfull4_30 leak4 0 leak_row
xfull4_31 leak4 0 leak_row
xfull4_32 leak4 0 leak_row
xfull4_33 leak4 0 leak_row
xfull4_34 leak4 0 leak_row
xfull4_35 leak4 0 leak_row
xfull4_36 leak4 0 leak_row
xfull4_37 leak4 0 leak_row
xfull4_38 leak4 0 leak_row
xfull4_39 leak4 0 leak_row

* Imbalance: 40 more junctions (10% of 384), on c3 in one run and on c4 in the other
xextra_0 leakx 0 leak_row
xextra_1 leakx 0 leak_row
xextra_2 leakx 0 leak_row
xextra_3 leakx 0 leak_row
xextra_4 leakx 0 leak_row

* Bench connections that each run sets to a wire (1 ohm) or an open (1 Tohm)
rfull3 leak3 c3 1
rfull4 leak4 c4 1
rextra3 leakx c3 1
rextra4 leakx c4 1e12

.control
set num_threads=1
option noinit
save v(xcore.ecore) i(vrt) i(vr3) i(vpg) v(vt)

* Reference: the core's own junctions only
alter rfull3 = 1e12
alter rfull4 = 1e12
alter rextra3 = 1e12
alter rextra4 = 1e12
tran 20n 200u
let last = length(time) - 1
let rt = 0.5 / abs(i(vrt)[last])
let icore = v(xcore.ecore) / (2 * rt)
let ifinal = icore[last]
let band = abs(icore / ifinal - 1)
meas tran tout when band=0.01 cross=last
let r3 = 53.76m / abs(i(vr3)[last])
let iideal = v(vt)[last] * ln(8) / r3
set none_current = "$&ifinal"
set none_ideal = "$&iideal"
set none_settle = "$&tout"

* Full arrays with the extra junctions on c3
alter rfull3 = 1
alter rfull4 = 1
alter rextra3 = 1
tran 20n 200u
let last = length(time) - 1
let rt = 0.5 / abs(i(vrt)[last])
let icore = v(xcore.ecore) / (2 * rt)
let ifinal = icore[last]
let band = abs(icore / ifinal - 1)
meas tran tout when band=0.01 cross=last
let residual = abs(i(vpg)[last]) / ifinal
set c3_current = "$&ifinal"
set c3_settle = "$&tout"
set c3_residual = "$&residual"

* Full arrays with the extra junctions on c4
alter rextra3 = 1e12
alter rextra4 = 1
tran 20n 200u
let last = length(time) - 1
let rt = 0.5 / abs(i(vrt)[last])
let icore = v(xcore.ecore) / (2 * rt)
let ifinal = icore[last]
let band = abs(icore / ifinal - 1)
meas tran tout when band=0.01 cross=last
let residual = abs(i(vpg)[last]) / ifinal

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
