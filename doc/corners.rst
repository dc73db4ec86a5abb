Crossing corners
================

The sign-off corners pair the process corners so that some of their effects cancel. Slow_cold takes ss MOS with worst-case resistors, capacitors and HBTs at 3.0 V and -40 C, and fast_hot takes the best cases at 3.6 V and 160 C. A real die can combine them the other way. This document runs each block's shortest bench at fourteen crossing corners that break those pairings, and records what every run gave.

The crossing corners
--------------------

The corners are defined in the design configuration (benches/design.toml), which adds them to the sign-off corners. Where the table gives no resistor, capacitor or HBT corner, the run takes the kit's typical models for them.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - vdd_logic (V)
     - Temperature (C)
     - Resistors and capacitors
     - HBTs
   * - ss_cold_3v6
     - ss
     - 3.6
     - 1.32
     - -40
     - wcs
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0
     - 1.08
     - 160
     - bcs
     - bcs
   * - sf_cold, sf_hot
     - sf
     - 3.3
     - 1.2
     - -40, 160
     - typical
     - typical
   * - fs_cold, fs_hot
     - fs
     - 3.3
     - 1.2
     - -40, 160
     - typical
     - typical
   * - res_wcs_hbt_bcs_3v0_cold, _3v0_hot, _3v6_cold, _3v6_hot
     - tt
     - 3.0 or 3.6
     - 1.08 or 1.32
     - -40 or 160
     - wcs
     - bcs
   * - res_bcs_hbt_wcs_3v0_cold, _3v0_hot, _3v6_cold, _3v6_hot
     - tt
     - 3.0 or 3.6
     - 1.08 or 1.32
     - -40 or 160
     - bcs
     - wcs

The kit's resistor corners set the rhigh sheet resistance to 1020 ohm/sq (bcs), 1360 ohm/sq (typical) and 1700 ohm/sq (wcs). Its HBT corners scale the npn13G2 saturation current Is by 1.26 (bcs) and 0.74 (wcs), and the ideal base current by 0.67 and 1.33, so the current gain also moves by a factor of about 1.8 to 1.9 either way.

How we ran them
---------------

Every run is one bench at one corner, from the worktree root, on one thread:

.. code-block:: sh

   signoff sim benches/design.toml BENCH --corner CORNER --out build/signoff/cross/BENCH_CORNER -j 1

BENCH and CORNER are the bench and the table row. The power-up runs at the eight resistor and HBT crossings add ``--samples 0`` and write to their own folder:

.. code-block:: sh

   signoff sim benches/design.toml startup --corner CORNER --samples 0 --out build/signoff/cross/startup_CORNER___samples_0 -j 1

Without ``--samples 0`` the mismatch row power_up_mismatch, which asks for five seeds at typical, runs its five seeds at the crossing corner as well, and one corner costs six power-up runs. The first two power-up runs, at ss_cold_3v6 and ff_hot_3v0, went without it, and we stopped them during their seeds (see Whole-circuit power-up). For comparison we also ran core_loop at the sign-off corners typical, slow_cold and fast_hot, and the vtr bench at typical, with the same command. The CPU time in each table is the user and system time of that whole command, as /usr/bin/time gives it, so it includes the bench's own operating-point calibration where there is one. A run folder keeps each run's deck and ngspice log.

Pass and miss in the tables follow the rows that signoff prints for the run, against the limits in the sign-off configuration. The level shifter and buffer have no row, so their tables give the figures alone.

Summary
-------

The table counts each run by what signoff printed for it. Met means every row that the run has was met, and for the level shifter and buffer, which have no row, that the run gave its figures. No value means that the bench stopped without its figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Met
     - Missed a row
     - No value
     - Not run yet
   * - core_loop
     - ss_cold_3v6, fs_cold, res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v6_cold, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v6_cold
     - none
     - ff_hot_3v0, sf_cold, sf_hot, fs_hot, res_wcs_hbt_bcs_3v0_hot, res_wcs_hbt_bcs_3v6_hot
     - res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_hot
   * - core_startup
     - ss_cold_3v6, ff_hot_3v0, sf_cold, sf_hot, fs_cold, fs_hot, res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v0_hot, res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_cold, res_bcs_hbt_wcs_3v6_hot
     - none
     - none
     - none
   * - core_leakage
     - ff_hot_3v0, sf_hot, fs_hot, res_wcs_hbt_bcs_3v0_hot
     - none
     - none
     - res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_hot
   * - settle
     - ss_cold_3v6, ff_hot_3v0, sf_hot
     - none
     - sf_cold, fs_cold, fs_hot, res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v0_hot
     - res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_cold, res_bcs_hbt_wcs_3v6_hot
   * - level_up
     - ss_cold_3v6, ff_hot_3v0, sf_cold, sf_hot, fs_cold, fs_hot, res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v0_hot, res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_cold, res_bcs_hbt_wcs_3v6_hot
     - none
     - none
     - none
   * - buffer
     - ss_cold_3v6, ff_hot_3v0, sf_cold, sf_hot, fs_cold, fs_hot, res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v0_hot, res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_cold, res_bcs_hbt_wcs_3v6_hot
     - none
     - none
     - none
   * - startup
     - res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v0_hot, res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v6_cold
     - ff_hot_3v0, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_hot
     - ss_cold_3v6
     - none
   * - transfer
     - res_wcs_hbt_bcs_3v0_hot
     - res_bcs_hbt_wcs_3v0_hot
     - none
     - res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v6_cold, res_bcs_hbt_wcs_3v6_hot

