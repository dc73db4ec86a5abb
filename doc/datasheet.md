# tomtrip datasheet

tomtrip is a thermal-shutdown IP for IHP SG13G2. Its output OTP rises when the die reaches 140 C and falls again when it has cooled to 120 C, and its analog part draws under 4 uA from the 3.3 V rail at room temperature. OTP drives the power stage's disable, and it is held high from power-up until the IP has calibrated itself.

A PTAT current I = VT ln8 / R3, set by an 8:1 npn13G2 pair, flows through the ladder R4 + R5 and develops a PTAT voltage at node A. A second 8:1 pair, with R1 in the large device's emitter and R2 in the common emitter, is the comparator. Its collector currents balance when its bases sit at VBE + 2 ln8 VT R2/R1, so it needs no reference and no amplifier. While the die is cool, a switch driven by the comparator's complement output shorts R5. Once node A passes the comparator's threshold, the comparator flips, the switch opens, node A rises by the share R5/R4 and the IP holds its state until the die has cooled by about 20 C.

The comparator's own offset is larger than the trip window allows, so the controller tomtrip_cal calibrates it at every power-up. It moves the comparator's bases to a tap of the PTAT core that lies on the comparator's threshold at any temperature, searches a 5-bit trim current once with the comparator's mirror straight and once swapped, and applies half the difference of the two codes. The whole sequence takes 64 cycles of the 50 kHz clock.

## Block diagram

```
 vdd (3.3 V)                                                        vdd_logic (1.2 V)
 startup --> ptat (mirrors, cascodes, loop, Cc) --I--> ladder (R5 switch) --> A
                 |   core: Q3:Q4 8:1, R3, RT, R4, R5, dummies
                 +-- tap --------------------------------+
                 +-- vcas, trim and base-current references
                                     comparator: mux A or tap, core Q1:Q2 8:1, R1, R2,
                                     MA/MB, swap, trim fingers, gain stages --> cmp, cmp_b
                                                     |                 |
                                       ladder switch (cmp_b, hold)    buffer --> otp, cmp_logic (1.2 V)
 level_up x8 <-- trim<4:0>, swap, cal, hold (1.2 V) <-- tomtrip_cal <-- cmp_logic, clk 50 kHz, rst_n
```

The matched core (both pairs, their ratio resistors and the PTAT mirror legs) is drawn and extracted. The other analog cells are schematics, and the controller is placed and routed by the stock OpenROAD flow.

## Pins

The IP is two parts, the analog macro tomtrip (circuits/tomtrip.spice) and the controller tomtrip_cal (rtl/tomtrip_cal.sv), which a chip places side by side.

| Pin | Part | Direction | Rail | Function |
|---|---|---|---|---|
| vdd | tomtrip | supply | 3.3 V | Analog supply |
| vdd_logic | both | supply | 1.2 V | Controller, level shifters and output supply |
| vss | both | supply | 0 V | Ground |
| otp | tomtrip | output | vdd_logic | Over-temperature, high when hot and from power-up until calibration is done |
| clk | tomtrip_cal | input | vdd_logic | Controller clock, 50 kHz |
| rst_n | tomtrip_cal | input | vdd_logic | Controller reset, active low. Hold it low while vdd is below 3.0 V, and release it once both rails are up |
| done | tomtrip_cal | output | vdd_logic | Calibration done |
| cal_fault | tomtrip_cal | output | vdd_logic | A search ended on a rail, and code 16 was applied |
| s[4:0], w[4:0] | tomtrip_cal | output | vdd_logic | Straight and swapped search results, for test |

The two parts are joined by these nets, all on the 1.2 V rail.

