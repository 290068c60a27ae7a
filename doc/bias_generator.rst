==============
Bias generator
==============

ds_bias biases the two gates of the DS stage. It holds two 4-bit current
DACs of pfet_01v8_lvt unit fingers. The main DAC takes the constant
reference ``iref`` and feeds a replica of the main device, whose gate voltage
is ``vbm``. The aux DAC takes the PTAT reference ``iptat`` and feeds a plain
diode replica of the aux device, whose gate voltage is ``vba``. The cell is
written by ``darsize netlist`` from the design file and the sizing record
(cells/ds_bias.spice), and drawn by ``darsize layout`` (layout/ds_bias.tcl).


1 Ports
=======

The ports of the cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 0.8 V rail
   * - vss
     - supply
     - ground
   * - iref
     - input
     - constant reference current, 10 uA drawn out of the cell
   * - iptat
     - input
     - PTAT reference current, 10 uA at 27 C, drawn out of the cell
   * - bm0 to bm3
     - input
     - main DAC code, rail-to-rail levels, bm0 the LSB; the specification
       holds at the nominal code 8 (below the table)
   * - ba0 to ba3
     - input
     - aux DAC trim code, rail-to-rail levels, ba0 the LSB
   * - auxen
     - input
     - aux DAC enable, low for the aux-off baseline
   * - vbm
     - output
     - main gate bias, to the stage's main bias resistor
   * - vba
     - output
     - aux gate bias, to the stage's aux bias resistor

The rows of the specification are met at the nominal main code 8 of the
design file: every bench of the whole block runs at it, and only the dac
bench steps the other main codes, for the DAC rows. Above code 8 the supply
current can exceed the specification's 3 mA row. At code 15 it does at every
corner and crossing: the sizing record gives the stage's main current alone
there as 3.39 to 3.89 mA, before the aux device and the generator add
theirs. The lowest code at which the supply current passes 3 mA has not been
run.


2 Circuit
=========

2.1 Reference loops
-------------------

A pfet_01v8_lvt diode at the reference pin would put the pin one Vsg below
the rail, and at ss, -40 C and 0.76 V the unit needs about 0.70 V of Vsg,
which leaves a sink at the pin less than 0.1 V. The reference fingers are
therefore not diode connected. Each reference pin is the drain of its
reference fingers and the gate of an input nfet. The input nfet's current
is mirrored by a pfet pair onto the DAC's mirror line, which an xhigh_po
resistor pulls down, and a MIM capacitor from the line to the pin makes the
two-stage loop stable. The loop holds the pin at the input nfet's Vgs, and
the reference fingers run at about the Vsd of the outputs. The main loop's
input nfet has the main device's kind and length, and the aux loop's has the
aux device's.

The replica comparison (Main replica closures, section 3) puts both pins at
0.41 to 0.62 V at the sign-off corners and its seven crossings. The crossing
list holds more crossings than those seven, and over all of them the pins
range wider: the sizing record's generator range, from the dac bench on the
schematic at main code 8 with the aux DAC off, puts them at 0.291 to 0.663 V.
The low end is the iref pin at sf, -40 C and 0.76 V, where the main loop runs
out of headroom. Its mirror line sits within 1 mV of vss (one op of that dac
bench at that crossing, run outside CI for this text), so its reference
fingers are fully on and still deliver less than iref (the bench sink draws
9.59 of its 10 uA in that op); the pin falls below the replica comparison's
range, and the main DAC gives less current than its code asks. By the sizing
record's main current at codes 0 and 15, its mean step there is 0.164 mA a
code, against the 0.175 mA that 2 fingers of 2.5 uA times 35 ask, and 0.177 mA
at tt. The aux loop's line sits at 37 mV in the same op, nearly out too. The
iref pin still holds the least pin voltage of 0.2 V of the design review
(section 2, row 1).

2.2 Main DAC and replica
------------------------

The main DAC outputs feed node ``dm``, the drain of the main replica (one
finger of the main device). A common-gate nfet_03v3_nvt stage holds ``dm``
near the drop of a unit current in an xhigh_po resistor, 0.44 to 0.52 V, and
drives the gate line ``vbm``, which carries no DC current. A second unit
finger biases the common-gate stage's diode and a third pulls the gate line
up. The plain diode and the nfet_03v3_nvt follower were compared with this
closure at every corner and crossing (doc/replicas.rst), and only this one
keeps every main DAC branch at 0.25 V of Vsd or more.

