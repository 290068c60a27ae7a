==============================
The table on the RC extraction
==============================

signoff extracts every cell with Magic and simulates the extracted
netlists. With parasitics = "c" the netlist holds the devices and the
wiring capacitance; with "rc" Magic's resistance extraction adds the
resistance of the wiring, the contacts and the wells. signoff/ds_preamp.toml
takes the choice from its variable ``extraction``, "c" unless a run says
``-D extraction=rc``. CI signs off on "c". This document records the first
runs of the whole block on "rc", what they found in the layout, the change
that followed, and the rows at tt on both extractions.

All runs below were made outside CI, on the tree of the commit that added
this document, with the design, sizing record and layout of that tree,
unless a section names another. The decks of sections 2 and 3 that change
a netlist or a solver option were written by scripts outside the
repository and are not committed.


1 The two netlists
==================

``signoff extract signoff/ds_preamp.toml ds_preamp`` writes the flat
netlist of the whole block; with ``-D extraction=rc`` it writes the RC one.
On this layout:

.. list-table::
   :header-rows: 1

   * - Extraction
     - Devices
     - Resistors
     - Capacitors
     - Wiring capacitance
   * - c
     - 385
     - 0
     - 510
     - 2.511 pF
   * - rc
     - 385
     - 7,921
     - 1,884
     - 2.511 pF

Of the resistors, about 3,500 lie on ``vss`` and 2,700 on ``vdd``: the
substrate and the wells are split into pieces, joined by resistors of up
to 7e12 ohm. The least resistor is 2.4 milliohm.


2 Making the twotone runs start
===============================

The first try, on the tree of c3aac59 (its record stands in the pending
row darsize:layout:extracted_table), stopped every twotone run at 16 fs:
gmin stepping failed and the time step fell under the least. Short runs
(60 ns, aux off, tt) of the RC netlist of the layout before section 3 then
showed the cause and the cure:

- With KLU alone, the solver that the twotone deck names, the 60 ns run
  was still in gmin stepping at its first time point after 3 minutes, and
  was stopped.
- With ngspice's default solver the run starts, but the 60 ns run had not
  finished after 20 minutes, where KLU with a shunt (below) took 46 s.
- With KLU and ``rshunt=1e15`` (a 1e15 ohm resistor from every node to
  ground) the run starts without gmin stepping. ``rshunt=1e9`` starts too,
  but its 1 nS a node, over the few hundred pieces of a gate net, pulls the
  gates' bias: the aux-off tone at the load moved by 0.24 dB against
  ``rshunt=1e15``.

The twotone and tonepair decks now carry ``rshunt=1e15`` on both
extractions (darsize/templates/block_twotone.sp.j2). On the "c" netlist
it moved the coarse aux-off IM3L from -102.2438 to -102.2437 dBm, and the
tone at the load not at all (same run, same netlist, with and without the
option).

A coarse twotone case (600 ns, 100 ps step) took 27 s on "c" and 270 s on
"rc", each on one core of a shared machine: ten times as long.


3 The stage's source current ran round the ring
===============================================

Coarse runs at tt of the layout before this change (the geometry of
67f4317, drawn by the writer of 9754455) on both netlists, with
``darsize tonepair --f1 190e6 --f2 200e6 --corner tt --netlist FILE``:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Tone at load, aux off
     - IM3L aux off
     - IM3L code 5
     - IM3L code 15
   * - c
     - -27.91 dBm
     - -102.24 dBm
     - -139.74 dBm
     - -113.09 dBm
   * - rc
     - -32.88 dBm
     - -106.40 dBm
     - -109.25 dBm
     - -110.04 dBm

On "rc" the block had lost 5 dB of gain and almost all of its
cancellation. Two more coarse runs took a copy of the RC netlist with the
resistors of one net set to 1 milliohm:

- ``vss`` at 1 milliohm: tone -27.93 dBm aux off, IM3L -127.45 dBm at code
  5; the gain came back and the cancellation mostly did.
- the gate nets ``gm`` and ``ga`` at 1 milliohm: tone -32.86 dBm aux off,
  as on the plain RC netlist.

The resistance of ``vss`` from the block's pin to the stage's sources was
then computed from the netlist's resistors (the source terminals of one
device kind tied together, 1 A shared equally among them): 18.4 ohm for
the main device's 36 source terminals and 20.2 ohm for the aux device's
28. The stage's source straps joined the guard ring's right side, whose
met1 is 0.23 um wide; the stage's ``vss`` pin sat at the ring's lower left
corner, and a 0.4 um met2 strap took it down to the generator's substrate
tap, where the block's pin lay. The source current ran some 50 um of
0.23 um met1 round the ring: a common source resistance of about 18 ohm.
As a hand check, 5 dB is a gain ratio of 1.78 = 1 + gm Rs, which at
Rs = 18.4 ohm needs a transconductance of 42 mS, 18 /V at the main
device's 2.4 mA. The capacitance-only extraction cannot see it.

