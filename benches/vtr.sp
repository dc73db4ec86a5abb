* vtr: comparator threshold at code 16, straight, from -40 to 160 C

* Core with its PTAT pair held by sources, comparator reading A
xcore vdd vss tap inp a mid c1 c2 c3 c4 g da db pg legs legs legs core
* PTAT legs of the core held off
vpg pg 0 {vdd}
vlegs legs 0 {vdd}
xcomparator vdd vss a tap inp c1 c2 g da db cal swap trim0 trim1 trim2 trim3 trim4
+ vcas itrim ibias cmp cmp_b comparator

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Node A from a source through 2.1 Mohm, tap through 1k
va a_source 0 2.35
ra a_source a 2.1meg
vtap tap_source 0 1.163
rtap tap_source tap 1k

* Quiet PTAT pair, cascode gate
vc3 c3 0 1.35
vc4 c4 0 1.35
vcas vcas 0 2.2

* Trim and bias currents, I/4 each, set per temperature below
iitrim vdd itrim 0.21u
iibias vdd ibias 0.21u

* Controls through the level shifters' output resistance: cal 0, swap 0, code 16
vcal cal_source 0 0
rcal cal_source cal 10k
vswap swap_source 0 0
rswap swap_source swap 10k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 10k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 10k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 10k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 10k
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 10k

* Loads: level-down buffer input and ladder switch gate
ccmp cmp 0 10f
ccmp_b cmp_b 0 20f

* Mid-rail reference for the measures
vhalf half 0 {vdd/2}

* A 1 Tohm shunt on every node lets the hot operating points converge. It adds
* about 2 pA to each node, a thousandth of the trim step.
.option rshunt=1e12

.control
set num_threads=1
save v(a) v(cmp) v(half)

* Temperatures, the trim current I/4 and the pair's balance voltage at each
let temps = vector(5)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 120
let temps[3] = 140
let temps[4] = 160
let currents = vector(5)
let currents[0] = 0.141e-6
let currents[1] = 0.213e-6
let currents[2] = 0.358e-6
let currents[3] = 0.420e-6
let currents[4] = 0.482e-6
let balance = vector(5)
let balance[0] = 1.130
let balance[1] = 1.163
let balance[2] = 1.209
let balance[3] = 1.2195
let balance[4] = 1.229
let vtr = vector(5)

* Loop variables live in the constant plot, so they are made before the first analysis
let index = 0
let t = 0
let centre = 0
let half_width = 0
let start = 0
let stop = 0
let increment = 0
let refinement = 0

while index < 5
  let t = temps[index]
  option temp=$&t
  alter iitrim dc = currents[index]
  alter iibias dc = currents[index]
  alter vtap dc = balance[index]

  * Five levels of 21 points, each spanning 1.2 steps of the last either side of its flip
  let centre = 2.8
  let half_width = 1.0
  let refinement = 0
  while refinement < 5
    let start = centre - half_width
    let stop = centre + half_width
    let increment = half_width / 10
    dc va $&start $&stop $&increment
    meas dc flip_source when v(cmp)=v(half) cross=1
    meas dc flip find v(a) when v(cmp)=v(half) cross=1
    let centre = flip_source
    let half_width = 1.2 * increment
    let refinement = refinement + 1
  end
  let vtr[index] = flip
  let index = index + 1
end

* Thresholds and their distance from the pair's balance
let vtr_m40 = vtr[0]
let vtr_27 = vtr[1]
let vtr_120 = vtr[2]
let vtr_140 = vtr[3]
let vtr_160 = vtr[4]
print vtr_m40 vtr_27 vtr_120 vtr_140 vtr_160
let offset_mv = 1000 * (vtr - balance)
let offset_m40_mv = offset_mv[0]
let offset_27_mv = offset_mv[1]
let offset_120_mv = offset_mv[2]
let offset_140_mv = offset_mv[3]
let offset_160_mv = offset_mv[4]
print offset_m40_mv offset_27_mv offset_120_mv offset_140_mv offset_160_mv
.endc

.end
