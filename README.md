# tomtrip

tomtrip is a thermal-shutdown IP for IHP SG13G2 power-management chips. Its output OTP rises when the die reaches 140 C and falls again at 120 C, and the analog part draws under 10 uA from the 3.3 V rail. A PTAT current develops a voltage at node A, and a bandgap comparator, an 8:1 npn13G2 pair that is its own reference, flips when node A crosses its threshold. The comparator's complement output closes a switch across R5 while the die is cool, so node A jumps up once the comparator has flipped and the circuit holds its state until the die cools by about 20 C.

The matched core, both 8:1 pairs with their ratio resistors and the PTAT mirror legs, is drawn by a short klayout.db script and signed off on its extracted netlist. Its drawn area is 315.97 um by 579.47 um, 0.1831 mm2 (core.area_um2 in signoff/tomtrip_core.toml).

A small SystemVerilog controller calibrates the comparator at every power-up. It moves the comparator's bases to a tap of the PTAT core that sits on the comparator's threshold at any temperature, searches the trim code once with the comparator mirror straight and once swapped, and applies half the difference of the two codes. OTP is held high until the calibration is done.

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

## Results

The figures below come from the whole CI run of commit 68f1a3d (`.ci/run` on a clean clone, 8 cores), on the extracted core with the schematics of the other cells. Every row of that run was met, and its fault check then failed on a race between two fault builds, which later commits mend (doc/failures.rst). The whole CI runs of commits ad22094 and c5966ec, where the held benches run KLU, give the same figures line for line but the model's agreement at slow_cold, +0.06 C. doc/datasheet.md gives the figures as a datasheet, with plots, the areas and the model's parameters. The corners are typical, slow_cold (ss, 3.0 V, -40 C, worst-case resistors, capacitors and HBTs) and fast_hot (ff, 3.6 V, 160 C, best cases), and the sigma rows take 30 mismatch seeds at typical. The benches lump the drawn arrays' identical parallel units into one instance each, and under mismatch only the switched-off units (benches/spice.py, doc/failures.rst).

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Trip after calibration at 3.0 / 3.3 / 3.6 V | 132 to 148 C | 140.05 / 140.00 / 140.00 | 142.38 / 142.34 / 142.32 | 140.10 / 140.10 / 140.10 | trip |
| Hysteresis at 3.0 / 3.3 / 3.6 V | 16 to 24 C | 20.64 / 20.59 / 20.59 | 20.70 / 20.65 / 20.76 | 20.70 / 20.78 / 20.78 | trip |
| Trip shift from 3.0 to 3.6 V | at most 2 C | 0.05 | 0.06 | 0.00 | supply_shift at typical, trip at the other two |
| Trip sigma after calibration, 30 seeds | at most 2 C | 1.03, mean 140.20, 138.23 to 142.91 | | | trip |
| Trip sigma before calibration, 30 seeds | printed | 6.34 | | | trip |
| Supply current after calibration | at most 10 uA at typical | 3.74 | 1.86 | 13.73 | startup (fast_hot misses our stretch row) |
| Supply ramp to valid OTP | at most 2 ms | 1.300 | 1.300 | 1.300 | startup |
| Wrong OTP, done, hold, cal_fault or code after power-up | 0 | 0 | 0 | 0 | startup |
| The same at a 130 C power-up | 0 | 0 | 0 | 0 | power_up_hot |
| The same with mismatch, seeds 1 to 5 | 0 | 0 in each, codes 11 to 19 | | | startup |
| PTAT loop phase margin | at least 45 deg | 106.1 | 114.0 | 101.4 | core_loop |
| PTAT core within 1 % of final after a 10 us supply ramp | at most 100 us | 34.7 | 44.2 | 27.8 | core_startup |
| Base-current replica loop phase margin, follower path alone (broken at the follower's source, with the bypass capacitor's path left closed) | at least 45 deg | 90.2 | 90.2 | 90.5 | replica_loop |
| Start-up at 160 C with 40 more junctions on Q4's or Q3's collector | at most 100 us | 28.5 to 36.1 over both sides and all three corners | | | core_leakage |
| Core current at 160 C with 40 more junctions on Q4's collector | within 10 % | -2.7 to -4.6 over the three corners | | | core_leakage |
| Comparator decision a quarter step past balance | at most 55 us | 3.57 | 17.40 | 1.40 | settle |
| Closed-loop sweep, wrong states / fold-back | 0 / at least 175 C | 0 / 192.5 | 0 / 187.5 | 0 / 192.5 | transfer |
| Model trip less transistor trip | within 1.5 C | +0.09 | +0.05 | +0.03 | model |
| Controller bench around the model, failed checks / reset test, unknown outputs | 0 / 0 | 0 / 0 | | | logic |
| Routed controller, setup / hold slack at slow and fast Liberty with a 5 % derate | at least 0 ns | 15998.69 / 0.075 | | | flow |
| Routed controller, routing and DRC violations | 0 | 0 | | | flow |
| Drawn core area | | 0.1831 mm2 | | | signoff/tomtrip_core.toml |
| Routed controller, core area and cells | | 0.0103 mm2, 258 cells | | | flow |
| Core balance at 140 C, core alone | 1.210 to 1.226 V | 1.2183 | 1.2209 | 1.2206 | core_balance in signoff/tomtrip_core.toml |

