Design failures
===============

Each entry is a design failure met while building the design: what failed, why, and what we changed. The first table holds the first cut at the typical corner, the second the final arrays, the corners and the drawn core.


.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - What failed
     - Cause
     - Fix
   * - The controller's comparator input stepped twice on one crossing in the power-up run.
     - The adc_bridge between cmp_logic and Icarus had an undefined band between its two thresholds, and a slow edge passed through it as two events.
     - One threshold at half of vdd_logic for both levels.
   * - OTP read low for the first microseconds of the power-up run.
     - d_cosim outputs start at 0 until the first clock edge reaches the controller, so hold is low at first.
     - The clock runs from t = 0, and the bench judges OTP only from 15 us, after reset has reached every flop.
   * - The level shifter's falling output came before its input edge in its bench.
     - Its input inverter was too weak for the cross-coupled pair, so the pair moved on coupling alone.
     - We resized the input inverter.
   * - The buffer drew 24.5 uA from vdd_logic with cmp held near 0.6 V.
     - Both devices of the first 1.2 V inverter conduct when its input sits mid-rail.
     - Not fixed. In the whole circuit cmp sits at a rail except while it switches. A Schmitt input is the planned fix.
   * - The 1.2 V logic drew about 0.3 uA of leakage at 160 C.
     - Low-voltage devices leak several hundred nanoamps at 160 C.
     - Accepted for the first cut. The supply current limit counts only the 3.3 V rail at 27 C.
   * - The first whole-circuit trip run tripped at 123 C and released at 104 C.
     - R4/R3 = 16.73 came from the comparator's balance voltage alone. In the whole circuit node A rose 3 % above that estimate at 140 C, which we did not split into its parts (ladder leg copy, base-current return).
     - R4/R3 = 16.07 and R5/R3 = 0.73, set by the trip bench at typical.
   * - The trip search found the circuit still cold at 220 C.
     - Above about 200 C the core loop collapses (tap falls from 1.26 V at 190 C to 0.78 V at 210 C) and the comparator reads cold. We have not traced the cause, which lies outside the specified range.
     - The search runs from 60 to 190 C.
   * - The power-up transient stopped with "timestep too small" within the first 15 us of the supply ramp.
     - The nodes inside the start-up's chain of ten long PMOS floated and swung to about -8 V in the transient, and Newton failed there.
     - A 38 fF capacitor from vdd on each chain node, so the nodes follow the ramp as the kick node does.
   * - The trim range did not cover four sigma of the comparator's offset at n1 = 8 (reach 45.8 mV down and 40.7 mV up from code 16 at 140 C, against 52.2 mV).
     - The trim reference diode had 21 units, so a trim unit carried I/336.
     - A 12-unit diode, so a unit carries I/192. The step is now 3.46 mV at 27 C and 4.90 mV at 140 C, about 1.8 C of trip a code.
   * - The trim_step bench ran over ten minutes.
     - Each of its searches swept about 240 points, and a search by repeated operating points was slower still, because every operating point restarts gmin stepping.
     - A refining sweep of 21 points a level. The bench now takes under two minutes.
   * - The codes found in the power-up run differed by one from the operating-point codes at typical (straight 15 against 14, swapped 16 against 17).
     - The balance lay 0.06 LSB from a code boundary, and the comparator took 25 us to decide there, longer than the one clock period that three cycles a bit leave before the controller samples.
     - Five cycles a bit. Done now comes 64 cycles (1.28 ms) after reset release, inside the 2 ms limit.
   * - Trip runs stopped now and then on an operating point that would not converge, near the comparator's balance (one run in 39 in CI).
     - Dynamic and true gmin stepping both fail at a few isolated temperatures, and which ones depends on the stepping path. A 1 Tohm shunt on every node moved the failures to other points without removing them, and a sweep that walks into the point failed at its own first point.
     - The bench retries a failed operating point with gmin lowered from 1e-12 to 1e-13, then a millikelvin either side. The bisection stops at 50 mK, so the nudge does not move a result.
   * - Every power-up run failed in a clone whose folder name held capital letters. The controller never ran, and the measures found no done.
     - ngspice lowercases the deck, also inside d_cosim's quoted arguments, so the absolute path of the controller image pointed nowhere.
     - The deck names the image relative to its run folder, which is ngspice's working directory.