2.3 Switching
-------------

Every branch is switched at its gates, to the mirror line through a
transmission gate when on and to the rail through a long pull-up when off,
so no switch sits in series with an output. The aux branches are switched by
their bit and ``auxen`` together through a NAND gate, and the aux pedestal by
``auxen`` alone, so that every aux branch takes its gate from the line the
loop holds. A first version switched a shared aux line by ``auxen``, and the
leakage of the off branches' switches moved that line with the code. It gave
aux DNL of up to 1.3 LSB on mismatch samples, and was replaced.

2.4 Branches
------------

Every branch is built from identical unit fingers. The LSB has two fingers
and the next bits 4, 8 and 16. The counts are listed in the following table,
from the sizing record.

.. list-table::
   :header-rows: 1

   * - DAC
     - Reference
     - Pedestal
     - Bits
     - Other
     - Replica
   * - main
     - 4
     - 10
     - 2, 4, 8, 16
     - 1 gate-line pull-up, 1 hold bias
     - 1 finger of 10/0.5 um
   * - aux
     - 7
     - 14
     - 2, 4, 8, 16
     -
     - 10 fingers of 5/0.15 um

2.5 Layout
----------

Each DAC is drawn as a pair of mirrored rows of its units, each unit two
8 um fingers. ``darsize layout`` takes the one-row common-centroid order of
every branch's finger pairs and puts its first half in the upper row and its
second half, the first reversed, in the lower row, so that every even branch
has its centroid at the centre of the array in both axes. The odd finger of
an odd branch takes the centre column, with a dummy below it when it is
alone, so its centroid is centred in x and lies half a row over its count off
the centre in y. Every row ends in a dummy. The two rows of a pair turn their
gates outward on either side of an n-well tap strip, and the pair is as tall
as the 20 by 20 um Miller capacitor that stands over it.

The gate switches, the reference loops, the hold pair and the xhigh_po
resistors lie in one strip over the upper rows. Each net's met2 lines over
the two rows are joined by a met3 riser, which goes on up to the net's met4
line over the strip. ds_bias lies 1.0 um below ds_stage in the top cell
ds_preamp, with its left edge on the stage's.

Each replica is drawn with the finger width and length of the stage device
that it copies, so that both sit in one model bin at the same current
density. The main replica is one upright 10 um finger and the aux replica
ten 5 um fingers. The strip is too low for them, so they stand in a column
past the aux pair, which the stage's greater width leaves free. ``dm`` and
``vbm`` reach the main replica on two met4 tracks under the strip's lines,
and the aux replica, under the strip's substrate tap, takes ``vba`` from its
met4 line. The floorplan is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
     - Note
   * - main pair
     - 25 units a row, 64.8 um
     - pull-up and hold bias fingers on the centre column
   * - aux pair
     - 33 units a row, 85.4 um
     - a dummy pair makes the centre column for the odd reference and pedestal
   * - ds_stage
     - 157.15 by 62.0 um
     - unchanged
   * - ds_bias
     - 152.2 by 27.9 um
     - 4,247 um2
   * - ds_preamp
     - 157.15 by 90.9 um
     - 14,286 um2 against the 15,000 um2 row

The generator's ``vbm`` line leaves at its upper left corner on met2 and runs
up the stage's left edge to the stage's ``vbm`` pin. ``vba`` rises on met4 from
its line over the strip to a via stack under the aux bias resistor. Both stay
clear of ``in`` and of the coupling capacitors' plates. A met2 strap joins the
generator's substrate tap to the corner of the stage's guard ring. Before the
replica column was added, a scratch build with the aux reference and
pedestal 30% larger (12 and 27 fingers) grew the aux pair to 37 units a row,
ds_bias to 163 um in width and ds_preamp to 14,828 um2; with the column that
case was not built again.


3 Sizing
========

