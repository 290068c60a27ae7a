===========
Run records
===========

This file records the runs of ds_preamp that are made outside CI. Each
record names the command, the commit whose tree it ran on and what it did not
cover. The design at that commit is the hand-set one of design/ds_preamp.toml
(main 35 fingers of 10/0.5 um at 2.4 mA, aux 16 fingers of 5/0.15 um, six
main and one aux MIM unit of 30 x 30 um, drain damping of 200 ohm and a
17 x 17 um MIM unit).


1 Settled two-tone run of the extracted block
=============================================

One settled two-tone transient was run on the extracted block at tt (27 C,
0.8 V) with the commands below, on the tree of commit 9964d83. The netlist is
Magic's extraction with wiring capacitance that `signoff extract` wrote. The
run is 600 ns long, with a 500 ns pre-roll (ten gate bias time constants), a
10 ps step, reltol 1e-6, and a 100 ns coherent window. Each tone is -30 dBm
available from 50 ohm at 190 and 200 MHz. ngspice ran with num_threads=1, and
the other run was on another core of the same 8-core machine.

::

   signoff extract signoff/ds_preamp.toml
   darsize twotone --iaux 60
   darsize twotone --iaux 0

The results are listed in the following table. The aux current is the total
at 27 C, from the PTAT level of the bench replica.

.. list-table::
   :header-rows: 1

   * - Aux current
     - Tone at load
     - IM3L
     - IM3L phase against the fundamentals
     - Wall time
     - CPU time
   * - off
     - -27.86 dBm
     - -74.4 dBc
     - -180 deg
     - 21.1 s
     - 21.0 s
   * - 60 uA
     - -27.35 dBm
     - -102.3 dBc
     - +149 deg
     - 19.2 s
     - 19.2 s

One settled run of the extracted stage therefore costs about 20 s of one
core, model loading included (R5). The stage has no bias generator yet, so a
run of the whole block will cost more. The 28 dB between the two runs is a
single aux level at one corner and is not the im3 row, which needs the best
code over the trim range at every corner and the twotone bench of use case 2.


2 Crossing corners
==================

The op and sp benches were run once on the extracted block at each crossing
corner of the specification, with the command below on the tree of commit
9964d83, without mismatch. signoff/ds_preamp.crossings.toml adds the crossing
corners to the sign-off configuration, and is not run in CI.

::

   signoff sim signoff/ds_preamp.crossings.toml BENCH --corner NAME --samples 0

The figures, each at the worst aux level, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temp
     - R and C
     - idd (mA)
     - S21 (dB)
     - S11 (dB)
     - K
     - mu
   * - ss_cold
     - ss
     - 0.76 V
     - -40 C
     - typical
     - 2.606
     - 3.17
     - -26.5
     - 3.74
     - 1.070
   * - ff_hot_low
     - ff
     - 0.76 V
     - 85 C
     - typical
     - 2.733
     - 1.46
     - -24.7
     - 3.97
     - 1.061
   * - ff_hot
     - ff
     - 0.84 V
     - 85 C
     - typical
     - 2.783
     - 1.55
     - -24.7
     - 3.93
     - 1.059
   * - ss_hot_lowrc
     - ss
     - 0.76 V
     - 85 C
     - low
     - 2.682
     - 0.43
     - -24.7
     - 4.99
     - 1.058
   * - ff_cold_highrc
     - ff
     - 0.84 V
     - -40 C
     - high
     - 2.707
     - 4.10
     - -20.7
     - 2.96
     - 1.070
   * - sf
     - sf
     - 0.80 V
     - 27 C
     - typical
     - 2.719
     - 2.17
     - -25.8
     - 3.90
     - 1.063
   * - fs
     - fs
     - 0.80 V
     - 27 C
     - typical
     - 2.669
     - 2.10
     - -25.9
     - 3.93
     - 1.063

The sp bench at ss, 85 C and 0.76 V with low R and C gives S21 of 0.43 dB,
the least of all corners, at aux off (R8). At 2.5 mA the same run gave
0.61 dB, and the main current was lowered to 2.4 mA because idd_mc reached
3.05 mA at 2.5 mA. K is least at the top aux level at 2 GHz, and mu is least
at aux off at 10 MHz, where the nearly lossless drain sets it. The two-tone
bench was not run at the crossings, and the sizing search that is to see them
is not built yet, so the crossing study stays on the pending list.


3 Sizing
========

3.1 Acceptance against settled transients
-----------------------------------------

The sizing acceptance tests were run with the command below on the tree of
commit af00e92, with the sizing record of that commit (main 35 fingers, aux
18 fingers). Each predicted null comes from the loaded coefficients of
`darsize char`. The transient minimum comes from five settled two-tone runs
of the schematic stage at the predicted null and at 15 and 30 mV on each
side, with the in-phase and quadrature parts of IM3L fitted by quadratics.
The aux-off IM3L is compared with 3/4 a3 A^3 into the 50 ohm load, where A is
the simulated amplitude of one tone at the main gate.

::

   pytest -q -s tests/test_sizing_acceptance.py

The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted null
     - Transient minimum
     - Error (limit 30 mV)
     - a3
     - Gate amplitude
     - Aux-off IM3L error (limit 3 dB)
   * - tt
     - 0.5306 V
     - 0.5395 V
     - +8.8 mV
     - -0.0773 A/V^3
     - 9.23 mV
     - +0.65 dB
   * - ss
     - 0.5596 V
     - 0.5691 V
     - +9.5 mV
     - -0.0711 A/V^3
     - 10.03 mV
     - +0.35 dB
   * - ff
     - 0.5142 V
     - 0.5265 V
     - +12.3 mV
     - -0.0838 A/V^3
     - 8.31 mV
     - +1.33 dB

The transient null lies 9 to 12 mV above the predicted one at all three
corners. The runs use the full 500 ns pre-roll, so no shortened pre-roll
was tested.

3.2 Search against a brute-force grid
-------------------------------------

The search and a brute-force grid over the same candidates (main 24 to 44
fingers and aux 6 to 24 fingers, wherever the layout rows divide them) were
run in one invocation at tt only, with the command below on the tree of
commit af00e92, 8 simulations side by side. At one corner the trim range is
the tt null widened by 20 % each way, which stands in for the corners,
crossings and mismatch in both.

::

   darsize size --corners tt --grid --jobs 8

The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Method
     - Candidates checked
     - Least gate area
     - Pick
     - Wall time
   * - search
     - 10 widths by bisection, then 1 full check
     - 129.00 um2
     - main 24, aux 12 fingers
     - 17 s
   * - grid
     - 180
     - 129.00 um2
     - main 24, aux 12 fingers
     - 682 s

The search's area equals the grid's least area (ratio 1.000) in 0.025 of
the grid's time. The grid checks one candidate at a time, so it used one
core for most of its run, and the ratio of times is not a ratio of core
time.

3.3 Sizing at every corner
--------------------------

