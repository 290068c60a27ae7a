==============================
The table on the RC extraction
==============================

signoff extracts every cell with Magic and simulates the extracted
netlists. With parasitics = "c" the netlist holds the devices and the
wiring capacitance; with "rc" Magic's resistance extraction adds the
resistance of the wiring, the contacts and the wells. signoff/ds_preamp.toml
takes the choice from its variable ``extraction``. Up to the commit that
added section 7 it was "c" and CI signed off on "c"; from that commit it
is "rc", and ``-D extraction=c`` gives the capacitance-only table. This
document records the first runs of the whole block on "rc", what they
found in the layout, the change that followed, the rows at tt, ss and ff
on both extractions, three crossings on "rc", the parts of the aux null's
shift, and where the cost of the RC netlist lies, with the stand-in that
the twotone and noise benches simulate in its place (section 7).

All runs below were made outside CI, on the tree of the commit that added
this document, with the design, sizing record and layout of that tree,
unless a section names another. The decks of sections 2, 3 and 6 that
change a netlist or a solver option, and the scripts of sections 3 and 6
that compute resistances from a netlist, were written outside the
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
From the new RC netlist the same computation gives 0.91 ohm to the main
device's 35 source terminals and 3.5 ohm to the aux device's 18. A first
version of this section gave 0.92 and 11.0 ohm: its script picked the
devices by size, and so took the generator's replicas, devices of the
same size far along the generator's ground, as more source terminals (the
aux replica's 10 among the aux's 28). The figures of the layout before the
bus above (18.4 and 20.2 ohm) came from that script too and were not
computed again. Ranked by the power they take with 1 A in the aux
sources, the first resistor is the aux source strap's way to the bus, 1.3
ohm of met2; the next are resistors of 35 to 107 ohm, one from the
strap's piece to each of the aux device's source terminals, which hold
the device's contacts (section 6).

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
(section 4). Section 6 separates what is left of the shift, seven codes,
into its parts.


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
  at least one LSB inside each end. At ss and ff the RC null lies above
  code 15 (section 5).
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


5 The rows at ss and ff on both extractions
===========================================

"c" is the sign-off in the CI of the commit that added this document
(Run records, section 11). "rc" is ``signoff sim signoff/ds_preamp.toml op
sp dac startup --corner ss,ff --samples 0 -D extraction=rc``, noise with
the copy of the configuration whose ``patience`` is 4, and im3 ``darsize
tonepair --f1 190e6 --f2 200e6 --corner ss`` (and ``ff``) on the RC
netlist. The "c" im3 is the sign-off bench's; at tt the two procedures
gave the same figure within 0.02 dB (section 4).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, c
     - ss, rc
     - ff, c
     - ff, rc
   * - idd
     - at most 3.0 mA
     - 2.6855
     - 2.6954
     - 2.8603
     - 2.8615
   * - s21
     - at least 0 dB
     - 1.597
     - 1.499
     - 2.899
     - 2.839
   * - s11
     - at most -10 dB
     - -19.28
     - -17.21
     - -22.48
     - -26.58
   * - k
     - at least 1
     - 3.650
     - 4.436
     - 3.922
     - 4.698
   * - mu
     - at least 1
     - 1.0537
     - 1.0524
     - 1.0782
     - 1.0756
   * - im3
     - at least 12 dB
     - 37.44 (code 10)
     - 23.44 (code 15)
     - 32.39 (code 5)
     - 21.60 (code 15)
   * - dac_main_monotonic, dac_aux_monotonic
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - dac_main_dnl
     - at most 0.5 LSB
     - 0.0419
     - 0.0495
     - 0.0127
     - 0.0170
   * - dac_aux_dnl
     - at most 0.5 LSB
     - 0.0670
     - 0.0342
     - 0.0692
     - 0.0351
   * - dac_main_lsb
     - 0.75 to 1.25
     - 1.0277
     - 1.0321
     - 1.0127
     - 1.0160
   * - dac_aux_lsb
     - 0.75 to 1.25
     - 1.0670
     - 1.0342
     - 1.0692
     - 1.0351
   * - startup
     - at most 10 us
     - 3.044
     - 3.148
     - 2.611
     - 2.638
   * - nf_stretch (stretch)
     - at most 8 dB
     - 8.647
     - 8.985
     - 8.625
     - 9.013

