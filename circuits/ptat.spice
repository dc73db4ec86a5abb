* ptat: PTAT loop around the core pair, its cascodes, mirror copies and bias lines

.subckt ptat vdd vss tap c3 c4 pg ia ibret itrim ibias vcas

* Collector cascodes, size shared with the comparator's pair
xn3 pcas vcas c3 vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
xn4 drive vcas c4 vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u

* Mirror input on the Q3 side
* Rb between the two gates gives the low-voltage cascode bias at no extra current.
xm1 s1 pg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xm1c pg pcas s1 vdd sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
xrb pg pcas vss rhigh w=1u l=352.94u b=0

* Mirror output on the Q4 side, the loop's high-impedance node
xm2 s2 pg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xm2c drive pcas s2 vdd sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u

* Compensation, the dominant pole
xcc drive vss cap_cmim w=36.5u l=36.5u

* Tap driver and its sink, which also takes the cascode-gate leg
xmf vdd drive tap vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
xms tap nb vss vss sg13_hv_nmos w=10u l=4u ng=5 as=5p ad=5p ps=25u pd=25u

* Ladder, trim and bias legs
xm3 s3 pg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xm3c ia pcas s3 vdd sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
xm4 s4 pg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xm4c itrim pcas s4 vdd sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
xm5 s5 pg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xm5c ibias pcas s5 vdd sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u

* Cascode gate: I/2 through a diode and Rv onto tap, so the collectors sit a PTAT drop above the bases
xmv vcas pg vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=1p ad=1p ps=5u pd=5u
xmd vcas vcas sv vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
xrv sv tap vss rhigh w=1u l=847.06u b=0
* Decoupling: without it the cascodes charging the collector capacitance ring with the follower near 1 MHz
xcv vcas vss cap_cmim w=18.3u l=18.3u

* Base-current replica: one unit at Q4's density and collector voltage, its base current times 16 into ibret
* The long narrow mirror keeps the diode's VSG above 6 VT at a few hundred picoamps.
xmr nc pg vdd vdd sg13_hv_pmos w=1u l=16u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xnr nc vcas cr vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
xqr cr br nb vss npn13G2 Nx=1 selft=0
xmnb nb nb vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
xmfr pr nc br vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
* The follower runs at the base current alone, so the replica's loop has two slow poles.
* This capacitor diode-connects the replica at high frequency and damps that loop.
xcm nc br cap_cmim w=11.5u l=11.5u
xmpr pr pr vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpo ibret pr vdd vdd sg13_hv_pmos w=4.8u l=10u ng=16 as=2.4p ad=2.4p ps=10.6u pd=10.6u

* Wire load estimates on the ports, kit-free
ctap tap vss 5f
cc3 c3 vss 5f
cc4 c4 vss 5f
cpg pg vss 5f
cia ia vss 5f
cibret ibret vss 5f
citrim itrim vss 5f
cibias ibias vss 5f
cvcas vcas vss 5f

.ends ptat
