* startup: pulls the mirror gate and the cascode gate down until the core's base node rises

.subckt startup vdd vss pg pcas tap

* Pull-up, about 30 nA: a 1 mm channel with its gate on vss, so nothing couples the supply ramp into tap
xmpu0 k1 vss vdd vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu1 k2 vss k1 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu2 k3 vss k2 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu3 k4 vss k3 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu4 k5 vss k4 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu5 k6 vss k5 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu6 k7 vss k6 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu7 k8 vss k7 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu8 k9 vss k8 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpu9 kick vss k9 vdd sg13_hv_pmos w=0.3u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* The pull-up is too slow for a 10 us ramp, so a capacitor to vdd lifts the kick node with the supply
xcup vdd kick cap_cmim w=12u l=12u

* Chain nodes follow the ramp too. Left floating, they swing far below vss in a transient and stop it.
xck1 vdd k1 cap_cmim w=5u l=5u
xck2 vdd k2 cap_cmim w=5u l=5u
xck3 vdd k3 cap_cmim w=5u l=5u
xck4 vdd k4 cap_cmim w=5u l=5u
xck5 vdd k5 cap_cmim w=5u l=5u
xck6 vdd k6 cap_cmim w=5u l=5u
xck7 vdd k7 cap_cmim w=5u l=5u
xck8 vdd k8 cap_cmim w=5u l=5u
xck9 vdd k9 cap_cmim w=5u l=5u

* Sense on tap, and the pull-down on the mirror gate
xmse kick tap vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmpd pg kick vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* The cascode gate's diode takes its current from the loop, so with no current it sits at the
* rail and holds the cascodes off. The same kick pulls it down.
xmpdc pcas kick vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Wire load estimates on the ports, kit-free
cpg pg vss 5f
cpcas pcas vss 5f
ctap tap vss 5f

.ends startup
