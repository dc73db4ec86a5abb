Trip sigma split
================

The trip sigma after calibration is the spread of the trip temperature over fixed mismatch seeds at the typical corner. To see where that spread comes from, we run the same seeds with mismatch on one group of devices at a time. Each group runs in a copy of the project in which every kit instance outside the group carries mm_ok=0, so the kit draws no mismatch for it. The groups are disjoint and cover every kit instance, so the root-sum-square of their sigmas should come near the sigma of the run with mismatch everywhere, which we call full.

Every figure on this page is from the schematic. The split switches mismatch off in the cells' own files, so it runs on the schematics (signoff sim --schematic) although the core is drawn.

The benches
-----------

The one-point bench (trip_point) holds the whole circuit in its trip state, with the ladder switch closed, calibration off and trim code 16. It sweeps the temperature over 140 C and 145 C in one dc sweep and reads V(A) - V(tap) at both points. The trip temperature is where the line through the two points rises through zero. This figure leaves the comparator out, so it carries the spread of everything that moves node A against the tap.

The calibrated form of the same bench first runs the controller's calibration at the corner temperature by operating points. It makes the straight and the swapped search and applies the code 16 + floor((s - w)/2), as the controller does. It reads each decision from the comparator's first stage, hot when d1 sits below the mirror diode g, and counts the decisions where the comparator's output disagrees. With the applied code it runs the same sweep at 140 C and 145 C, and the calibrated trip is where d1 falls through g. This is the trip that the trip bench finds, up to the offset of the stages after the first.

One run of the one-point bench takes two operating points and about 15 s, and one run of its calibrated form takes 12 operating points and about 110 s. When the split was made a trip bench run took about 14 minutes, which is about 3.5 hours for 30 seeds of one group on two cores, so the split does not use the trip bench.

.. list-table:: Figures of the one-point bench
   :header-rows: 1
   :widths: 28 12 60

   * - Figure
     - Unit
     - Meaning
   * - trip_c
     - C
     - Temperature where V(A) rises through V(tap), code 16, no comparator
   * - offset_mv, slope_mv_per_k
     - mV, mV/K
     - V(A) - V(tap) at 140 C and its slope from 140 C to 145 C
   * - core_current_ua
     - uA
     - The core current I at 140 C, half the drain current of the four matched collector units
   * - follower_share_pct
     - %
     - Drain current of the tap follower at 140 C in percent of I
   * - trip_calibrated_c
     - C
     - Temperature where the first stage falls through its balance with the applied code (calibrated form only)
   * - code_straight, code_swapped, code, cal_fault
     -
     - Both search results, the applied code and the rail flag (calibrated form only)
   * - decisions_against_comparator
     -
     - Search decisions where the comparator's output disagrees with the first stage (calibrated form only)

The stretch row trip_sigma_point in the design configuration (benches/design.toml) gives the sigma of trip_c over 30 seeds. Neither form runs in the sign-off. The split writes a configuration for the calibrated form into each copy.

The groups
----------

.. list-table:: Groups of kit instances
   :header-rows: 1
   :widths: 20 56 10 14

   * - Group
     - Instances
     - Count
     - Calibrated form
   * - core_pair
     - Q3, Q4 and Q4's collector dummies in the core
     - 768
     - no
   * - comparator_pair
     - Q2, Q1 and Q1's collector dummies in the core
     - 256
     - yes
   * - ptat_mirror
     - The core's matched legs M1A, M1B, M2A, M2B and M3 with their rppd strings. In the PTAT cell the cascodes over those legs, the bias legs M4, M5, M6 and MV with their rppd resistors and cascodes, and the base-current replica's leg MR with its rhigh resistor and cascode.
     - 73
     - no
   * - comparator_mirror
     - MA and MB with their rppd strings
     - 32
     - yes
   * - resistors
     - R3, RT, R4, R5, R1 and R2 in the core, Rv in the PTAT cell, the first stage's load in the comparator
     - 177
     - yes
   * - trim
     - The trim reference, diode and sink, the fixed finger, the five binary fingers, the quarter finger and their switches
     - 17
     - yes
   * - rest
     - Every other kit instance. A's dummies, the collector cascodes, the cascode gate diode, the tap follower and its sink, the rest of the replica, the comparator's mux, cascodes, swap switches, bleed, bias and later stages, the start-up, ladder, buffer, level shifters and capacitors.
     - 291
     - no
   * - full
     - Every kit instance
     - 1614
     - yes

The split fails if a name in the table matches no instance, if two groups share an instance, or if a resistor falls in rest. A resistor belongs to resistors unless it is the source resistor of a mirror leg, which stays with its leg.

Running the split
-----------------

``make sigma_split`` runs the whole split at typical with seeds 1 to 30, two ngspice runs at a time. It first runs a copy with no mismatch at all, whose two seeds must agree to the last printed digit, and takes the nominal figures from it. Then it runs the one-point bench for every group, and last the calibrated form for the groups marked in the table. Each sigma is checked against the one that signoff prints for the same runs. The script prints the table below and writes it to build/split/split.csv after every group. ``--one-point-only`` leaves out the calibrated runs, and ``--samples N`` runs seeds 1 to N. ``--tabulate`` simulates nothing. It checks that every copy in build/split still holds the project's cells and benches, and prints the table from the runs left there.