The stage now has a vss return (layout writer, stage routes):

- a met3 bus 7 um wide from the main source strap, through via2 cuts over
  its full height, straight down past the ring to a met2 pad near the
  cell's lower edge;
- the aux source strap continued left on met2 onto the bus, with its own
  via2 cuts;
- a met1 strap that ties the ring's lower side to the pad, with via1 cuts;
- the stage's ``vss`` pin on that pad;
- in the top cell, a met2 strap 7 um wide from the generator's substrate
  tap, with a row of via1 along it, up onto the pad, where the block's
  ``vss`` pin now lies.

The area is unchanged (14,286 um2). ``signoff run signoff/ds_preamp.toml
--only drc,lvs`` passed and ``make guard-ring`` passed (53/53 gates inside).
From the new RC netlist the same computation gives 0.92 ohm to the main
sources and 11.0 ohm to the aux sources. Of the aux figure most is in the
aux device's own contacts and local interconnect: ranked by the power
they take with 1 A in the aux sources, the first resistors are of 28 to
33 ohm between pieces of the aux device's source terminals, not the
straps.

After the change, coarse runs at tt:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Tone at load, aux off
     - IM3L aux off
     - IM3L code 5
     - IM3L code 10
     - IM3L code 15
   * - c
     - -27.91 dBm
     - -102.25 dBm
     - -140.58 dBm
     - -116.84 dBm
     - -113.08 dBm
   * - rc
     - -27.78 dBm
     - -100.62 dBm
     - -115.67 dBm
     - -122.42 dBm
     - -124.72 dBm

The gain is back. On "rc" the IM3L keeps falling up to code 15, where the
"c" null lies at code 5.02: the aux device's remaining source resistance
weakens its third-order term, so the null needs more aux current than the
trim plan, which was made on the capacitance-only extraction, gives. A run
at code 10 on the RC netlist with ``vss`` at 1 milliohm gave -120.54 dBm at
-8 degrees, past the null, as the "c" netlist is at code 10 (-4.7
degrees); with ``gm`` and ``ga`` at 1 milliohm instead it gave -122.28 dBm
at -177 degrees, as the plain RC netlist. So the rest of the shift was in
``vss`` too; the next finding gives one part of it.

The vss bus brought a second finding. ``signoff sim signoff/ds_preamp.toml
op --corner ff --samples 0 -D extraction=rc`` gave 3.1045 mA against the
row's 3.0 mA (2.8603 mA on "c"). A copy of that run's deck at ff with aux
code 15 gave 3.1002 mA on the RC netlist, 2.8591 mA with the resistors of
``vss`` at 1 milliohm and 3.0975 mA with those of ``vdd`` at 1 milliohm.
Its node voltages showed the cause: the main replica's source at 8.8 mV
and the stage's main sources at 2.7 to 2.9 mV. The replica lies at the
generator's right end, some 117 um along the generator's ground from where
the block's vss strap meets it, and the generator's own ground current
lifts it; the stage's sources, now on the bus, sit near the pin. The
stage then had 6 mV more gate-source voltage than its replica, and 8 %
more current.

The main replica's source now has a sense line (layout writers of the
generator, the stage and the top cell): a via stack on the replica's
source strap where it meets its column tap, up to met5, a met5 line 2 um
wide along the generator's top edge, and in the top cell a met5 strap up
to a pad on the stage's bus, over its ``vss`` pin, which a via stack takes
down to the bus. The line carries only what the replica side sends to
ground by it, so the replica sits at the stage's ground. The area is
unchanged, drc, lvs and ``make guard-ring`` passed, and the same run at ff
then gave 2.8615 mA, and the copy of the deck 2.8581 mA.


With the sense line the twotone runs at tt (``darsize tonepair`` on the
new netlists) place the RC null at code 11.98 and the "c" null at code 5.0
(section 4). What is left of the shift, seven codes, was not separated
into its parts by a run; the aux device's own source resistance (11 ohm
above) is the part that the runs of section 3 point to.


4 The rows at tt on both extractions
====================================