`darsize size` on the tree of commit ad0ad23 picked main 35 fingers and aux
18 fingers (gate area 188.5 um2). S21 at the ss 85 C crossing with low R and
C sets the main width (0.44 dB with a 0.3 dB margin), and the aux g3 peak at
ss sets the aux width (1.32 of the main's, against 1.3). Six or seven
settled two-tone runs of the schematic stage around each sign-off null put
the two-tone null 10.7, 11.7 and 14.9 mV above the predicted one at tt, ss
and ff. The sizing record moves every null by that offset before it plans
the trim codes, because the first trim plan (commit af00e92), which did
not, left the ss null above the top code on the extracted block in the
sign-off run of commit 85fbae0. With the
offset, the nulls of the corners, the crossings and the 40 mismatch samples
lie between 44.3 and 100.2 uA, and the codes run from 39.8 to 105.8 uA in
steps of 4.4 uA. The run took 2 minutes of wall time and 8.4 core-minutes
on 8 cores.

`darsize char` on the same tree gives the aux g3 peak at each corner. It is
least at ff, 85 C and 0.76 V (1.23 of the main's), below the 1.3 that the
sizing rule asks at ss 85 C (1.32), where the rule is checked. A null
still exists there.


4 Twotone and noise benches
===========================

The whole sign-off ran with `make check` on the tree of commit ad0ad23, and
the aux width fault ran in a copy of it. The twotone and noise benches ran
on the extracted block. The results at the sign-off corners are listed in
the following table. Codes count from 0 at 39.8 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Suppression (limit 12 dB)
     - Best code
     - Suppression with the aux doubled
     - Its best code
     - NF
   * - tt
     - 34.2 dB
     - 5
     - 13.9 dB
     - 0
     - 8.70 dB
   * - ss
     - 41.0 dB
     - 12
     - 29.7 dB
     - 1
     - 8.59 dB
   * - ff
     - 26.0 dB
     - 2
     - 17.4 dB
     - 2
     - 8.72 dB

Every one of the 40 mismatch samples at tt reaches 12 dB, so the stretch
row im3_mc_stretch is met, and the stretch row im3_tt_stretch is met at
34.2 dB. The noise figure misses the 8 dB stretch row at every corner. At
tt the main device gives 69 % of the output noise power, the source 13.5 %,
the termination and damping resistors 13 %, the aux device 3 % and the gate
bias resistors 1 %.

With the stage's aux device doubled, no sign-off corner falls below 12 dB,
so the fault is not caught. At tt the doubled aux leaves its least IM3L at
the lowest code, 13.9 dB below aux off, where darsize size predicted 7.3 dB.
At ff the doubled aux gives nearly the same IM3L over codes 0 to 7 (a
plateau about 17 dB down) with its best code where the nominal stage has
its null, which the static model of the loaded coefficients does not
explain. This was not studied further.


5 CI time
=========

.ci/run ran on a clean clone of commit 574e787 with an empty HOME, held to
two cores of the 8-core machine by `taskset -c 0,1`. It passed with the
verdict SIGNOFF OPEN in 2,957 s (49.3 minutes), within the 60 minutes that
CI may take. The run holds the bias generator, its dac and startup benches
and both planted faults. The time of each stage is listed in the following
table. The budget in core-minutes is the wall time times the two cores, which
is an upper bound because a stage does not keep both cores busy all the time.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on 2 cores
     - Budget, core-minutes
   * - set-up and view rebuild
     - 22 s
     - 0.7
   * - pytest, with the sizing acceptance and step tests
     - 265 s
     - 8.8
   * - darsize size
     - 287 s
     - 9.6
   * - darsize bias
     - 111 s
     - 3.7
   * - signoff spec (op, sp, twotone, noise, dac and startup at tt, ss and ff
       and 40 samples)
     - 2,026 s
     - 67.5
   * - signoff faults (aux_width_doubled and lsb_half_width)
     - 245 s
     - 8.2
   * - signoff drc, lvs, pex, lock and rebuilt
     - 15 s
     - 0.5
   * - total
     - 2,957 s
     - 98.6

The twotone bench is still the lever. The earlier two-core run, on commit
ca7ab02 without the generator and without the fault runs, took 2,328 s, of
which 1,821 s was the spec check. The generator's benches and the two
faults add about 10 minutes of wall time on two cores. The stage benches do
not yet run through the generator, and when they do every twotone run will
carry it, so the margin of about 11 minutes will shrink.


6 Bias generator in the sign-off
================================

The whole sign-off ran in .ci/run on a clean clone of commit 574e787 (the
two-core run of section 5), which
adds the bias generator ds_bias as a second cell, the dac and startup benches
on its extraction, and the ten-finger aux replica in the trim plan and the
stage benches. The stage's benches still drive both gates from stand-ins of
the generator's replicas. The figures of the new rows at tt, ss and ff and
over the 40 mismatch samples are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, ss and ff
     - 40 samples at tt
     - Limit
   * - dac_main_monotonic, dac_aux_monotonic
     - 1
     - 1
     - at least 1
   * - dac_main_dnl
     - 0.053 to 0.121 LSB
     - 0.057 to 0.252 LSB
     - at most 0.5 LSB
   * - dac_aux_dnl
     - 0.057 to 0.072 LSB
     - 0.064 to 0.331 LSB
     - at most 0.5 LSB
   * - dac_main_lsb
     - 1.053 to 1.104
     - 0.996 to 1.122
     - 0.75 to 1.25
   * - dac_aux_lsb
     - 1.057 to 1.072
     - 1.007 to 1.112
     - 0.75 to 1.25
   * - startup
     - 2.11 to 3.06 us
     -
     - at most 10 us

The rows of the stage moved with the new trim plan. The suppression is 33.3,
41.5 and 26.7 dB at tt, ss and ff. idd_mc reaches 2.959 mA at sample 15,
41 uA under the 3.0 mA row, because the op bench's stand-in aux replica now
has ten fingers and draws ten times the current of the one-finger stand-in
at the top code. The layout area of ds_bias is 4,247 um2, beside the stage's
9,743 um2. In this run the area row measured the stage cell alone, which was
then the cell named ds_preamp; from section 7 on it is held on the whole
block, stage and generator in one top cell.

Both planted faults are caught. lsb_half_width gives an aux LSB weight of
0.547 to 0.555 at tt, ss and ff against the row's 0.75. aux_width_doubled
gives 11.4, 31.3 and 17.5 dB of suppression at tt, ss and ff, so spec:im3
fails at tt, by 0.6 dB, where darsize size predicted 5.4 dB.


7 Whole block in the sign-off
=============================

From this run on, the top cell ds_preamp holds the stage (cell ds_stage)
and the bias generator ds_bias, with the ports of the specification's port
table, and every bench drives it through those pins: the codes as logic
levels from the rail, the references as nfet_01v8 mirror sinks, auxen low
for the aux-off baseline. The aux trim is planned on the real aux DAC
(Bias generator, section 5), the stage carries the vbm decoupling capacitor
(Bias generator, section 6), and the replicas are drawn with the stage's
own fingers. .ci/run ran on a clean clone of commit 3ec8d35 with an empty
HOME on the 8-core machine, with other runs sharing the cores; it ended with
SIGNOFF OPEN. The twotone bench of that commit ranked a mismatch sample on
aux off and codes 3 and 8; the landing ranks it on aux off and code 5
(section 9). The figures at tt, ss and ff and over the 40 samples are listed
in the following table, from its spec/table.md.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, ss and ff
     - 40 samples at tt
     - Limit
   * - idd
     - 2.686 to 2.860 mA
     - 2.517 to 2.970 mA
     - at most 3.0 mA
   * - s21
     - 1.60 to 2.89 dB
     - 1.61 to 2.51 dB
     - at least 0 dB
   * - s11
     - -25.7 to -19.3 dB
     - -26.1 to -25.1 dB
     - at most -10 dB
   * - k
     - 3.65 to 3.92
     - 3.74 to 4.01
     - at least 1
   * - mu
     - 1.054 to 1.078
     -
     - at least 1
   * - im3
     - 42.5, 35.6 and 34.2 dB at codes 5, 10 and 5
     - 22.3 to 45.4 dB, every sample over 12 dB
     - at least 12 dB
   * - dac_main_dnl, dac_aux_dnl
     - 0.012 to 0.042, 0.061 to 0.069 LSB
     - at most 0.268 and 0.258 LSB
     - at most 0.5 LSB
   * - dac_main_lsb, dac_aux_lsb
     - 1.012 to 1.028, 1.061 to 1.069
     - 0.945 to 1.049, 0.975 to 1.130
     - 0.75 to 1.25
   * - monotonic, both DACs
     - 1
     - 1
     - at least 1
   * - startup
     - 2.12 to 3.04 us
     -
     - at most 10 us
   * - area, stage and generator
     - 14,286 um2 (157.15 by 90.905 um)
     -
     - at most 15,000 um2
   * - nf_stretch (printed)
     - 8.64 to 8.71 dB
     -
     - at most 8 dB, missed

Every row met on the stage alone is still met on the whole block. idd now
counts the generator's current and the two reference currents; its highest
sample, 2.970 mA at sample 29, is 30 uA under the row. The suppression moved
against the bench-replica figures of section 4 (34.2, 41.0 and 26.0 dB at
tt, ss and ff) to 42.5, 35.6 and 34.2 dB, for these reasons:

* The code grid changed. The real aux DAC's codes step by 5.14 uA of total
  aux current at 27 C with an ideal mirror and replica, against 3.9 uA for
  the stand-in levels, and start at 36.0 uA against 43.8 uA, so every null
  falls at another place between two codes. The suppression at the best
  code is set by how near a code lies to the null, and the full runs at the
  two codes next to it differ by 2.7 to 16 dB here (tt: 5 at -144.8 dBm, 4
  at -128.4 dBm; ss: 10 at -137.0 dBm, 9 at -134.3 dBm; ff: 5 at -137.0 dBm,
  4 at -133.9 dBm), so a figure moves by several dB with any change of the
  grid, up or down.
* At tt and ff the null lies 0.09 and 0.67 code from the best code, which
  puts the figure near the runs' numerical floor of about -140 dBm (about 38
  dB of suppression); at ss it lies 0.44 code from the best code, and the
  coarser steps leave more of the null's residual. None of the three is
  near the 12 dB row, which moves least with the grid.
* The aux gate is driven from the real DAC through the generator's aux
  replica and the wiring of the block, which moves each null by up to 2.7
  codes against the plan on the schematic (section 8); the bench finds the
  null where it is, so this moves the best code, not the figure's floor.

The aux-off IM3L (-102.3, -101.4 and -102.8 dBm) and the tones agree with
section 4 within 0.5 dB, so the generator in the loop, with the vbm
decoupling capacitor, adds no IM3 of its own at 190 and 200 MHz.

The planted faults ran in copies of the project. In this run
aux_width_doubled read 0.0 dB at every corner, through two defects of the
fault's build that the study of the fault describes (Prediction of the
doubled aux width fault, section 8): the stage's layout writer shorted vba to
in with the doubled aux rows, and the generator doubled its aux replica too.
Both were mended, and the ranking was mended for a third defect that the
next fault run showed. The faults then ran again on their own with
``signoff run signoff/ds_preamp.toml --only faults -j 6`` on the tree of
commit cc59f0a. lsb_half_width gives an aux LSB weight of 0.550 to 0.554 at
tt, ss and ff, against the row's 0.75, and is caught. aux_width_doubled gives
17.1, 30.7 and 30.3 dB of suppression at tt, ss and ff (codes 0, 1 and 1),
against the prediction of darsize size of 18.4, 30.1 and 18.1 dB, so
spec:im3 does not fail and the fault is not caught; it stays listed in
signoff/pending with these figures.