| Net | From | To | Function |
|---|---|---|---|
| trim[4:0] | tomtrip_cal | tomtrip | Trim code, level-shifted to 3.3 V inside the macro |
| swap | tomtrip_cal | tomtrip | Swaps the comparator's mirror pair |
| cal | tomtrip_cal | tomtrip | Moves the comparator's bases from node A to the tap |
| hold | tomtrip_cal | tomtrip | Holds OTP high and closes the R5 switch |
| cmp_logic | tomtrip | tomtrip_cal | Comparator decision, high when hot |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vdd_logic | 1.08 | 1.2 | 1.32 | V |
| Die temperature | -40 | | 160 | C |
| Clock frequency | | 50 | | kHz |
| Supply ramp | | 10 | | us |
| Load on otp | | 100 | | fF |

## Power-up

After reset release the controller waits 8 cycles for the core, searches for 25 cycles with the mirror straight, settles for 2, searches for 25 with it swapped and settles the applied code for 4. OTP stays high until done rises, 64 cycles (1.28 ms) after reset release, and then follows the comparator. A die powered up between release and trip comes up with OTP low, and one powered up above trip with OTP high. OTP follows the comparator only while vdd is within its range, so with rst_n high OTP is not valid while vdd is below 3.0 V. While rst_n is low, hold keeps OTP high from vdd_logic alone, and each release calibrates again.

![Power-up sequence at typical](power_up.png)

The power-up run at typical on transistors with the controller in the loop (startup bench, extracted core, the whole CI run of commit 68f1a3d): the supply ramps in 10 us, the tap settles within about 40 us, the straight and swapped searches step the trim, and hold and OTP fall at 1.30 ms.

## Electrical characteristics

Min and max are taken over the three sign-off corners and the supply range, or over 30 mismatch seeds where the condition says so. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, worst-case resistors, capacitors and HBTs) and fast_hot (ff, 3.6 V, 160 C, best cases), with the trip rows at 3.0, 3.3 and 3.6 V at each. "Extracted" means the drawn core's extracted netlist with the schematics of the other cells, through benches that lump the core's identical parallel units (doc/failures.rst). Every figure of the table comes from the whole CI run of commit 68f1a3d (`.ci/run` on a clean clone, 8 cores). Every row of that run was met. Its fault check then failed, because two fault builds raced in the kit's PCell library, which later commits mend (doc/failures.rst). The whole CI run of commit 5b3fc2d, which passed, gave the same results line for line.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Trip temperature after calibration | Three corners, 3.0 to 3.6 V | 140.00 | 140.00 | 142.38 | C | Extracted, trip bench |
| Trip temperature after calibration | Typical, 3.3 V, seeds 1 to 30 | 138.23 | 140.20 (mean) | 142.91 | C | Extracted, trip bench |
| Trip sigma after calibration | Typical, seeds 1 to 30 | | 1.03 | | C | Extracted, trip bench |
| Trip sigma before calibration, code 16 | Typical, seeds 1 to 30 | | 6.34 | | C | Extracted, trip bench |
| Release temperature | Three corners, 3.0 to 3.6 V | 119.32 | 119.41 | 121.68 | C | Extracted, trip bench |
| Hysteresis, trip less release | Three corners, 3.0 to 3.6 V | 20.59 | 20.59 | 20.78 | C | Extracted, trip bench |
| Hysteresis, trip less release | Typical, seeds 1 to 30 | 20.27 | | 21.94 | C | Extracted, trip bench |
| Trip shift from 3.0 to 3.6 V | Typical | | 0.05 | | C | Extracted, supply_shift bench |
| Supply current from vdd after calibration | Typical, 3.3 V, 27 C | | 3.74 | | uA | Extracted, startup bench |
| Supply current from vdd after calibration | Each corner at its own supply and temperature | 1.86 | | 13.73 | uA | Extracted, startup bench |
| Supply ramp to valid OTP, calibration included | Three corners, 10 us ramp | 1.300 | 1.300 | 1.300 | ms | Extracted, startup bench |
| Wrong OTP, done, hold, cal_fault or code after power-up | Three corners, a 130 C power-up at each, seeds 1 to 5 at typical | 0 | 0 | 0 | | Extracted, startup and power_up_hot benches |
| Comparator decision a quarter trim step past balance | Three corners | 1.40 | 3.57 | 17.40 | us | Extracted, settle bench |
| Fold-back, where the collapsing core lets OTP fall | Three corners | 187.5 | 192.5 | 192.5 | C | Extracted, transfer bench |
| PTAT loop phase margin | Three corners | 101.4 | 106.1 | 114.0 | deg | Extracted, core_loop bench |
| Base-current replica loop phase margin, follower path alone (broken at the follower's source, with the bypass capacitor's path left closed) | Three corners | 90.2 | 90.2 | 90.5 | deg | Extracted, replica_loop bench |
| PTAT core within 1 % of final after a 10 us ramp | Three corners | 27.8 | 34.7 | 44.2 | us | Extracted, core_startup bench |
| Model trip less transistor trip | Each corner at its own supply | 0.03 | 0.09 | 0.09 | C | Model against extracted, model bench |
| Controller setup slack, routed | Slow and fast Liberty, 5 % derate | 15998.69 | | | ns | Routed layout, flow bench |
| Controller hold slack, routed | Slow and fast Liberty, 5 % derate | 0.075 | | | ns | Routed layout, flow bench |
| Controller cells, routed | Without fill | | 258 | | | Routed layout, flow bench |

