Records on the model
====================

The real-number model, model/tomtrip_model.sv, stands for the analog part of tomtrip in the controller's benches. It runs in Icarus in microseconds where a transistor run of the same power-up takes minutes, so it lets us run the controller in the loop over many more dice and temperature points than the sign-off can. This page records two such runs, the trip over a thousand dice with calibration and the closed-loop transfer over supply and temperature.

Every figure on this page comes from the model, not from transistors. The transistor figures that they can be set against are in the results table of README.md.

The model
---------

The model interpolates node A, the core's tap, the comparator's balance, the mirror's offset and the trim step with a quadratic through three block runs, at 27, 120 and 150 C. The comparator reads hot when its input, node A in operation and the tap while cal is high, lies above its threshold. The threshold is the balance plus the die's pair offset, plus or minus the trim shift and the mirror offset as the mirror is straight or swapped, less a quarter step while calibrating. The ladder and the buffer close the loop as the circuit does. Node A rises by the hysteresis ratio once the comparator reads hot and hold is low, and OTP is the comparator's decision or hold.

A die's own offsets are placed with the task set_offsets(pair_v, mirror_v), both in volts at 140 C. Both come from ratio errors, the pair's from its emitter areas as VT ln(Is1/Is2) and the mirror's from its currents, so the model scales them with absolute temperature. Each decision follows its inputs after a fixed delay, DECISION_NS.

Both records use the model's defaults, which are the typical corner's.

.. list-table:: Model parameters, typical defaults
   :header-rows: 1
   :widths: 34 36 30

   * - Parameter
     - Value at 27 / 120 / 150 C
     - Meaning
   * - T1_C, T2_C, T3_C
     - 27 / 120 / 150
     - Block-run temperatures (C)
   * - A1_V to A3_V
     - 0.870885 / 1.15642 / 1.25045
     - Node A with R5 shorted (V)
   * - TAP1_V to TAP3_V
     - 1.16358 / 1.20997 / 1.22487
     - Tap of the PTAT core (V)
   * - BALANCE1_V to BALANCE3_V
     - 1.16564 / 1.21266 / 1.22831
     - Pair balance at code 16 (V)
   * - MIRROR1_V to MIRROR3_V
     - -2.005e-05 / 0.000133 / 0.0007508
     - Mirror offset of the block runs' die (V)
   * - STEP1_V to STEP3_V
     - 0.00273352 / 0.00365774 / 0.00452494
     - Trim step (V)
   * - BIT0 to BIT4
     - 1.09652, 2.23131, 4.47429, 8.95284, 17.8805
     - Trim weights in steps
   * - COMPRESSION
     - 0.00292423
     - Loss of weight with the code squared
   * - QUARTER
     - 0.240239
     - Threshold drop while calibrating, in steps
   * - HYSTERESIS_RATIO
     - 1.04677
     - (R4 + R5) / R4
   * - SUPPLY_V_PER_V, VDD_RUN_V
     - -0.0004394, 3.3
     - Threshold less node A per volt of supply, from 3.3 V
   * - VDD_MIN_V, STARTUP_NS, DECISION_NS
     - 2.7, 34700, 17400
     - Supply below which the core is off, start-up and decision times

Running the records
-------------------

Both records run from the project's root with one command, on one core.

.. code-block:: sh

   python3 model/records/run.py

``python3 model/records/run.py spread`` or ``transfer`` runs one of them, and ``make model_records``, ``make model_spread`` and ``make model_transfer`` run the same commands. The runner compiles rtl/tomtrip_cal.sv and the model with the record's bench in model/records, runs it in vvp, and writes its CSVs, its summary and the logs into build/records. With Icarus 13.0 both records took 14 s together.

.. list-table:: Files in build/records
   :header-rows: 1
   :widths: 40 60

   * - File
     - Contents
   * - trip_spread.csv
     - One row a die, with its offsets, s, w, code, cal_fault, trip, release and trip at code 16
   * - trip_spread_codes.csv
     - Dice at each applied code
   * - spread_summary.txt
     - The spread record's figures, one ``name = value`` a line
   * - transfer_pair_plus_0mv.csv and the two other dice
     - Every grid point, with supply, direction, temperature and OTP
   * - transfer_edges.csv
     - One row a die and supply, with the codes, the model's own trip and release and the counts of the judgement
   * - transfer_summary.txt
     - The transfer record's figures

Trip over a thousand dice
-------------------------

The bench model/records/trip_spread_tb.sv draws a pair offset and a mirror offset for each die from normal distributions, in microvolts with Icarus's $dist_normal from seed 1. Each die powers down and up again at 27 C and 3.3 V, and the controller calibrates it. With the applied code the bench then finds the trip, sweeping up from 60 C in 0.5 C steps and then again from the last cold point in 0.005 C steps, and the release the same way down from 200 C. Each point holds for twice the model's decision time, 34.8 us. A second instance of the model holds the same die at code 16, and the same sweep gives its trip before calibration. Every edge is the midpoint of its last fine step, so it lies within 0.0025 C of the model's own edge.