8 Twotone at the crossings
==========================

The twotone, dac and startup benches ran once on the extracted block at
every crossing of signoff/ds_preamp.crossings.toml, and at tt, ss and ff,
with the command below on the tree of commit 3ec8d35, without mismatch and
outside CI. The crossings now hold sf and fs at each end of the temperature
range at each end of the supply range.

::

   signoff sim signoff/ds_preamp.crossings.toml twotone dac startup --samples 0 -j 3 --out build/crossings_run

The twotone figures are listed in the following table. The crossing is the
fractional code where the in-phase part of IM3L changes sign on the extracted
block, as the bench finds it; the distance is that code's distance from the
nearer end of the codes, 0 and 15, in LSB. The planned code is the null's
code on the schematic in the sizing record (Bias generator, section 5).

.. list-table::
   :header-rows: 1

   * - Corner
     - Suppression
     - Best code
     - Crossing
     - Distance from the nearer end (LSB)
     - Planned code
   * - tt
     - 42.5 dB
     - 5
     - 4.91
     - 4.91
     - 5.42
   * - ss
     - 35.6 dB
     - 10
     - 9.56
     - 5.44
     - 11.89
   * - ff
     - 34.2 dB
     - 5
     - 4.33
     - 4.33
     - 3.13
   * - ss_cold
     - 29.1 dB
     - 5
     - 4.77
     - 4.77
     - 4.87
   * - ff_hot_low
     - 45.0 dB
     - 10
     - 9.61
     - 5.39
     - 12.35
   * - ff_hot
     - 34.7 dB
     - 6
     - 6.44
     - 6.44
     - 8.56
   * - ss_hot_lowrc
     - 42.2 dB
     - 11
     - 11.06
     - 3.94
     - 10.76
   * - ff_cold_highrc
     - 32.9 dB
     - 2
     - 2.24
     - 2.24
     - 3.69
   * - sf
     - 38.3 dB
     - 3
     - 3.27
     - 3.27
     - 4.35
   * - sf_cold_low
     - 28.0 dB
     - 0
     - below 0
     - past the end
     - 3.29
   * - sf_cold_high
     - 27.6 dB
     - 0
     - 0.29
     - 0.29
     - 1.12
   * - sf_hot_low
     - 46.0 dB
     - 7
     - 6.51
     - 6.51
     - 9.67
   * - sf_hot_high
     - 24.7 dB
     - 5
     - 5.00
     - 5.00
     - 6.77
   * - fs
     - 40.7 dB
     - 7
     - 7.29
     - 7.29
     - 6.53
   * - fs_cold_low
     - 40.2 dB
     - 7
     - 7.37
     - 7.37
     - 5.38
   * - fs_cold_high
     - at least 39.2 dB (see below)
     - 5
     - 5.24
     - 5.24
     - 3.41
   * - fs_hot_low
     - 32.5 dB
     - 14
     - 14.06
     - 0.94
     - 11.84
   * - fs_hot_high
     - 45.4 dB
     - 10
     - 9.83
     - 5.17
     - 8.54

Every crossing that was measured holds the im3 row, from 24.7 dB at sf,
85 C, 0.84 V to 46.0 dB at sf, 85 C, 0.76 V. At fs, -40 C and 0.84 V the
bench did not finish within its 20 minutes: each of its full runs takes
about 11 minutes there, against about 1 minute elsewhere; why was not found.
A second run of that crossing alone (``signoff sim
signoff/ds_preamp.crossings.toml twotone --corner fs_cold_high --samples 0
-j 1``) finished its coarse runs and the first full run before the time-out:
the crossing lies at code 5.24, and code 5 gives -139.1 dBm against the
aux-off -100.0 dBm, 39.2 dB of suppression. The bench's figure, the better
of the two full codes, is therefore at least 39.2 dB; the full run of code
6 was cut off.

Three crossings put their null within one LSB of an end of the codes on the
extracted block, which the plan counts as a miss: at sf, -40 C the null lies
below code 0 at 0.76 V and 0.29 code above it at 0.84 V, and at fs, 85 C,
0.76 V it lies at code 14.06. The plan on the schematic put these three at
codes 3.29, 1.12 and 11.84. The extracted nulls lie up to 2.7 codes from the
planned ones, both ways (ff, 85 C, 0.76 V: 9.61 against 12.35), more than the
one LSB of margin that the plan keeps. The suppression stays high there
(28.0, 27.6 and 32.5 dB), because the end code still lies within about one
code of the null. The trim plan sees the crossings only on the schematic
stage with the two-tone offset of its sign-off kin; planning on the
extracted block, or a margin that covers the difference, is not built, and
the finding stays listed in signoff/pending under darsize:study:crossings.

The dac and startup rows hold at every crossing: DNL at most 0.127 LSB (main,
fs, -40 C, 0.76 V) and 0.244 LSB (aux, fs, 85 C, 0.76 V), LSB weights 1.009 to
1.109, both DACs monotonic, settling at most 5.75 us (sf, -40 C, 0.76 V). The
op and sp benches ran once at every crossing with the command below: idd
2.456 to 2.883 mA, S21 0.45 to 4.01 dB (least at ss, 85 C with low R and
C), S11 at most -19.3 dB, K at least 2.94 and mu at least 1.054, every row
met.

::

   signoff sim signoff/ds_preamp.crossings.toml op sp --samples 0 -j 2 --out build/crossings_opsp


9 CI time on two cores
======================

