Design review
=============

The plan was reviewed by reading, before any design work, against the specification and the kit's model cards. Each finding below gives the failing case, its severity, the fix that went into the design and the test or run that covers it. Where a run was not made, the entry says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The ladder switch had its gate on cmp, so it conducted when hot. From 120 C the loop becomes negative feedback and OTP hovers, asserting 20 C early with no hysteresis. A bench that forces the switch does not see it.
     - high
     - The switch gate is cmp_b, the comparator's complement output.
     - transfer bench (row function_typical). Closed-loop sweeps at every corner (row transfer_corners).
   * - R2
     - The mirror's threshold mismatch gives a ratio error that scales as gm/I, so a code found at 27 C leaves 38 to 65 % of the 140 C offset, and at -40 C up to 140 %.
     - high
     - The trim fingers swap with the mirror, so the half difference of the two searches excludes the mirror offset and cancels the pair and resistor offsets. MA, MB and the fingers are degenerated with rhigh.
     - trip bench with 30 seeds at typical (row trip_sigma). Calibration at -40 and 160 C is make cal_temperature, not run yet (see C9). The case with 2 mV delvto on MB was not run.
   * - R3
     - The mismatch budget did not add up. A mirror-only calibration would need about 8,200 npn13G2 for 2 C.
     - high
     - The comparator pair and resistors are calibrated out. Core pair 9/sqrt(n4) C with n4 = 48, ratio resistors of 8000 um2, a degenerated ladder leg in the mirror array, an LSB of 0.3 %.
     - 30-sample trip run at typical (row trip_sigma). Mismatch on one group at a time: make sigma_split (doc/sigma_split.rst).
   * - R4
     - With the kit's npn13G2 near 70 nA a unit, Vtr is near 1.04 V and not 1.18 V, so the planned ratios trip near 85 C. Vtr also falls by VT ln16 when the arrays grow.
     - high
     - The core generator holds the ratios for its array size. R2/R1 = 5.3 gives a balance voltage of 1.18 V at 27 C (vtr bench), and R4/R3 = 16.07 with R5/R3 = 0.73 put trip and release at 140 and 120 C in the trip bench at typical.
     - vtr bench (make vtr), trip bench after every array change.
   * - R5
     - With n4 = 3 n1 at equal currents, tap sat VT ln3 below Vtr, both searches ended at code 0, and done rose with nothing corrected.
     - high
     - Q4 and Q1 carry the same current per unit. A search that ends at 0 or 31 gives code 16 and cal_fault.
     - logic bench cases with the offset beyond range in one and in both searches (row logic_bench). The 30-seed trip run prints s and w. Over seeds 1 to 30 they reach 2 and 29 (seeds 18 and 6), and no seed raised cal_fault.
   * - R6
     - Collector-to-substrate leakage of the 7n extra junctions of each large device acts as a mirror error that no calibration sees.
     - high
     - Every collector node carries the same junction count, and node A carries a dummy set for the core mirror's leakage.
     - trip bench at typical. Trip at fast_hot with the dummies, 140.29 C at 3.3 V on the extracted core. The run without them was not made.
   * - R7
     - The threshold moves 18.6 VT per unit of mirror ratio, so the planned 1.6 % LSB was 4.2 K of trip.
     - high
     - Range from 18.6 VT per unit ratio, LSB near 0.3 %.
     - trim_step bench (make trim_step), logic bench cases with odd differences of both signs.
   * - R8
     - At slow_cold a quarter-LSB overdrive gives wrong decisions within one period, and the plain mirror's finite gain turns the output stage's distance from balance into an offset that does not flip with the swap.
     - high
     - A second gain stage referred to the mirror balance voltage, and five cycles a bit. A quarter-step decision takes 13.8 us at slow_cold, and a balance 0.06 step from a code boundary took 25 us at typical, against the 60 us that five cycles leave.
     - settle bench at every corner (row comparator_decision), startup bench (rows power_up, function_corners). We chose five cycles a bit (see Design failures).
   * - R9
     - DC-point time grows about as the square of the npn count, so the full arrays would overrun the run limit.
     - high
     - Time per point measured before sizing, about 50 points per trip run, a coarse transfer sweep, faults aimed at short benches.
     - CPU time of the trip and transfer runs at the chosen size: see C3.
   * - R10
     - The comparator bases draw current from A in operation but sit on tap during calibration, which spreads trip by 3.2 C across the HBT corners.
     - medium
     - A base-current return into A from a copy of the current that the core loop delivers to tap.
     - trip bench at every corner with the return. The runs without it were not made.
   * - R11
     - At 27 C the comparator pair carries about 0.46 uA, not 0.1 uA.
     - medium
     - Current budget corrected to 3.4 uA. The whole circuit draws 3.9 uA from vdd at typical, 3.3 V and 27 C in an operating point.
     - startup bench (row supply_current).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A die powered up between 120 and 140 C that never tripped can latch OTP high, because after calibration the ladder switch still follows the last search decision, which is taken near balance.
     - high
     - The ladder has a second switch on hold, shifted up to 3.3 V, so the switch is closed from reset until done and Apply settles against the 140 C threshold.
     - power-up at 130 C at every corner (bench power_up_hot, row power_up_130c). At fast_hot the run enters Apply with cmp high and OTP still comes up low.
   * - S2
     - No row checked the code that the real calibration loop produces. One LSB moves trip by about 1.8 C at n1 = 8, so OTP reads right at -40, 27 and 160 C with any code, and a stuck controller passes at 160 C.
     - high
     - The startup bench counts as a wrong OTP any run without done, with hold left high, with cal_fault, with OTP falling before done, or with a final code more than 1 LSB from the operating-point calibration.
     - startup bench (row function_corners), and five mismatch seeds at typical, of which seed 5 calibrates to code 7 (row power_up_mismatch).
   * - S3
     - Hot junction leakage can turn the start-up off before the core conducts, when the start-up senses a mirror copy of the current.
     - high
     - The start-up senses the tap voltage, which rises only with real core current, and not a mirror copy of the current. The case holds: with 40 extra junctions on Q4's collector and no start-up, the loop rests at zero while the mirror carries 0.59 uA of leakage.
     - core_leakage bench at 160 C at every corner, with 384 junctions on each core collector as full arrays will have and 40 more on either side (rows core_leakage_startup, core_leakage_startup_q3, core_leakage_current). The real full arrays come with the corners work.

