==========================================
Prediction of the doubled aux width fault
==========================================

The DS stage of ds_preamp has a main nfet_01v8_lvt of 35 fingers of
10/0.5 um and an aux nfet_01v8_lvt of 18 fingers of 5/0.15 um on a shared
drain. Each gate is fed from the input through its own MIM coupling
capacitor and biased through its own poly resistor. The aux gate voltage is
set by a replica of ten aux fingers fed a PTAT current, so each trim code sets
one aux gate voltage. The planted fault aux_width_doubled doubles the width of
the stage's aux device only (darsize architecture, sections 1.1 and 4.2). At
every code the aux gate voltage is unchanged and the aux current doubles. The
fault must fail the im3 row, and darsize size must predict the suppression
with the aux doubled below 12 dB by 3 dB at one sign-off corner or more
(darsize architecture, section 3.2; Design review of the darsize plan,
finding R2).

This study finds why the prediction of darsize size was far from the fault
runs, fixes it and compares the fixed prediction with the fault runs.


1 Prediction and fault runs before the fix
==========================================

darsize size predicted the doubled case from the static characterisation of
the nominal stage. It took the loaded g3 of the aux-off stage, added twice the
aux contribution at the aux bias of each code, moved the curve by the nominal
stage's two-tone offset of the null and took the least magnitude over the
codes. The predictions of the sizing record and the fault runs of the
sign-off twotone bench on the extracted stage (Run records, section 6) are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted by the sizing record
     - Fault run (Run records, section 6)
   * - tt (0.80 V, 27 C)
     - 5.4 dB
     - 11.4 dB
   * - ss (0.76 V, 85 C, high R and C)
     - 14.5 dB
     - 31.3 dB
   * - ff (0.84 V, -40 C, low R and C)
     - 2.4 dB
     - 17.5 dB

An older run (Run records, section 4) showed a plateau at ff, where the
doubled aux gave nearly the same IM3L over codes 0 to 7, about 17 dB below
aux off, with its best code at the nominal stage's null.


2 Runs
======

Every run used ngspice 45 in batch, one thread a run, at most two runs side
by side. The codes are the 16 trim levels of the sizing record, 43.8 to
102.3 uA in steps of 3.9 uA (total aux current at 27 C), so code 0 is
43.8 uA, code 5 is 63.3 uA, code 10 is 82.8 uA and code 15 is 102.3 uA. The
two-tone runs use the stand-in bias of the two-tone template (ideal main
replica and the ten-finger aux replica fed the PTAT current), tones at 190 and
200 MHz of -30 dBm each from 50 ohm, and IM3L at 180 MHz.

The extracted nominal stage was drawn from the tree of commit d4b2ecb and
extracted with ``signoff extract signoff/ds_preamp.toml ds_stage``. The
extracted doubled stage was made the way the fault check makes it, in a copy
of the same tree: the fault patch, ``darsize netlist``, the stage's drawing
script in Magic and the same extraction. The scratch decks were run outside
the repository and are not kept. The runs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Corners and codes
     - Time
   * - A
     - two-tone template, full accuracy (20 ps step, reltol 1e-6, 500 ns
       pre-roll, 100 ns window), extracted nominal and doubled stage, also
       writing both gates and the drain
     - tt, ss and ff, aux off and codes 0 to 15
     - 136 to 177 s a corner and stage
   * - B
     - operating point of the aux replica stand-in against the code map of
       the characterisation
     - tt, ss and ff, codes 0 to 15
     - under 1 s
   * - C
     - divider template (AC at 200 MHz), schematic and extracted stage,
       nominal and doubled, aux at 0.001 and 60 uA
     - tt, ss and ff
     - 11 s in all
   * - D
     - characterisation template (loaded DC sweep, 0.30 to 0.80 V in 10 mV),
       nominal stage, doubled stage with its own divider ratio and with the
       nominal one
     - tt, ss and ff
     - 4 s a run
   * - E
     - run A with series RLC traps from gate to vss at the beat (100 uH,
       2.533 pF, 200 ohm) and at 2 f1 (30 uH, 5.847 fF, 300 ohm), 1.5 us
       pre-roll
     - ff doubled with traps on both gates and on the aux gate only, ff
       nominal, tt nominal and tt doubled with traps on both gates, each at
       aux off and codes 0, 5, 10 and 15
     - 110 to 129 s a run
   * - F
     - AC of the extracted stage, share of the input and of the drain at each
       gate, at 10, 190 and 380 MHz
     - tt and ff, nominal and doubled
     - under 5 s
   * - G
     - characterisation template with both gate sources fed back from the
       drain by the in-phase shares of run F
     - tt and ff, nominal and doubled
     - 4 s a run
   * - H
     - two-tone template, schematic doubled stage with the wiring allowance
       of darsize size, coarse accuracy for every code and full accuracy
       for aux off and codes 0 to 2
     - tt, ss and ff
     - 55 to 62 s coarse and 30 s full, a corner
   * - I
     - darsize size's new doubled-width runs (section 5) on the record's
       sizes and trim levels
     - tt, ss and ff
     - 156 s wall on two cores for the three corners