The controller's setup slack is large because its port budgets are a fifth of the 20 us period and its paths take a few nanoseconds. Its worst hold slack is the removal check of rst_n at the fast corner.

## Supply current

![Supply current against die temperature](supply_current.png)

The current from the 3.3 V rail after calibration, against die temperature at the three corners (supply_current bench in benches/design.toml at commit 68c0f2a, `signoff sim benches/design.toml supply_current --corner typical,slow_cold,fast_hot`, extracted core). Most of it is the PTAT current and its copies, so it rises with temperature. Between release and trip the IP's state depends on the die's history, so the bench takes no point from 100 to 150 C, and the points at 150 and 160 C are taken with OTP high. At typical the current passes 10 uA between 150 and 160 C, and at fast_hot it reaches 13.7 uA at 160 C.

## Trip and release

![OTP against die temperature](transfer.png)

The closed loop swept up and down at typical (transfer bench, extracted core, the whole CI run of commit 68f1a3d). The bench steps the die temperature in 2 C steps near the edges and reads OTP. It reads one clean trip and one clean release at every corner from -40 to 175 C and back. Above that the core collapses from leakage and lets OTP fall back, at 187.5 to 192.5 C over the corners.

![Trip against supply](trip_supply.png)

Trip and release against vdd at the three corners (trip bench, extracted core, the whole CI run of commit 68f1a3d).

![Trip over 30 mismatch seeds](trip_histogram.png)

Trip over mismatch seeds 1 to 30 at typical, after calibration and at code 16 (trip bench, extracted core, the whole CI run of commit 68f1a3d).

## Area

| Part | Area | Source |
|---|---|---|
| Drawn core, 315.97 x 579.47 um | 0.1831 mm2 | Drawn layout, core.area_um2 in signoff/tomtrip_core.toml |
| Controller, routed core area 100.8 x 102.06 um (die 141.12 x 147.42 um with its power ring) | 0.0103 mm2 (0.0208 mm2) | Stock OpenROAD flow, flow bench, the whole CI run of commit 68f1a3d |
| Other analog cells (ptat, startup, comparator, ladder, buffer, eight level shifters), not drawn yet | about 0.032 mm2 | Estimate, doc/area_estimate.py |
| Total | about 0.236 mm2, or 0.226 mm2 with the controller's core area | |

The estimate sums each undrawn device's footprint (a MOS's fingers with 0.8 um diffusions and 0.6 um spacing, a resistor or capacitor with 1 um around it) and scales it by 1.55, the ratio of the drawn core's area to the same sum over its own devices. The PTAT block's long rppd degeneration resistors are nearly half of it. The controller's die includes the flow's power ring and its 20 um margin, which a chip would share.

