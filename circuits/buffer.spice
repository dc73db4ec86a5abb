* buffer: the comparator decision down to 1.2 V for the controller, and OTP = cmp OR hold

* vdd is not used inside. The port stays so that every control cell has the same rails.
.subckt buffer vdd vdd_logic vss cmp hold otp cmp_logic

* 3.3 V input into an hv inverter on the logic rail
* Its PMOS turns off once cmp passes vdd_logic less one threshold, so a 3.3 V high draws no current.
xsense_n cmp_b cmp vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_p cmp_b cmp vdd_logic vdd_logic sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Decision to the controller
xlogic_n cmp_logic cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p cmp_logic cmp_b vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold inverted
xhold_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_p hold_b hold vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTP as NAND of both complements, sized for 100 fF of power-stage disable
xotp_na otp cmp_b stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xotp_nb stack hold_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xotp_pa otp cmp_b vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xotp_pb otp hold_b vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Estimated wire loads on the outputs, kit-free
cwire_otp otp vss 5f
cwire_cmp_logic cmp_logic vss 5f

.ends buffer
