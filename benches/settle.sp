* settle: comparator decision time at a quarter-LSB overdrive after a trim code change

* Core, PTAT loop and start-up give the comparator its real bias lines
* Separate supplies for the pair's mirror and the comparator cell read the comparator's own current.
xcore vdd_pair vss tap inp a mid c1 c2 c3 c4 g da db pg s1 s2 s3 core
xptat vdd vss tap c3 c4 pg pcas s1 s2 s3 a a itrim ibias vcas ptat
xstartup vdd vss pg pcas tap startup

* Comparator on its own input source, with the ladder and buffer as its loads
xcomparator vdd_comparator vss a tap_in inp c1 c2 g da db cal swap trim0 trim1 trim2 trim3 trim4
+ vcas itrim ibias cmp cmp_b comparator
xladder vss mid cmp_b hold ladder
xbuffer vdd vdd_logic vss cmp hold_logic otp cmp_logic buffer

* Supplies
vdd vdd 0 {vdd}
vdd_pair vdd_pair 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
vss vss 0 0

* Input through 56k, the tap follower's output resistance above the PTAT loop's bandwidth
vtap tap_source 0 1.15
rtap tap_source tap_in 56k

* Controls through the level shifters' output resistance with 100 ns edges
* cal and hold high, swap low, trim bit 3 falls at 20 us, and bit 4 is set per run below.
* The DC values set the codes of the balance search and of each transient's operating point.
vcal cal_source 0 {vdd}
rcal cal_source cal 10k
vhold hold_source 0 {vdd}
rhold hold_source hold 10k
vhold_logic hold_logic_source 0 {vdd_logic}
rhold_logic hold_logic_source hold_logic 10k
vswap swap_source 0 0
rswap swap_source swap 10k
vtrim0 trim0_source 0 dc 0
rtrim0 trim0_source trim0 10k
vtrim1 trim1_source 0 dc 0
rtrim1 trim1_source trim1 10k
vtrim2 trim2_source 0 dc 0
rtrim2 trim2_source trim2 10k
vtrim3 trim3_source 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
rtrim3 trim3_source trim3 10k
vtrim4 trim4_source 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.1u {vdd})
rtrim4 trim4_source trim4 10k

* Loads of the buffer: the synchroniser's first flop and the power-stage disable
ccmp_logic cmp_logic 0 5f
cotp otp 0 100f

* Mid-rail reference for the measures
vhalf half 0 {vdd/2}

* Direct Newton never converges from zero here, so go straight to gmin stepping. A 1 Tohm shunt
* on every node and KLU keep the sweeps clear of the singular pivots that Sparse meets on the
* extracted core.
.option noopiter rshunt=1e12 klu

.control
set num_threads=1
save v(cmp) v(half) v(vdd) v(tap) v(tap_in) i(vdd_pair) i(vdd_comparator)

* Loop variables live in the constant plot, so they are made before the first analysis
let supply = 0
let code = 0
let balance = vector(2)
let inputs = vector(2)
let core_tap = 0
let tap_distance_codes = 0
let centre = 0
let half_width = 0
let start = 0
let stop = 0
let increment = 0
let level = 0
let lsb = 0
let lsb_mv = 0
let settle_rise_us = 0
let settle_fall_us = 0
let settle_us = 0
let idd_low_ua = 0
let idd_high_ua = 0
let pair_low_ua = 0
let pair_high_ua = 0

op
let supply = v(vdd)

* Balance of the input at codes 16 and 17
* A coarse sweep of 401 points, then a fine one in 20 uV steps from 8 mV below the coarse flip
* to 2 mV above it, against a quarter LSB of 0.6 mV or more. Each sweep starts afresh well away
* from the balance, where gmin stepping fails now and then, and continues through it.
while code < 2
  let level = supply * code
  alter vtrim0 dc = level
  let centre = 1.2
  let half_width = 0.4
  if code = 1
    let centre = balance[0]
    let half_width = 0.05
  end
  let start = centre - half_width
  let stop = centre + half_width
  let increment = half_width / 200
  dc vtap $&start $&stop $&increment
  meas dc flip_source when v(cmp)=v(half) cross=1
  let start = flip_source - 8m
  let stop = flip_source + 2m
  dc vtap $&start $&stop 20u
  meas dc flip_source when v(cmp)=v(half) cross=1
  meas dc flip_input find v(tap_in) when v(cmp)=v(half) cross=1
  let balance[code] = flip_source
  let inputs[code] = flip_input
  let code = code + 1
end
alter vtrim0 dc = 0
let core_tap = v(tap)[0]
let lsb = balance[1] - balance[0]
let lsb_mv = 1000 * lsb

* The core's own tap from the code 16 threshold, in codes: the straight search ends near 16 plus this
let tap_distance_codes = (core_tap - inputs[0]) / (inputs[1] - inputs[0])
print lsb_mv tap_distance_codes

* Rising decision: code 24 to 16, input a quarter LSB above the code 16 balance
let level = balance[0] + lsb / 4
alter vtap dc = level
alter vtrim3 dc = supply
alter vtrim4 dc = supply
tran 50n 120u 0 200n
meas tran cmp_before_rise find v(cmp) at=19.9u
meas tran rise_time when v(cmp)=v(half) rise=1 td=20u
meas tran cmp_after_rise find v(cmp) at=120u
meas tran pair_low avg i(vdd_pair) from=15u to=19.9u
meas tran cell_low avg i(vdd_comparator) from=15u to=19.9u
meas tran pair_high avg i(vdd_pair) from=110u to=120u
meas tran cell_high avg i(vdd_comparator) from=110u to=120u
let settle_rise_us = 1e6 * (rise_time - 20u)
let idd_low_ua = -1e6 * (pair_low + cell_low)
let idd_high_ua = -1e6 * (pair_high + cell_high)
let pair_low_ua = -1e6 * pair_low
let pair_high_ua = -1e6 * pair_high

* Falling decision: code 8 to 16, input a quarter LSB below the code 16 balance
let level = balance[0] - lsb / 4
alter vtap dc = level
alter vtrim4 dc = 0
alter @vtrim4[pwl] = [ 0 0 20u 0 20.1u $&supply ]
tran 50n 120u 0 200n
meas tran cmp_before_fall find v(cmp) at=19.9u
meas tran fall_time when v(cmp)=v(half) fall=1 td=20u
meas tran cmp_after_fall find v(cmp) at=120u
let settle_fall_us = 1e6 * (fall_time - 20u)

* Decision time, and the current of the pair and the comparator cell in both states
* The bias lines itrim and ibias add 2 I from the PTAT cell's supply.
let settle_us = max(settle_rise_us, settle_fall_us)
setplot const
print settle_rise_us settle_fall_us settle_us
print idd_low_ua idd_high_ua pair_low_ua pair_high_ua
.endc

.end