``darsize bias`` takes the unit candidates of the design file in order of
area, predicts the sigma of the midscale DNL and of the main current from the
kit's mismatch coefficients (10.89 mV um for pfet_01v8_lvt, 5.456 mV um for
nfet_01v8_lvt) and gm/Id at tt, skips a unit whose prediction is more than
1.1 times a bound, fits the main pedestal at tt, checks the main code range at
every corner and crossing, and then runs the dac bench on 40 fixed-seed
mismatch samples at tt. The first unit whose sampled sigma of DNL, sampled
main current sigma, worst DNL and LSB weights meet the design file's bounds
is taken. The aux reference and pedestal are then planned on the real aux
DAC (section 5). ``darsize size`` runs this step after the stage.

The sizing figures are listed in the following table, from the sizing record
that ``darsize size`` wrote on the tree of this landing (the same record was
rebuilt by CI from the design file in the run of section 7 of the run
records).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - unit
     - 16/1 um pfet_01v8_lvt
     - least area that passes
   * - sigma of DNL, predicted and over 40 samples
     - 0.124 and 0.106 LSB
     - 0.125 LSB
   * - worst DNL over 40 samples
     - 0.246 LSB
     - 0.4 LSB (row 0.5 less a 0.1 margin)
   * - LSB weight over 40 samples
     - 0.941 to 1.119
     - 0.80 to 1.20
   * - main current sigma, predicted and over 40 samples
     - 3.80 and 3.82 %
     - 4.5 %
   * - main current over 40 samples
     - 2.221 to 2.590 mA
     -
   * - aux reference, pedestal and LSB, codes at 27 C
     - 7 and 14 fingers, 5.14 uA, 36.0 to 113.1 uA (ideal mirror and
       replica)
     - every null at least one LSB inside both ends (section 5)

The smaller units were turned away. Units of L 2 um cannot reach the main
current at ss, -40 C and 0.76 V, where the unit's Vsg nearly fills the rail,
and the other smaller units are predicted more than 1.1 times over a bound,
so they are not sampled. The main current sigma comes mostly from
the one-finger main replica. A larger replica would lower it and draw more
current from the rail, and the idd row is closer than the S21 row at the
highest sample.

The main current at the nominal code 8 is listed for each corner in the
sizing record (schematic), 2.347 mA at ss and 2.561 mA at ff, and 2.251 to
2.587 mA over every corner and crossing. On the
extracted block it agreed with the schematic within 0.5 % at tt once the
replicas were drawn with the stage's own fingers; with 1.25 um fingers it
had been 27 % high (3.09 against 2.43 mA), because a narrow finger falls in
another model bin than the stage's, though LVS, which compares total widths,
passed. It lies 3 to 13 %
above the current the code asks for (doc/replicas.rst). The main pedestal
takes up the part of this that is the same at every corner. The likely cause
is that the replica drain sits near 0.5 V and the stage's drain at the rail,
which was not checked by a run of this project's commands.


4 Bench figures
===============

The dac and startup benches drive the whole block through its pins. They
were run once on the extracted block at the sign-off corners and at every
crossing with the command below, on the tree of commit 3ec8d35, outside CI.
The figures over the mismatch samples, from the sign-off run, are in the
run records (section 7).

::

   signoff sim signoff/ds_preamp.crossings.toml twotone dac startup --samples 0 -j 3 --out build/crossings_run

The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main DNL (LSB)
     - Main LSB weight
     - Aux DNL (LSB)
     - Aux LSB weight
     - Settling (us)
   * - tt
     - 0.012
     - 1.012
     - 0.061
     - 1.061
     - 2.12
   * - ss
     - 0.042
     - 1.028
     - 0.067
     - 1.067
     - 3.04
   * - ff
     - 0.013
     - 1.013
     - 0.069
     - 1.069
     - 2.41
   * - ss_cold
     - 0.068
     - 1.045
     - 0.081
     - 1.081
     - 3.68
   * - ff_hot_low
     - 0.022
     - 1.016
     - 0.066
     - 1.066
     - 1.71
   * - ff_hot
     - 0.019
     - 1.011
     - 0.065
     - 1.065
     - 1.57
   * - ss_hot_lowrc
     - 0.040
     - 1.027
     - 0.067
     - 1.067
     - 3.05
   * - ff_cold_highrc
     - 0.011
     - 1.011
     - 0.069
     - 1.069
     - 2.16
   * - sf
     - 0.009
     - 1.009
     - 0.062
     - 1.062
     - 2.04
   * - sf_cold_low
     - 0.015
     - 1.015
     - 0.064
     - 1.064
     - 5.75
   * - sf_cold_high
     - 0.012
     - 1.012
     - 0.067
     - 1.067
     - 2.60
   * - sf_hot_low
     - 0.017
     - 1.017
     - 0.060
     - 1.060
     - 1.75
   * - sf_hot_high
     - 0.013
     - 1.013
     - 0.061
     - 1.061
     - 1.57
   * - fs
     - 0.021
     - 1.021
     - 0.070
     - 1.070
     - 2.39
   * - fs_cold_low
     - 0.127
     - 1.065
     - 0.109
     - 1.109
     - 3.94
   * - fs_cold_high
     - 0.017
     - 1.017
     - 0.065
     - 1.065
     - 2.80
   * - fs_hot_low
     - 0.061
     - 1.038
     - 0.244
     - 1.090
     - 2.35
   * - fs_hot_high
     - 0.039
     - 1.011
     - 0.100
     - 1.064
     - 2.09

