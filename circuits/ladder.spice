* ladder: the R5 switch, closed while cool or while the controller holds

.subckt ladder vss mid cmp_b hold

* Switch on cmp_b: 10 um keeps Ron near 0.4 kohm, 0.03 % of R4, about 0.1 C of trip
xswitch mid cmp_b vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=2.4p ad=1.2p ps=14.4u pd=7.2u

* Switch on hold: forces Apply to settle against the 140 C threshold
xhold mid hold vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=2.4p ad=1.2p ps=14.4u pd=7.2u

* Wire load, estimated from a 40 um run to the core
cmid mid vss 4f

.ends ladder