The core passes the kit's DRC and matches its schematic in LVS (signoff/tomtrip_core.toml). CI catches all four planted faults:

| Fault | What it plants | Caught by |
|---|---|---|
| startup_no_cascode_kick | The start-up kick pulls only the mirror gate, and the cascodes stay off | core_startup |
| ladder_short_r5 | R5 drawn with two segments instead of three, which lowers the model's hysteresis ratio | hysteresis_typical, the hysteresis row's limits on the trip run at typical and 3.3 V |
| logic_swapped_keep | The swapped search keeps a trial bit on hot, as the straight one does | logic_bench |
| untied_rings | The npn units' substrate rings lose their contacts | LVS and layout/rules.py (signoff/tomtrip_core.toml) |

![OTP against die temperature](doc/transfer.png)

The closed loop swept up and down at typical (transfer bench, extracted core, the whole CI run of commit 68f1a3d). doc/plot_datasheet.py draws this plot and the datasheet's others from the bench outputs (make datasheet).

## Getting started

Two commands do all the set-up and checking on a machine with the tools below.

| Command | What it does |
|---|---|
| `make` | The main job. The whole circuit powers up from a 10 us ramp and calibrates with the controller in the loop at the typical corner, then its trip and release are found at 3.3 V, and the controller's codes in the power-up run are compared with the operating-point calibration. |
| `make test` | The unit tests of our own measurement scripts, the controller's self-checking bench around the model and its reset test. |

Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the core into build/gds/core.gds and checks two kit rules on it with layout/rules.py |
| `make extracted` | Magic's netlist of the drawn core, with the schematic's selft=0 on every npn13G2, in build/pex/core.spice |
| `make transfer` | Closed-loop sweep up and down at typical |
| `make cal_temperature` | Seeds 1 to 10 calibrated at -40 C and at 160 C, their trip against the code found at 27 C |
| `make sigma_split` | Trip spread with mismatch on one group of devices at a time (doc/sigma_split.rst) |
| `make vtr`, `make trim_step` | The comparator's held benches, outside the sign-off (benches/design.toml) |
| `make signoff` | The whole sign-off run, as CI runs it |
| `make model_records` | The long records on the model, the trip over 1000 seeded dice and the closed-loop transfer over the supply range, into build/records (doc/model_records.rst). `make model_spread` and `make model_transfer` run one each |
| `make datasheet` | The supply current against temperature at the three corners, then the datasheet's plots from it and from the last `make signoff` run |

benches/design.toml holds the benches and crossing corners that we run while designing, outside the sign-off. doc/corners.rst records the crossing runs.

### Required tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails stands in signoff/pending. |
| ngspice with libngspice and its code models | Every bench. The trip, transfer and power-up benches drive libngspice from Python. |
| Icarus Verilog (iverilog, vvp) | The controller's benches, and the controller in the power-up run through d_cosim. |
| Python 3 | Benches and tests, with the standard library, and matplotlib for the datasheet's plots. |
| IHP SG13G2 kit under $PDK_ROOT | Device models for ngspice, the npn13G2 cell and the PCells for the layout. |
| KLayout's Python module (klayout) | The core's layout script and the rule script. |
| OpenROAD-flow-scripts under $FLOW_HOME, with OpenROAD, Yosys and KLayout | The controller's place and route (flow/run.py). |
| Magic and Netgen | DRC, LVS and extraction inside signoff. |

