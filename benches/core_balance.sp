* core_balance: base voltage at which the core's comparator pair carries equal collector currents

* Core alone
xcore vdd vss tap inp a mid c1 c2 c3 c4 g da db core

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

* Comparator mirror off, its drains returned to ground
rg g vdd 10k
rda da 0 1meg
rdb db 0 1meg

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
