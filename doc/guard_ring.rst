======================================
Guard ring check and the layout faults
======================================

The stage's transistors sit inside a p+ tap ring on ``vss`` (architecture,
section 1.6). signoff does not check that ring, so the project does:
checks/guard_ring.py, a KLayout Python script run by ``make guard-ring``
with ``$PYTHON_EXE`` (default /opt/eda/bin/python3, which has the klayout
module). CI runs it after the views are rebuilt and before the sign-off, on
build/gds/ds_preamp.gds, cell ds_stage.


1 What it checks
================

The script flattens the named cell and merges p+ tap (tap 65/44 and psdm
94/20). It passes only when one tap polygon has a hole, every transistor
gate of the cell (poly 66/20 and diff 65/20, one shape a finger) lies inside
that hole, and the ring reaches a text ``vss`` through licon, li1, mcon,
met1, via1 and met2. Any other outcome fails with one line that names the
reason: no p+ tap, a tap with no closed loop (a gap), a ring that misses a
gate (with the place of one), a ring that reaches no ``vss`` label, no
transistor in the cell, a missing cell, a missing or unreadable GDS. An
unexpected error is a failure too.

It does not check the well under the ring, the density of its contacts or
its design rules (drc does those), nor whether the met1 over the tap is
closed; one path to ``vss`` is enough. The label must read exactly ``vss``,
and texts on the pin purposes (xx/16) are not read; Magic writes the block's
labels on the label purposes (xx/5). A gate that straddles the edge of the
hole counts as missed. The make target does not rebuild the layout first.


2 Tests
=======

tests/test_guard_ring.py runs the script with ``$PYTHON_EXE`` on GDS cases
that tests/cases/guard_ring_cases.py writes into a temporary folder at test
time (no GDS is committed): two whole rings around two small nfets, one
labelled on met1 and one reached only through via1 and a labelled met2
strap; a ring with one gap, no ring, a ring that misses one fet, a ring
whose ``vss`` label lies on a strap it does not touch, a cell with no
transistors, an unreadable file, a missing file, a missing cell and a call
with no arguments. Every broken case must fail with its reason. When no
Python with the klayout module is found, the tests fail rather than skip.

The planted fault guard_ring_removed (tests/faults/guard_ring_removed.patch)
empties the list of guard rings in the stage's layout writer (section 5),
so neither the tap ring nor its met1 sides are drawn. signoff applies it to
a copy, rebuilds the layout and requires ``make guard-ring`` to fail with
"no ring". ``signoff run`` of a configuration holding only that
fault, on the tree of commit 559c836 with the check added, passed: the
fault is caught, and the check passes on the clean copy.


3 The real block and a second reading
======================================

On the tree of commit 559c836 with the check added, ``make guard-ring``
printed ``guard ring: pass ds_stage: ring 18.92 um2, hole 699.24 um2, gates
inside 53/53``: one tap polygon of 36.07 by 19.91 um outside with one hole,
and the 35 main and 18 aux fingers inside.

Magic gave the second reading on the same build/gds/ds_stage.gds, with
``magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`` and a script that reads
the GDS, loads ds_stage and, at a point on each side of the ring and on the
``vss`` pin, selects a 0.02 um box and asks ``getnode``. Each of the four
ring sides (psubdiff or psubdiffcont with viali) reads node ``vss``, as does
the pin; the top side also reads the met4 of the ``vbm`` decoupling plate
that lies above it, a different layer. ``extract all`` and ``ext2spice``
then gave a ds_stage subcircuit of 53 nfets, all with their bulk on
``vss``, as the script's 53 gates. Magic's substrate is one node for the
whole cell, so the bulk figure alone does not show the ring; the
``getnode`` readings on the tap do. The scripts of this reading were run
outside the repository and are not committed.

The stage's ``vss`` pin has since moved from the ring's lower left corner
to the pad at the foot of the vss bus, on met2, which the ring reaches
through its met1 tie and the pad's via1 cuts. On that layout, in the
commit that added the table on the RC extraction, ``make guard-ring``
printed the same line as above (53/53 gates inside). The Magic reading was
not repeated there.


4 Gate short and cut spacing faults
===================================

Two more planted faults patch the stage's layout writer, and signoff
rebuilds the layout in a copy and requires a check of its own to fail.
gate_short (tests/faults/gate_short.patch) adds one met1 entry to the
stage's routes, from the joint of the main device's gate bars down to the
aux device's upper gate bar, which shorts ``gm`` to ``ga``, so lvs must
fail. cut_spacing (tests/faults/cut_spacing.patch) replaces the routes'
via stack at the ``vbm`` end of the main bias resistor with two stacks
0.29 um apart, whose via1 cuts then lie 0.14 um apart, so drc must fail.