.ci/run ran on a clean clone of commit ee8c4c8 (the whole block with the
generator in every twotone run, the stacked ``vbm`` decoupling and both
planted faults of that tree) with an empty HOME, held to two cores of the
8-core machine by ``taskset -c 0,1``, while other runs used the other six
cores. Its stages before the sign-off took 639 s (pytest) and 982 s
(``darsize size``: 424 s for the stage's search and 466 s for the
generator's sizing and trim plan), 1,621 s in all, against 265 s and 398 s
at commit 574e787 (section 5). The run was stopped during the sign-off's
twotone bench, 54 minutes after its start, with the bench's three corners
done and its first mismatch sample running, to free the machine for the
landing's CI; it has no total.

The sign-off on two cores took 2,271 s at commit 574e787 (spec and faults,
section 5), when the stage benches did not yet run through the generator.
With the two stages above, the whole run would take at least 3,892 s (65
minutes) even if the sign-off had not grown, over the 60 minutes that CI may
take. The budget is therefore not met, and signoff/pending lists
darsize:ci:two_core_budget with these figures. The levers are the pytest
set, which doubled with the tests of the block's twotone deck, and the
generator's trim plan, which runs the dac bench over 40 samples and the
twotone stand-in at every corner and crossing.


10 Sign-off with the stacked vbm decoupling
===========================================

.ci/run ran on a clean clone of commit ee8c4c8 with an empty HOME, held to
six cores by ``taskset -c 2-7`` while other runs shared them. The spec check
passed every row of the table that is built (25 of 28 items; the three model
rows are listed) in 2,186 s. The following figures changed against section
7, where the block had the single vbm capacitor.

* im3: 58.87, 37.23 and 32.28 dB at tt, ss and ff (codes 5, 10 and 5),
  against 42.5, 35.6 and 34.2 dB. At tt the null now lies 0.03 code above
  code 5 and its quadrature part nearly vanishes (IM3 suppression over the
  tone pairs, section 5); at ff it lies about midway between codes, where
  the trim step leaves about 32 dB.
* Over the 40 samples the suppression lies from 21.41 dB (sample 40) to
  56.81 dB (sample 29), every one over the 12 dB row.
* idd_mc reaches 2.928 mA at sample 20, 72 uA under the 3.0 mA row (2.970
  mA before). The extra capacitor adds an instance to the netlist, which
  changes the kit's mismatch draws of the devices after it, so the samples
  are not the same draws as before; the corner figures of idd (2.686 to
  2.860 mA) did not change.
* startup: 2.19 to 3.04 us, against 2.12 to 3.04 us; the doubled ``vbm``
  capacitance does not slow the worst settling that the row measures.

The other rows read as in section 7. The noise figure still misses the 8 dB
stretch row (8.62 to 8.71 dB). The run was stopped in its faults check, to
free the machine for the landing's CI.

That CI, on a clean clone of commit 63d4349 with an empty HOME and all
eight cores, passed with SIGNOFF OPEN in 3,565 s (spec 1,723 s, faults
1,154 s) and gave the same spec figures. guard_ring_removed, gate_short,
cut_spacing and lsb_half_width (aux LSB weight 0.550 to 0.554) were caught.
aux_width_doubled gave 17.23, 31.17 and 31.15 dB at tt, ss and ff (codes 0,
1 and 0), so it is still not caught; the prediction of darsize size (18.4,
30.1 and 18.1 dB) lies within 3 dB of it at tt and ss and 13.1 dB under it at
ff.


11 Sign-off with the stage's vss bus and the replica's sense line
=================================================================

.ci/run ran on a clean clone of commit ab6f579 (the layout drawn from data,
the stage's vss bus and the main replica's sense line, the table on the RC
extraction) with an empty HOME and all eight cores. It passed with SIGNOFF
OPEN in 1,912 s: pytest 247 s, darsize size 292 s, signoff run 1,352 s
(spec 761 s, faults 591 s). That is less than half the time of section 10
on the same count of cores, on a machine of the same kind; the runs were
not timed side by side, so the part of the machine in it is not known.

* The spec check passed 25 of 28 items; the three model rows are listed.
* im3: 56.05, 37.44 and 32.39 dB at tt, ss and ff (codes 5, 10 and 5).
* idd: 2.686 to 2.860 mA (ff the highest); idd_mc 2.928 mA at sample 20.
* S21 1.597 dB, S11 -19.28 dB, K 3.650 and mu 1.0537, each the worst of the
  three corners, at ss.
* startup 2.19 to 3.04 us; area 14,286 um2.
* The noise figure misses the 8 dB stretch row: 8.63 to 8.71 dB.
* guard_ring_removed, gate_short, cut_spacing and lsb_half_width (aux LSB
  weight 0.550 to 0.554) were caught. aux_width_doubled gave 17.20, 31.24
  and 23.34 dB at tt, ss and ff (codes 0, 1 and 0) and is still not caught.
  Against section 10 the ff figure fell from 31.15 dB. Between the two
  runs the design changed only in the vss bus and the sense line; what in
  them moves the doubled null at ff was not studied.


12 CI on two cores
==================

12.1 Runs
---------

Five runs of .ci/run on clean clones with an empty HOME give the figures of
this section. The machine has eight cores. Eight simultaneous ngspice runs
each ran about 2.5 times slower than a lone run, so the times of a run
depend on what else ran beside it.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Cores
     - Beside it
     - Total
   * - before
     - 484e870
     - six (taskset -c 0-5)
     - the study runs of this section on the other cores
     - 4,688 s, make check exit 0
   * - after, eight cores
     - fafdb33
     - eight
     - nothing else after the first minutes
     - 2,957 s, make check exit 0
   * - after, two cores
     - c534b7b
     - two (taskset -c 0,1)
     - nothing else
     - 6,676 s (111 minutes), make check exit 0
   * - repair, two cores
     - 329f403
     - two (taskset -c 0,1)
     - nothing else
     - 6,270 s (105 minutes), make check exit 0 (section 12.6)
   * - repair, eight cores
     - 15f3aeb (329f403 and these records)
     - eight
     - nothing else
     - 2,738 s (pytest 69 s, darsize size 307 s, signoff spec 1,763 s,
       faults 566 s), make check exit 0, the same figures as the two-core
       run

The times of the run before are not compared with the others, because the
study runs shared the machine with it; its figures are the "before" of
section 12.3. The run of fafdb33 holds every cut of section 12.3 but the
resampled window and the quadratic of the mismatch sample's ranking
(section 12.4), which c534b7b adds. A run of 484e870 held to two cores was
stopped in its sign-off to make room for the study runs; it had taken 464 s
for pytest and 1,005 s for darsize size, also with other runs beside it.

12.2 Budget
-----------

The CI job prints, at its end, the budget that ``python3 -m darsize.budget
--log build/ci.log`` reads from its own log and run folders. The table of
the two-core run of c534b7b follows.

.. list-table::
   :header-rows: 1

   * - Kind of run
     - Count
     - Core-seconds
     - Mean (s)
   * - sizing: char at the corners
     - 39
     - 182.0
     - 4.7
   * - sizing: char over the samples
     - 40
     - 166.6
     - 4.2
   * - sizing: divider
     - 39
     - 22.2
     - 0.6
   * - sizing: offset
     - 3
     - 238.6
     - 79.5
   * - sizing: sp
     - 24
     - 30.3
     - 1.3
   * - sizing: generator gm/id
     - 9
     - 2.1
     - 0.2
   * - sizing: generator dac at the corners
     - 38
     - 272.1
     - 7.2
   * - sizing: generator dac over the samples
     - 40
     - 279.0
     - 7.0
   * - sizing: doubled prediction
     - 6
     - 115.4
     - 19.2
   * - op bench
     - 43
     - 312.7
     - 7.3
   * - sp bench
     - 43
     - 116.3
     - 2.7
   * - dac bench
     - 43
     - 602.3
     - 14.0
   * - startup bench
     - 3
     - 57.2
     - 19.1
   * - twotone at the corners: whole bench
     - 3
     - 806.7
     - 268.9
   * - twotone at the corners: coarse
     - 3
     - 272.5
     - 90.8
   * - twotone at the corners: full
     - 3
     - 533.0
     - 177.7
   * - twotone over the samples: whole bench
     - 40
     - 7,302.5
     - 182.6
   * - twotone over the samples: coarse
     - 40
     - 1,776.1
     - 44.4
   * - twotone over the samples: coarse, second code
     - 40
     - 966.0
     - 24.2
   * - twotone over the samples: full
     - 40
     - 4,542.2
     - 113.6
   * - noise at the corners: whole bench
     - 3
     - 393.9
     - 131.3
   * - noise at the corners: ranking
     - 3
     - 377.1
     - 125.7
   * - noise at the corners: noise run
     - 3
     - 15.3
     - 5.1
   * - fault aux_width_doubled
     - 1
     - 889.5
     - 889.5
   * - fault cut_spacing
     - 1
     - 49.3
     - 49.3
   * - fault gate_short
     - 1
     - 18.1
     - 18.1
   * - fault guard_ring_removed
     - 1
     - 7.0
     - 7.0
   * - fault lsb_half_width
     - 1
     - 56.1
     - 56.1

A whole bench row holds the coarse, full, ranking and noise runs of its command. A fault's row times one planted fault from its first logged command to its newest file, with every run of its copy.

The wall time of each stage on two cores is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Stage
     - Measured on 2 cores (s)
     - Core-seconds
     - Wall time on 2 cores (s)
   * - pytest
     - 140
     - 155
     - 140
   * - darsize size
     - 749
     - 1,308
     - 749
   * - signoff run
     - 5,751
     - 10,612
     - 5,751
   * - signoff lock
     - 0
     -
     - 0
   * - signoff drc
     - 31
     -
     - 31
   * - signoff lvs
     - 19
     -
     - 19
   * - signoff pex
     - 18
     -
     - 18
   * - signoff lef
     - 0
     -
     - 0
   * - signoff spec
     - 4,855
     - 9,592
     - 4,855
   * - signoff rebuilt
     - 2
     -
     - 2
   * - signoff goals
     - 0
     -
     - 0
   * - signoff faults
     - 895
     - 1,020
     - 895
   * - total (make check exit 0)
     - 6,676
     -
     - 6,676

A whole bench row holds the coarse, full, ranking and noise runs of its
command, and a fault's row times the fault from its first logged command to
its newest file. The wall time on two cores is 6,676 s (111 minutes),
against the 40 minutes that leave room for the RC sign-off and the 50
minutes of the plan, so darsize:ci:two_core_budget stays in signoff/pending
with this time. The largest items are the twotone bench over the 40
samples (7,303 core-seconds, 114 s a full run) and the aux width fault
(890 s), whose copy of the sign-off runs its three twotone corners one
after another on one core. A full run took 58 s in the CI of 484e870 from
which the issue's estimate of 63 minutes came, and 114 s here at a step a
quarter longer, so this machine ran each simulation about 2.4 times as long
as that one did; the 111 minutes are this machine's.

12.3 Cuts
---------

Each cut was measured on the same case before and after. The runs on the
extracted block used the netlist of ``signoff extract`` and, for the
samples, the model headers of the sign-off; each ran on one core with other
runs beside it, so their times are given as ngspice's iteration counts.

.. list-table::
   :header-rows: 1

   * - Cut
     - Case
     - Before
     - After
   * - coarse runs take free steps up to 300 ns and the fixed 100 ps step
       from there
     - aux off at tt, extracted block: IM3L and transient iterations of one
       coarse run
     - -102.24 dBm, 15,378
     - -102.15 dBm, 11,056
   * -
     - aux off at tt, schematic block (pytest): coarse against full run,
       limit 0.25 dB
     - within 0.25 dB (not run again in this issue)
     - -102.24 and -102.29 dBm
   * - full runs at 25 ps on ngspice's own time points, the window held to
       the fixed step
     - code 5 at tt, extracted block: IM3L and transient iterations
     - -158.31 dBm at 20 ps, 76,522; the 10 ps run also -158.31 dBm
     - -158.42 dBm, 62,753
   * -
     - code 10 at ss and code 5 at ff, extracted block
     - -138.87 dBm at ss
     - -138.99 dBm at ss, -134.98 dBm at ff
   * -
     - stage at tt (pytest): 10 ps run against the full run, aux off and
       the null code
     - (20 ps) within 1 dB, figures not kept
     - -102.21 and -102.20 dBm, -122.01 and -121.98 dBm
   * -
     - sign-off im3 at ff, ss and tt, best codes
     - 32.39, 37.44, 56.05 dB at codes 5, 10, 5
     - 32.29, 37.63, 56.27 dB at codes 5, 10, 5
   * - acceptance checks inside darsize size, not in pytest
     - null offset and aux-off IM3L error at tt, ss and ff, limits 30 mV
       and 3 dB
     - pytest: 8.8, 9.5, 12.3 mV and 0.65, 0.35, 1.33 dB; sizing record:
       10.7, 11.7, 14.9 mV
     - sizing record: 10.7, 11.7, 15.0 mV and 0.76, 0.42, 1.56 dB
   * - the generator takes the stage's characterisation of the pick
     - the generator's part of the sizing record
     - 58 char and 18 divider runs of its own
     - none of its own; the plan (reference 7, pedestal 14 fingers) and
       every figure equal but the null codes, moved at most 0.04 code by
       the 25 ps offset runs
   * - the aux width search turns a width away at the ratio corner alone
     - the stage search of darsize size
     - 297 runs
     - 144 runs, the same pick (main 35, aux 18 fingers)
   * - pytest on every core (pytest-xdist), without the acceptance runs
     - pytest
     - 340 s on six cores beside other runs
     - 67 s on eight cores, 140 s on two
   * - a bench's two-tone cases of one step dealt over two ngspice runs
       side by side (329f403)
     - the coarse runs of aux off and codes 0, 5, 10 and 15 at tt on the
       extracted block, one run against two, with a sizing run beside them
     - IM3L -102.152973, -112.813885, -141.131721, -117.309778 and
       -113.283487 dBm; 86.2 s
     - the same figures to the last printed digit, and the same phases;
       67.4 s

Every other figure of the sign-off (every row of the specification table at
tt, ss, ff and over the 40 samples, and the noise figure) is equal to its
printed digits in the runs before and after, so the noise bench took the
same codes. The coarse runs' crossings moved by up to 0.31 code (ff 4.61 to
4.91) and left every corner's best code in place. Steps of 31.25 and 40 ps
were tried for the full runs and not taken: at 31.25 ps ngspice shortened a
step inside the window at tt, and at 40 ps 38 steps, which read -121.85 dBm
at the tt null.