3 Candidates
============

The candidates and the runs that kept or ruled them out are listed in the
following table. The sections below give the figures.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Runs
     - Verdict
   * - Code-to-gate-voltage map at each corner
     - B
     - ruled out, within 0.34 mV
   * - Coupling-capacitor divider
     - A, C, D
     - kept, the largest static error at tt and ss
   * - Additivity of the aux contribution
     - D
     - kept, small at tt, large at ff
   * - Two-tone offset carried over from the nominal stage
     - A, D, E, G
     - kept, the offset is the drain's feedback to the gates and does not
       scale with the aux width as a bias shift
   * - Second-order products through the gate networks
     - E, F, G
     - kept, the cause of the offset and of the ff result
   * - Quadrature part of IM3L
     - A, G
     - kept at ff, where it sets the plateau

3.1 Fault runs reproduced
-------------------------

Run A reproduces the sign-off figures. The best suppression over all 16 codes
is listed in the following table against the Run records, section 6.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, run A
     - Nominal, Run records
     - Doubled, run A
     - Doubled, Run records
   * - tt
     - 33.3 dB at code 5
     - 33.3 dB
     - 11.4 dB at code 0
     - 11.4 dB
   * - ss
     - 41.5 dB at code 12
     - 41.5 dB
     - 31.3 dB at code 0
     - 31.3 dB
   * - ff
     - 26.7 dB at code 2
     - 26.7 dB
     - 17.5 dB at code 1
     - 17.5 dB

At ff the doubled stage's IM3L phasor, referred to the aux-off phasor, has
an in-phase part that rises through zero between codes 0 and 1 (-0.054 at
code 0, -0.005 at code 1, +0.053 at code 2) and a quadrature part of -0.13
to -0.15 at every code. The quadrature part alone sets a floor of about
17.5 dB, so codes 0 to 3 lie within 3 dB of each other. This is the plateau
of the older run, whose codes were closer together.

3.2 Code map
------------

Run B sets the bench's PTAT current for each code into the ten-finger aux
replica and reads its gate voltage. Code 0 gives 0.5258, 0.5329 and 0.5231 V
and code 15 gives 0.5620, 0.5759 and 0.5527 V at tt, ss and ff. The map of
the characterisation differs by 0.34 mV or less at every code and corner.
The fault leaves the replica unchanged, so the map holds for the doubled
stage too.

3.3 Divider
-----------

