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
drops the guard ring section from the stage's layout writer; signoff
applies it to a copy, rebuilds the layout and requires ``make guard-ring`` to
fail with "no ring". ``signoff run`` of a configuration holding only that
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


4 Gate short and cut spacing faults
===================================

Two more planted faults patch the stage's layout writer, and signoff
rebuilds the layout in a copy and requires a check of its own to fail.
gate_short (tests/faults/gate_short.patch) adds a met1 strap from the joint
of the main device's gate bars down to the aux device's gate bars, shorting
``gm`` to ``ga``; lvs must fail. cut_spacing (tests/faults/cut_spacing.patch)
splits the via stack at the ``vbm`` end of the main bias resistor into two
stacks 0.29 um apart, whose via1 cuts then lie 0.14 um apart; drc must fail.

``signoff run`` of a configuration holding only these two faults, on the
tree of commit edaed16 with them added, caught both. gate_short was caught
by lvs on ds_preamp: the layout has one net with two gates, two bias
resistor ends and two MIM top plates where the schematic has ``xstage/gm``
and ``xstage/ga``. cut_spacing was caught by drc on ds_preamp: one error of
the KLayout deck's via.2 (via1 spacing 0.17 um) at (-19.75, 11.74) um.
