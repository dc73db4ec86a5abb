* core_balance: base voltage at which the core's comparator pair carries equal collector currents

* Core alone
xcore vdd vss tap inp a mid c1 c2 c3 c4 g da db pg s1 s2 s3 core

* KLU, because Sparse took 13 times as long on the extracted core's sweep, with the same balance
.option klu

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Comparator bases from a swept source through the input switch's resistance
vin in_source 0 1.2
rin in_source inp 10k

* Comparator collectors held at 1.45 V, about the cascodes' sources, through 10k
vc1 c1_source 0 1.45
rc1 c1_source c1 10k
vc2 c2_source 0 1.45
rc2 c2_source c2 10k

* PTAT pair off, its collectors held as the comparator's
rtap tap 0 100k
vc3 c3_source 0 1.45
rc3 c3_source c3 10k
vc4 c4_source 0 1.45
rc4 c4_source c4 10k

* Node A from the ladder's operating level through the PTAT leg's output resistance
va a_source 0 1.2
ra a_source a 1meg

* PTAT mirror as the ptat cell runs it at 140 C: Q3's two legs reach the diode node pg through
* their cascode, which sinks I (about 1 uA), Q4's two legs feed a load of the same current,
* and the ladder leg I/2
rs1 s1 pg 20k
rpg pg 0 2meg
rs2 s2 0 2meg
rs3 s3 0 4meg

* Comparator mirror as at balance, MA to the diode g through the swap switch and MB onto the
* first stage's output, each at the pair's half current
rda da g 10k
rg g 0 4meg
rdb db 0 4meg

.control
set num_threads=1
save v(inp) i(vc1) i(vc2)
dc vin 1.0 1.5 2m
let difference = i(vc1) - i(vc2)
let collector = -1e6 * i(vc1)
meas dc balance_v find v(inp) when difference=0
meas dc collector_ua find collector when difference=0
print balance_v collector_ua
.endc

.end