The doubled aux gate capacitance lowers the aux gate's share of the input.
Run C gives the ratio of the aux gate's to the main gate's signal at 200 MHz
with the aux at 60 uA, listed in the following table. The two-tone runs of
run A read the same ratios from the gate waves (1.034 nominal and 0.966
doubled at tt, code 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, schematic and extracted
     - Doubled, schematic and extracted
     - Cube of doubled over nominal
   * - tt
     - 1.0358, 1.0335
     - 0.9663, 0.9647
     - 0.812 (-1.8 dB)
   * - ss
     - 1.0319, 1.0300
     - 0.9729, 0.9712
     - 0.838 (-1.5 dB)
   * - ff
     - 1.0404, 1.0377
     - 0.9553, 0.9538
     - 0.774 (-2.2 dB)

The aux contribution to g3 counts by the cube of the divider, so the old
prediction overstated the doubled aux g3 by 1.5 to 2.2 dB. The effect of each
correction on the static prediction is listed in section 3.4.

3.4 Additivity
--------------

Run D characterises the doubled stage directly. The predicted suppression at
the best code, from the static curves moved by the nominal stage's two-tone
offset (10.7, 11.7 and 14.9 mV at tt, ss and ff) as darsize size did, is
listed in the following table for each way of forming the doubled curve.

.. list-table::
   :header-rows: 1

   * - Doubled curve
     - tt
     - ss
     - ff
   * - nominal aux g3 times 2, nominal divider (the old prediction)
     - 5.4 dB, code 0
     - 14.6 dB, code 0
     - 2.4 dB, code 0
   * - nominal aux g3 times 2 times the divider cube of section 3.3
     - 12.0 dB, code 0
     - 45.5 dB, code 0
     - 8.8 dB, code 0
   * - doubled stage characterised, nominal divider
     - 3.8 dB, code 0
     - 14.3 dB, code 0
     - 0.1 dB, code 15
   * - doubled stage characterised, own divider
     - 11.2 dB, code 0
     - 31.6 dB, code 0
     - 14.6 dB, code 15
   * - the same without the two-tone offset
     - 5.9 dB, code 0
     - 16.2 dB, code 0
     - 36.1 dB, code 8
   * - fault run (run A)
     - 11.4 dB, code 0
     - 31.3 dB, code 0
     - 17.5 dB, code 1

The first row reproduces the sizing record. The divider correction moves tt
from 5.4 to 12.0 dB and is the largest static error at tt and ss. The drain
cross terms make the aux contribution sub-linear in width. At tt the doubled
stage characterised with its own divider reads 0.8 dB below the corrected
scaling. At ff the doubled stage's loaded g3 peaks at 0.52 V aux bias against
0.57 V for the nominal stage, so its curve falls over the codes and the
static prediction puts the best code at 15, where the fault run has it at 1.
The fourth row matches tt and ss only because the nominal offset happens to
stand in for the term of section 3.5. Without that offset it reads 5.9 dB
at tt.

3.5 Offset and second-order products
------------------------------------

The characterisation drives both gates from ideal sources. In the bench each
gate is a capacitive node at the beat (10 MHz) and at 2 f1 (380 MHz), because
the gate bias corner is near 3 MHz. A share of the drain's second-order
voltage therefore reaches each gate through its gate-drain capacitance and
wiring, and the gate's g2 mixes it with the fundamental into IM3L. Run F
gives these shares of the drain voltage on the extracted stage at tt, listed
in the following table (ff is within 15 % of tt).

.. list-table::
   :header-rows: 1

   * - Gate
     - 10 MHz, nominal
     - 380 MHz, nominal
     - 10 MHz, doubled
     - 380 MHz, doubled
   * - aux
     - 0.0112 at 18 deg
     - 0.0140 at 30 deg
     - 0.0202 at 17 deg
     - 0.0229 at 20 deg
   * - main
     - 0.0083 at 15 deg
     - 0.0112 at 37 deg
     - 0.0083 at 16 deg
     - 0.0119 at 40 deg

Doubling the aux doubles its gate-drain capacitance and its g2, and it raises
the drain's second-order voltage by about 20 % (run A, 608 against 501 uV at
the beat at ff, code 5), so this term grows faster than the aux g3.

Run E shorts the beat and 2 f1 at the gates with traps. The in-phase part of
IM3L, referred to the aux-off phasor of the same run, is listed in the
following table against the static curve of run D without any offset. The
2 f1 trap is weak against the main gate's low impedance, so the traps remove
the term only in part.

.. list-table::
   :header-rows: 1

   * - Case
     - Code 0
     - Code 5
     - Code 10
     - Code 15
   * - ff doubled, no traps
     - -0.054
     - +0.261
     - +0.670
     - +1.092
   * - ff doubled, traps on the aux gate
     - -0.291
     - +0.001
     - +0.421
     - +0.782
   * - ff doubled, traps on both gates
     - -0.540
     - -0.164
     - +0.207
     - +0.690
   * - ff doubled, static (run D, own divider)
     - -0.553
     - -0.261
     - +0.173
     - +0.648
   * - ff nominal, no traps
     - +0.080
     - -0.118
     - -0.251
     - -0.336
   * - ff nominal, traps on both gates
     - -0.142
     - -0.396
     - -0.598
     - -0.678
   * - ff nominal, static
     - -0.170
     - -0.434
     - -0.618
     - -0.744
   * - tt doubled, no traps
     - -0.267
     - -0.511
     - -0.640
     - -0.686
   * - tt doubled, traps on both gates
     - -0.381
     - -0.706
     - -0.876
     - -0.925
   * - tt doubled, static
     - -0.506
     - -0.837
     - -1.031
     - -1.133