The sizing record changed where the 25 ps offset runs moved the nulls (ff
offset 14.9 to 15.0 mV, nulls by up to 0.06 uA, the ss predicted
suppression 47.3 to 48.0 dB), and gained the aux-off IM3 errors. The trim
plan did not change.

12.4 The samples' figures as a trim would find them
---------------------------------------------------

Over the 40 samples of the run before, the suppression lay from 21.36 to
61.29 dB, with 14 samples under 30 dB. The bench then placed a sample's null
on a straight line from aux off through code 5. Every code was run at full
accuracy on the three lowest samples, with the command below and the
sample's model header from that run, on the tree of fafdb33.

::

   darsize tonepair --f1 190e6 --f2 200e6 --all-codes --header build/samples/tt_sample_N.header.spice --netlist build/samples/cells.spice

The results are listed in the following table. The suppression of every
code is taken against the full aux-off run.

.. list-table::
   :header-rows: 1

   * - Sample
     - Bench's pick before (crossing), suppression
     - Best code of every code, suppression
     - Pick after, suppression (run of c534b7b)
   * - 40
     - 7 (7.17), 21.36 dB
     - 10, 44.82 dB
     - 11 (10.72), 33.40 dB
   * - 17
     - 7 (7.23), 21.50 dB
     - 10, 44.35 dB
     - 10 (9.81), 44.39 dB
   * - 39
     - 3 (2.95), 21.67 dB
     - 2, 38.45 dB
     - 2 (1.86), 38.56 dB

The pick was wrong on all three, by three codes on samples 40 and 17. The
in-phase part of IM3L along the aux-off IM3L does not fall in step with the
aux DAC's fingers: it bends as the aux g3 grows less than its current, so a
line from aux off through code 5 put nulls near code 10 at code 7. The
first mend (fafdb33) ran a second coarse code on the null's side (code 10
when code 5 is still in phase with aux off, else code 0) and placed the
null on the straight line between the two codes. It raised the least of
the 40 samples to 26.84 dB and left 2 samples under 30 dB, but took
sample 8 from 36.96 to 30.87 dB and sample 37 from 43.17 to 30.03 dB. Every
code was run on its two lowest samples, 3 and 36, the same way: their best
codes are 2 (34.88 dB) and 4 (35.07 dB), where the line had taken codes 3
(26.84 dB) and 5 (29.60 dB), because the straight line between two codes
crosses zero past the bent curve. The second mend (c534b7b) places the
null on the quadratic through aux off (no fingers, code -7), code 5 and the
second code. With the in-phase parts of the full runs it picks the best
code on all five samples, and the straight line misses sample 3; a test
holds these five cases. It costs no run beyond the first mend's second
coarse code, which adds a coarse run and an ngspice start to a sample.