Every row that "c" meets at ss and ff, "rc" meets too, and no row moves by
more than its margin. im3 moves most: by 14.0 dB at ss, of a 25.4 dB
margin, and by 10.8 dB at ff, of 20.4 dB. On "rc" the aux null lies above
the trim range at both: the best code is the top one, 15, and the in-phase
part there keeps the sense of the aux-off IM3L, so more aux current would
cancel more (full IM3L -122.95 and -124.01 dBm at codes 14 and 15 at ss,
-122.40 and -122.52 dBm at ff). On "c" the nulls lie at codes 10 and 5;
the shift is more than 5 codes at ss and more than 9 at ff, where it is 7
at tt. The figures at the top code hold 11.4 and 9.6 dB above the row's 12
dB at ss and ff. The nulls of the crossings at the temperature and supply ends lie up
to code 14.06 on "c" (Run records, section 8, on the tree of 3ec8d35), so
three of the crossings with the highest nulls there were run on the RC
netlist too, with the same command and ``--corner`` set to each:

.. list-table::
   :header-rows: 1

   * - Crossing
     - c: suppression, crossing (Run records, section 8)
     - rc: suppression at code 15
     - rc: full IM3L at codes 14 and 15
   * - fs_hot_low (fs, 85 C, 0.76 V)
     - 32.5 dB, code 14.06
     - 15.46 dB
     - -117.30, -117.66 dBm
   * - ff_hot_low (ff, 85 C, 0.76 V)
     - 45.0 dB, code 9.61
     - 16.74 dB
     - -118.99, -119.13 dBm
   * - ss_hot_lowrc (ss, 85 C, 0.76 V, low R and C)
     - 42.2 dB, code 11.06
     - 19.82 dB
     - -123.09, -123.75 dBm

At each the best code is 15 and the in-phase part keeps the sense of the
aux-off IM3L: the null lies above the trim range. fs_hot_low holds 3.5 dB
above the 12 dB that the im3 row asks at the sign-off corners. The "c"
column is of an earlier layout (before the stacked vbm decoupling and the
vss bus) and was not run again on this one.

The other moves are small against their margins: k rises by 0.79 and
0.78, and S11 by 2.1 dB at ss (at ff it falls by 4.1 dB), as at tt, with the input's termination and
its sheet carrying their wiring resistance; the noise figure rises by 0.34
and 0.39 dB, as at tt, with the extracted wiring resistors' own noise.


6 The parts of the shift at tt
==============================

Four copies of the RC netlist, each with one class of the ``vss``
resistors set to 1 milliohm, placed the null at tt by ``darsize tonepair
--f1 190e6 --f2 200e6 --corner tt --netlist FILE``. The resistances beside
them come from the same netlists, with 1 A into one device's source
terminals, shared equally, and out at the block's ``vss`` pin: a device's
own is the mean voltage at its source terminals, the common one the mean
voltage at the aux device's when the 1 A flows into the main's.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Main, own (ohm)
     - Aux, own (ohm)
     - Common (ohm)
     - Null (code)
     - Move against "rc"
   * - rc
     - 0.91
     - 3.51
     - 0.22
     - 11.98
     -
   * - the resistors to the main device's source terminals at 1 milliohm
     - 0.18
     - 3.47
     - 0.17
     - 14.89
     - +2.91
   * - the resistors to the aux device's source terminals at 1 milliohm
     - 0.82
     - 0.18
     - 0.18
     - 7.17
     - -4.81
   * - every other ``vss`` resistor (the wiring) at 1 milliohm
     - 0.46
     - 2.30
     - 0.00
     - 8.48
     - -3.50
   * - c
     - 0
     - 0
     - 0
     - 5.0
     - -7.0

``darsize sourceres --netlist FILE`` now reads the three resistances from
an RC netlist (darsize/sourceres.py, with tests in
tests/test_sourceres.py). On the RC netlist of the CI of 856be38, the
layout of this section, it printed 0.9104, 3.5088 and 0.2235 ohm, the
figures of the table's first row.