With the traps the two-tone curves move toward the static ones, nearly all
the way for the ff doubled stage with both gates trapped, so the gap between
static and two-tone results is this feedback. Run G closes the loop in the
static sweep instead. Each gate source adds the in-phase share of run F (the
mean of the 10 and 380 MHz figures) times the drain's excursion from VDD. The
ratio of the loaded g3 at each code to the aux-off g3 is listed in the
following table, beside the in-phase part of the two-tone IM3L against aux
off. The best code of the two-tone rows takes the quadrature part too.

.. list-table::
   :header-rows: 1

   * - Case
     - Code 0
     - Code 5
     - Code 10
     - Code 15
     - Best code
   * - tt doubled, static with feedback
     - -0.288
     - -0.547
     - -0.681
     - -0.734
     - 10.8 dB, code 0
   * - tt doubled, two-tone (run A)
     - -0.267
     - -0.511
     - -0.640
     - -0.686
     - 11.4 dB, code 0
   * - ff doubled, static with feedback
     - -0.077
     - +0.244
     - +0.658
     - +1.087
     - 32.0 dB, code 1
   * - ff doubled, two-tone (run A)
     - -0.054
     - +0.261
     - +0.670
     - +1.092
     - 17.5 dB, code 1
   * - tt nominal, static with feedback
     - +0.181
     - -0.030
     - -0.178
     - -0.280
     - 43.8 dB, code 4
   * - tt nominal, two-tone (run A)
     - +0.194
     - -0.009
     - -0.153
     - -0.250
     - 33.3 dB, code 5
   * - ff nominal, static with feedback
     - +0.063
     - -0.141
     - -0.280
     - -0.371
     - 35.8 dB, code 1
   * - ff nominal, two-tone (run A)
     - +0.080
     - -0.118
     - -0.251
     - -0.336
     - 26.7 dB, code 2

The feedback reproduces the in-phase part of every case within 0.05. It puts
the doubled stage's best code where the two-tone runs find it, and the
nominal stage's within one code. The nominal stage's two-tone offset of 10
to 15 mV is this term read as a bias shift. For the doubled stage the term
is about twice as large, and at ff it adds a nearly constant amount across
the codes, so the nominal offset does not carry over.

3.6 Quadrature
--------------

The shares of run F lag by 15 to 40 deg, so the feedback also leaves a
quadrature part in IM3L that no aux bias cancels. In run A it is -0.015 to
-0.026 of the aux-off phasor for the nominal stage at tt and -0.036 to -0.062
for the doubled one, and at ff -0.041 to -0.065 nominal and -0.13 to -0.15
doubled. At ff the doubled stage's in-phase part crosses zero inside the
trim range, so the quadrature part sets its suppression. The static sweep
with feedback has no quadrature part and reads 32.0 dB there against
17.5 dB.


4 Cause
=======

The old prediction scaled the nominal aux g3 by two with the nominal divider
and moved it by the nominal stage's two-tone offset. The doubled aux gate
capacitance lowers the aux share of the input by 6 to 8 %, which the cube
turns into 1.5 to 2.2 dB of aux g3. This is most of the tt and ss error. The
larger term is dynamic. The drain's second-order products at the beat and at
2 f1 reach both gates through the gate-drain capacitances, and the gates' g2
mixes them into IM3L. This term is what the nominal offset stands for, and
with the aux doubled it roughly doubles and is no longer a bias shift. At ff
it brings the in-phase null into the trim range, and its quadrature part
then gives the 17.5 dB plateau. At ss it places the doubled null at code 0,
which explains the 31.3 dB.

A static prediction cannot hold in general. The loaded characterisation with
feedback gets the in-phase part, but not the quadrature part that sets the
figure wherever the in-phase part nulls inside the trim range.