Over the 40 samples of the two-core run of c534b7b the suppression lies
from 30.87 dB (sample 8) to 63.87 dB (sample 6), and none lies under
30 dB. Two picks are still known to miss. On sample 40 the coarse runs put
the null at 10.72 and the bench ran code 11 (33.40 dB), where the full runs
of every code put the best code at 10 (44.82 dB); the quadratic through the
full runs' parts gives 10.16, so the coarse runs' own error moved it past
the middle. On sample 8 the null lies at 5.52, about midway between two
codes, and the bench went from code 5 (36.96 dB) to code 6 (30.87 dB).
Both are misses of the pick, not of the trim step or of the quadrature
part, and no further mend was made. The stretch row im3_mc_stretch holds
(every sample over 12 dB) before and after.

12.5 Settling of the null
-------------------------

Until commit 329f403 the full runs read the IM3L after a pre-roll of
500 ns, ten gate bias time constants of the plan, with the fixed step over
the whole run. At the tt null that reading was not settled. Full runs of
code 5 at tt on the extracted block, each with its window after a longer
pre-roll, are listed in the following table (25 ps step, reltol 1e-6).

.. list-table::
   :header-rows: 1

   * - Window
     - Pre-roll
     - IM3L
   * - 500 to 600 ns
     - fixed step
     - -158.42 dBm
   * - 700 to 800 ns
     - fixed step
     - -144.00 dBm
   * - 1,000 to 1,100 ns
     - fixed step
     - -142.73 dBm
   * - 1,000 to 1,100 ns
     - free steps to 700 ns, then the fixed step
     - -143.00 dBm
   * - 1,500 to 1,600 ns
     - free steps to 1,100 ns, then the fixed step
     - -143.09 dBm

Codes 4 and 6 read -129.83 and -128.17 dBm after 1,000 ns, so code 5 stays
the best code.

The cause was found with one run of code 5 at tt on the fixed step from 0
to 1.6 us, which saved the main and aux gate nets, ``vbm`` and ``vba``. Over
100 ns windows every 50 ns, the main gate's mean voltage rose by 14.1, 8.8,
5.4, 3.4, 2.1, 1.3 and 0.8 uV from one window to the next between 100 and
450 ns, a ratio near 0.62 each 50 ns. This is a time constant of about
105 ns, not the 50 ns of the plan (architecture, section 3.3). The stage
alone, without the bias generator, reads the same IM3L at its null from
500 and from 850 ns (the end of this section), so the slow part lies in
the generator; its hold was measured near 90 ns in the bias generator
description (section 6), before the ``vbm`` decoupling was doubled. No run
isolated the hold itself.
At 500 ns the main gate still had 0.7 uV to move, and at the null that
moved IM3L from -143 to -158 dBm. The IM3L of the same run over 100 ns
windows is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Window from
     - IM3L (dBm)
   * - 300 ns
     - -125.86
   * - 400 ns
     - -136.74
   * - 500 ns
     - -158.42
   * - 600 ns
     - -147.04
   * - 700 ns
     - -144.00
   * - 800 ns
     - -143.02
   * - 1,000 ns to 1,500 ns, eleven windows
     - -142.55 to -142.90

The same kind of run was made at the nulls of ss (code 10) and ff (code 5),
with their sign-off corners' model headers. A settled figure is taken here
as the mean of the eleven windows from 1,000 to 1,500 ns of a run on the
fixed step from 0: -142.71 dBm at tt, -134.05 dBm at ss and -133.88 dBm at
ff. At ss the window from 500 ns read -138.99 dBm, 4.9 dB too deep, and
the one from 750 ns still read 0.66 dB too deep.

A pre-roll on free steps costs about 39 transient iterations a nanosecond
against about 104 on the 25 ps step, but the change of step disturbs the
gate bias, which then settles with the same time constant. The settings
tried are listed in the following table, each on one core with up to seven
runs beside it. They were run with the tree of commit 7be1436 and the
sign-off's extracted netlist. "Off" is the reading less the settled figure.

.. list-table::
   :header-rows: 1

   * - Free steps to, window from
     - tt code 5: IM3L, off
     - ss code 10: IM3L, off
     - ff code 5: IM3L, off
     - Iterations at tt
   * - fixed step from 0, 500 ns (the bench before)
     - -158.42, 15.71 dB
     - -138.99, 4.94 dB
     - -134.98, 1.10 dB
     - 62,753
   * - 450 ns, 500 ns
     - -147.78, 5.07 dB
     -
     -
     - 33,015
   * - 650 ns, 700 ns
     - -149.83, 7.12 dB
     -
     -
     - 40,693
   * - 950 ns, 1,000 ns
     - -147.31, 4.60 dB
     -
     -
     - 52,318
   * - 300 ns, 750 ns
     - -142.35, 0.36 dB
     - -134.75, 0.70 dB
     - -133.74, 0.14 dB
     - 69,047
   * - 500 ns, 750 ns
     - -142.73, 0.02 dB
     - -134.98, 0.93 dB
     - -133.80, 0.08 dB
     - 55,869
   * - 550 ns, 750 ns
     - -142.92, 0.21 dB
     - -135.07, 1.02 dB
     -
     - 52,518
   * - 600 ns, 800 ns
     - -144.01, 1.30 dB
     - -134.96, 0.91 dB
     -
     - 54,470
   * - 500 ns, 800 ns
     - -143.21, 0.50 dB
     - -134.83, 0.78 dB
     -
     - 61,093
   * - 550 ns, 850 ns (taken)
     - -142.60, 0.11 dB
     - -134.51, 0.46 dB
     - -133.80, 0.08 dB
     - 62,964

With only 50 ns of the fixed step before the window, the change of step
leaves 4.6 to 7.1 dB at the tt null. A pre-roll on free steps at reltol
1e-4 or 1e-5, with reltol 1e-6 set again at the change of step (500 ns,
window from 750 ns), read -146.26 and -144.72 dBm at tt (3.55 and 2.01 dB
off) and -138.61 dBm at ss at 1e-4 (4.56 dB off), so the pre-roll keeps
reltol 1e-6. Commit 329f403 takes free steps to 550 ns and the window from
850 ns, the last 300 ns of the pre-roll on the fixed step. It reads the
three nulls within 0.5 dB of the settled figure at the cost of the runs
before (62,964 iterations against 62,753), so it is a repair and not a cut.
The codes 4 and 6 at tt, run with free steps to 300 ns and the window from
750 ns, read -129.76 and -128.20 dBm, within 0.1 dB of their figures after
1,000 ns.

The coarse runs keep their window from 500 ns. They place the crossing
from codes away from the null and give the aux-off IM3L, which is not near
a null. The schematic stage alone, without the bias generator's hold,
reads the same IM3L from 850 ns as the settled run does from 500 ns:
-102.21 and -102.20 dBm at aux off, and -122.01 dBm at both at the null
code (tests/test_twotone_accuracy.py, run on 329f403). The sizing's
two-tone offset runs on the stage take the full runs' settings too, and
the sizing record was written again: the nulls moved by up to 0.53 uA
(ss 93.70 to 93.17 uA), the ss two-tone offset from 11.7 to 11.4 mV, and
the predicted suppression at tt and ss from 60.0 and 48.0 to 57.4 and
43.2 dB. The trim plan did not change.

12.6 The two-core run of 329f403
--------------------------------

Commit 329f403 holds the full runs' window from 850 ns (section 12.5) and
the two-tone cases of one step dealt over two ngspice runs side by side
(section 12.3). Its CI, on a clean clone held to cores 0 and 1 with nothing
else running, took 6,270 s against the 6,676 s of c534b7b. The stage times
of the two runs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Stage
     - c534b7b (s)
     - 329f403 (s)
   * - pytest
     - 140
     - 137
   * - darsize size
     - 749
     - 726
   * - signoff spec
     - 4,855
     - 4,757
   * - signoff faults
     - 895
     - 622
   * - total (make check exit 0)
     - 6,676
     - 6,270

The faults check fell by 273 s: the aux width fault's copy, which the
sign-off runs one bench at a time, took 616 s against 890 s. The spec
check fell by 98 s; in it the noise bench's three corners took 285 s of
run time against 394 s. The twotone bench over the 40 samples held
7,324 s of run time against 7,303 s, 117 s a full run against 114 s.
On its own it needs 3,662 s of wall time on two cores, more than the
2,400 s of the whole budget.

The budget tool times each run from its deck to its newest file. Where a
bench's runs go side by side while the sign-off keeps both cores busy, each
run's time includes the time it waited for a core, so in this run the rows
of single steps (coarse, full, ranking) count more than the cores gave:
2,890 s for 80 coarse runs over the samples against 1,776 s for 40
before, and 10,283 s for the spec and faults stages against 2 x 5,379 s
of the cores. The whole bench rows and the stage times hold.

