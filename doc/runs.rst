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

.ci/run ran on a clean clone of commit ca7ab02 with an empty HOME, held to
two cores of the 8-core machine by `taskset -c 0,1`. It passed with the
verdict SIGNOFF OPEN in 2,328 s (38.8 minutes). The time of each stage is
listed in the following table. The budget in core-minutes is the wall time
times the two cores, which is an upper bound because a stage does not keep
both cores busy all the time.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on 2 cores
     - Budget, core-minutes
   * - set-up and view rebuild
     - 18 s
     - 0.6
   * - pytest, with the sizing acceptance and step tests
     - 224 s
     - 7.5
   * - darsize size
     - 264 s
     - 8.8
   * - signoff spec (op, sp, twotone and noise at tt, ss and ff and 40 samples)
     - 1,821 s
     - 60.7
   * - signoff drc, lvs, pex, lock and rebuilt
     - 9 s
     - 0.3
   * - total
     - 2,328 s
     - 77.6

The twotone bench is the lever. Each corner or sample ranks 16 codes with
coarse runs and repeats aux off and three codes with full runs, about 76 s
of one core on the extracted stage. The aux width fault was not in this run,
because it runs only at a release, and its three twotone runs would add
about 4 core-minutes. The bias generator is not built yet, and its benches
and its share of the twotone runs will add to this budget.