The pair sigma is 16 mV, which gives the trip before calibration a sigma of 6.26 C in this record, against 6.34 C over 30 seeds on transistors. The mirror sigma is 1 mV. The sigma split (doc/sigma_split.rst) gives no mirror offset in volts, but with mismatch on the comparator mirror alone the trips of the 28 seeds that kept the nominal code spread by 0.25 C, which is under 0.7 mV at the model's 0.38 C a millivolt near the trip. So 1 mV is on the safe side. The two searches keep the mirror offset out of the code, and it reaches the trip in full.

.. list-table:: Trip over 1000 dice, power-up at 27 C and 3.3 V, seed 1, model
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Pair and mirror sigma drawn at 140 C (mV)
     - 16.16, 0.95
   * - Trip before calibration, code 16, mean and sigma (C)
     - 141.85, 6.29
   * - Trip after calibration, mean and sigma (C)
     - 140.35, 0.99
   * - Trip after calibration, lowest and highest (C)
     - 137.62, 143.15
   * - Release, mean and sigma (C)
     - 119.65, 0.54
   * - Release, lowest and highest (C)
     - 117.84, 121.51
   * - Hysteresis, mean and sigma (C)
     - 20.70, 0.64
   * - Hysteresis, lowest and highest (C)
     - 18.99, 22.67
   * - Applied codes, lowest and highest
     - 3, 28
   * - Dice with cal_fault
     - 0
   * - Dice with the trip outside 132 to 148 C
     - 0

.. list-table:: Distribution of the calibrated trip, the release and the applied code
   :header-rows: 1
   :widths: 34 33 33

   * - Band
     - Dice
     - Share
   * - Trip 136 to 140 C
     - 358
     - 36 %
   * - Trip 140 to 144 C
     - 642
     - 64 %
   * - Release 116 to 120 C
     - 736
     - 74 %
   * - Release 120 to 124 C
     - 264
     - 26 %
   * - Codes 0 to 7
     - 36
     - 4 %
   * - Codes 8 to 15
     - 496
     - 50 %
   * - Codes 16 to 23
     - 444
     - 44 %
   * - Codes 24 to 31
     - 24
     - 2 %

No die trips outside 136 to 144 C or releases outside 116 to 124 C, and none raises cal_fault. The calibrated trip spreads by 0.99 C, against 1.03 C over 30 seeds on transistors. The trim step grows a little faster than absolute temperature, 1.54 times from 27 to 140 C against 1.38, so a code found at 27 C leaves about a tenth of the pair offset at the trip, and the mirror offset reaches the trip in full. The model holds no mismatch of the trim weights and no offset of the later stages, so this agreement confirms neither figure.

The closed-loop transfer
------------------------

The bench model/records/transfer_tb.sv powers the model down and up at 27 C for each of 13 supplies from 3.0 to 3.6 V in 0.05 V steps, and the controller calibrates it. It then sweeps the die from -40 C up to 170 C in 0.1 C steps and back down, each point held for 34.8 us, and reads OTP. Last, it finds the model's own trip and release at that supply and code, in 0.5 C and then 0.001 C steps as in the spread record.

A grid point is wrong when OTP disagrees with those edges, hot below the trip or cold above it on the way up, and hot below the release or cold above it on the way down. Each change of state in a sweep beyond the first counts as one more wrong state. A point within 0.001 C of an edge would not be judged, and there was none.

We run three dice, the block runs' die and two with pair offsets of 32 mV and -32 mV at 140 C, twice the pair sigma. Each die gives 13 supplies of 4202 points, 54,626 points in all.

.. list-table:: Closed-loop transfer, -40 to 170 C and back, 3.0 to 3.6 V, model
   :header-rows: 1
   :widths: 16 12 27 27 18

   * - Pair offset (mV)
     - Code
     - Trip at 3.0 / 3.3 / 3.6 V (C)
     - Release at 3.0 / 3.3 / 3.6 V (C)
     - Wrong states
   * - 0
     - 15
     - 140.137 / 140.087 / 140.037
     - 119.505 / 119.457 / 119.409
     - 0
   * - 32
     - 7
     - 138.886 / 138.839 / 138.792
     - 119.383 / 119.337 / 119.291
     - 0
   * - -32
     - 23, 24 from 3.45 V
     - 140.880 / 140.826 / 142.540
     - 119.086 / 119.036 / 120.394
     - 0

The loop makes one clean trip and one clean release at every supply, with no wrong state in 163,878 points. At a fixed code the trip falls by about 0.1 C from 3.0 to 3.6 V. The die at -32 mV sits near a code boundary at 27 C, so the supply's small shift of the threshold moves its code from 23 to 24 at 3.45 V and its trip by 1.7 C, one trim step. This record judges each die against its own edges, not against the limits.

What the records leave out
--------------------------

The model's quadratics pass through 27, 120 and 150 C only. Below 27 C and above 150 C they extrapolate, and the sweeps down to -40 C and up to 170 C and the search from 200 C lean on that.

The model has the typical corner's parameters, so neither record says anything about the process corners. Its core does not collapse from leakage at high temperature, so the transfer record shows no fold-back. Its comparator decides after a fixed delay, however near balance it is.