Both DACs are monotonic at every corner. The dac bench reads each DAC's
output as the drain current of the stage inside the block, with the block's
drain held at the rail and its input grounded, and reads the aux DAC as the
stage current over its aux-off value at the nominal main code; it also writes
the aux gate bias ``vba`` at every aux code, which the trim plan reads. The startup bench ramps the supply from zero in 1 us,
with the nominal main code and the aux code 8, and reads the time until both
gate biases stay within 2 mV of their DC values.


5 Aux trim on the real DAC
==========================

``darsize size`` plans the aux trim twice. The stage sizing plans it on the
bench's stand-in bias, an ideal PTAT current into a copy of the aux replica,
and that plan gives the generator its first aux reference and pedestal. The
generator step (``darsize bias``, which ``darsize size`` runs after the
stage) then places every null on the codes of the real aux DAC and sets the
reference and pedestal from them:

1. The aux gate bias of the two-tone null at each sign-off corner, each
   crossing and each of 40 fixed-seed mismatch samples at tt is the loaded
   characterisation's g3 null, moved by the two-tone offset of the sizing
   record (a crossing takes the offset of its kin, a sample that of tt).
2. The dac bench of the block gives the aux gate bias ``vba`` at every trim
   code, through the real DAC, its mirror's compliance and the generator's
   own aux replica, at the same corners and on 40 samples of the
   generator's mismatch. The null's code is the fractional code whose gate
   bias equals the null's; the two draws of samples are independent.
3. Each null, as its fingers (pedestal plus twice the code) over the
   reference fingers, is a share of the reference current. The finest LSB,
   the most reference fingers from 4 to 16, whose codes hold every share at
   least one LSB inside both ends sets the reference, and the pedestal
   follows. A new plan is judged again on the real DAC, up to three plans,
   until a plan gives itself again; the first plan is judged at the corners
   and crossings only, every later one with the 40 samples too, so no plan
   is taken without its samples.

The ``darsize size`` run that wrote the committed record, and CI's rebuild
of it, started from the stand-in plan of 8 reference and 16 pedestal
fingers. That plan put the null at ff, 85 C and 0.76 V at code 14.09, within
an LSB of the top, and the second plan, 7 and 14 fingers, gave itself again.
Its null codes are listed in the following table, from the sizing record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Null code
     - Corner
     - Null code
   * - tt
     - 5.42
     - sf
     - 4.35
   * - ss
     - 11.89
     - sf_cold_low
     - 3.29
   * - ff
     - 3.13
     - sf_cold_high
     - 1.12
   * - ss_cold
     - 4.87
     - sf_hot_low
     - 9.67
   * - ff_hot_low
     - 12.35
     - sf_hot_high
     - 6.77
   * - ff_hot
     - 8.56
     - fs
     - 6.53
   * - ss_hot_lowrc
     - 10.76
     - fs_cold_low
     - 5.38
   * - ff_cold_highrc
     - 3.69
     - fs_cold_high
     - 3.41
   * - 40 samples at tt
     - 2.61 to 8.57
     - fs_hot_low
     - 11.84
   * -
     -
     - fs_hot_high
     - 8.54

