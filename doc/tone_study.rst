=====================================
IM3 suppression over the tone pairs
=====================================

The specification's im3 row measures the suppression at one tone pair, 190
and 200 MHz. This study runs the twotone bench of the whole extracted block
at other tone spacings and other centre frequencies at tt, finds why the
suppression falls at some of them, and records the change made at the
cause. Every figure names the run that made it.


1 Command
=========

``darsize tonepair --f1 HZ --f2 HZ`` runs the twotone bench at one tone
pair on the extracted whole block (build/extracted/ds_preamp.spice, written
by ``signoff extract signoff/ds_preamp.toml ds_preamp``), with the models of
one corner (tt unless ``--corner`` names another). ``darsize tonestudy``
runs every point of the design file's ``[tonepair.study]`` the same way, all
runs side by side, one thread each, and writes the table and the plot of
this document, each naming its command and the commit of the tree.

The window of a pair is the shortest one that holds whole cycles of both
tones and a whole number of steps. Both tones, the beat and the IM3
products are whole multiples of gcd(f1, f2), so the window is the least
multiple of 1 / gcd(f1, f2) that is also whole in steps. It follows the
settled pre-roll of 500 ns, as in the bench. A pair whose window is longer
than the design file's longest_window_s (2 us) is refused with the shortest
window it would need. The tests compare three cases with a hand calculation:
190/200 MHz gives 100 ns (19 and 20 cycles, 5,000 steps of 20 ps); at a 30 ps
step the same pair gives 300 ns (100 ns is 3,333.3 steps); 194.5/195.5 MHz
gives 2 us. 194.3/195.7 MHz (gcd 0.1 MHz, 10 us) is refused.

The runs are those of the bench. Coarse runs (100 ps step, reltol 1e-4) of
aux off and codes 0, 5, 10 and 15 place the crossing of the in-phase part of
IM3L along the aux-off IM3L. Full runs (20 ps, reltol 1e-6) of aux off and of
the two codes next to the crossing give the figures: the suppression (the
full aux-off IM3L minus the least full IM3L, which the bench takes from a
coarse aux-off run), the best code, and the parts of IM3L at the best code in
phase with and in quadrature to the aux-off IM3L. The quadrature floor is
the suppression that the quadrature part alone leaves, taken where the
in-phase part crosses zero between the two full codes: no aux current moves
IM3L off that line, so no code can do better than the floor.

At 190/200 MHz on the landed block (the tree of 5ee6959 with the command
of commit b35dfb0, run before that commit) ``darsize tonepair --f1 190e6 --f2 200e6`` gives
42.60 dB at code 5, against 42.5 dB at code 5 from the sign-off's twotone
bench at tt on 5ee6959 (run records, section 7; its aux-off IM3L comes from a
coarse run). At this pair the quadrature part (-144.88 dBm) already
dominates the in-phase part (-164.64 dBm) at the best code, and the
quadrature floor is 42.64 dB.


2 The landed block
==================

.. include:: tone_study_before.rst

.. image:: tone_study_before.png

At tt on the block as landed, the suppression of every other point lies
7.6 to 17.2 dB under the 42.60 dB of 190/200 MHz (table above, made from the
runs of ``darsize tonestudy`` on that tree). Two effects mix in these
figures.

The trim step is the first. One code moves the in-phase part by about
0.117 uV at 190/200 MHz (codes 4 and 5), against an aux-off IM3L of 2.45 uV,
so a null halfway between two codes leaves about 32.4 dB. At 190/200 MHz the
null lies 0.02 code above code 5, and the figure of the table's pair is near
the quadrature floor for that reason. At 185/205 MHz the null lies at code
5.46: the suppression is 33.60 dB, while the quadrature floor, 42.92 dB, is
within 0.3 dB of that of 190/200 MHz. That point misses through the trim
step alone.

The quadrature floor shows the tone pair's own loss. It falls to 25.48 dB
at a centre of 100 MHz and 37.57 dB at 150 MHz, and rises to 45.04 dB at 250
MHz, while the quadrature part grows about as the cube of the inverse
centre frequency (0.134, 0.033, 0.018 and 0.014 uV at 100, 150, 195 and 250
MHz). Over the spacing it reads 33.84, 52.84, 35.14, 42.64 and 42.92 dB at
1, 2, 5, 10 and 20 MHz. The quadrature part changes sign between 5 and 10
MHz (-0.050, -0.006, -0.045, +0.018 and +0.018 uV), so at least two terms
make it.


3 Cause
=======

