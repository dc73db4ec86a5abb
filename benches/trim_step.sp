* trim_step: comparator threshold step per trim code at 27 and 140 C, straight and swapped, and the trim range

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

* Controls through the level shifters' output resistance, set per search below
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
save v(a) v(cmp) v(half) v(vdd)

* Searches: temperature, swap, code and refinement levels of each
* Later searches start near the code 16 search of their temperature and swap (the anchor),
* moved by the measured step for the rail codes, so they skip the wide level.
compose temps values 27 27 27 27 27 27 27 27 27 27 140 140 140 140 140 140 140 140 140 140
compose swaps values 0 0 0 1 1 1 0 0 1 1 0 0 0 1 1 1 0 0 1 1
compose codes values 16 15 17 16 15 17 0 31 0 31 16 15 17 16 15 17 0 31 0 31
compose levels values 5 4 4 4 4 4 3 3 3 3 5 4 4 4 4 4 3 3 3 3
compose anchors values 0 0 0 0 3 3 0 0 3 3 10 10 10 10 13 13 10 10 13 13
let searches = length(codes)
let vtr = vector(searches)
let source = vector(searches)

* Loop variables live in the constant plot, so they are made before the first analysis
let supply = 0
let index = 0
let t = 0
let current = 0
let balance = 0
let level = 0
let rest = 0
let centre = 0
let half_width = 0
let start = 0
let stop = 0
let increment = 0
let refinement = 0
let base = 0
let slope = 0

* Supply value for the control levels
op
let supply = v(vdd)

while index < searches
  let t = temps[index]

  * Trim current I/4 and the pair's balance voltage at 27 and 140 C
  if t = 27
    let current = 0.213e-6
    let balance = 1.163
  else
    let current = 0.420e-6
    let balance = 1.2195
  end
  option temp=$&t
  alter iitrim dc = current
  alter iibias dc = current
  alter vtap dc = balance

  * Swap and code bits
  let level = supply * swaps[index]
  alter vswap dc = level
  let rest = codes[index]
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vtrim0 dc = level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vtrim1 dc = level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vtrim2 dc = level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vtrim3 dc = level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vtrim4 dc = level

  * First window: the whole source range for a new temperature, else near the code 16 search
  let centre = 2.6
  let half_width = 0.7
  if levels[index] = 4
    let centre = source[anchors[index]]
    let half_width = 0.084
  end
  if levels[index] = 3
    let base = anchors[index]
    let slope = (source[base + 2] - source[base + 1]) / 2
    let centre = source[base] + slope * (codes[index] - 16)
    let half_width = 0.084
  end

  * Each level sweeps 21 points of the source, and the next spans 1.2 of its steps either side of the flip.
  * Five levels from the whole range leave 15 uV at the source, three from a near start 0.12 mV.
  let refinement = 0
  while refinement < levels[index]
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
  let source[index] = flip_source
  let vtr[index] = flip
  let index = index + 1
end

* Mean threshold step per code around code 16, straight and swapped
let step_mv_27 = 1000 * (vtr[2] - vtr[1]) / 2
let step_swapped_mv_27 = 1000 * (vtr[5] - vtr[4]) / 2
let step_mv_140 = 1000 * (vtr[12] - vtr[11]) / 2
let step_swapped_mv_140 = 1000 * (vtr[15] - vtr[14]) / 2
print step_mv_27 step_swapped_mv_27 step_mv_140 step_swapped_mv_140

* Thresholds at code 16
let vtr_16_27 = vtr[0]
let vtr_16_swapped_27 = vtr[3]
let vtr_16_140 = vtr[10]
let vtr_16_swapped_140 = vtr[13]
print vtr_16_27 vtr_16_swapped_27 vtr_16_140 vtr_16_swapped_140

* Range from code 0 to 31, and how far each end lies from code 16
let range_mv_27 = 1000 * (vtr[7] - vtr[6])
let range_swapped_mv_27 = 1000 * (vtr[9] - vtr[8])
let range_mv_140 = 1000 * (vtr[17] - vtr[16])
let range_swapped_mv_140 = 1000 * (vtr[19] - vtr[18])
print range_mv_27 range_swapped_mv_27 range_mv_140 range_swapped_mv_140
let reach_low_mv_27 = 1000 * (vtr[0] - vtr[6])
let reach_high_mv_27 = 1000 * (vtr[7] - vtr[0])
let reach_low_mv_140 = 1000 * (vtr[10] - vtr[16])
let reach_high_mv_140 = 1000 * (vtr[17] - vtr[10])
print reach_low_mv_27 reach_high_mv_27 reach_low_mv_140 reach_high_mv_140
.endc

.end