Read against "c": the aux device's contacts move the null up by 4.8
codes, the wiring by 3.5, and the main device's contacts down by 2.9; the
parts add to 5.4 of the 7.0 codes, and the rest, 1.6 codes, lies in the
other nets' resistors or in the parts' interplay, which these runs do not
separate. The resistors to the device terminals are 17 ohm on each of the
main device's and 35 to 107 ohm on each of the aux device's; they lie
between the strap's piece and the device's terminal and take in the
device's contacts. Two readings follow.

- The DC bias does not explain the shift. An operating point of the RC
  netlist at tt with aux code 12 (a copy of the op bench's deck) puts the
  aux replica's sources at 2.5 to 2.8 mV, the stage's aux sources at 1.0
  to 1.4 mV, ``vba`` at 562.39 mV and the stage's aux gate at 563.49 mV:
  the stage's aux device has about 2.6 mV more gate-source voltage than
  its replica, which gives it more current than the plan, and would move
  the null down, not up.
- The source resistance weakens the aux device's third-order term. The
  sizing sets the aux width where its g3 peak reaches 1.3 of the main's
  third-order term at ss (Run records, section 3.3), so the null lies near
  that peak, where the curve is flat and a small loss of g3 needs a large
  step of bias to make up. The main device's own source resistance
  weakens its third-order term too, which needs less aux: the two act in
  opposite senses, as the runs show.

The kit's model card of sky130_fd_pr__nfet_01v8_lvt at tt carries rdsw =
103.65 ohm um (and rdsmod = 0): the model already holds a source and drain
resistance of about 0.58 ohm on each side of the aux device (90 um wide)
and 0.15 ohm on each side of the main device (350 um). Whether the data
that the model was fitted to took in the contacts, so that the contact
resistance of Magic's extraction counts a part twice, was not found in
what was read here; the contact part of the shift (+4.8 and -2.9 codes)
stands as extracted.

What this asks of the design was not built: a source-resistance allowance
in the sizing's netlist, as the wiring allowance stands for the wiring
capacitance, so that the trim plan is made with the contacts and the
wiring that the RC extraction sees; or a wider aux device, whose null lies
lower on its g3 curve. Either moves the trim plan away from the "c" nulls
on which CI signs off, so it waits for a sign-off on "rc".

7 Where the RC cost lies, and the stand-in
==========================================

The runs of this section were made outside CI on the tree of 6aee503 (the
layout of sections 3 to 6), with ``signoff extract signoff/ds_preamp.toml
ds_preamp`` for the "c" netlist and ``-D extraction=rc`` for the RC one,
and with decks written by darsize's own functions (``runs.block_deck``,
the noise bench's template) in scratch folders. The scripts that ran them,
that changed a netlist for a trial or that read a netlist's resistors and
capacitors, were written outside the repository and are not committed.
Unless a table says otherwise, a case is the twotone bench's coarse case
at tt with aux off: 600 ns, free steps to 300 ns, then the fixed 100 ps
step, window from 500 ns. Several trials ran side by side on the 8-core
machine, so wall times are indicative; the first two rows of 7.1 ran with
one other run on the machine.

7.1 Where the time goes
-----------------------

ngspice's ``rusage all`` after one coarse case, aux off, reltol 1e-4:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Equations
     - Time points accepted, rejected
     - Newton iterations
     - Device load (s)
     - Matrix factor (s)
     - Wall (s)
   * - c
     - 1,938
     - 3,810, 400
     - 11,057
     - 19.7
     - 2.5
     - 32.2
   * - rc
     - 3,726
     - 3,109, 29
     - 7,936
     - 19.0
     - 101.4
     - 136.4

The RC netlist takes fewer steps and iterations; its whole extra cost is
the factoring of the matrix, 12.8 ms an iteration against 0.23 ms. Of the
RC netlist's 1,846 nodes, 1,841 end a resistor and 1,686 of those carry
no capacitor; the least time constant of a node (its capacitance over the
conductance of its resistors) is 0.04 fs and the median 0.11 ps, far under
any step. The resistors form meshes on ``vss`` (3,540) and ``vdd``
(2,669), between the terminals of most devices, and the meshes set the
fill of the factored matrix.

7.2 Magic's own settings
------------------------

signoff's extraction runs ``extresist`` with tolerance 1e-6, threshold 0,
simplify off and ``extresist all``. Magic's own settings were tried on
the same flattened layout, each in one Magic run (about 7 s) that wrote
the raw ext2spice netlist:

.. list-table::
   :header-rows: 1

   * - Settings
     - Resistors
     - Capacitors
     - Nets extracted
   * - signoff's
     - 15,014
     - 5,653
     - 53
   * - tolerance 1, 10 or 0.1, without ``all``
     - 13,702
     - 4,945
     - 14
   * - signoff's with ``ignore vdd``
     - 10,302
     - 2,502
     - 52
   * - signoff's with ``skip pwell``
     - 13,669
     - 5,671
     - 53
   * - simplify on, threshold as the default
     - 15,014
     - 5,653
     - 53

(The last three rows ran on a flattening of the layout made here, which
holds 26 more resistors than signoff's.) Two findings kept these netlists
out of the sign-off:

- Magic's raw RC netlist holds 3.99 pF of capacitance against the 2.53 pF
  of the capacitance-only extraction: the capacitance of each extracted
  net is written again, to ``vss``, on its pieces (``in`` to ``vss`` 691 fF
  against 116 fF). signoff's RC netlist holds 2.53 pF. A coarse case on the
  raw netlist read the tone at the load 3.7 dB low.
- Magic's own ``flatten -dotoplabels`` of the hierarchical layout left the
  MIM units' top plates on nets of their own, unconnected; a flattening
  that drops the subcells' labels first keeps them connected.

So the stand-in is not a Magic netlist: darsize writes it, in every bench
run, from the RC netlist that signoff hands the bench.

7.3 Trials on the RC netlist
----------------------------

Copies of signoff's RC netlist, each with one class of parasitics changed,
on the coarse case, aux off, reltol 1e-4:

.. list-table::
   :header-rows: 1

   * - Copy
     - Equations
     - Wall (s)
     - IM3L (dBm)
     - Tone at load (dBm)
   * - rc as written
     - 3,726
     - 136.4
     - -97.69
     - -27.975
   * - pieces of ``vdd`` joined into the pin's node
     - 3,160
     - 54.3
     - -97.71
     - -27.978
   * - resistors above 1 Mohm left out
     - 3,726
     - 97.4
     - -97.69
     - -27.975
   * - both (the stand-in)
     - 3,160
     - 79.7
     - -97.71
     - -27.978
   * - pieces of ``vss`` joined
     - 3,408
     - 82.9
     - -101.93
     - -27.917
   * - pieces joined across resistors above 1 kohm on ``vdd`` and ``vss``
     - 2,342
     - 46.8
     - -101.87
     - -28.091
   * - coupling capacitors between nets left out
     - 3,726
     - 58.2
     - -105.20
     - -27.937
   * - c
     - 1,938
     - 32.2
     - -102.15
     - -27.895

Joining ``vss`` or leaving out coupling moves the figures by 4 to 8 dB:
the ``vss`` wiring is what moves the aux null (section 6). Joining
``vdd``'s pieces, the bias generator's supply wiring and its n-wells, and
leaving out the resistors above 1 Mohm, which join substrate and well
pieces, move neither figure by more than 0.02 dB. That pair was the first
stand-in (``darsize/rcview.py``, with tests in tests/test_rcview.py);
section 7.6 gives the sparser one that the benches simulate now.

7.4 Coarse accuracy on the RC netlist
-------------------------------------

Near the null the coarse runs at reltol 1e-4 read a floor on the RC
netlist: at code 12 on the stand-in, -98.28 dBm where the full run reads
-140.87 dBm, and aux off at -97.71 dBm where the full run (reltol 1e-6,
25 ps, window from 850 ns) reads -101.09 dBm. At reltol 1e-5 the same
coarse case reads aux off at -100.95 dBm, 0.14 dB from the full run, and
shortens no step in its window. The whole block's coarse runs therefore
take ``block_reltol = 1e-5`` ([twotone.coarse] of design/ds_preamp.toml);
the sizing's runs of the stage keep reltol 1e-4. On the schematic block,
which no bench runs, 1e-5 shortens about 40 steps of the window and reads
aux off 0.42 dB from the full run (a listed miss in
tests/test_twotone_accuracy.py). A coarse case at 1e-5 cost about 1.2 to
1.5 times one at 1e-4 in these trials.

The op, sp, dac and startup decks now name KLU and a 1e15 ohm shunt at
every node, as the twotone deck did (section 2): on the RC netlist the op
bench's seventeen operating points took 467 s on ngspice's default solver
and 58 s on KLU, with the same idd (2.762491 and 2.762492 mA). The noise
bench keeps the default solver: ngspice 45 runs no noise analysis on KLU.

7.5 The stand-in against the full RC netlist
--------------------------------------------

Full runs (reltol 1e-6, 25 ps, window from 850 ns) of the two codes next
to each null, the aux-off coarse case at reltol 1e-5 and the noise run at
the best code, on both netlists, at tt, ss and ff. The null is where the
in-phase part along the aux-off IM3L crosses zero between the two full
runs; at ss and ff both codes keep the aux-off sense, so the null lies
above code 15 on both. im3 is the aux-off coarse IM3L less the lower full
IM3L, as the bench takes it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full IM3L, full RC (dBm)
     - Full IM3L, stand-in (dBm)
     - Aux off, full RC / stand-in (dBm)
     - Null
     - im3, full RC / stand-in (dB)
     - NF, full RC / stand-in (dB)
   * - tt
     - code 11 -143.17 at 138.8 deg, code 12 -141.88 at 38.5 deg
     - code 11 -143.93 at 130.6 deg, code 12 -140.87 at 35.6 deg
     - -100.99 / -100.95
     - 11.44 / 11.35
     - 42.18 / 42.98
     - 9.0533 / 9.0543 (code 12)
   * - ss
     - code 14 -124.53, code 15 -125.82
     - code 14 -124.69, code 15 -125.98
     - -100.52 / -100.55
     - above 15 on both
     - 25.30 / 25.43
     - 8.9854 / 8.9858 (code 15)
   * - ff
     - code 14 -122.58, code 15 -122.70
     - code 14 -122.75, code 15 -122.87
     - -100.85 / -100.85
     - above 15 on both
     - 21.85 / 22.02
     - 9.0133 / 9.0144 (code 15)

The nulls lie 0.09 code apart at tt and past the same end at ss and ff,
within half a code. im3 moves by 0.80, 0.13 and 0.17 dB, against a tenth
of its margin of 3.0, 1.3 and 1.0 dB (the full RC figures less 12 dB, over
ten); im3_tt_stretch by 0.80 dB against 2.2 dB. NF moves by 0.001 dB,
against a tenth of the stretch row's distance from 8 dB, 0.1 dB. The tt
aux-off figure of the full RC netlist is that of its coarse run at
reltol 1e-5 in the bench run below.

A full run took 608 to 1,317 s on the full RC netlist, 337 to 718 s on
the stand-in and 195 s on "c" in the same hours on the shared machine;
the full RC netlist's runs ran side by side with seven others.

``signoff sim signoff/ds_preamp.toml twotone --corner tt --samples 0`` on
the tree of this section's commit ran the bench as CI runs it: the coarse
cases on the stand-in placed the crossing at code 12.47 (aux off
-100.95 dBm), the same cases on the full RC netlist at 12.47 (aux off
-100.99 dBm), 0.01 code apart, and the bench kept codes 12 and 13. Its
coarse runs took 5 minutes on the stand-in and 8 on the full RC netlist,
two ngspice runs side by side each, with other runs on the machine.

Every CI run repeats that comparison: at tt the twotone bench runs its
coarse cases on the signoff's own netlist too and fails when the two
crossings lie more than half a trim code apart, or when the null lies
past an end on one netlist only (finding R14).

7.6 A sparser stand-in
----------------------

On the first stand-in the matrix factor still took 3.4 ms of each Newton
iteration against 0.23 ms on "c". The fill comes from two meshes: the
substrate's resistors between the pieces of ``vss`` (1,905 of its 2,539
resistors lie above 1 kohm, the median at 10.6 kohm) and the coupling
capacitors under 10 aF, which tie pieces of different nets together. The
stand-in now leaves out every resistor above 10 kohm (2,547 in all, with
those above 1 Mohm) and every capacitor under 10 aF (707 of 1,884, 2.2 fF
of the block's 2.53 pF). Every node keeps a resistor: darsize fails the
bench when a node would keep none (``rcview.stand_in``), since a gate at
the end of a long poly line hangs on resistors above 1 kohm.

Trials of one coarse case with aux off then code 12 at tt, one ngspice run
each, three side by side on the eight-core machine, gave the analysis
time of the aux-off case and the coarse IM3L:

.. list-table::
   :header-rows: 1

   * - Copy of the first stand-in
     - Analysis (s)
     - Factor (s)
     - Aux off (dBm)
     - Code 12 (dBm)
   * - as written
     - 62.5
     - 37.2
     - -100.95
     - -141.59
   * - resistors above 100 kohm left out
     - 58.0
     - 33.4
     - -100.97
     - -141.55
   * - resistors above 10 kohm left out
     - 49.3
     - 24.7
     - -100.96
     - -140.99
   * - and capacitors under 10 aF (the new stand-in)
     - 41.8
     - 17.9
     - -100.97
     - -142.73

Leaving out every resistor above 1 kohm left 39 device terminals on no
resistor. Joining the pieces across resistors under 0.1, 1 and 3 ohm as
well took 36.0, 38.9 and 49.2 s and moved code 12 to -142.33, -133.68 and
-124.42 dBm: the null feels the ohms of the sources, so no piece is joined
but those of ``vdd``.

The new stand-in was run against the full RC netlist as in section 7.5:
full runs of the same two codes at each corner, the aux-off coarse case and
the noise run, on the RC netlist of the CI of 856be38 (the same layout),
six runs side by side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full IM3L, full RC (dBm)
     - Full IM3L, new stand-in (dBm)
     - Aux off, full RC / new (dBm)
     - Null, full RC / new
     - im3, full RC / new (dB)
     - NF, full RC / new (dB)
   * - tt
     - code 11 -143.17, code 12 -141.88
     - code 11 -143.75 at 134.8 deg, code 12 -141.33 at 35.8 deg
     - -100.99 / -100.97
     - 11.44 / 11.38
     - 42.18 / 42.78
     - 9.0533 / 9.0548 (code 12)
   * - ss
     - code 14 -124.53, code 15 -125.82
     - code 14 -124.62, code 15 -125.93
     - -100.52 / -100.55
     - above 15 on both
     - 25.30 / 25.39
     - 8.9854 / 8.9864 (code 15)
   * - ff
     - code 14 -122.58, code 15 -122.70
     - code 14 -122.70, code 15 -122.82
     - -100.85 / -100.84
     - above 15 on both
     - 21.85 / 21.98
     - 9.0133 / 9.0150 (code 15)

The nulls lie 0.06 code apart at tt and past the same end at ss and ff.
im3 moves by 0.60, 0.09 and 0.13 dB against a tenth of its margin of 3.0,
1.3 and 1.0 dB, and NF by at most 0.002 dB: each lies nearer the full RC
netlist than the first stand-in's (0.80, 0.13 and 0.17 dB). The full runs
took 249 to 294 s, the coarse ones 59 to 63 s and the noise runs 8 to
12 s, with up to eight runs on the machine.

One coarse and one full run of code 12 at tt on each netlist, all six side
by side, timed the three netlists in the same hours:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Coarse (s)
     - Factor in the coarse run (s)
     - Full (s)
   * - full RC
     - 185
     - 126.9
     - 1,102
   * - first stand-in
     - 99
     - 47.5
     - 463
   * - new stand-in
     - 69
     - 20.6
     - 274


8 What was not run
==================

- The crossings on "rc" but three: fs_hot_low, ff_hot_low and
  ss_hot_lowrc ran with the stand-in and the window from 850 ns on the
  tree of 856be38 (Run records, section 13.4), and in section 5 on an
  earlier layout; the rest were not run on "rc".
- A comparison of the stand-in with the full RC netlist over the samples
  or at the crossings; section 7.5 compares them at tt, ss and ff only.
- The Magic reading of the guard ring on the layout with the vss bus.
- A run that separates the last 1.6 codes of the shift at tt (section 6),
  and any run of the shift's parts at ss and ff.
- The source-resistance allowance and the wider aux device of section 6.