The candidates were decided by study decks: variants of the block's
twotone deck at tt (the extracted netlist of the landed layout, aux off and
codes 4 to 6, full accuracy, the 500 ns pre-roll), each with one change,
written by a script outside the repository and not committed. Their figures
come from the FFT code of the bench; the least IM3L over the aux current is
taken from a fit of the IM3L phasor over the codes. The following table
lists the runs that decided each candidate.

.. list-table::
   :header-rows: 1

   * - Run
     - Change against the deck
     - Figure
     - Decides
   * - reference runs at 145/155, 190/200 and 245/255 MHz, with probes
     - none; ``vbm``, both gates and ``out`` written
     - ``vbm`` carries 1.32, 1.00 and 0.77 mV of the lower tone, falling as
       the inverse frequency (the 1.4 pF decoupling capacitor against the
       main bias resistor), and a beat of 7.8, 5.0 and 3.7 uV
     - (a): the tones reach ``vbm``
   * - ideal bias at 145/155 MHz
     - the far ends of the two bias resistors on ideal sources at the
       generator's voltages
     - quadrature part 0.033 uV becomes -0.053 uV
     - (a) kept: the bias networks set the residual
   * - vbm decoupling doubled at 145/155 MHz
     - a second 23 by 30 um MIM from ``vbm`` to ``vss``
     - quadrature part 0.033 uV becomes -0.004 uV; suppression 37.55 dB
       becomes 54.98 dB
     - (a) kept
   * - 2 f trap at 145/155 MHz
     - an ideal series trap at 2 f1 from ``out`` to ground
     - the drain's 2 f1 part is 0.214, 0.212 and 0.209 mV at the three
       centres, within 1.2 degrees; the trap moves the null below code 5
     - (b) ruled out as the cause: the drain's second harmonic does not
       change between the pairs whose residual changes; its share of the
       residual was not measured
   * - gate phases from the probes; equal gate time constants at 145/155 MHz
     - the main bias resistor 4 times longer, and the aux one too
     - the main gate leads the aux gate by -0.19, -0.145 and -0.12 degrees,
       worth at most 0.008 uV; with equal time constants the suppression
       falls to 30.02 dB
     - (c) ruled out as the cause
   * - none
     - 
     - nonlinear capacitance was not run; its terms would grow with
       frequency, while the residual falls
     - (d) not decided by a run

AC runs of the extracted block at tt, code 5, with a 1 A AC current into
``vbm`` or ``vba`` (decks outside the repository, not committed), give the
impedance of the two bias lines. ``vbm`` is 2.68 kOhm at 1 MHz, 2.35 kOhm at 2
MHz and 1.98 kOhm at 10 MHz, nearly resistive: the output resistance of the
generator's hold. Above 50 MHz the decoupling capacitor takes over: 695 Ohm
at 150 MHz and 518 Ohm at 200 MHz. ``vba`` is 1.18 to 0.96 kOhm from 1 to 200
MHz, the aux replica diode.

The cause is candidate (a), in two terms. The first term comes from the
tones at ``vbm``. The main bias resistor passes them from the main gate to
``vbm``, where the generator's hold, a nonlinear load, turns them into a
beat (measured above) and into IM3 (not measured apart), which the resistor
takes back to the main gate. A term made by the cube of the tone at ``vbm``
grows as the cube of the inverse centre frequency, as the quadrature part
does; this is read from the four centres, not from a run that isolates it. The second term is the beat of the two tones at the
gates: the coupling capacitors against the bias resistors put the corners of
both gate networks near 3.5 MHz, inside the spacings of the study, so the
beat at each gate turns in phase with the spacing, and the IM3 that it makes
with the tones turns with it. At 2 MHz spacing the two terms nearly cancel
on the landed block; the runs of section 5 show the second term alone.


4 Change at the cause
=====================