.ci/run installs what is missing from Debian packages (and KLayout's module from PyPI), builds the controller, the generated netlist, the layout and the extracted core, runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Ports

| Port | Direction | Rail | Function |
|---|---|---|---|
| vdd | supply | 3.3 V | Analog supply, 3.0 to 3.6 V |
| vdd_logic | supply | 1.2 V | Controller and output supply |
| vss | supply | 0 V | Ground |
| otp | output | 1.2 V | Over-temperature, high when hot or while calibrating |
| cmp_logic | output | 1.2 V | Comparator decision for the controller |
| trim0 to trim4, swap, cal, hold | input | 1.2 V | From tomtrip_cal |

The controller rtl/tomtrip_cal.sv takes clk (50 kHz), rst_n and cmp_logic, and drives trim[4:0], swap, cal, hold, done and cal_fault. It also brings out the two search results s[4:0] and w[4:0] for test.

| Step | Clock cycles | Outputs |
|---|---|---|
| Reset and wait for the core | 8 after reset release | trim 16, swap 0, cal 1, hold 1 |
| Straight search, bit 4 to bit 0 | 5 a bit | trial bit set, kept when the comparator reads hot |
| Swap and settle | 2 | swap 1, trim 16 |
| Swapped search | 5 a bit | kept when the comparator reads cold |
| Apply and settle | 4 | trim 16 + (s - w)/2, swap 0, cal 0 |
| Done | for ever | hold 0, done 1 |

A search that ends at code 0 or 31 is not trusted. The controller then applies code 16, raises cal_fault and still releases OTP. Done rises 64 cycles (1.28 ms) after reset release. A trial code is decided three clock periods after it is applied, after the comparator has settled and the two-flop synchroniser has passed its decision.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a cell. core.spice is typed out by core_gen.py, and tomtrip.spice is the top level |
| layout/ | core.py draws the core from core_gen.py's device records, rules.py checks LU.b and the wide-metal spacing, extracted.py restores selft=0 |
| rtl/ | tomtrip_cal.sv, the calibration controller |
| model/ | tomtrip_model.sv, the real-number model of the analog part, and the long records on it (model/records) |
| flow/ | The controller through the stock OpenROAD flow: config.mk, constraint.sdc, hooks and run.py, which times the routed layout (flow/README.md) |
| benches/ | ngspice decks and the Python command benches that signoff runs. spice.py lumps the extracted core's parallel units, and lumped_deck.py runs a plain deck on the lumped netlist |
| tests/ | Unit tests of the benches' measurements and the layout scripts, the controller's benches (tests/logic), test inputs (tests/cases), planted faults (tests/faults) |
| signoff/ | The sign-off configurations of the whole circuit and of the drawn core, the specification's limits and the pending list |
| doc/ | The datasheet with its plots and their generator, the design review with its tests, the design failures met on the way, the sigma split, the crossing corners and the records on the model |

## Status

The whole specification is built. The final arrays are in place (n4 = 48, n1 = 16, matched PMOS legs with rppd degeneration in the core), and the core is drawn, passes DRC and LVS in signoff/tomtrip_core.toml, and every bench of signoff/tomtrip.toml simulates its extracted netlist. The real-number model agrees with the transistors within 0.09 C at every corner, the controller's bench runs around it, and the controller goes through the stock OpenROAD flow with no violation and positive slack. Every row of the specification is met at typical, slow_cold and fast_hot in CI, all four planted faults are caught, and signoff/pending is empty. Trip sigma after calibration is 1.03 C over seeds 1 to 30, and a second draw of 30 seeds (`signoff sim signoff/tomtrip.toml trip --samples 30 --seed 2`) gives 1.18 C. The datasheet, doc/datasheet.md, states each figure with its source and run, and the areas.

The whole CI run of commit c5966ec passed on a clean clone (SIGNOFF PASS for tomtrip and tomtrip_core) in 25.4 minutes on 8 cores and 159 CPU-minutes (user and sys), within the aims of 30 minutes and 180 CPU-minutes. The run of 878a178 took 45.0 minutes and 247 CPU-minutes. Between the two, the loop-gain and core-balance decks and the held benches took KLU, the model bench takes 18 fewer operating points a corner, the trip bench finds the edge at the centre code only under mismatch, and the R5 fault is judged on one trip run instead of nine. The machine's speed varies between runs: the benches that no change touched (settle, core_leakage, core_startup, flow) ran 1.1 to 1.6 times faster in the run of ad22094, which took 23.7 minutes and 126 CPU-minutes, than in the runs of 878a178 and c5966ec.

Known gaps, each with its record:

| Gap | Where it is recorded |
|---|---|
| Trip 149.5 C at resistors bcs with HBTs wcs, 3.0 V, power-up at 160 C, over the 148 C limit. The kit's Is and sheet resistance spreads, which no calibration sees | doc/corners.rst, case C1 in doc/design_review.rst |
| Supply current 13.7 uA at fast_hot after calibration, over our 10 uA stretch row | doc/design_review.rst, case C8 |
| A power-up at 160 C moves the trip by -3.14 to +1.81 C against one at 27 C over seeds 1 to 10, and seed 3, two codes lower, misses our 2 C stretch row cal_temperature_hot | doc/design_review.rst, case C9 |
| The buffer's first 1.2 V inverter draws 24.5 uA with cmp held mid-rail | doc/failures.rst |
| Under mismatch the lumped switched-off units leave out the spread of their own leakage, about that of 2 junctions on each collector node | benches/spice.py, doc/failures.rst |
