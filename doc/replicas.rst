=====================
Main replica closures
=====================

The main replica of ds_bias can be closed in three ways, chosen when the cell
is rendered. The hold closure, which the cell uses, holds the replica drain
(``dm``) near a fixed voltage with a common-gate nfet_03v3_nvt stage that
drives the gate line ``vbm``. The plain closure is a diode, so ``dm`` is
``vbm``. The native closure is an nfet_03v3_nvt source follower with its gate
at ``dm``, its source on ``vbm`` and its body at vss.


1 Conditions
============

Each closure was run as one .op deck of ds_bias and ds_preamp at the three
sign-off corners and the seven crossings, with the main DAC at its nominal
code 8. The reference currents are drawn by the compliant bench sinks, which
lose current once their pin falls below about 0.2 V. The pin voltages and the
branch Vsd are taken with the aux DAC on at its middle code 8. The main
current is the drain current of the stage with its drain held at the rail
through a sense source and the aux DAC off. Its error is taken against the
current the code asks for. That current is 26 fingers (a pedestal of 10 and
16 for the code) of 2.5 uA each (10 uA over 4 reference fingers), times 35
device fingers over one replica finger.

The rules checked are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
   * - iref and iptat pin voltage
     - at least 0.2 V above vss
   * - Vsd of each DAC branch, reference and outputs of both DACs
     - at least 0.2 V
   * - Main current error against the code
     - within 5 %


2 Results
=========

The tables were made on the tree of commit 574e787, with the schematic
netlists of both cells.

.. include:: replicas_table.rst


3 Cases outside the rules
=========================

The pin rule holds in all three closures at all ten corners, and the lowest
pin is iref at 0.411 V at sf. The pin voltages, the main reference branch and
both aux branches do not change with the closure. The cases where a branch Vsd
falls below 0.2 V or the main current error exceeds 5 % are listed below,
corner by corner.

* tt. The plain and native closures put the main output Vsd at 0.156 and
  0.073 V. The error exceeds 5 % in all three closures, at +7.0 % (hold),
  -5.5 % (plain) and -30.8 % (native).
* ss. The plain and native closures put the main output Vsd at 0.116 and
  0.074 V. The error exceeds 5 % with plain (-13.2 %) and native (-31.5 %).
* ff. The plain and native closures put the main output Vsd at 0.193 and
  0.060 V. The error exceeds 5 % with hold (+12.6 %) and native (-35.9 %).
* ss_cold. The aux reference and aux output Vsd are 0.138 and 0.129 V in all
  three closures. The plain and native closures put the main output Vsd at
  0.077 and 0.006 V. The error exceeds 5 % in all three closures, at +8.5 %
  (hold), -21.9 % (plain) and -90.2 % (native, 0.223 mA).
* ff_hot_low. The plain and native closures put the main output Vsd at 0.161
  and 0.155 V. The error exceeds 5 % with plain (-5.5 %) and native (-9.9 %).
* ff_hot. All branches keep at least 0.2 V in all three closures. The error
  exceeds 5 % with hold only (+5.7 %).
* ss_hot_lowrc. The plain and native closures put the main output Vsd at 0.116
  and 0.045 V. The error exceeds 5 % in all three closures, at +7.5 % (hold),
  -12.7 % (plain) and -50.2 % (native).
* ff_cold_highrc. The plain and native closures put the main output Vsd at
  0.193 and 0.104 V. The error exceeds 5 % with hold (+6.9 %) and native
  (-18.7 %).
* sf. The plain and native closures put the main output Vsd at 0.189 and
  0.162 V. The error exceeds 5 % with native only (-10.3 %).
* fs. The aux reference and aux output Vsd are 0.183 and 0.198 V in all three
  closures. The plain and native closures put the main output Vsd at 0.125
  and 0.028 V. The error exceeds 5 % in all three closures, at +10.2 % (hold),
  -9.5 % (plain) and -64.7 % (native).

No closure meets all three rules at all corners. The hold closure keeps the
main DAC branches at 0.254 V or more, and its main current lies 3.2 to 12.6 %
above the value of the code. It is within 5 % only at ss, ff_hot_low and sf.