The change is at the first term: a lower impedance of ``vbm`` at the tones.
A second MIM of the kit's other kind (sky130_fd_pr__cap_mim_m3_2, capm2,
between met4 and met5) lies over the first, whose top plate (met4, ``vbm``)
is its bottom plate; its top plate (met5) is ``vss``, taken down by a via
stack to the first MIM's bottom plate. A capm2 may not cross the first MIM's
contacts (Magic's rule cap2m.8), so the first MIM is now drawn by the stage's
layout writer itself, not by the kit's generator, with its contacts in one
strip along its top edge, and the capm2 (21.4 by 31.7 um) lies below the
strip and reaches 3.7 um below the first MIM over a widening of the ``vbm``
met4. The two make about 2.8 pF. The design file holds the second plate as
``[bias.decap_stack]``; the stage's netlist holds it as ``xc5``.

The change costs no area: the whole block stays at 14,286 um2 against the
15,000 um2 row, and ``signoff run signoff/ds_preamp.toml --only drc,lvs`` on
the tree of commit ccfe2e3 passed drc and lvs on all three cells. The AC runs
of section 3 on the changed block give ``vbm`` 362 Ohm at 150 MHz and 270 Ohm
at 200 MHz (695 and 518 Ohm before), and the same 2.33 kOhm at 2 MHz, so the
beat impedance of ``vbm`` is unchanged.

Three other changes were tried in study decks and not made. A second MIM of
half the size beside the first (345 um2 of area) gave about 52.3 dB at
145/155 MHz and about 34.3 dB at 194/196 MHz. A main bias resistor four times
longer gave 45.51 dB at 145/155 MHz and about 32.3 dB at 194/196 MHz, and
would stretch the main gate's time constant from about 45 to 180 ns, so that
the twotone pre-roll of 500 ns would hold under three time constants. Equal
time constants of the two gates gave 30.02 dB at 145/155 MHz.

The change does not touch the second term. A fix there needs the beat
impedance of both gates low, or of equal phase, from 1 to 20 MHz: gate
networks whose corners lie far below 1 MHz (bias resistors ten times
longer, with a pre-roll of several microseconds in every twotone run, or
coupling capacitors ten times larger, tens of thousands of um2 of MIM), or
far above 20 MHz (bias resistors ten times shorter, which load the input and
add noise at the gates). Neither fits the specification's area row, the noise stretch that is
already missed, or the CI budget, and neither was run.


5 After the change
==================

.. include:: tone_study_table.rst

.. image:: tone_study.png

With the stacked decoupling, the table's pair reads 58.88 dB at code 5
(IM3L -161.11 dBm: the null lies 0.03 code above code 5, and the quadrature
part, -181.59 dBm, is far below that of any other point; these IM3L figures
may be near the runs' numerical floor, which was not measured). The
sign-off's twotone bench reads its own figure at this pair in the CI run of
the landing (run records, section 9).

The centre frequencies gain: the quadrature floor rises from 25.48, 37.57
and 45.04 dB to 44.76, 54.56 and 54.78 dB at 100, 150 and 250 MHz, and the
suppression at 100 MHz from 25.37 to 36.74 dB. The 20 MHz spacing gains
too (floor 42.92 to 51.03 dB). The spacings of 1, 2 and 5 MHz lose: their
floors fall from 33.84, 52.84 and 35.14 dB to 27.32, 31.61 and 30.10 dB, as
the second term, which the first one had partly cancelled there, now stands
alone. The least suppression over the eight points rises from 25.37 dB (100
MHz centre) to 27.26 dB (1 MHz spacing); every point stays above the im3 row
of 12 dB by 15 dB or more.

Every point other than the table's pair lies more than 3 dB under its
58.88 dB, and before the change all but that pair lay more than 3 dB under
42.60 dB. The misses have two causes, listed by point in the following
table: the trim step, where the floor lies well above the suppression, and
the second term of section 3, where the floor itself is low.

.. list-table::
   :header-rows: 1

   * - Point
     - Suppression, floor (dB)
     - Cause of the miss
   * - 1 MHz spacing (194.5/195.5)
     - 27.26, 27.32
     - second term: the beat at the gates, whose networks have their corners
       near 3.5 MHz
   * - 2 MHz spacing (194/196)
     - 30.72, 31.61
     - second term
   * - 5 MHz spacing (192.5/197.5)
     - 30.10, 30.10
     - second term
   * - 20 MHz spacing (185/205)
     - 33.49, 51.03
     - trim step: null at code 5.51
   * - 100 MHz centre (95/105)
     - 36.74, 44.76
     - trim step (null at code 5.31), and the first term, left at 14 dB
       under the table pair's floor
   * - 150 MHz centre (145/155)
     - 33.96, 54.56
     - trim step: null at code 5.47
   * - 250 MHz centre (245/255)
     - 35.30, 54.78
     - trim step: null at code 5.40

The trim step is the aux DAC's LSB, which darsize size sets as the finest
that keeps every null of the corners, crossings and samples one LSB inside
the codes (Bias generator, section 5); with it a null midway between two
codes leaves about 32 to 33 dB at any tone pair, so the 3 dB band about one
pair's figure cannot hold at pairs whose nulls fall elsewhere. A finer LSB
needs more codes or a narrower range, and the range is set by the corners
and crossings. The misses of the second term need the gate networks of
section 4, which were not made.

The misses stand in signoff/pending under darsize:study:tone_pairs, with
the figures of the table above.