Five things stand out.

1. The core_loop bench gives no phase margin at any 160 C corner or at sf_cold. At most of them it reads a negative loop gain at DC, and the sign-off corner fast_hot reads the same on this design. The closed loop itself is stable there in transient, so the row needs a bench that opens the loop where no other path crosses it (see PTAT loop phase margin). At the two tt 160 C crossings that we ran, no operating point of the bench converges at all.
2. The settle bench loses its balance search to operating points that do not converge at five of the eight corners we ran, so the decision time is not known there. No transient was reached at those corners.
3. The power-up run at ss_cold_3v6 stops 5 us into the supply ramp on a timestep failure at node xptat.dr. Every other power-up run has wrong_otp = 0, and the hot corners draw up to 13.7 uA, above our 10 uA stretch row.
4. Core start-up, leakage start-up, the level shifter and the buffer meet their rows or work at every corner run.
5. The resistor and HBT crossings move the trip as the first-order account predicts, to 0.8 C. At res_bcs_hbt_wcs_3v0_hot the closed loop trips at 149.5 C, above the trip row's 148 C, and at res_wcs_hbt_bcs_3v0_hot at 133.5 C. Nearly half of the 16 C between them is the kit's Is spread, which no calibration sees (see Trip against the resistor and HBT corners).

PTAT loop phase margin
----------------------

Bench core_loop, row core_phase_margin: phase margin at least 45 deg.

.. list-table::
   :header-rows: 1

   * - Corner
     - tap (V)
     - DC loop gain (dB)
     - Unity gain (kHz)
     - Phase margin (deg)
     - Row
     - CPU (s)
   * - ss_cold_3v6
     - 1.132
     - 78.98
     - 60.31
     - 100.3
     - pass
     - 17
   * - ff_hot_3v0
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 85
   * - sf_cold
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 101
   * - sf_hot
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 21
   * - fs_cold
     - 1.13
     - 79.57
     - 82.45
     - 100.1
     - pass
     - 18
   * - fs_hot
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 22
   * - res_wcs_hbt_bcs_3v0_cold
     - 1.121
     - 79.22
     - 62.31
     - 101.3
     - pass
     - 30
   * - res_wcs_hbt_bcs_3v0_hot
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 810
   * - res_wcs_hbt_bcs_3v6_cold
     - 1.121
     - 78.57
     - 62.37
     - 101.3
     - pass
     - 29
   * - res_wcs_hbt_bcs_3v6_hot
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 332
   * - res_bcs_hbt_wcs_3v0_cold
     - 1.143
     - 79.64
     - 114.5
     - 98.82
     - pass
     - 22
   * - res_bcs_hbt_wcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v6_cold
     - 1.143
     - 79.47
     - 114.5
     - 98.81
     - pass
     - 33
   * - res_bcs_hbt_wcs_3v6_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - 

The bench stops with "loop gain is negative at the lowest frequency" at ff_hot_3v0, sf_cold, sf_hot and fs_hot, so the row has no value there. It does the same at the sign-off corner fast_hot on this design, which we ran once for comparison with the same command (``--corner fast_hot``, 17 s). Typical (99.71 deg) and slow_cold (100.33 deg) pass, and so does every other cold corner that we ran. At res_wcs_hbt_bcs_3v0_hot and res_wcs_hbt_bcs_3v6_hot no operating point of the bench converged at all. Gmin stepping, source stepping and the transient operating point failed for the first operating point, and at 3v0 again for the first AC analysis. We stopped these two runs while they were still trying, after 810 s and 332 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature (C)
     - Loop gain at 1 Hz (real part)
     - tap (V)
   * - typical
     - tt
     - 27
     - 7998
     - 1.1629
   * - slow_cold
     - ss
     - -40
     - 9013
     - 1.1317
   * - ss_cold_3v6
     - ss
     - -40
     - 8776
     - 1.1317
   * - fs_cold
     - fs
     - -40
     - 9438
     - 1.1304
   * - sf_cold
     - sf
     - -40
     - -13.8
     - 1.1675
   * - sf_hot
     - sf
     - 160
     - -386.5
     - 1.2290
   * - fs_hot
     - fs
     - 160
     - -380.9
     - 1.2290
   * - ff_hot_3v0
     - ff
     - 160
     - -400.5
     - 1.2315
   * - fast_hot
     - ff
     - 160
     - -441.9
     - 1.2316

