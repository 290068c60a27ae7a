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