5 Fix
=====

The prediction now runs the fault. In the study's version (run I) darsize
size made, for each sign-off corner, a copy of the candidate with the
stage's aux device twice as wide and the aux replica unchanged, and ran the
twotone bench's procedure on the schematic stage with the wiring allowance:
a coarse run ranking every trim code, then a full run of aux off and the
best three. The prediction is aux off less the least full IM3L, with its
code, capped at 60 dB. The static scaling by two is removed.

Two things changed when the block became one cell with its bias generator
(Run records, section 7):

* The prediction runs on the codes of the real aux DAC. After the generator
  step has planned the aux trim on the real DAC (Bias generator, section 5),
  darsize size takes the aux gate bias of every code at tt, ss and ff from
  the dac bench of the block, turns it into the stand-in bias levels that set
  the same gate bias on the characterised stage, and runs the doubled stage
  at those levels. It follows the twotone bench as it now runs: coarse runs
  of aux off and of codes 0, 5, 10 and 15 place the crossing of the IM3L
  phasor's in-phase part, and full runs repeat the two codes next to it.
* The prediction is printed and written to the sizing record, not imposed
  on the search. The plan asked darsize size to stop unless one sign-off
  corner falls below 12 dB by 3 dB. A search that turns a design away
  because the fault is not caught changes the design only so that the fault
  is caught, so the rule is now reported ("below 12 dB by 3 dB at a corner"
  or "not"), and the fault itself runs in CI on every landing.

The prediction costs three corners of seven stage runs each (five coarse,
two full) in the generator step.

6 Prediction against the fault runs
===================================

The prediction before and after the fix is listed in the following table
against the fault runs. The after figures are run I. The fault runs are those
of the Run records, section 6, reproduced by run A.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (sizing record)
     - After (run I)
     - Fault run
     - After less fault run
   * - tt
     - 5.4 dB
     - 12.0 dB, code 0
     - 11.4 dB, code 0
     - +0.6 dB
   * - ss
     - 14.5 dB
     - 34.4 dB, code 0
     - 31.3 dB, code 0
     - +3.1 dB
   * - ff
     - 2.4 dB
     - 18.3 dB, code 0
     - 17.5 dB, code 1
     - +0.8 dB

The prediction agrees within 1 dB at tt and ff. At ss it reads 3.1 dB high,
at a null 31 dB deep, where 1 dB is a change of 0.003 in the relative
phasor. The differences come from the schematic stage with the wiring
allowance against the extracted stage, because both sides are full runs of
the same codes. The coarse ranking of run H reads 0.4 to 1.1 dB below the
full runs at tt and ff, and it keeps the same best codes.

With the fixed prediction the pick of that time no longer met the rule. Its
least figure was 12.0 dB at tt, and the rule asks for 9 dB or less. The
sign-off fault run did fail the im3 row at tt, but by 0.6 dB. Neither the
trim range nor the design was changed for this study; section 8 follows the
fault onto the whole block.


7 Not run
=========

The following were not run for sections 1 to 6.

* darsize size end to end on the study's tree, whose divider and two-tone
  templates still instantiated the stage under its old name. Runs C, H and
  I renamed the instance in scratch copies. darsize size has since run end
  to end with the fix of section 5 (section 8).
* The sign-off fault check itself. Run A sweeps every code at full accuracy,
  and it matches the recorded fault runs within 0.05 dB.
* The crossings and the mismatch samples with the aux doubled.
* The traps of run E at ss, and run G at ss.
* Other tone spacings and centres.


8 On the whole block: three attempts
====================================

With the stage and its bias generator in one cell, the benches drive the aux
gate through the real aux DAC, and the aux trim is planned on that DAC over
every corner, crossing and mismatch sample (Bias generator, section 5). The
crossings now include sf and fs at each end of the temperature range at each
end of the supply range. The fault still doubles only the stage's aux
device, so every code sets the same aux gate bias and the aux current
doubles.

Two defects made the first whole-block fault run (in the sign-off of commit
3ec8d35) report the fault as caught, with 0.0 dB of suppression at every
corner, for reasons that had nothing to do with the aux device's width:

* The stage's layout writer drew the doubled aux rows deeper, which moved
  the termination's input sheet down through the top cell's via stack to
  the stage's vba pin, and so shorted vba to in. The fault run checks only
  the im3 row, not LVS, so the broken layout ran. The writer now places
  those parts from the device geometry, claims every part's outline before
  drawing and stops with an error where two nets would meet; the doubled
  build is DRC and LVS clean (157.15 by 92.16 um).
* The generator's netlist and layout took the aux replica's width from the
  stage's aux device, not from the sizing record's own aux replica entry, so
  the patch doubled the replica too. They now take the replica entry, and a
  test holds the replica at its width when the stage's aux device doubles.

A third defect showed in the next fault run: at ff the doubled aux nulls
near code 0, and there code 0's IM3L stands at right angles to the other
codes', so an in-phase part taken along code 0 changed sign between codes 10
and 15 and the bench kept codes 11 and 12, reading 1.0 dB where code 0 gave
about 28 dB. The bench and the prediction now take the in-phase part along
the aux-off IM3L, and a test holds that case.

Three trim plans were tried. None changes the design only so that the fault
is caught, and none cuts the range below what the corners, crossings and
samples need. The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Trim
     - Doubled aux, tt, ss and ff
     - Source
   * - 1, the stage with stand-in bias (commit 574e787)
     - 43.8 to 102.3 uA in 3.9 uA steps at 27 C, from nulls of sf and fs at
       27 C and 0.80 V only
     - 11.4, 31.3 and 17.5 dB; caught at tt by 0.6 dB
     - fault run in the sign-off of commit 574e787 (Run records, section 6)
   * - 2, the plan on the real DAC (the design)
     - aux reference 7, pedestal 14 fingers, LSB 5.14 uA at 27 C; nulls at
       codes 1.12 to 12.35
     - predicted 18.4, 30.1 and 18.1 dB at codes 0, 1 and 1; fault run
       17.1, 30.7 and 30.3 dB at codes 0, 1 and 1; not caught
     - darsize size (sizing record, [generator.doubled_aux]); the fault run
       of commit cc59f0a (Run records, section 7)
   * - 3, the stand-in plan on the real DAC
     - aux reference 8, pedestal 16 fingers, LSB 4.50 uA; turned away, since
       the null at ff, 85 C and 0.76 V lies at code 14.09, within an LSB of
       the top
     - predicted 18.3, 29.9 and 18.2 dB at codes 0, 2 and 2
     - a scratch run of darsize's doubled prediction on that plan's dac
       tables at tt, ss and ff, from the darsize size run of the landing

The prediction of attempt 2 agrees with its fault run within 3 dB at tt
and ss (1.3 dB over and 0.6 dB under the fault run), which is the comparison
at one corner that the plan asks for. At ff it reads 12.2 dB under the fault
run: there the doubled null lies between codes 0 and 1 of the extracted
block, and the schematic stage with its wiring allowance at the real DAC's
gate voltages places it differently; that difference was not studied.
On the layout with the stage's vss bus and the main replica's sense line
the fault run gives 17.2, 31.2 and 23.3 dB at tt, ss and ff (codes 0, 1
and 0; Run records, section 11), and the prediction reads 5.2 dB under it
at ff.

Attempt 1 no longer holds a design: its range starts at 43.8 uA, and sf at
-40 C and 0.84 V puts its null at 41.7 uA on the stand-in bias, below that
range's first code. With the crossings at the ends of the ranges the lowest
null sets the pedestal, and the doubled aux needs about half of a corner's
null current. At tt and ss the doubled null lies at or just below code 0,
where the suppression stays at 17 to 31 dB; at ff it lies near code 0 too.
A finer LSB (attempt 3) moves the codes by less than the doubled null needs.
This is finding R2 of the design review: a trim range that covers the
corners and crossings also covers, or comes within about one code of, the
doubled-width null.

What would catch it is a trim whose range follows the null more closely
over temperature and process, so that the range can be narrower than the
spread of the doubled nulls: for example an aux reference whose temperature
coefficient is fitted to the nulls (a sum of the PTAT and the constant
references) instead of PTAT alone. That changes the reference of the
specification's port table and was not built. The fault therefore stays
listed as not caught in signoff/pending, with its figures, and it runs in
CI on every landing.
