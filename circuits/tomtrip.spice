* tomtrip top level: the analog blocks between the 3.3 V rail and the 1.2 V controller

.subckt tomtrip vdd vdd_logic vss trim0 trim1 trim2 trim3 trim4 swap cal hold otp cmp_logic

* Matched array: both pairs, ratio resistors, PTAT mirror legs, comparator mirror
xcore vdd vss tap inp a mid c1 c2 c3 c4 g da db pg s1 s2 s3 core

* PTAT loop, its bias outputs and the start-up
* The ladder leg and the base-current return both feed node A
xptat vdd vss tap c3 c4 pg pcas s1 s2 s3 a a itrim ibias vcas ptat
xstartup vdd vss pg pcas tap startup

* Comparator and the R5 switch
xcomparator vdd vss a tap inp c1 c2 g da db cal_h swap_h trim0_h trim1_h trim2_h trim3_h trim4_h
+ vcas itrim ibias cmp cmp_b comparator
xladder vss mid cmp_b hold_h ladder

* Controls up to 3.3 V
xup_trim0 vdd vdd_logic vss trim0 trim0_h level_up
xup_trim1 vdd vdd_logic vss trim1 trim1_h level_up
xup_trim2 vdd vdd_logic vss trim2 trim2_h level_up
xup_trim3 vdd vdd_logic vss trim3 trim3_h level_up
xup_trim4 vdd vdd_logic vss trim4 trim4_h level_up
xup_swap vdd vdd_logic vss swap swap_h level_up
xup_cal vdd vdd_logic vss cal cal_h level_up
xup_hold vdd vdd_logic vss hold hold_h level_up

* OTP and the comparator decision down to 1.2 V
xbuffer vdd vdd_logic vss cmp hold otp cmp_logic buffer

.ends tomtrip