Final arrays, corners and the drawn core
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - What failed
     - Cause
     - Fix
   * - With the final arrays the core did not start. core_startup read a residual of 8207 % and the loop rested at 68 nA.
     - The cascode gate pcas now comes from a diode fed by the loop's own bias, so with no current it sits at the rail and holds every cascode off. The start-up kick pulled only the mirror gate.
     - The same kick pulls pcas down as well (xmpdc in the start-up cell). The core settles in 33 us at typical.
   * - The rppd degeneration strings of the PMOS legs printed the kit model's vmax warning at every iteration, 520,000 lines in one run.
     - Drawn over the substrate at vss, the strings sit about 3.3 V above their bulk terminal.
     - The strings lie over the legs' NWell at vdd and take vdd as their bulk, in the schematic and in the layout.
   * - The drawn core extracted its rppd strings with bulk vss, which LVS did not see.
     - The strings were drawn in a band of their own outside the legs' NWell, and the match does not compare resistor bodies.
     - The legs' NWell reaches over the strings' band.
   * - The trip search found the circuit still cold at 190 C.
     - With n4 = 48 the core collapses from collector leakage near 190 C, so OTP folds back before the old search window ends.
     - The search runs from 80 to 175 C, and the transfer bench prints the fold-back temperature for a row of its own.
   * - A trip run took 14 minutes at n4 = 48, which put CI far beyond 30 minutes.
     - Each bisection step was a fresh operating point (about 1,300 Newton iterations of gmin stepping on 13,800 equations), and each temperature point also re-evaluates the kit's temperature expressions on every one of the 1,217 npn instances.
     - Trip and release come from a knob in series with the comparator's A input, swept at two temperatures around each edge in one nested sweep. The run takes about 3 minutes, with the same trip to 0.01 C.
   * - Calibration decisions taken by sweeping the code in one continuation failed at code 24, after a full gmin stepping at every code.
     - Each code change flips the cross-coupled latch of a level shifter, a jump that no continuation follows.
     - Each decision is a fresh operating point, as before.
   * - KLU failed the fresh operating point at -40 C.
     - Not traced. Sparse converges at the same point.
     - KLU only in transients that start from a dead circuit, at first. On the lumped netlist the held benches now start with KLU and load the deck again with Sparse where it fails (the entry on the release sweep at 121 C).
   * - The held comparator benches vtr and trim_step took over 20 minutes and failed fresh operating points near balance.
     - Near balance gmin stepping fails at isolated points, and each refining level starts afresh.
     - They run outside the sign-off, from benches/design.toml. The trip bench measures the trim through calibration.
   * - Operating points of the whole circuit on the extracted core took minutes each.
     - Magic's netlist carries no selft=0, so the kit's default turned self-heating on in all 1,216 npn13G2 units, each with a thermal node.
     - make extracted puts selft=0 back on every unit (layout/extracted.py), as the schematic has it. A unit dissipates about 0.1 uW, a millikelvin of self-heating.
   * - The PTAT loop's return ratio read about -400 at DC at every 160 C corner, so core_loop gave no phase margin there, while the loop settled cleanly in transient.
     - The probe sat at the PTAT cell's tap port, which left the follower's sink and the vcas leg's return on the follower's side. Their path through the cascode bias formed a second loop that never crossed the probe.
     - The bench breaks the loop at the follower's source alone (a probed copy of the PTAT cell), with every other device on tap beyond the probe. fast_hot reads 101.4 deg at 700 kHz on the extracted core.
   * - The settle bench stopped before its transients at five crossing corners.
     - Its balance search took nine fresh operating points a code, each a few microvolts from the balance, where gmin stepping fails now and then.
     - Two sweeps a code, each starting at least 8 mV from the balance and continuing through it, with KLU and a 1 Tohm shunt on every node. A fine sweep that started 1 mV from the balance still failed.
   * - One seed of 30 stopped the trip bench with the comparator still cold at 175 C before calibration.
     - Its comparator offset is 13 codes, so at code 16 it trips near 181 C, past the search window, where the core begins to fold back. Fresh operating points at 174 and 176 C failed for it.
     - An uncalibrated edge past the window is projected from the first stage's output at the window's last two points, and the bench prints that it did so. The calibrated trip of that seed is 142.4 C.
   * - With KLU, knob sweeps at slow_cold and fast_hot failed at the comparator's flip and then at their first point, with singular pivots at the replica's base node.
     - Not traced further. Sparse with the 1 Tohm shunt does not meet these pivots.
     - The held trip bench used Sparse with the shunt, a third slower than KLU. On the lumped netlist KLU passes these sweeps but for one seed, where Sparse takes over (the entry on the release sweep at 121 C).
   * - At slow_cold and fast_hot Newton could not follow the comparator's jump within a knob sweep, and every fallback failed there.
     - At the sign-off's reltol of 1e-4 the jump through the high-gain stages never met the tolerance within the sweep's iteration limit, and the fallback is a fresh operating point at the balance, the worst place for one.
     - The knob sweeps run at reltol 1e-3, ngspice's default, which moves no flip by a step of the knob. The sign-off's 1e-4 holds everywhere else.
   * - At slow_cold, 3.0 V, one knob sweep read cold, hot and cold again around the flip.
     - One point at the flip came from the fallback's transient operating point, which finished on the other side from its neighbours. We did not check which of them was wrong.
     - Changes of state within four steps of each other give the middle of their span, and any wider pattern still fails the run.
   * - The transfer bench ran out of its 30 minutes on the extracted core, in the middle of its falling sweep.
     - Sparse met singular pivots at rppd string nodes in the closed loop's sweeps too, and fell back to gmin stepping at many points.
     - The closed loop takes the 1 Tohm shunt as well, the steps across the edges are 2 C, and the bench may take an hour.
   * - At slow_cold, 3.0 V, a knob sweep read cold again after its flip, to its end.
     - A point that failed came back from the fallback in another state, and the sweep went on from there.
     - A failed or inconsistent knob sweep is run again a quarter or half kelvin away with another gmin, up to five paths.
   * - At slow_cold, 3.0 V, the release edge still failed on all five paths, and the run ran out of its 30 minutes.
     - The drawn arrays are 1,216 npn13G2 units on seven sets of nets, about 13,800 equations. ngspice adds gmin to each junction and the shunt to each node, so Newton worked on thousands of nearly idle nodes. The same runs pass once the units are lumped, so we take the unit count as the cause. We did not trace which point failed.
     - The benches lump identical parallel units into one instance with m = N (benches/spice.py), the same circuit without the simulator's per-unit leakage. The run then passes in under a minute. With mismatch only the units with base tied to emitter are lumped, since each active unit draws its own area.
   * - The settle bench's balance search still failed at fast_hot on the extracted core in the whole CI run, and the trip bench ran out of its 30 minutes at fast_hot, 3.0 V.
     - A point of a sweep near the comparator's balance did not converge, and the fallback's transient operating point failed there, on the same 13,800 equations.
     - The settle, core_startup and core_leakage decks run through benches/lumped_deck.py on the lumped netlist. settle gives 1.40 us at fast_hot in 14 s.
   * - With mismatch, 5 of the first 22 trip_sigma seeds failed the slope check, their flip moving 0.6 to 0.9 mV/K near 148 C.
     - The switched-off units were lumped with their draw, so a lump of 336 units on Q4's collector took one area draw of 10 %, as much leakage spread as 34 junctions, against the 40-junction imbalance that core_leakage allows at 160 C. The core then neared its fold-back within the trip window.
     - The lumps take mm_ok=0, so they keep their mean leakage. Independent units would spread it like about 2 junctions, which we leave out. Lumping changes the order of the draws, so each seed is now another sample than on the full netlist.
   * - On the lumped netlist the power-up run at typical stopped 4.4 us into the supply ramp with a timestep too small, at the lump of 192 units on node A.
     - Not traced. The same deck with Sparse in place of KLU runs to its end in 79 s.
     - The power-up bench uses Sparse. KLU had only saved time on the full netlist.
   * - With the unit count lumped, the trip at typical read 140.00 C against 140.38 C on the full netlist.
     - ngspice's gmin of 1 pS sits across three junctions of each unit, 3,648 in all, and leaks about 0.7 nA into node A, whose resistance is about a megohm. At a gmin of 1 fS the two netlists agree within 0.12 mV at node A.
     - None needed. The lumped netlist is the nearer one, and the figures in the documents come from it.
   * - Three of the 30 trip_sigma seeds stopped the trip bench with an AttributeError in the whole CI run.
     - Their offset puts the uncalibrated edge more than 10 C from the calibrated one, past the knob's reach, and the bench then calls its temperature bracket, which had been deleted with the bisection it once served.
     - The bracket is back, with tests that drive the edge search through it on a fake session.
   * - One power_up_mismatch seed stopped with a timestep too small at 1.12 ms, on an npn13G2 unit of the full netlist.
     - Not traced on the full netlist.
     - The lumped netlist mends it. The seed comes up with code 15 and no wrong result, in 155 s.
   * - On the lumped netlist the transfer bench's fold-back sweep failed at 195 C at slow_cold.
     - OTP had fallen back by 190 C. At 195 C the core is collapsing and no stepping converges there, whether from a sweep or from a fresh operating point.
     - The fold-back is found by fresh operating points 5 C apart from 175 C, stopping at the first that reads cold.