Every figure that the window moved is listed in the following table.
The best code of every mismatch sample is the same in both runs, since the
coarse runs did not change, and so are the noise bench's codes and its
figures (NF 8.7087, 8.6470 and 8.6253 dB at tt, ss and ff).

.. list-table::
   :header-rows: 1

   * - Figure
     - c534b7b, window from 500 ns
     - 329f403, window from 850 ns
   * - im3 at tt
     - 56.27 dB at code 5 (code 5 -158.42, code 6 -129.79 dBm)
     - 40.45 dB at code 5 (code 5 -142.60, code 6 -128.18 dBm)
   * - im3 at ss
     - 37.63 dB at code 10 (code 10 -138.99, code 9 -134.69 dBm)
     - 44.12 dB at code 9 (code 10 -134.51, code 9 -145.47 dBm)
   * - im3 at ff
     - 32.29 dB at code 5 (code 5 -134.98, code 4 -134.12 dBm)
     - 31.70 dB at code 4 (code 5 -133.80, code 4 -134.39 dBm)
   * - im3 over the 40 samples
     - 30.87 (sample 8) to 63.87 dB (sample 6)
     - 28.76 (sample 8) to 42.96 dB (sample 19); a sample's figure fell
       by 6.3 dB on average, by up to 25.0 dB (sample 6) and rose by up to
       4.8 dB (sample 3)
   * - aux_width_doubled fault, tt, ss, ff
     - 17.29, 31.32, 21.61 dB at codes 0, 1, 1
     - 16.77, 28.11, 26.90 dB at codes 0, 1, 0

The im3 row (12 dB), the stretch row im3_tt_stretch (20 dB) and the
stretch row im3_mc_stretch (every sample over 12 dB) hold in both runs,
and the aux width fault is still not caught. At ss and ff the settled full
runs put the best code one below the code nearer the coarse crossing. The
noise bench takes that nearer code (10 at ss, 5 at ff), so at those
corners its code now differs from the twotone bench's best code by one.
Sample 8, the only one under 30 dB, has its null at 5.52 (section 12.4),
midway between two codes.



13 Sign-off on the RC extraction
================================

Commit 856be38 moves the sign-off onto the RC extraction: op, sp, dac and
startup simulate signoff's RC netlist, the twotone and noise benches the
stand-in that darsize writes from it, and the twotone bench at tt places
the aux null on both (doc/rc_extraction.rst, section 7). Its CI ran on a
clean clone with an empty HOME on the eight cores of the machine, with
nothing else running: make check exit 0 in 7,699 s (pytest 91 s, darsize
size 403 s, signoff run 7,164 s: spec 5,062 s, faults 2,100 s), SIGNOFF
OPEN with spec 25 of 28 (the three model rows are listed) and faults 4 of
5 (aux_width_doubled is listed). The CI of 6aee503 on the
capacitance-only extraction, the same machine and cores, took 2,935 s
(spec 1,936 s, faults 436 s).

No run held to two cores was made. The budget that this CI printed from
its own log and run folders puts the run at 23,891 s on two cores (6.6
hours), against 9,605 s for the CI of 6aee503 by the same estimate; the
measured two-core time of 329f403 on "c" was 6,270 s (section 12.6).

13.1 Where the time went
------------------------

Core-seconds by kind of run, from the budget table of each CI's log:

.. list-table::
   :header-rows: 1

   * - Kind of run
     - 6aee503, "c"
     - 856be38, "rc"
   * - op bench, 43 runs
     - 685
     - 3,281
   * - sp bench, 43 runs
     - 193
     - 839
   * - dac bench, 43 runs
     - 1,253
     - 5,167
   * - startup bench, 3 runs
     - 182
     - 473
   * - twotone at the corners, whole bench
     - 1,196
     - 2,884, of which 1,093 the coarse runs on the full RC netlist at tt
   * - twotone over the samples, whole bench
     - 11,144
     - 24,940
   * - noise at the corners, whole bench
     - 472
     - 1,103
   * - fault aux_width_doubled
     - 421
     - 2,080
   * - fault lsb_half_width
     - 43
     - 356

The samples' twotone bench took 2.2 times as long: the stand-in (about
half the full RC netlist's time) and the coarse runs at reltol 1e-5 (1.2
to 1.5 times those at 1e-4). op, sp and dac take 4 to 5 times as long on
the full RC netlist. The faults check takes 4.8 times as long: the aux
width fault's copy runs its three twotone corners one bench at a time,
with the null check at tt.

13.2 The rows before and after
------------------------------

Each row's worst figure and where, in the CI of 6aee503 on "c" and of
856be38 on "rc":

.. list-table::
   :header-rows: 1

   * - Row
     - "c"
     - "rc"
   * - idd
     - 2.8603 mA, ff
     - 2.8615 mA, ff
   * - s21
     - 1.5972 dB, ss
     - 1.4986 dB, ss
   * - s11
     - -19.279 dB, ss
     - -17.205 dB, ss
   * - k
     - 3.6503, ss
     - 4.4357, ss
   * - mu
     - 1.0537, ss
     - 1.0524, ss
   * - im3
     - 31.70 dB, ff (tt 40.45 at code 5, ss 44.12 at code 9)
     - 22.02 dB, ff at code 15 (tt 39.92 at code 12, ss 25.43 at code 15)
   * - dac_main_dnl, dac_aux_dnl
     - 0.0419, 0.0692 LSB
     - 0.0495, 0.0351 LSB
   * - dac_main_lsb, dac_aux_lsb (worst)
     - 1.0277, 1.0692
     - 1.0321, 1.0351
   * - startup
     - 3.044 us, ss
     - 3.148 us, ss
   * - idd_mc
     - 2.9281 mA, sample 20
     - 2.9330 mA, sample 20
   * - s21_mc
     - 1.6964 dB, sample 2
     - 1.6320 dB, sample 2
   * - s11_mc
     - -25.426 dB, sample 2
     - -21.995 dB, sample 2
   * - k_mc
     - 3.7805, sample 27
     - 4.5418, sample 20
   * - dac_main_dnl_mc, dac_aux_dnl_mc
     - 0.1884, 0.3294 LSB
     - 0.1864, 0.3262 LSB
   * - dac_main_lsb_mc, dac_aux_lsb_mc (worst)
     - 1.0883, 1.1224
     - 1.0914, 1.0851
   * - im3_tt_stretch (stretch)
     - 40.45 dB
     - 39.92 dB
   * - nf_stretch (stretch)
     - 8.7087 dB, tt (missed)
     - 9.0543 dB, tt (missed)
   * - im3_mc_stretch (stretch), im3 over the samples
     - 1; 28.76 (sample 8) to 42.96 dB
     - 1; 20.59 (sample 40) to 49.04 dB (sample 32)

Every binding row holds on "rc". im3 falls most: at ss and ff the null
lies above the trim range, so the best code is 15 and the figure 25.43
and 22.02 dB, as doc/rc_extraction.rst section 5 found. Over the samples
four lie under 30 dB, each at the top of the range: sample 40 at 20.59 dB
and sample 17 at 21.19 dB with no crossing inside the range (best code
15), sample 18 at 23.27 dB with its coarse crossing at 15.49, and sample 7
at 26.69 dB with its crossing at 14.50, against 30.33, 36.53, 36.24 and
40.97 dB at codes 11, 10, 9 and 7 on "c". The trim plan, made on the
capacitance-only view, is what the pending row darsize:sizing:rc_null
covers.

The null check at tt read the coarse crossing at code 12.47 on the stand-in
and at 12.47 on the full RC netlist, and aux off at -100.95 and
-100.99 dBm. In the aux width fault's copy it read the null past code 0 on
both netlists.

13.3 The planted faults on "rc"
-------------------------------

gate_short (lvs), cut_spacing (drc), guard_ring_removed (the guard ring
check) and lsb_half_width (dac_aux_lsb) failed as planted. The doubled aux
width is not caught: its copy gives im3 30.07 dB at tt (code 0, the null
past code 0), 27.56 dB at ss (code 2, crossing at 1.84) and 13.44 dB at ff
(code 0, the null past code 0), against 16.77, 28.11 and 26.90 dB on "c"
(CI of 329f403). On "rc" the nominal nulls lie higher in the range, so
the doubled device's nulls lie nearer its lower end; at ff the fault's
figure lies 1.44 dB above the 12 dB row.