The loop gain values are the first line of loop_gain.txt in each run folder. Every 160 C corner that converged reads about -390, whatever its MOS corner, and sf_cold reads -13.8. The results table of the project's read-me (section Results) gives 92.28 deg at fast_hot from an earlier state of the design, so the sign has turned since that run.

We checked at ff_hot_3v0 that the figure is not a convergence accident, with copies of the bench's deck outside the project. The bench's operating point is the running state, with tap at 1.231 V and 13.2 uA from vdd, the same current and tap that core_startup settles to in transient at this corner. Each AC analysis solves its own operating point again, through failed gmin stepping and then source stepping, and the log shows resistor voltages above vmax on the way. We ran both AC analyses again from node sets written from the first operating point. They converged directly and gave the same loop gain to four digits, so the AC analyses do linearise about the running state.

The closed loop is stable about that state in the time domain. A 20 nA current step into tap for 40 us, in the same deck, moved tap by at most 0.75 mV, and tap came back to within 4 uV of its operating point while the step was still on. Core_startup at the same corners settles from the supply ramp in 34 to 38 us with no sign of a second state. A stable closed loop with a return ratio of -400 at DC means that the loop as opened at this probe holds a positive inner loop of its own, or that the probe does not see every path through tap. In this bench the cascode reference vcas is taken from the PTAT cell's own tap port, which sits on the follower side of the probe, so the cascode bias moves with the injected signal and not with the bases. We have not traced which path turns the sign at these corners. The phase margin at these corners is therefore unknown, and the row needs a bench that opens the loop where no other path crosses it.

PTAT core start-up
------------------

Bench core_startup, rows core_startup (within 1 % of the final current at most 100 us after a 10 us supply ramp) and startup_release (start-up current left in the core at most 1 % of the core current).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Start-up residual (%)
     - Core current (uA)
     - Against VT ln8/R3 (%)
     - Q4 collector (uA)
     - Row
     - CPU (s)
   * - ss_cold_3v6
     - 43.18
     - 1.22e-06
     - 0.4466
     - 0.924
     - 0.4461
     - pass, pass
     - 110
   * - ff_hot_3v0
     - 33.72
     - 0.000254
     - 2.273
     - 4.379
     - 2.863
     - pass, pass
     - 120
   * - sf_cold
     - 37.92
     - 8.6e-07
     - 0.5583
     - 0.9759
     - 0.5581
     - pass, pass
     - 127
   * - sf_hot
     - 33.78
     - 0.000132
     - 1.706
     - 4.355
     - 2.293
     - pass, pass
     - 103
   * - fs_cold
     - 37.27
     - 8.33e-07
     - 0.5583
     - 0.9759
     - 0.5581
     - pass, pass
     - 103
   * - fs_hot
     - 32.12
     - 0.000241
     - 1.706
     - 4.355
     - 2.293
     - pass, pass
     - 117
   * - res_wcs_hbt_bcs_3v0_cold
     - 43.62
     - 9.45e-07
     - 0.4466
     - 0.9358
     - 0.4468
     - pass, pass
     - 109
   * - res_wcs_hbt_bcs_3v0_hot
     - 37.3
     - 0.000215
     - 1.364
     - 4.262
     - 1.955
     - pass, pass
     - 103
   * - res_wcs_hbt_bcs_3v6_cold
     - 42.54
     - 1.22e-06
     - 0.4466
     - 0.9382
     - 0.4468
     - pass, pass
     - 125
   * - res_wcs_hbt_bcs_3v6_hot
     - 28.57
     - 0.000222
     - 1.364
     - 4.285
     - 1.955
     - pass, pass
     - 116
   * - res_bcs_hbt_wcs_3v0_cold
     - 32.2
     - 5.42e-07
     - 0.7443
     - 1.013
     - 0.7433
     - pass, pass
     - 117
   * - res_bcs_hbt_wcs_3v0_hot
     - 35.11
     - 0.000128
     - 2.274
     - 4.411
     - 2.855
     - pass, pass
     - 126
   * - res_bcs_hbt_wcs_3v6_cold
     - 31.86
     - 7.14e-07
     - 0.7443
     - 1.015
     - 0.7433
     - pass, pass
     - 118
   * - res_bcs_hbt_wcs_3v6_hot
     - 29.79
     - 0.000132
     - 2.275
     - 4.428
     - 2.855
     - pass, pass
     - 120

Every corner meets both rows. The 160 C corners show the collector leakage of the full arrays as the gap between the Q4 collector current and the core current (0.59 uA at ff_hot_3v0 and sf_hot), which the dummies balance.

Start-up with full-array leakage
--------------------------------