``signoff run`` of a configuration holding only these two faults, on the
tree of commit edaed16 with them added, caught both. gate_short was caught
by lvs on ds_preamp: the layout has one net with two gates, two bias
resistor ends and two MIM top plates where the schematic has ``xstage/gm``
and ``xstage/ga``. cut_spacing was caught by drc on ds_preamp: one error of
the KLayout deck's via.2 (via1 spacing 0.17 um) at (-19.75, 11.74) um.


5 Layout writers
================

The stage is drawn by layout/ds_stage.tcl, which ``darsize layout`` renders
from darsize/templates/ds_stage.tcl.j2. The script computes the floorplan
from the design values and builds one list of placements for each device
kind, with one list of routes for the wiring between the parts. Every entry
then claims its outline. Claims of one net may meet, and any other meeting
stops the build. Only then is the cell drawn, each entry by the procedure
of its kind. The procedures and their lists are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Procedure
     - List
     - Draws
   * - ``mos_row``
     - ``rows``
     - a row of generated mosfets with its gate bars, joined right of the
       row, and its drain and source straps (met2 over via1 columns, with
       via1 rows onto the ring's met1)
   * - ``guard_ring``
     - ``rings``
     - the kit's p+ tap ring on ``vss`` with its contacts, and its four
       met1 sides
   * - ``mim_unit``
     - ``mims``
     - a MIM unit of the coupling array, or the damping capacitor
   * - ``hpo_resistor``
     - ``resistors``
     - a high-po resistor of one or more units (the termination, the two
       bias resistors and the damping resistor)
   * - ``stacked_mim``
     - ``decaps``
     - the stacked ``vbm`` decoupling, a capm MIM drawn layer by layer with
       its contacts in one strip and a capm2 MIM over it
   * - ``wire``, ``rect``, ``stack``
     - ``routes``
     - the wiring in drawing order (a ``wire`` entry also claims its
       outline)

A change to one part is a change to one entry. The ring is dropped by
removing its entry from ``rings``, a strap is added as one entry of
``routes`` (or of a row's straps), and a contact is moved in its own entry.
``mim_unit`` is kept with the shared procedures in layout/procs.tcl, and
the other procedures of the table are the stage's own.

The generator's writer (layout/ds_bias.tcl) places its DAC pairs, loop
resistors, replicas and Miller capacitors in the same way. The procedures
``dac_pair``, ``xres_resistor``, ``replica`` and ``miller`` are called from
the lists ``dac_pairs``, ``resistors``, ``replicas`` and ``millers``. The
DAC pairs and the main replica are placed by their diffusion columns
(``mos_columns``), so the next pair and the aux replica are placed before
anything is drawn. The switch strips, reference loops and hold pair are
still drawn one after the other, each from where the previous one ends.

A ``cuts`` entry of ``routes`` draws an array of via1 or via2 cuts over a
box with the kit's procedure. The stage's vss return (the met3 bus, the aux
source strap's way to it, the ring's met1 tie and the pad with the stage's
``vss`` pin, described in the document on the RC extraction, section 3)
was added after the rearrangement below, as entries of ``routes``, with
the met5 pad of the main replica's sense line (``via4_pad``, a shared
procedure); the generator and the top cell draw the rest of that line.

Both writers were rearranged in this form without changing the layout. The
GDS of ds_stage, ds_bias and ds_preamp built from them was compared with
the GDS built from the layout scripts of commit 67f4317, by a KLayout XOR
of every layer and datatype of the flattened top cells. No layer differed,
and the shape counts were equal on every layer (47280 shapes in ds_stage,
25398 in ds_bias and 72739 in ds_preamp). ``signoff run
signoff/ds_preamp.toml --only drc,lvs`` passed on the rearranged build.

Each of the three stage faults was then applied to its own copy of the
tree, and the layout was rebuilt with ``darsize layout``. The GDS of each
copy was identical in shapes to the one built with the same fault in the
earlier writer, and so was the GDS of each of the two faults that change
design values (aux_width_doubled and lsb_half_width). The checks of the
three stage faults gave the following results.

.. list-table::
   :header-rows: 1

   * - Fault
     - Check
     - Result
   * - guard_ring_removed
     - checks/guard_ring.py on build/gds/ds_preamp.gds, cell ds_stage
     - failed with ``guard ring: FAIL no ring: no p+ tap in ds_stage``
   * - gate_short
     - ``signoff run signoff/ds_preamp.toml --only lvs``
     - lvs failed on ds_preamp and ds_stage, one layout net joining
       ``gm`` and ``ga``
   * - cut_spacing
     - ``signoff run signoff/ds_preamp.toml --only drc``
     - drc failed on ds_preamp and ds_stage, via.2 (via1 spacing 0.17 um)
       at (-19.75, 11.74) um