Both columns are runs on the final layout of this change (vss bus and
sense line). "c" is ``signoff sim CONFIG BENCH --corner tt --samples 0``
with a copy of signoff/ds_preamp.toml under another name, so that its run
folders are its own; "rc" is ``signoff sim signoff/ds_preamp.toml BENCH
--corner tt --samples 0 -D extraction=rc``, for noise with a copy of the
configuration whose ``patience`` is 4, since its ranking alone takes about
25 minutes on "rc". im3 is ``darsize tonepair --f1 190e6 --f2 200e6
--corner tt --netlist FILE`` on each netlist: the bench's coarse ranking
and full runs, with the cases side by side. The margin is the distance of
the "c" figure from its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - c
     - rc
     - Move
     - Margin on c
   * - idd
     - at most 3.0 mA
     - 2.7542
     - 2.7625
     - +0.0083
     - 0.2458
   * - s21
     - at least 0 dB
     - 2.103
     - 2.025
     - -0.078
     - 2.103
   * - s11
     - at most -10 dB
     - -25.73
     - -22.32
     - +3.41
     - 15.73
   * - k
     - at least 1
     - 3.879
     - 4.641
     - +0.762
     - 2.879
   * - mu
     - at least 1
     - 1.0626
     - 1.0609
     - -0.0017
     - 0.0626
   * - im3
     - at least 12 dB
     - 56.07 (code 5)
     - 57.64 (code 12)
     - +1.57
     - 44.07
   * - im3_tt_stretch (stretch)
     - at least 20 dB
     - 56.07
     - 57.64
     - +1.57
     - 36.07
   * - dac_main_monotonic, dac_aux_monotonic
     - 1
     - 1, 1
     - 1, 1
     - none
     - (a 0 or 1 figure)
   * - dac_main_dnl
     - at most 0.5 LSB
     - 0.0120
     - 0.0165
     - +0.0045
     - 0.488
   * - dac_aux_dnl
     - at most 0.5 LSB
     - 0.0610
     - 0.0255
     - -0.0355
     - 0.439
   * - dac_main_lsb
     - 0.75 to 1.25
     - 1.0120
     - 1.0151
     - +0.0031
     - 0.238
   * - dac_aux_lsb
     - 0.75 to 1.25
     - 1.0610
     - 1.0255
     - -0.0355
     - 0.189
   * - startup
     - at most 10 us
     - 2.194
     - 2.216
     - +0.022
     - 7.81
   * - nf_stretch (stretch)
     - at most 8 dB
     - 8.709
     - 9.053
     - +0.344
     - missed by 0.709
   * - area
     - at most 15,000 um2
     - 14,286
     - 14,286
     - none (the layout's)
     - 714

No row moves by more than its margin at tt. Each move, read against the
parts it comes from:

- im3: the null moves from code 5 to code 12, and the suppression at the
  best code stays deep on both. At a null this deep the figure moves by
  several dB between layouts that differ only a little: on "c" it was
  60.40 dB by the sign-off bench and 60.42 dB by ``darsize tonepair`` on
  the layout with the bus and without the sense line, and 56.07 dB with
  it. The trim keeps 3 codes above the RC null at tt, where the plan asks
  at least one LSB inside each end. At ss the "c" null lies at code 9.4;
  were the shift there as large as at tt, the RC null would lie past code
  15. The RC run at ss was not made.
- s11 moves by 3.4 dB, far inside its margin: the input's termination and
  its sheet now carry their wiring resistance.
- idd moves by 0.008 mA at tt. At ff the RC figure is 2.8615 mA and at ss
  2.6954 mA (``signoff sim ... op --corner ff`` and ``--corner ss``, with
  ``-D extraction=rc``), against 2.8603 mA and 2.6855 mA on "c" from the
  sign-off run of the layout with the bus.
- mu moves by -0.0017, 3 % of its small margin.

Before the sense line, on the layout with the bus alone, idd at tt was
2.9805 mA on "rc" and the RC im3 at tt was 24.39 dB at code 14 (codes 14
and 15 gave -125.01 and -124.83 dBm, the in-phase part still in the sense
of the aux-off IM3L): the replica's lifted ground had moved both.

The noise bench's breakdown read the RC netlist wrongly: it found the
main and aux devices by their gate nets, whose pieces on "rc" are named
NET__PIECE, so on the first RC run it put the main device under the bias
generator (58.4 %). darsize/noise.py now reads a piece as its net, with a
test on such a netlist; on that run's log the breakdown then reads main
device 54.6 %, aux device 5.7 %, source 13.0 %, termination and damping
resistors 11.2 % and other 14.6 %, the last holding the extracted wiring
resistors, which no group names. The noise figure itself did not depend
on the groups. On the final layout the RC run (code 12) reads main device
56.9 %, other 14.2 %, source 12.4 %, termination and damping resistors
10.7 % and aux device 4.7 %. The wiring resistors' 14.2 % of the output
noise would add 0.66 dB (10 log10(1 / 0.858)) if nothing else changed;
the RC figure lies 0.34 dB above the "c" one, with the other parts'
noise changed too (the code is 12, not 5).


5 What was not run
==================

- The rows at ss and ff on "rc", but for op, and the 40 mismatch samples
  on "rc". A coarse twotone case takes ten times as long on "rc" (section
  2), and a sign-off of every corner and sample would take hours, so CI
  signs off on "c" and the pending row darsize:layout:extracted_table
  stays listed.
- The planted faults on "rc".
- The Magic reading of the guard ring on the layout with the vss bus.
- A run that separates the parts of the remaining seven-code shift of the
  RC null.
