* ptat: PTAT loop around the core pair, its cascodes, bias legs and the base-current return

.subckt ptat vdd vss tap c3 c4 pg pcas s1 s2 s3 ia ibret itrim ibias vcas

* Collector cascodes, sized for I plus the collectors' leakage, about 4 uA at 175 C
xn3 pg vcas c3 vss sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u pd=9u
xn4 drive vcas c4 vss sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u pd=9u

* Mirror cascodes over the core's matched legs, wide so that their VSG sits well below the legs'
xm1c pg pcas s1 vdd sg13_hv_pmos w=20u l=2u ng=2 as=5p ad=5p ps=22u pd=22u
xm2c drive pcas s2 vdd sg13_hv_pmos w=20u l=2u ng=2 as=5p ad=5p ps=22u pd=22u
xm3c ia pcas s3 vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u

* Cascode gate: a long diode at I/8 in strong inversion, so its VSG grows with the legs' current
* as the legs' source drop does, and the leakage of a hot core does not squeeze the mirror.
xmpc pcas pcas vdd vdd sg13_hv_pmos w=1u l=28u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmpcs pcas nbias vss vss sg13_hv_nmos w=2u l=8u ng=1 as=1p ad=1p ps=5u pd=5u

* Bias legs from pg. Each has the core unit's current density and source drop (unit: 40/20 with
* 256k of rppd at I/2), so their ratios to I hold over temperature. Resistors near vdd lie over
* the well at vdd, as over the substrate the kit's model warns at every iteration.
* nbias: I/8 into an NMOS diode for the sinks
xm6 dnb pg sm6 vdd sg13_hv_pmos w=10u l=20u ng=1 as=5p ad=5p ps=21u pd=21u
xrm6 vdd sm6 vdd rppd w=0.5u l=1970u b=0
xm6c nbias pcas dnb vdd sg13_hv_pmos w=5u l=2u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
xmnb nbias nbias vss vss sg13_hv_nmos w=2u l=8u ng=1 as=1p ad=1p ps=5u pd=5u

* Trim reference and comparator bias, I/4 each
xm4 d4 pg sm4 vdd sg13_hv_pmos w=20u l=20u ng=1 as=10p ad=10p ps=41u pd=41u
xrm4 vdd sm4 vdd rppd w=0.5u l=985u b=0
xm4c itrim pcas d4 vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u
xm5 d5 pg sm5 vdd sg13_hv_pmos w=20u l=20u ng=1 as=10p ad=10p ps=41u pd=41u
xrm5 vdd sm5 vdd rppd w=0.5u l=985u b=0
xm5c ibias pcas d5 vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u

* Cascode gate of the collectors: I/4 through a diode at N3's current density and Rv onto tap,
* so the collectors sit VBE plus about 0.1 V above the emitters.
xmv dv pg smv vdd sg13_hv_pmos w=20u l=20u ng=1 as=10p ad=10p ps=41u pd=41u
xrmv vdd smv vdd rppd w=0.5u l=985u b=0
xmvc vcas pcas dv vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u
xmd vcas vcas sv vss sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xrv sv tap vss rhigh w=0.5u l=120u b=0
* Decoupling: without it the cascodes charging the collector capacitance ring with the follower near 1 MHz
xcv vcas vss cap_cmim w=18.3u l=18.3u

* Compensation, the dominant pole
xcc drive vss cap_cmim w=36.5u l=36.5u

* Tap driver and its sink. The sink takes 0.6 I against the I/4 that the vcas leg returns into
* tap, so the follower keeps at least 0.3 I beyond the base currents it supplies.
xmf vdd drive tap vss sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u pd=9u
xms tap nbias vss vss sg13_hv_nmos w=10u l=8u ng=5 as=5p ad=5p ps=25u pd=25u

* Base-current replica: two units at Q4's current per unit (I/24) and collector voltage.
* Their base current times 16 is the comparator pair's, 2 n1 units at Q4's density, into ibret.
* The long narrow mirror keeps the diode's VSG above 6 VT at a few tens of nanoamps.
xmr dr pg smr vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xrmr vdd smr vdd rhigh w=0.5u l=1400u b=0
xmrc nc pcas dr vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* dr sits between two devices that are off at the start of the ramp, with only their junctions on it,
* and swung away in the power-up run at ss, 3.6 V and -40 C. A small MIM to vdd makes it follow the ramp.
xcdr vdd dr cap_cmim w=5u l=5u
xnr nc vcas cr vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
xqr0 cr br nb vss npn13G2 Nx=1 selft=0
xqr1 cr br nb vss npn13G2 Nx=1 selft=0
xmrnb nb nb vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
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
cpcas pcas vss 5f
cs1 s1 vss 5f
cs2 s2 vss 5f
cs3 s3 vss 5f
cia ia vss 5f
cibret ibret vss 5f
citrim itrim vss 5f
cibias ibias vss 5f
cvcas vcas vss 5f

.ends ptat