Bench core_leakage at the 160 C corners only, since its rows are set at 160 C. Rows core_leakage_startup and core_leakage_startup_q3 (settling at most 100 us with 40 more junctions on Q4's or Q3's collector) and core_leakage_current (current within 10 % of the run without extra leakage, with the extra junctions on Q4's side).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current (uA)
     - Reference settling (us)
     - Q3 side settling (us)
     - Q3 side error (%)
     - Q4 side settling (us)
     - Q4 side error (%)
     - Row
     - CPU (s)
   * - ff_hot_3v0
     - 2.273
     - 33.72
     - 32.66
     - 2.654
     - 34.82
     - -2.725
     - pass, pass, pass
     - 323
   * - sf_hot
     - 1.706
     - 33.78
     - 32.42
     - 3.525
     - 34.8
     - -3.651
     - pass, pass, pass
     - 340
   * - fs_hot
     - 1.706
     - 32.12
     - 30.82
     - 3.525
     - 33.04
     - -3.651
     - pass, pass, pass
     - 334
   * - res_wcs_hbt_bcs_3v0_hot
     - 1.364
     - 37.3
     - 35.67
     - 4.393
     - 38.5
     - -4.59
     - pass, pass, pass
     - 339
   * - res_wcs_hbt_bcs_3v6_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v6_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 

Every hot corner meets the three rows. The imbalance moves the core current by a few percent either way, with the Q4 side lowering it, as at the sign-off corners.

Comparator decision time
------------------------

Bench settle, row comparator_decision: decision a quarter trim step past balance at most 55 us after a code change. The LSB is the threshold step between codes 16 and 17, and the tap column is the core's own tap measured from the code 16 threshold, in codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising (us)
     - Falling (us)
     - Decision (us)
     - LSB (mV)
     - Tap from code 16 (codes)
     - Comparator supply (uA)
     - Row
     - CPU (s)
   * - ss_cold_3v6
     - 4.492
     - 20.96
     - 20.96
     - 2.184
     - -0.5379
     - 1.443
     - pass
     - 208
   * - ff_hot_3v0
     - 1.077
     - 1.281
     - 1.281
     - 4.672
     - -1.069
     - 9.27
     - pass
     - 187
   * - sf_cold
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 986
   * - sf_hot
     - 1.381
     - 1.724
     - 1.724
     - 5.143
     - -0.9636
     - 7.429
     - pass
     - 166
   * - fs_cold
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 812
   * - fs_hot
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 462
   * - res_wcs_hbt_bcs_3v0_cold
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 568
   * - res_wcs_hbt_bcs_3v0_hot
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 482
   * - res_wcs_hbt_bcs_3v6_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v6_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v0_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v6_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v6_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 

The bench gave no value at sf_cold, fs_cold, fs_hot, res_wcs_hbt_bcs_3v0_cold and res_wcs_hbt_bcs_3v0_hot. There its operating points near the comparator's balance did not converge. Dynamic and true gmin stepping, source stepping and the transient operating point all failed in turn, and a sweep that starts from a failed point finds no flip. The search then runs on without a centre (at sf_cold the next sweep drove vtap to -1.5e9 V), and each failed point costs minutes. We stopped each such run once its search had lost the flip, so its CPU time is the time until we stopped it. What each had reached before that is below. The code 16 search refines in five levels of 21 points.

.. list-table::
   :header-rows: 1

   * - Corner
     - How far the bench got
   * - sf_cold
     - Two levels converged and put the balance at 1.1328 V. The next level's sweep found no flip.
   * - fs_cold
     - The first operating point of the run failed, before any search.
   * - fs_hot
     - Four levels converged and put the balance at 1.2330 V. The next level's sweep found no flip.
   * - res_wcs_hbt_bcs_3v0_cold
     - Four levels converged and put the balance at 1.1221 V. The next level's sweep found no flip.
   * - res_wcs_hbt_bcs_3v0_hot
     - Four levels converged and put the balance at 1.2153 V. The next level's sweep found no flip.

This is the failure that the trip bench meets now and then near the balance, and the trip bench retries such a point with a lower gmin and then a millikelvin either side. The settle bench has no such retry. Nothing in these runs shows a comparator that does not decide, since no transient was reached.

Level shifter
-------------

Bench level_up. No row applies. The delays are from the input's half swing to the output's, into 20 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising delay (us)
     - Falling delay (us)
     - High (V)
     - Low (V)
     - vdd current (nA)
     - vdd_logic current (nA)
     - CPU (s)
   * - ss_cold_3v6
     - 0.1838
     - 0.05115
     - 3.6
     - 9.59e-12
     - 1.4e-05
     - 0.002322
     - 1
   * - ff_hot_3v0
     - 0.06302
     - 0.07974
     - 3
     - 3.27e-06
     - 2.075
     - 19.57
     - 2
   * - sf_cold
     - 0.2114
     - 0.0262
     - 3.3
     - 4.03e-10
     - 0.000222
     - 0.008483
     - 2
   * - sf_hot
     - 0.1132
     - 0.05324
     - 3.3
     - 2.22e-06
     - 0.7443
     - 9.721
     - 2
   * - fs_cold
     - 0.1401
     - 0.07551
     - 3.3
     - 1.11e-11
     - 1.52e-05
     - 0.00512
     - 2
   * - fs_hot
     - 0.04969
     - 0.1076
     - 3.3
     - 9.04e-07
     - 1.043
     - 9.756
     - 2
   * - res_wcs_hbt_bcs_3v0_cold
     - 0.263
     - 0.04857
     - 3
     - 2.97e-11
     - 2.17e-05
     - 0.003905
     - 2
   * - res_wcs_hbt_bcs_3v0_hot
     - 0.1359
     - 0.07796
     - 3
     - 1.41e-06
     - 0.678
     - 4.692
     - 2
   * - res_wcs_hbt_bcs_3v6_cold
     - 0.134
     - 0.05421
     - 3.6
     - 1.54e-10
     - 9.53e-05
     - 0.007797
     - 2
   * - res_wcs_hbt_bcs_3v6_hot
     - 0.03528
     - 0.08481
     - 3.6
     - 1.38e-06
     - 0.7991
     - 5.365
     - 2
   * - res_bcs_hbt_wcs_3v0_cold
     - 0.263
     - 0.04857
     - 3
     - 2.97e-11
     - 2.17e-05
     - 0.003905
     - 2
   * - res_bcs_hbt_wcs_3v0_hot
     - 0.1359
     - 0.07796
     - 3
     - 1.41e-06
     - 0.678
     - 4.692
     - 2
   * - res_bcs_hbt_wcs_3v6_cold
     - 0.134
     - 0.05421
     - 3.6
     - 1.54e-10
     - 9.53e-05
     - 0.007797
     - 2
   * - res_bcs_hbt_wcs_3v6_hot
     - 0.03528
     - 0.08481
     - 3.6
     - 1.38e-06
     - 0.7991
     - 5.365
     - 2

Every corner reaches both rails. The largest delay is under 0.25 us, against a clock period of 20 us.

Output buffer
-------------

Bench buffer. No row applies. OTP must follow hold or a hot comparator, so it reads vdd_logic with hold high or cmp high and 0 V otherwise. The worst delay is the largest of the six edge delays.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTP cool, hold (V)
     - OTP cool (V)
     - OTP hot (V)
     - Worst delay (us)
     - Input threshold (V)
     - vdd_logic current (nA)
     - CPU (s)
   * - ss_cold_3v6
     - 1.32
     - 1.12e-08
     - 1.32
     - 0.008675
     - 0.6703
     - 0.02782
     - 3
   * - ff_hot_3v0
     - 1.08
     - 0.000143
     - 1.08
     - 0.005207
     - 0.5481
     - 114.9
     - 4
   * - sf_cold
     - 1.2
     - 2.65e-08
     - 1.2
     - 0.007738
     - 0.6393
     - 0.06574
     - 3
   * - sf_hot
     - 1.2
     - 6.88e-05
     - 1.2
     - 0.007306
     - 0.6508
     - 55.95
     - 3
   * - fs_cold
     - 1.2
     - 4.85e-08
     - 1.2
     - 0.009422
     - 0.5671
     - 0.09873
     - 3
   * - fs_hot
     - 1.2
     - 1.51e-05
     - 1.2
     - 0.005184
     - 0.5768
     - 18.75
     - 3
   * - res_wcs_hbt_bcs_3v0_cold
     - 1.08
     - 1.89e-08
     - 1.08
     - 0.0112
     - 0.5646
     - 0.03441
     - 3
   * - res_wcs_hbt_bcs_3v0_hot
     - 1.08
     - 3.44e-05
     - 1.08
     - 0.00625
     - 0.5609
     - 26.57
     - 3
   * - res_wcs_hbt_bcs_3v6_cold
     - 1.32
     - 4.33e-08
     - 1.32
     - 0.006724
     - 0.6497
     - 0.1063
     - 4
   * - res_wcs_hbt_bcs_3v6_hot
     - 1.32
     - 3.13e-05
     - 1.32
     - 0.004068
     - 0.6664
     - 31.42
     - 3
   * - res_bcs_hbt_wcs_3v0_cold
     - 1.08
     - 1.89e-08
     - 1.08
     - 0.0112
     - 0.5646
     - 0.03441
     - 3
   * - res_bcs_hbt_wcs_3v0_hot
     - 1.08
     - 3.44e-05
     - 1.08
     - 0.00625
     - 0.5609
     - 26.57
     - 3
   * - res_bcs_hbt_wcs_3v6_cold
     - 1.32
     - 4.33e-08
     - 1.32
     - 0.006724
     - 0.6497
     - 0.1063
     - 3
   * - res_bcs_hbt_wcs_3v6_hot
     - 1.32
     - 3.13e-05
     - 1.32
     - 0.004068
     - 0.6664
     - 31.42
     - 3

Every corner gives the right level in all four states. The input threshold stays between 0.55 and 0.67 V, near half of vdd_logic. The logic-rail current reaches 115 nA at ff_hot_3v0, which is leakage of the 1.2 V devices at 160 C.

Whole-circuit power-up
----------------------

Bench startup at ss_cold_3v6, ff_hot_3v0 and the eight resistor and HBT crossings. Rows power_up (valid OTP at most 2 ms after the supply ramp), function_corners (wrong_otp at most 0) and supply_current_corners (supply current after calibration at most 10 uA, a stretch row of ours). The bench counts as wrong a run without done, with hold left high, with cal_fault, with OTP falling before done, with OTP not matching the die temperature against 140 C, or with a final code more than one LSB from the operating-point calibration at the same temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes straight, swapped, applied
     - Operating-point code
     - Valid OTP (ms)
     - wrong_otp
     - Supply current (uA)
     - Row
     - CPU (s)
   * - ss_cold_3v6
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - about 120
   * - ff_hot_3v0
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 13.72
     - pass, pass, miss
     - about 300
   * - res_wcs_hbt_bcs_3v0_cold
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 1.881
     - pass, pass, pass
     - 356
   * - res_wcs_hbt_bcs_3v0_hot
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 9.354
     - pass, pass, pass
     - 284
   * - res_wcs_hbt_bcs_3v6_cold
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 1.898
     - pass, pass, pass
     - 334
   * - res_wcs_hbt_bcs_3v6_hot
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 9.373
     - pass, pass, pass
     - 290
   * - res_bcs_hbt_wcs_3v0_cold
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 3.094
     - pass, pass, pass
     - 383
   * - res_bcs_hbt_wcs_3v0_hot
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 13.65
     - pass, pass, miss
     - 327
   * - res_bcs_hbt_wcs_3v6_cold
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 3.113
     - pass, pass, pass
     - 360
   * - res_bcs_hbt_wcs_3v6_hot
     - 15, 16, 15
     - 15
     - 1.3
     - 0
     - 13.67
     - pass, pass, miss
     - 307

Every run that finished has wrong_otp = 0. Each searched to codes 15 and 16 and applied 15, the same code that the operating-point calibration gives at its temperature, and OTP became valid at 1.300 ms, where the controller's schedule puts done. The supply current after calibration follows the core current, which rises with temperature and falls with the sheet resistance. The cold corners draw 1.9 to 3.1 uA. At 160 C the corners with wcs resistors draw 9.4 uA, and those with bcs resistors and ff_hot_3v0 draw 13.7 uA, above the 10 uA of our stretch row supply_current_corners. The specification's own row supply_current holds at typical only. The settle bench shows where the hot current goes. Its supply of the core cell, which feeds the PTAT mirror legs and the comparator mirror, carries 8.9 uA at ff_hot_3v0 against 1.4 uA at ss_cold_3v6.

At ss_cold_3v6 the power-up run stopped 5.04 us into the supply ramp with "timestep too small" at node xptat.dr, and gave no figures. We ran its deck again outside the project with the PTAT cell's nodes saved, and it stopped at the same time and node. Node dr lies between the base-current return's PMOS xmr, whose gate is pg, and its cascode xmrc, whose gate is pcas. It carries no capacitor of its own. At the stop vdd was 1.815 V and the start-up's kick node 1.445 V, so the start-up was pulling pcas down (0.686 V and falling at 0.4 V/us) while the core had not started (tap at 2 mV). Node dr sat at 1.487 V and fell with pcas, its only conduction through xmrc while xmr, with 51 mV from source to gate at -40 C and ss, was off. This is the same kind of node as the start-up chain nodes that stopped the power-up run on the first cut, a node between two devices that are nearly off with no capacitance of its own, and there the fix was a small capacitor from vdd on each chain node (see Design failures). We have not changed the circuit.

The first command at ss_cold_3v6 ran without ``--samples 0`` and so also ran mismatch seeds of the row power_up_mismatch at this corner before we stopped it. The two seeds that finished came up right. Seed 1 searched to codes 21 and 12, applied 20 against 20 from operating points, drew 1.93 uA and had a valid OTP at 1.300 ms. Seed 2 searched to 14 and 16, applied 15 against 15, drew 1.84 uA and had a valid OTP at 1.300 ms. Both had wrong_otp = 0. Their figures are in build/signoff/cross/startup_ss_cold_3v6/spec/startup/ss_cold_3v6_sample_1 and _sample_2. So the corner calibrates and powers up when the ramp gets past 5 us.

At ff_hot_3v0 we stopped the command during its first mismatch seed, after the run without mismatch had finished. Its figures come from that run's folder, and its CPU time from that folder's file times (calibration 94 s, transient 204 s, one thread).

Closed-loop transfer at the resistor and HBT crossings
------------------------------------------------------

Bench transfer at the eight resistor and HBT crossings. It calibrates at the corner's temperature, then sweeps the die from -40 to 175 C and back in 1 C steps across the edges, so each edge is known to within half a degree. Rows transfer_corners (wrong states at most 0, within a trip window of 132 to 148 C and a release window of 108 to 132 C) and foldback (at least 175 C, stretch). The trip row (132 to 148 C) is stated for the trip bench, and the rising edge here stands for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Rising edge (C)
     - Falling edge (C)
     - Hysteresis (C)
     - Wrong states
     - Fold-back (C)
     - Row
     - CPU (s)
   * - res_wcs_hbt_bcs_3v0_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_hot
     - 15
     - 133.5
     - 113.5
     - 20
     - 0
     - 187.5
     - pass, pass
     - 730
   * - res_wcs_hbt_bcs_3v6_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v6_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v0_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v0_hot
     - 15
     - 149.5
     - 127.5
     - 22
     - 1
     - 187.5
     - miss, pass
     - 680
   * - res_bcs_hbt_wcs_3v6_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_bcs_hbt_wcs_3v6_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 

Trip against the resistor and HBT corners
-----------------------------------------

Trip depends on the absolute resistor and HBT corners, and the sign-off corners pair them so that the two effects cancel. The crossings set them against each other. We compare the measured edges with a first-order account of the trip point.

Calibration sets the comparator's threshold onto the core's own tap voltage, tap = VBE4 + 2 I RT, with I = VT ln8 / R3. Node A carries I/2 through R4 while the die is cool, so trip sits where A reaches tap, that is where VT ln8 (R4/2 - 2 RT) / R3 = VBE4. The left side is a ratio of like resistors and holds at every corner. VBE4 = VT ln(I / (n4 Is)) moves with the corner in two ways. A sheet resistance below typical raises I and with it VBE4 by VT ln(1360 / Rsh), and a saturation current below typical raises VBE4 by VT ln(1 / Is factor). Neither moves the calibration, which compares the comparator with this same core, so both reach the trip in full.

A shift of VBE4 by dV moves the trip by dV / S, where S is the slope of A less the slope of the threshold at trip. Node A is proportional to absolute temperature and equals the threshold at trip, so its slope is 1.2230 V / 413.15 K = 2.96 mV/K. The vtr bench at typical gives the threshold's slope as 0.52 mV/K between 120 and 160 C (1.2124 V at 120 C, 1.2230 V at 140 C and 1.2332 V at 160 C, from ``signoff sim benches/design.toml vtr --corner typical --out build/signoff/cross/vtr_typical -j 1``). So S = 2.44 mV/K, and with VT = 35.6 mV at 140 C the account gives these shifts from the typical trip.

.. list-table::
   :header-rows: 1

   * - Corners
     - VBE4 from the resistors (mV)
     - VBE4 from Is (mV)
     - Trip shift from the resistors (C)
     - Trip shift from Is (C)
     - Trip shift (C)
     - First cut, tt MOS, 3.3 V, power-up at 27 C (C)
   * - res bcs alone
     - +10.2
     - 0
     - +4.2
     - 0
     - +4.2
     - +4.0
   * - hbt wcs alone
     - 0
     - +10.7
     - 0
     - +4.4
     - +4.4
     - +5.2
   * - res bcs with hbt wcs
     - +10.2
     - +10.7
     - +4.2
     - +4.4
     - +8.6
     - +9.3
   * - res wcs with hbt bcs
     - -7.9
     - -8.2
     - -3.3
     - -3.4
     - -6.6
     - about -6

The last column holds the runs of the first cut that the specification's design review gives in case C1. The account holds for the resistor alone to 0.2 C. The HBT corner moved the trip 0.8 C further than its Is alone accounts for. The same corner also scales the ideal base current by 1.33 and the emitter and base resistances, which this account leaves out, and we have not split that 0.8 C among them.

The release moves the same way. There node A carries I/2 through R4 and R5, equals the threshold at 120 C (1.2124 V), and rises at 1.2124 V / 393.15 K = 3.08 mV/K against the threshold's 0.53 mV/K, so S = 2.55 mV/K and VT = 33.9 mV.

We ran the transfer bench at one supply and temperature for both crossings in the time of this first cut, at 3.0 V with power-up at 160 C. Each edge lies within half a degree of the value given, the midpoint of its 1 C step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip (C)
     - Release (C)
     - Trip shift by the account (C)
     - Release shift by the account (C)
   * - res_wcs_hbt_bcs_3v0_hot
     - 133.5
     - 113.5
     - -6.6
     - -6.0
   * - res_bcs_hbt_wcs_3v0_hot
     - 149.5
     - 127.5
     - +8.6
     - +7.8

The two crossings trip 16.0 C apart and release 14.0 C apart. The account gives 15.2 C and 13.8 C. Of the 15.2 C between the trips, 7.8 C comes from the kit's Is spread (4.4 C from Is at 0.74 and 3.4 C from Is at 1.26) and 7.5 C from its sheet resistance spread. The 0.8 C left over is close to the HBT corner's excess in the first-cut runs of case C1, and it lies within the 1 C resolution of the two edges. Taking the account's shifts off the two trips leaves 140.1 and 140.9 C, within a degree of each other, for the trip that these runs imply at typical resistors and HBTs.

So the trip at these crossings is what the kit's spread of Is and sheet resistance gives, and calibration cannot remove either. At res_bcs_hbt_wcs_3v0_hot the trip is 149.5 C, above the trip row's 148 C, and the transfer bench counts the point at 149 C, still cold, as a wrong state (row transfer_corners). Res_wcs_hbt_bcs_3v0_hot trips at 133.5 C, inside the trip row and below the stretch row's 135 C. The hysteresis is 20.0 and 22.0 C, inside its row. Either part alone, -3.4 to +4.4 C for Is and -3.3 to +4.2 C for the sheet resistance, keeps the trip inside 132 to 148 C. Only the two together at the same extreme take it past. Whether a die can carry bcs resistors with wcs HBTs is a question for the kit's statistics. As the specification's rows stand, these two crossings either stay as corners of their own or are listed with this analysis.

Open items
----------

These runs were not made in the time of this first cut, and each table says "not run" where they belong.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners not run
   * - core_loop
     - res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_hot
   * - core_leakage
     - res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_hot
   * - settle
     - res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v0_hot, res_bcs_hbt_wcs_3v6_cold, res_bcs_hbt_wcs_3v6_hot
   * - transfer
     - res_wcs_hbt_bcs_3v0_cold, res_wcs_hbt_bcs_3v6_cold, res_wcs_hbt_bcs_3v6_hot, res_bcs_hbt_wcs_3v0_cold, res_bcs_hbt_wcs_3v6_cold, res_bcs_hbt_wcs_3v6_hot

The loop-gain bench, the settle bench's missing retry and the node xptat.dr need changes to files outside this document, and we have not made them.

What became of each miss
------------------------

The runs above were made on the schematic of commit 02ed415. Each miss is mended at its cause, kept as a row, or listed here with its analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Miss
     - What we did
   * - core_loop gave no phase margin at the 160 C corners and at sf_cold
     - Mended in the bench. The probe now breaks the loop at the tap follower's source alone, so the sink and the vcas leg's return lie beyond it. fast_hot then reads 101.4 deg at 700 kHz on the extracted core. Row core_phase_margin at every sign-off corner.
   * - settle gave no value at five crossings
     - Mended in the bench. The balance search is two sweeps a code, each starting at least 8 mV from the balance, with KLU and a 1 Tohm shunt on every node. On the extracted core fast_hot still failed until the benches lumped the drawn arrays' identical parallel units (doc/failures.rst). Row comparator_decision at every sign-off corner.
   * - The power-up run stopped at ss_cold_3v6
     - Mended in the circuit. A 5 um by 5 um MIM from vdd to node dr of the PTAT cell (xcdr). The crossing is kept in the design configuration and run again after the change.
   * - Trip 149.5 C at res_bcs_hbt_wcs_3v0_hot, over the trip row's 148 C, and one wrong state in its transfer sweep
     - Listed with the analysis above. The kit's Is spread and its sheet resistance spread give 15.2 C between the two crossings, which no power-up calibration sees. Either alone keeps the trip within its row.
   * - Supply current 13.7 uA at ff_hot_3v0 and the bcs-resistor 160 C crossings
     - Kept as the stretch row supply_current_corners, which fast_hot misses as well. The specification's row supply_current holds at typical. The hot current is the PTAT current through the mirror legs and the comparator mirror, and cutting it means a larger R3 at the same ratios.


Model against transistors at two crossings
------------------------------------------

We ran the model bench, which sets the model's parameters from held block runs and compares its trip with the transistors', at two crossings on the extracted core at commit 68c0f2a, with ``signoff sim benches/design.toml model --corner ff_hot_3v0,res_bcs_hbt_wcs_3v0_hot -j 2``. The second is the crossing of the listed trip miss above.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Transistor trip / release (C)
     - Model trip / release (C)
     - Model less transistors (C)
   * - ff_hot_3v0
     - 140.09 / 119.39
     - 140.13 / 119.37
     - +0.03 / -0.02
   * - res_bcs_hbt_wcs_3v0_hot
     - 148.86 / 127.59
     - 149.00 / 127.75
     - +0.14 / +0.17

Both calibrate to code 15 on transistors and on the model. At the second crossing the transistors trip at 148.86 C on the lumped extracted netlist, against 149.5 C on the schematic of commit 02ed415 in the runs above, and the model follows within 0.14 C. The model therefore carries the kit's Is and sheet-resistance spread through its block runs, and it shows this miss as the transistors do.
