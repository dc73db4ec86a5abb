* comparator: input mux, cascodes, swap, trim, bleed, gain stages and outputs around the core's pair and mirror

.subckt comparator vdd vss a tap inp c1 c2 g da db cal swap trim0 trim1 trim2 trim3 trim4
+ vcas itrim ibias cmp cmp_b

* Junction areas are single-row estimates, w times 0.34 um on each side.

* Input mux, tap while calibrating and A in operation
xmux_tap inp cal tap vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmux_a inp cal_b a vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cascodes, sized as the PTAT core's, Q2's side is the mirror diode g
xcas1 d1 vcas c1 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcas2 g vcas c2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Swap switches, MA to the diode and MB to the output while swap is low
xswap_ag da swap g vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_bd db swap d1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_ad da swap_b d1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_bg db swap_b g vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Trim reference, itrim / 16 into a 12-unit PMOS diode, so a unit finger carries I / 192
* With 8-unit pairs, 14 codes of 5 mV at 140 C cover 4 sigma of the pair's offset (52 mV) and the tap's distance.
xtrim_diode itrim itrim vss vss sg13_hv_nmos w=16u l=4u ng=16 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xtrim_sink tref itrim vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrim_ref tref tref vdd vdd sg13_hv_pmos w=12u l=4u ng=12 as=4.08p ad=4.08p ps=24.7u pd=24.7u

* Fixed 16 units beside MA, its switch always on to match the binary fingers
xfix ffix tref vdd vdd sg13_hv_pmos w=16u l=4u ng=16 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xfix_sw ffix vss da vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Binary fingers beside MB, 1 to 16 units
xbit0 f0 tref vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit1 f1 tref vdd vdd sg13_hv_pmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbit2 f2 tref vdd vdd sg13_hv_pmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbit3 f3 tref vdd vdd sg13_hv_pmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xbit4 f4 tref vdd vdd sg13_hv_pmos w=16u l=4u ng=16 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbit0_sw f0 trim_b0 db vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit1_sw f1 trim_b1 db vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit2_sw f2 trim_b2 db vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit3_sw f3 trim_b3 db vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit4_sw f4 trim_b4 db vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* A quarter unit into the diode node while calibrating. Both searches end on the code below
* their balance, and this moves the straight balance up and the swapped one down by a quarter
* step, so 16 + (s - w)/2 is centred on the pair's offset instead of a quarter step below it.
xquarter fq tref vdd vdd sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xquarter_sw fq cal_b g vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bleed, one unit out of the diode node, so a starved pair reads cool
xbleed_src bleed tref vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbleed_diode bleed bleed vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbleed_sink g bleed vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output load of the first stage. No current flows at balance (d1 = g), and it
* holds d1 within about 0.2 V of g over the whole trim range, so the node never
* saturates and recovers from a large overdrive in about a microsecond.
xload_0 d1 load_1 vss rhigh w=0.5u l=338.2u b=0
xload_1 load_1 load_2 vss rhigh w=0.5u l=338.2u b=0
xload_2 load_2 load_3 vss rhigh w=0.5u l=338.2u b=0
xload_3 load_3 load_4 vss rhigh w=0.5u l=338.2u b=0
xload_4 load_4 load_5 vss rhigh w=0.5u l=338.2u b=0
xload_5 load_5 load_6 vss rhigh w=0.5u l=338.2u b=0
xload_6 load_6 load_7 vss rhigh w=0.5u l=338.2u b=0
xload_7 load_7 g vss rhigh w=0.5u l=338.2u b=0

* Bias from ibias, 8 units of I / 8
xbias_diode ibias ibias vss vss sg13_hv_nmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* Second stage, a pair between d1 and the mirror diode g, so that it decides at mirror balance
xs2_tail t2 ibias vss vss sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2_in o2d d1 t2 vss sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2_ref o2 g t2 vss sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2_diode o2d o2d vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2_load o2 o2d vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Third stage, sized as the load with half the tail current, high when hot
xs3_up o3 o2 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3_down o3 ibias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output inverters, the first one long to limit its crossover current
xout_b_p cmp_b o3 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_b_n cmp_b o3 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_p cmp cmp_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_n cmp cmp_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Control complements
xinv_cal_p cal_b cal vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_cal_n cal_b cal vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_swap_p swap_b swap vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_swap_n swap_b swap vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_t0_p trim_b0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_t0_n trim_b0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_t1_p trim_b1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_t1_n trim_b1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_t2_p trim_b2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_t2_n trim_b2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_t3_p trim_b3 trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_t3_n trim_b3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_t4_p trim_b4 trim4 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_t4_n trim_b4 trim4 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wire load estimates on the nets that leave the cell, until there is a layout
cwire_a a vss 2f
cwire_tap tap vss 2f
cwire_inp inp vss 3f
cwire_c1 c1 vss 2f
cwire_c2 c2 vss 2f
cwire_g g vss 3f
cwire_da da vss 2f
cwire_db db vss 2f
cwire_vcas vcas vss 2f
cwire_itrim itrim vss 2f
cwire_ibias ibias vss 2f
cwire_cmp cmp vss 3f
cwire_cmp_b cmp_b vss 3f

.ends comparator