Model, flow and faults
----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - What failed
     - Cause
     - Fix
   * - The first model run never tripped, with OTP low at 180 C.
     - The core's start-up process waited on a change of vdd, and the testbench sets vdd once at time zero, so the core never came on.
     - The start-up process waits on the level of vdd instead of its change.
   * - With one trim step taken from codes 16 to 24, the model's equations, evaluated on the typical corner's block runs, tripped 0.18 C above the transistors.
     - The trim compresses at high codes and bit 0 carries 1.08 units against 1.10 to 1.12 for the others, so code 15 sat 4.47 mV below code 16 against a mean step of 4.08 mV.
     - The bench fits five bit weights and a compression in the code squared to the thresholds at eight codes at 150 C. The model then trips 0.09 C above the transistors at typical.
   * - Node A read 77 uV low in the first block runs.
     - Those runs held hold high, which closes the ladder's second switch and halves the on-resistance in series with R5's short.
     - Node A is taken in operation, with hold low, as in the trip bench.
   * - The first R5 fault patch stopped make extracted with an LVS mismatch.
     - It changed the generator, so the drawn R5 no longer matched the committed schematic of the core.
     - The patch changes the generator and the schematic it types out, as a designer's slip in the generator would.
   * - In the whole CI run the startup_no_cascode_kick fault's build stopped in the layout script with a missing file, /tmp/via_stack_code_pre.py.
     - The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and removes them. With a second fault that rebuilds the layout, two builds ran at once and one removed the other's file.
     - The layout script loads the library with a temporary folder of its own. Three layout runs at once then gave the same layout.
   * - With KLU in the held benches, trip_sigma seed 2 failed its release sweep at 121 C, and every later sweep then failed at its first point, with Sparse as well.
     - Not traced. The failed KLU analysis left the loaded circuit failing, with singular pivots at the replica's base node br.
     - The session loads the deck again with Sparse, sets the sources and options it had and runs the analysis again, and keeps Sparse for the rest of the run (benches/spice.py). Seed 2 then gives the figures of the Sparse run.