13.4 Three crossings on "rc"
----------------------------

The three crossings with the highest nulls on "c" ran once on the RC
extraction, outside CI, on the tree of 856be38, with the twotone bench as
CI runs it (the stand-in, coarse runs at reltol 1e-5, full runs from
850 ns); they took 12.6 minutes side by side on the eight-core machine:

::

   signoff sim signoff/ds_preamp.crossings.toml twotone --corner fs_hot_low,ff_hot_low,ss_hot_lowrc --samples 0 -j 3 --out build/crossings_rc

.. list-table::
   :header-rows: 1

   * - Crossing
     - im3
     - Best code
     - Aux off (coarse)
     - Full IM3L at codes 15 and 14
   * - fs_hot_low (fs, 85 C, 0.76 V)
     - 15.87 dB
     - 15
     - -102.17 dBm
     - -118.04, -117.65 dBm
   * - ff_hot_low (ff, 85 C, 0.76 V)
     - 17.28 dB
     - 15
     - -102.32 dBm
     - -119.60, -119.46 dBm
   * - ss_hot_lowrc (ss, 85 C, 0.76 V, low R and C)
     - 20.41 dB
     - 15
     - -103.83 dBm
     - -124.24, -123.57 dBm

At each the in-phase part keeps the aux-off sense over every coarse code:
the null lies above code 15, as on the earlier layout (doc/rc_extraction.rst,
section 5: 15.46, 16.74 and 19.82 dB at code 15, window from 500 ns and
the full RC netlist). Each holds the im3 row's 12 dB; fs_hot_low holds it
by 3.87 dB. The other crossings were not run on "rc".


14 Cuts of the RC sign-off's CI time
====================================

The CI of 856be38 took 7,699 s on eight cores (section 13), over the
7,200 s that a CI run may take. Commit 00731ca cuts its cost in three
places, with the same rows, corners, samples, seeds and faults:

- The stand-in that the twotone and noise benches simulate leaves out the
  resistors above 10 kohm (up from 1 Mohm) and the capacitors under 10 aF.
  Its comparison with the full RC netlist at tt, ss and ff is
  doc/rc_extraction.rst, section 7.6.
- The op and dac decks start each operating point in gmin stepping
  (``.options noopiter itl2=20``). On the RC netlist ngspice's plain first
  pass had failed on most codes after its 100 iterations before it fell
  back to gmin stepping.
- A bench runs up to five of its two-tone cases side by side, up from two,
  so that the aux width fault's copy, which signoff runs one bench at a
  time, spreads its cases over the idle cores.

14.1 The operating points
-------------------------

Each deck of the CI of 856be38 ran again beside its new form, on two
cores, in scratch copies of that CI's run folders (the decks and the
reference runs at reltol 1e-6 were written outside the repository and are
not committed). Wall time, and the largest relative difference of a
current:

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Wall, old / new (s)
     - Newton iterations, old / new
     - Largest difference
   * - dac, tt
     - 94.0 / 55.3
     - 7,633 / 4,158
     - 9.0e-8
   * - dac, ss
     - 79.9 / 52.4
     - 6,690 / 4,352
     - 7.7e-6 (aux code 15)
   * - dac, ff
     - 120.3 / 121.8
     - 10,444 / 11,322
     - 7.2e-7
   * - dac, samples 1, 7 and 23
     - 99.2 / 54.5, 102.0 / 61.9, 84.1 / 59.6
     - 7,249 / 4,343, 8,016 / 4,609, 6,139 / 4,554
     - 1.9e-7, 4.9e-7, 1.9e-6
   * - op, tt, ss and ff
     - 52.6 / 35.8, 46.9 / 32.6, 59.0 / 76.5
     - 3,856 / 2,359, 3,371 / 2,308, 4,479 / 5,496
     - 2.6e-7, 3.3e-8, 2.9e-9
   * - op, samples 1, 7 and 23
     - 38.8 / 24.7, 34.3 / 26.3, 49.0 / 27.1
     - 2,826 / 1,998, 2,445 / 2,120, 3,479 / 2,045
     - 6.8e-7, 8.0e-7, 1.2e-7

The differences above 1e-6 lie in the old figures: where ngspice's plain
pass converged it stopped loosely, and runs at reltol 1e-6 agree with the
new figures to 8e-8. At ff gmin stepping backs off near 1e-7 and the op
deck runs slower. A DC sweep over the codes would not start each point
from the last, since signoff's start-up lines set ngspice's HSPICE
compatibility, in which a sweep solves every point from nothing.
``darsize bias`` keeps plain operating points in its own dac runs on the
schematic, on which the generator record was made.

14.2 The CI run
---------------

.ci/run on a clean clone of 00731ca with an empty HOME, on the eight cores
of the machine with nothing else running, ended with make check exit 0 in
5,160 s (pytest 124 s, darsize size 381 s, signoff run 4,622 s: spec
3,511 s, faults 1,110 s) and SIGNOFF OPEN: spec 25 of 28 (the three model
rows are listed) and faults 4 of 5 (aux_width_doubled is listed). Its
budget table puts the run at 16,823 s on two cores, against 23,891 s for
the CI of 856be38. No run held to two cores was made.

Core-seconds by kind of run, from the budget table of each CI's log:

.. list-table::
   :header-rows: 1

   * - Kind of run
     - 856be38
     - 00731ca
   * - op bench, 43 runs
     - 3,281
     - 2,255
   * - sp bench, 43 runs
     - 839
     - 834
   * - dac bench, 43 runs
     - 5,167
     - 3,663
   * - startup bench, 3 runs
     - 473
     - 636
   * - twotone at the corners, whole bench
     - 2,884
     - 1,743
   * - twotone over the samples, whole bench
     - 24,940
     - 18,025
   * - noise at the corners, whole bench
     - 1,103
     - 468
   * - fault aux_width_doubled (wall)
     - 2,080
     - 1,092
   * - spec, all runs
     - 38,688
     - 27,625

14.3 The rows before and after
------------------------------

Every row of the op, sp, dac and startup benches kept its figure to 1e-7
but dac_aux_dnl and dac_aux_lsb, which moved by 1.3e-5 at ff and by up to
1.4e-4 over the samples (dac_aux_dnl_mc at sample 33, 0.100819 to
0.100957 LSB, against 0.5), as section 14.1 explains. The twotone and noise
rows moved with the stand-in:

.. list-table::
   :header-rows: 1

   * - Row
     - 856be38
     - 00731ca
   * - im3 at tt, ss and ff
     - 39.92 (code 12), 25.43 and 22.02 dB (code 15)
     - 40.36 (code 12), 25.39 and 21.98 dB (code 15)
   * - im3 over the samples
     - 20.59 (sample 40) to 49.04 dB
     - 20.55 (sample 40) to 49.90 dB (sample 32)
   * - nf_stretch (stretch) at tt, ss and ff
     - 9.0543 (code 12), 8.9858, 9.0144 dB
     - 9.0390 (code 13), 8.9864, 9.0150 dB

At tt the coarse crossing moved from code 12.47 to 12.63 on the stand-in
(12.47 on the full RC netlist in both runs, 0.15 codes apart), so the
noise bench, which takes the nearer code, ran at code 13. Over the samples
the median move of im3 is 0.22 dB. Four samples took another code:
sample 24 fell from 44.66 dB at code 10 to 35.93 dB at code 11, sample 4
from 41.82 to 39.96 dB (code 12 to 11), and samples 10 and 7 rose from
30.23 to 32.47 dB and 26.69 to 27.74 dB (one code up each). A sample takes
one full run at the code nearer its coarse null, so where the null lies
near half a code a small move of the crossing picks the other code, and
the figure moves by up to the trim step's midway loss. The same four
samples lie under 30 dB: 40, 17, 18 and 7 (20.55, 21.13, 23.18 and
27.74 dB), each at code 15.

The aux width fault's copy gave 29.88, 27.43 and 13.43 dB at tt, ss and ff
(codes 0, 2 and 0), against 30.07, 27.56 and 13.44 dB; it is still not
caught. The other four faults failed as planted.

14.4 After that run
-------------------

The commit that adds this section runs the tt bench's null check beside
its full runs, since the check needs only the stand-in's codes, so that
the aux width fault's copy waits for the longer of the two and not for
both. It changes no figure. Its CI time was not in hand when this record
was written.
