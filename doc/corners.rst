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

The kit's resistor corners set the rhigh sheet resistance to 1020 ohm/sq (bcs), 1360 ohm/sq (typical) and 1700 ohm/sq (wcs). Its HBT corners scale the npn13G2 saturation current Is by 1.26 (bcs) and 0.74 (wcs), and the ideal base current by 0.67 and 1.33, so the current gain also moves by a factor of about 1.9 either way.

How we ran them
---------------

Every run is one bench at one corner, from the worktree root, on one thread:

.. code-block:: sh

   signoff sim benches/design.toml BENCH --corner CORNER --out build/signoff/cross/BENCH_CORNER -j 1

BENCH and CORNER are the bench and the table row. The power-up bench adds ``--samples 0``. Without it, the mismatch row power_up_mismatch, which asks for five seeds at typical, runs its five seeds at the crossing corner as well, and one corner costs six power-up runs. The CPU time in each table is the user and system time of that whole command, as /usr/bin/time gives it, so it includes the bench's own operating-point calibration where there is one. A run folder keeps each run's deck and ngspice log.

Pass and miss in the tables follow the rows that signoff prints for the run, against the limits in the sign-off configuration. The level shifter and buffer have no row, so their tables give the figures alone.

Summary
-------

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
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v6_cold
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
     - 
   * - res_bcs_hbt_wcs_3v0_cold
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
     - 
   * - res_bcs_hbt_wcs_3v6_cold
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
     - 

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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v6_cold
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
     - 
   * - res_bcs_hbt_wcs_3v0_cold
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
     - 
   * - res_bcs_hbt_wcs_3v6_cold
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
     - 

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
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - run failed
     - no value
     - 323
   * - sf_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_hot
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - sf_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v6_cold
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
     - 
   * - res_bcs_hbt_wcs_3v0_cold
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
     - 
   * - res_bcs_hbt_wcs_3v6_cold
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
     - 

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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - fs_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v6_cold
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
     - 
   * - res_bcs_hbt_wcs_3v0_cold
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
     - 
   * - res_bcs_hbt_wcs_3v6_cold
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
     - 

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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v0_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
   * - res_wcs_hbt_bcs_3v6_cold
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
     - 
   * - res_bcs_hbt_wcs_3v0_cold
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
     - 
   * - res_bcs_hbt_wcs_3v6_cold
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
     - 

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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 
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

Trip against the resistor and HBT corners
-----------------------------------------

Open items
----------