## Model

model/tomtrip_model.sv is a real-number SystemVerilog model of the analog part for system simulation and for the controller's benches. It takes the die temperature, vdd and the controls, and gives cmp_logic and otp. Inside, node A, the tap, the comparator's balance, its mirror offset and the trim step are each a quadratic in temperature through three block runs. The comparator's threshold is

    threshold = balance + pair offset +/- (step x trim(code) + mirror offset) - cal x quarter x step

with the plus sign while the mirror is straight, and the comparator reads hot when its input (node A, or the tap while cal is high) lies above it. trim(code) sums five bit weights less a compression in the code squared. Node A rises by the hysteresis ratio (R4 + R5)/R4 once the comparator reads hot and hold is low, and OTP is the comparator's decision or hold. A die's offsets are set with set_offsets, at 140 C, and scale with absolute temperature.

The model bench sets every parameter at each corner from held runs of the blocks on transistors (operating points and knob sweeps before the comparator's inputs), runs tomtrip_cal on the model at the corner's temperature, and compares the model's trip with the transistors' trip, which the same bench finds on the whole circuit after calibrating it by operating points with the controller's sequence.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Block-run temperatures (C) | 27, 120, 150 | -40, 120, 150 | 120, 150, 160 |
| Node A with R5 shorted at 150 C (V) | 1.25045 | 1.24714 | 1.25257 |
| Tap at 150 C (V) | 1.22487 | 1.22758 | 1.22725 |
| Pair balance at code 16 and 150 C (V) | 1.22831 | 1.23126 | 1.23046 |
| Mirror offset at 150 C (mV) | 0.751 | 0.405 | 1.426 |
| Trim step at 150 C (mV) | 4.525 | 4.628 | 4.432 |
| Bit 4 weight, compression (steps) | 17.88, 0.0029 | 17.95, 0.0031 | 17.89, 0.0029 |
| Quarter step while calibrating (steps) | 0.240 | 0.217 | 0.190 |
| Hysteresis ratio (R4 + R5)/R4 | 1.04677 | 1.04660 | 1.04685 |
| Threshold less node A per volt of vdd (mV/V) | -0.44 | -0.26 | -0.13 |
| Code, model and transistors | 15, 15 | 15, 15 | 15, 15 |
| Trip, model and transistors (C) | 140.088, 140.000 | 142.433, 142.381 | 140.123, 140.095 |
| Release, model and transistors (C) | 119.457, 119.409 | 121.808, 121.682 | 119.358, 119.318 |
| Model trip less transistor trip (C) | +0.088 | +0.052 | +0.027 |

The table comes from the model bench in the whole CI run of commit 68f1a3d, on the extracted core. The model's defaults are the typical column.

The controller's self-checking testbench (tests/logic/tomtrip_cal_tb.sv) runs around the model with its typical defaults, and the records too long for transistors run on it: the trip over 1000 seeded dice and the closed-loop transfer over the supply range. doc/model_records.rst gives their results. Over the 1000 dice the model's calibrated trip spreads by 0.99 C, against 1.03 C over 30 seeds on transistors.

## Known limitations

| Limitation | Record |
|---|---|
| Supply current of 13.7 uA at fast_hot after calibration, over the 10 uA that the IP is sold on, although the specification holds it at typical only | doc/design_review.rst, case C8 |
| Trip of 149.5 C with the resistors at bcs and the HBTs at wcs, a crossing of the kit's corners that no calibration sees | doc/corners.rst, doc/design_review.rst, case C1 |
| A power-up at 160 C moves the trip by -3.14 to +1.81 C against one at 27 C over seeds 1 to 10 | doc/design_review.rst, case C9 |
| The buffer's first 1.2 V inverter draws 24.5 uA while cmp sits mid-rail, during a flip | doc/failures.rst |
| Only the core is drawn. The other analog cells are schematics with estimated wire loads | |