Review of the first cut
-----------------------

The first cut (n4 = n1 = 8, schematic) was reviewed against the specification's design review. The cases C1 to C9 and the open findings O1 and O2 of the first cut are answered here. Figures name the run that made them and whether it was the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Trip moves with the absolute resistor and HBT corners, and the sign-off corners pair them so that they cancel. On the first cut res bcs with hbt wcs moved trip by +9.3 C.
     - high
     - The bias legs, the trim reference and the base-current replica now take ratios of I from matched legs with rppd degeneration, so their share of I holds at every resistor corner. What no power-up calibration sees is the kit's Is spread, which moves VBE4 at a given current.
     - Crossing runs at res wcs with hbt bcs and res bcs with hbt wcs, both supply ends, -40 C and 160 C, recorded in doc/corners.rst with the analysis. At 3.0 V with power-up at 160 C the closed loop trips at 149.5 C (res bcs, hbt wcs) and 133.5 C (res wcs, hbt bcs), transfer bench on the schematic. The first-order account gives 15.2 C of the 16.0 C between them, 7.8 C from Is and 7.5 C from the sheet resistance. Either alone keeps the trip within 132 to 148 C. The 149.5 C case is listed there, not mended.
   * - C2
     - Trip sigma after calibration was 4.94 C at n4 = n1 = 8.
     - high
     - We split the spread first (doc/sigma_split.rst, make sigma_split). The PTAT mirror legs are 40/20 um PMOS units in the core with 256 kohm of rppd each, MA and MB carry rppd strings, n4 = 48 and n1 = 16. The core pair remains the largest group.
     - Row trip_sigma, 30 seeds at typical on the extracted core, benches lumped: 1.03 C, mean 140.20 C, 138.23 to 142.91 C, and 6.34 C before calibration (CI run of b07c4e5). A second draw of 30 (signoff sim trip --samples 30 --seed 2) gives 1.18 C, mean 139.91 C, 138.29 to 142.57 C, and 7.01 C before calibration. Codes reach 7 and 24 in the two draws, with no cal_fault. On the full netlist seeds 1 to 30 gave 1.13 C, and lumping changes the order of the draws, so those were other samples. The split gives 0.86 C for everything outside the comparator, the core pair 0.80 C of it, and its calibrated one-point form gives 1.39 C with mismatch everywhere, on the schematic.
   * - C3
     - A trip run was 52 fresh operating points, and at n4 = 48 a run would take near an hour.
     - high
     - Trip and release come from a knob in series with the comparator's A input, swept at two temperatures around each edge. Calibration decisions stay fresh operating points, because every code change flips a level shifter's latch. The benches lump the extracted core's identical parallel units into one instance with m = N, and under mismatch only the switched-off units, with mm_ok=0 (benches/spice.py).
     - One trip run at typical, 3.3 V: 14.4 minutes by bisection and 3.2 minutes by the knob on the schematic, on a loaded machine. On the extracted core, three runs at a time on 8 cores, a fresh operating point of the held bench took 12 s on the full netlist of 13,800 equations and 2.7 s lumped, and a trip run 215 s against 44 s. A run with mismatch takes 117 to 157 s. CI time in the README.
   * - C4
     - Above about 205 C the core collapsed from collector leakage and OTP fell back low. At n4 = 48 the collapse was expected near 175 to 180 C.
     - high
     - Rb is gone, and Rv carries the I/4 of a PMOS bias leg, which no collector leakage reaches. The fold-back temperature is printed at every corner.
     - Rows transfer_corners (closed-loop sweep from -40 to 175 C and back, every corner) and foldback (stretch, at least 175 C). Fold-back at 192.5 C at typical on the schematic (transfer bench), the corners in the README.
   * - C5
     - The tap follower could cut off near 3 sigma of the sink's mismatch.
     - medium
     - The sink takes 0.6 I against the I/4 that the vcas leg returns into the tap, so the follower keeps at least 0.3 I.
     - trip_point bench: the follower carries 39.0 % of I without mismatch and at least 36.6 % over seeds 1 to 30 (seed 21), typical, schematic (doc/sigma_split.rst).
   * - C6
     - The base-current replica's loop has two slow poles, and its stability was argued but not shown.
     - medium
     - None needed on the follower's path, where the margin holds.
     - Row replica_phase_margin at every corner (bench replica_loop, at least 45 deg). It breaks the follower's path alone, at its source, and leaves the bypass capacitor xcm's path closed. It gives 90.2 deg at 1.42 kHz at typical on the extracted core. xcm's path is not measured.
   * - C7
     - The closed-loop sweep ran at typical only.
     - medium
     - The transfer bench runs at every corner.
     - Row transfer_corners at every corner.
   * - C8
     - Supply current rose to 13.1 uA at ff, 3.6 V, 160 C.
     - medium
     - Trim reference and comparator bias at I/4, the cascode gate diode at I/8 and the ladder at I/2.
     - Row supply_current_corners (stretch, every corner). After calibration the whole circuit draws 3.74 uA at typical, 1.86 uA at slow_cold and 13.73 uA at fast_hot (startup bench, extracted core, CI run of b07c4e5), so fast_hot misses the stretch row. The hot current is the PTAT current itself, and cutting it means a larger R3 at the same ratios. The supply current against die temperature at the three corners is plotted in the datasheet (supply_current bench in benches/design.toml, make datasheet). At typical it passes 10 uA between 150 and 160 C.
   * - C9
     - A trim found at any power-up temperature was claimed to hold at 140 C, tested without mismatch only.
     - medium
     - None so far. The claim holds within one code at -40 C, and within one code at 160 C for nine seeds of ten.
     - make cal_temperature (signoff sim benches/design.toml cal_temperature --samples 10, extracted core, lumped benches): seeds 1 to 10 calibrated at -40 C and at 160 C against 27 C. At -40 C two seeds come up a code lower and the trip moves -1.41 to 0 C, within the stretch row cal_temperature_cold. At 160 C four seeds come up a code higher (+1.41 to +1.81 C) and seed 3 two codes lower (-3.14 C), so the stretch row cal_temperature_hot is missed by that seed.
   * - O1
     - Each search ends on the code below its balance, so the applied code sat half a step low on average.
     - medium
     - A quarter-unit finger into the mirror diode while cal is high moves the straight balance up and the swapped one down by a quarter step, so 16 + (s - w)/2 centres on the pair's offset.
     - Row trip_sigma and the mean trip of its 30 seeds: 140.20 C against 140.00 C without mismatch, 0.20 C apart with a standard error of 0.19 C (CI run of the lumped benches). On the full netlist it was 140.68 C against 140.38 C. Before the fix the bias was about 0.9 C at n1 = 8.
   * - O2
     - Trip sigma 4.9 C at the first-cut arrays.
     - high
     - See C2.
     - Row trip_sigma.
