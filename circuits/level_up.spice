* level_up: one 1.2 V control up to the 3.3 V rail, same polarity, no static current

.subckt level_up vdd vdd_logic vss in out

* Input inverter on the logic rail
xinv_n in_b in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_p in_b in vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Pull-downs, wide because their gates see only 1.08 V at ss and -40 C
xpull_n x in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpull_nb x_b in_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cross-coupled loads, narrow and long so the pull-downs win against a full 3.6 V drive
xload_p x x_b vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_pb x_b x vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output inverter for 20 fF of switch gates
xout_n out x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_p out x vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Estimated wire load on the output, kit-free
cwire_out out vss 5f

.ends level_up