Every null lies at least 1.12 codes from an end, so none is within one LSB
of an end. The lowest, sf at -40 C and 0.84 V, sets the pedestal, and ff at
85 C and 0.76 V the top. The LSB is 5.14 uA of total aux current at 27 C
with an ideal mirror and replica, coarser than the 3.9 uA of the plan before
the crossings at the temperature and supply ends were added: sf at -40 C and
0.84 V moved the lowest null from 47.8 to 41.7 uA on the stand-in bias, and
the real DAC gives less current than its code asks where its outputs sit near
the rail, which widens the spread between the highest and the lowest null.
The extra crossings widened the range. The plan did not narrow it below
what the corners, crossings and samples need.


6 RF decoupling of the main bias input
======================================

With the benches driving the whole block through its pins, the first
twotone run of the schematic block at tt found IM3L of -96.0 dBm with the
aux off, against -102.3 dBm with the stand-in bias, and the aux codes moved
it by only 3 dB (-98.5 to -99.5 dBm). The stand-in drove ``vbm`` from an
ideal voltage source. In the generator ``vbm`` is the drain of the
common-gate hold and of the gate-line pull-up, a high impedance at RF, so the
tones that pass the main bias resistor reach the hold and the main replica,
and what they make of them comes back to the main gate as IM3 that no aux
code cancels.

Scratch runs of the block's twotone deck (the deck of ``darsize.runs``, coarse
settings with a 50 ps step, tt, schematic, the aux DAC of 9 reference and 21
pedestal fingers of that time) with a capacitor added inside the top cell
from ``vbm`` (or from ``vba`` too) to ``vss`` gave the IM3L listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Added
     - Aux off
     - Code 0
     - Code 8
     - Code 15
   * - nothing
     - -95.9 dBm
     - -98.5 dBm
     - -99.2 dBm
     - -99.5 dBm
   * - 0.5 pF on vbm
     - -101.7 dBm
     - -112.8 dBm
     - -116.6 dBm
     - -113.1 dBm
   * - 1.25 pF on vbm
     - -102.3 dBm
     - -116.7 dBm
     -
     -
   * - 2 pF on vbm
     - -102.3 dBm
     - -116.9 dBm
     - -120.4 dBm
     - -113.3 dBm
   * - 5 pF on vbm
     - -102.3 dBm
     - -116.9 dBm
     - -120.1 dBm
     - -113.2 dBm
   * - 1 uF on vbm
     - -102.4 dBm
     - -117.0 dBm
     - -119.7 dBm
     - -113.1 dBm
   * - 1 uF on vbm and on vba
     - -102.4 dBm
     - -117.1 dBm
     - -119.5 dBm
     - -113.0 dBm

``vba`` needs no capacitor: the aux replica is a plain diode, a low
impedance at every frequency, and grounding it too changed nothing. From
1.25 pF on ``vbm`` the IM3L equals that of an ideal ground within 0.3 dB.
The stage therefore holds a MIM capacitor ``xc4`` of 23 by 30 um (about
1.4 pF) from ``vbm`` to ``vss``, in the empty corner above its main bias
resistor, so the area of the block does not grow. It is drawn in the
stage's layout and is part of the stage's netlist. The runs were not
repeated at ss and ff. The tone-pair study (IM3 suppression over the tone
pairs, sections 3 and 4) later found that the tones left at ``vbm`` by this
capacitor still set a quadrature residual of IM3L that grows at centre
frequencies below 190 MHz; a second plate of the kit's capm2 MIM, stacked
over ``xc4`` as ``xc5``, now doubles the decoupling to about 2.8 pF with no
area.

The hold still settles slowly. A 1.5 us coarse run at code 5, tt, with the
capacitor of 2.5 pF then in the generator, read the main gate's mean
voltage over successive 100 ns windows and rising by 73, 25, 8, 3 and 1 uV,
a time constant near 90 ns against the 45 ns of the main bias resistor and
coupling capacitor. The IM3L of the windows from 400, 500, 600 and 700 ns
was -131.5, -130.4, -130.0 and -129.9 dBm. The benches' window from 500 ns
therefore reads a null this deep (28 dB below aux off) about 0.5 dB deeper
than the settled one; a figure near the 12 dB row, 16 dB shallower, moves
far less.