Results
-------

The runs were made on the cells as they stood before the replica's node dr got its MIM to vdd and R4's tail segment was shortened by 2 nm. The capacitor does nothing at DC, and the shorter segment moves R4 by less than one part in a million, so neither moves a figure here by a printed digit. ``--tabulate`` now rejects those copies as stale.

The no-mismatch circuit trips at 140.64 C by the one-point figure and at 140.21 C calibrated, with code 15 from the searches s = 15 and w = 16. The mean shift in the table is the mean over the seeds less that nominal.

.. list-table:: Trip sigma by group, typical, seeds 1 to 30, schematic
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Group
     - One point sigma (C)
     - One point mean shift (C)
     - Calibrated sigma (C)
     - Calibrated mean shift (C)
   * - core_pair
     - 0.803
     - -0.086
     - not run
     -
   * - comparator_pair
     - 0.001
     - 0.000
     - 0.683
     - 0.104
   * - ptat_mirror
     - 0.308
     - 0.047
     - not run
     -
   * - comparator_mirror
     - 0.000
     - 0.000
     - 0.509
     - 0.103
   * - resistors
     - 0.280
     - 0.063
     - 0.464
     - 0.295
   * - trim
     - 0.000
     - 0.000
     - 0.632
     - 0.192
   * - rest
     - 0.302
     - 0.013
     - not run
     -
   * - full
     - 0.862
     - -0.152
     - 1.385
     - 0.735

.. list-table:: Sums against the full run
   :header-rows: 1
   :widths: 60 20

   * - Figure
     - Sigma (C)
   * - Root-sum-square of the groups, one point
     - 0.953
   * - Full, one point
     - 0.862
   * - Root-sum-square of the groups, calibrated where run and one point elsewhere
     - 1.474
   * - Full, calibrated
     - 1.385

No seed in any calibrated run ended a search on a rail.

Without the comparator the core pair gives most of the spread, and the mirror legs, the ratio resistors and the rest give about 0.3 C each. The comparator's groups leave V(A) - V(tap) alone, as they should. The root-sum-square lies 11 % above the full run, which is within the sampling error of a sigma from 30 seeds (about 13 %).

After calibration every group that reaches the comparator leaves between 0.46 and 0.68 C, and the rounding of the applied code is a large part of it. With mismatch on the comparator pair alone, every seed ends with s + w = 31, so the applied code 16 + floor((s - w)/2) equals the straight code s and the trip carries the rounding of one search. With mismatch on the comparator mirror alone, 28 seeds apply code 15 as the nominal circuit does, and their trips spread by only 0.25 C. Seeds 11 and 21 apply code 16 and trip at 141.34 C and 142.42 C. The two searches cancel the mirror's offset, but the offset still moves the code by one where it carries either search over a code boundary. Each calibrated group carries its own share of this rounding, so the root-sum-square of the calibrated groups counts it several times, while the full run carries it once.

With mismatch everywhere the calibrated trip spreads by 1.385 C about a mean 0.74 C above the nominal, and the root-sum-square of the groups lies 6 % above it. In 17 of the 30 seeds of that run, one or two search decisions of the first stage disagree with the comparator's output, 24 decisions in all, and in no group run. They come from the offset of the later stages, which lie in rest. The controller reads the output, so in those seeds it may apply a code one step away from the one behind this figure.

The tap follower
----------------

The tap follower MF supplies the tap with the difference between the sink MS, at 0.6 I, and the I/4 that the vcas leg returns into the tap, and it must keep at least 0.3 I. The one-point bench reads its share of I at 140 C in the trip state.

.. list-table:: Follower share of the core current at 140 C, typical, schematic
   :header-rows: 1
   :widths: 60 20

   * - Run
     - Share (%)
   * - No mismatch
     - 39.0
   * - Lowest of seeds 1 to 30, full (seed 21)
     - 36.6

What the split leaves out
-------------------------

The calibrated figure reads the first stage's balance, so the offset of the second and third stages is not in it. The trip bench includes it, and the trip_sigma row stays the figure that the specification judges.

The core pair, the mirror legs and the rest run the one-point bench only. Whatever they do through the comparator, for instance the tap's shift against the comparator's threshold while it calibrates at 27 C, shows in the full calibrated run and in no group.

Both trip figures come from a line through 140 C and 145 C. Every trip in these runs lies between 138 and 144 C, so the line reaches at most two kelvin below its first point.

Run time
--------

The no-mismatch copy took about 3 minutes and the one-point pass 34 minutes, about 4.2 minutes a group. Each calibrated group took between 28 and 30 minutes, so the whole of ``make sigma_split`` takes about 3 hours on two cores.

The run behind these tables was stopped from outside after 163 minutes, while two seeds of the full group's calibrated runs were under way. We reran that group's calibrated runs in their copy with the same signoff command, which took 36 minutes on a busier machine, and took the tables from ``python3 benches/sigma_split.py --tabulate``.
