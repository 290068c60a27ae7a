=============
Design review
=============

The plan in the darsize architecture was reviewed before any design work, in
one round, by three reviewers who had only the requirements and the plan. Each
looked for one kind of failure across the whole design (ordinary operation,
limits and mode changes, budgets) and worked concrete cases with short ngspice
runs of single devices, mirrors and a bare stage, without layout or
extraction. The nine findings R1 to R9 are recorded in the design review of
the darsize plan, and each of them changed the plan. No requirement was eased.
Section numbers in the tables below refer to the darsize architecture.


1 Findings
==========

The status column says what exists in the project now. It claims no result,
and a bench that exists is not taken to have been run unless the run records
say so. The project holds the DS stage cell (main and aux nfet_01v8_lvt,
50 ohm termination, MIM coupling capacitors, poly bias resistors, a drain
damping network and the guard ring), its layout, the op, sp, twotone and
noise benches and the K and mu module with its tests. It also holds the bias
generator cell ds_bias with its layout and its dac and startup benches
(doc/bias_generator.rst). The stage and the generator are still separate
cells, so the op, sp, twotone and noise benches drive both gates from
replicas.

Each finding is listed in the following table with its failing case, severity,
fix, covering test or run, and status.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
     - Status
   * - R1
     - The g3 null taken from device curves at fixed Vds lands 40 to 60 mV
       from the IM3 null of the loaded stage, because the 50 ohm drain swing
       adds cross terms, and the loaded a3 is 2.3 to 3.7 dB larger. At the
       least-area aux width the loaded stage has no null at ss and ff, so the
       im3 row, the 30 mV acceptance check and the model rows fail.
     - high
     - The whole stage is characterised on the load line of the bench, with
       both derivative routes on that transfer. The loaded coefficients set
       the null, the aux width, the trim range, the 3/4 a3 A^3 check and the
       model fit (sections 1.2 and 3.2).
     - Sizing acceptance test (predicted null within 30 mV of the transient
       IM3 minimum at tt, ss and ff). Comparison of the loaded DC a3 with a
       transient two-tone of the same stage, aux off.
     - Covered for the stage. darsize char characterises the whole stage
       on the load line and takes g1, g2 and g3 by finite difference and by
       polynomial fit, and stops where they disagree. darsize size holds
       both acceptance checks on its pick and stops when one fails: its
       two-tone offset runs put the null 10.7, 11.7 and 15.0 mV from the
       predicted one and their aux-off IM3L 0.76, 0.42 and 1.56 dB from
       3/4 a3 A^3 at tt, ss and ff (sizing record). The former pytest cases
       gave 8.8, 9.5 and 12.3 mV and 0.65, 0.35 and 1.33 dB on other runs
       (run records, sections 3 and 12). The model fit comes with use case 5.
   * - R2
     - The doubled aux width fault is trimmed away. If the replica doubles
       with the device, the aux current per code is unchanged and suppression
       stays at 10 to 18 dB. If it does not, the aux null current spreads 2.7
       to 3.9 to 1 over temperature, so a trim range wide enough for the
       corners also reaches the doubled-width null.
     - high
     - The patch doubles only the aux device of the stage, and the sizing
       record keeps the replica as a separate entry. The aux DAC takes a PTAT
       reference, which narrows the spread to about 1.7 to 1. darsize
       predicts the doubled-width suppression at each sign-off corner and
       requires it to fall below 12 dB by 3 dB at one corner or more
       (sections 1.1, 3.2 and 4.2).
     - Fault aux_width_doubled, which must fail spec:im3. Unit test of the
       prediction with a case just past the 3 dB margin.
     - Not met, listed. The fault aux_width_doubled runs in CI on every
       landing on the whole block, driven through the real aux DAC, and it
       does not fail spec:im3: 17.2, 31.2 and 23.3 dB at tt, ss and ff
       (run records, section 11). With the crossings at the ends of the temperature and
       supply ranges, the trim range must reach down to the null of sf at
       -40 C, and the doubled null of every sign-off corner lies at or near
       its first code. darsize size now predicts the fault by running the
       twotone bench's procedure on the doubled stage at the real DAC's gate
       voltages, 18.4, 30.1 and 18.1 dB, within 3 dB of the fault run at
       tt and ss and 12.2 dB under it at ff; the static scaling by two was 6 to 17 dB
       optimistic (Prediction of the doubled aux width fault, sections 4 to
       6). The plan's rule (below 12 dB by 3 dB at a corner) is printed,
       not imposed on the search, because a search that turns a design
       away until the fault is caught changes the design only for the
       fault. Three attempts and the analysis are in that study, section 8,
       and signoff/pending keeps the fault with its figures.
   * - R3
     - The main bias does not deliver its set current. DIBL lowers the mirror
       output current with Vsd even in weak inversion, so a plain diode
       replica gives 64 to 73% of the set current (S21 -1.2 dB at ss 85 C).
       An nfet_03v3_nvt follower has Vgs of +0.005 to +0.06 V at ss -40 C and
       0.76 V, so the DAC output rises above the gate and the main current
       falls to 1.2 mA. A longer main device breaks the area row.
     - high
     - The diode connection of the main replica is closed through a
       level-shifting stage (a pfet_01v8_lvt follower in its own n-well, or a
       one-stage amplifier that holds the replica drain). The DAC output then
       stays at least 0.2 V below the rail, at the same Vsd as its reference
       branch. The plain diode, the native follower and the level-shifted
       replica are compared at every corner and crossing (section 1.3).
     - dac bench rows at tt, ss and ff. Crossing runs at ss -40 C, 0.76 V and
       at ff 85 C. The replica comparison report. The startup row.
     - Covered for the generator. ds_bias closes the main replica through a
       common-gate nfet_03v3_nvt stage that holds the replica drain near
       0.44 to 0.52 V (the one-stage amplifier of section 1.3), and holds
       each reference pin with a two-stage loop, so the reference fingers
       run near the Vsd of the outputs. The comparison of the plain diode,
       the nfet_03v3_nvt follower and this closure at tt, ss, ff and the
       seven crossings is in doc/replicas.rst: only this closure keeps every
       main DAC branch at 0.25 V of Vsd or more, and its main current lies
       3 to 13 % above the code's current, against -22 to -1 % for the plain
       diode and -90 to -3 % for the follower. The aux DAC, whose replica is
       a plain diode, has 0.13 V of Vsd at ss, -40 C, 0.76 V and 0.18 V at
       fs, so that part stays listed. The dac and startup rows are run by
       signoff on the extracted generator at tt, ss and ff.
   * - R4
     - There is no mismatch budget. With 8/0.5 DAC units, 7 of the 40
       samples exceed 0.5 LSB DNL (worst 0.87 LSB), and a main current sigma
       of about 9% puts the highest sample over 3.0 mA.
     - high
     - DAC units are sized from the mismatch coefficients of the kit (about
       16 um2, 16/1), the replica and reference are made about four times
       larger, and the sigma of DNL and of the main current become
       constraints of the search (section 1.4).
     - Rows dac_main_dnl_mc, dac_aux_dnl_mc and idd_mc over the 40 samples.
     - Covered for the generator. darsize bias sizes the unit from the
       kit's mismatch coefficients and takes it only when the sigma of DNL
       and of the main current over 40 fixed-seed samples of the dac bench
       meet their bounds. The unit is 16/1 um, with a sampled DNL sigma of
       0.116 LSB, worst DNL 0.23 LSB and a main current sigma of 4.3 %
       (doc/bias_generator.rst, section 3). The reference of the main DAC is
       four units and the aux replica ten fingers, which darsize size now
       uses in its trim plan. The dac_*_mc rows run over the 40 samples in
       CI. The op bench still drives the main gate from a one-finger
       replica, so its idd_mc spread comes from that replica and the stage;
       the idd rows through the generator come with the whole block.
   * - R5
     - CI time does not close. The trim search needs 17 transients per corner
       or sample, 782 in a whole run, at 17 s each for a bare stage and 45 s
       with a stand-in bias generator, which is hours on 2 cores. A short
       pre-roll with a rectangular window reads the null 10 dB high.
     - high
     - The gate bias time constant is kept near 50 ns. A coarse run ranks the
       codes, and the aux-off case and the best three are repeated at full
       accuracy. The noise and model benches reuse the best code. A shorter
       pre-roll is used only where a test shows it within 1 dB of the settled
       figure. The budget is kept in core-minutes and measured on the
       extracted block (sections 3.3 and 5).
     - CI time printed by the CI job. Test that the short form gives the
       settled null within 1 dB.
     - Covered, with the ranking cut down for the whole block. Every
       twotone run carries the bias generator. The bench runs aux off and
       codes 0, 5, 10 and 15 coarse (100 ps step, reltol 1e-4, free steps
       up to 300 ns), places the crossing of the IM3L phasor's in-phase part,
       and repeats the two codes next to it with full runs (25 ps step,
       reltol 1e-6, free steps to 550 ns, then the fixed step, the window
       from 850 ns). A
       mismatch sample runs aux off and code 5 coarse, then code 0 or 10 on
       the null's side, places the null on a quadratic through aux off and
       the two codes, and runs one full code. The aux-off IM3L comes from the
       coarse run, which a test holds within 0.25 dB of the full run on the
       block. The figure comes only from full runs, so it never exceeds a
       full run of every code, which a test checks. The full runs' windows
       are read from ngspice's own time points and fail unless every step in
       them is the fixed step. No shorter pre-roll is used. The whole
       block's gate bias settles with a time constant near 105 ns, not the
       50 ns of the plan, in the bias generator (the stage alone settles by
       500 ns), so a window from 500 ns read the nulls up to 15.7 dB too
       deep (tt, code 5). The
       full runs now read from 850 ns, within 0.5 dB of a 1.5 us run at the
       nulls of tt, ss and ff, at the cost of the earlier 600 ns runs (run
       records, section 12.5). The noise bench takes its code from the
       same ranking. CI prints the time of each stage and each check and
       the budget (section 3, R12 and R13).
   * - R6
     - The half-width LSB mirror fault does not fail DNL. A pfet of half the
       width falls in another model bin and gives 0.60 to 0.77 of the unit
       current, so the worst DNL is 0.25 to 0.43 LSB and the dac_aux_dnl row
       still passes.
     - high
     - Every DAC branch is built from identical fingers, two in the LSB, so
       the patch removes one finger and gives half the current. New rows
       dac_main_lsb and dac_aux_lsb hold the LSB weight between 0.75 and 1.25
       (sections 1.4, 2.2 and 4.2).
     - Fault lsb_half_width, which must fail spec:dac_aux_lsb. Rows
       dac_main_lsb_mc and dac_aux_lsb_mc.
     - Covered. Every DAC branch is built from identical 16/1 um unit
       fingers, two in the LSB, from one branch table that both the netlist
       and the layout writers read. The fault lsb_half_width removes one LSB
       finger of the aux DAC in that table and runs in CI against
       spec:dac_aux_lsb. The rows dac_main_lsb, dac_aux_lsb and their
       40-sample rows are run by signoff.
   * - R7
     - K and mu have almost no margin. With a wide aux device and 5 to 10 fF
       of wiring from out to the main gate, K falls to 0.95 to 0.99 and mu to
       just under 1, because the aux coupling capacitor is about 40 ohm at
       2 GHz and the drain is nearly lossless.
     - medium
     - K and mu at every corner, with auxen low and at the top code and with
       an allowance for extracted wiring, are constraints of the search with
       a margin of 0.05. A series gate resistance or a drain RC is added where
       the margin needs it (section 1.5).
     - Rows k, mu and k_mc on the extracted block.
     - In part. A drain damping network (200 ohm in series with a MIM unit
       to vss) was added, because the bare schematic stage gave K of 0.94 at
       2 GHz with the aux off. The sp bench prints k_min and mu_min of the
       extracted stage at tt, ss and ff and over 40 mismatch samples, and the
       rows k, mu and k_mc are met in CI with mu least at about 1.055. The K
       and mu module has its own tests and a bench test on a network of
       closed-form figures. darsize size holds K and mu at 1.05 or more at
       tt, ss, ff and the ss 85 C crossing with low R and C, at aux off and
       the top code, with 20 fF from out to the main gate and 5 fF from out
       to the aux gate added for wiring. The pick has K of 3.49 and mu of
       1.056 at least. The table on the RC extraction of the finished layout
       comes with use case 4.
   * - R8
     - S21 misses 0 dB at ss 85 C with low R and C (-0.31 dB at 2.5 mA), and
       raising the current to mend it puts idd at 2.92 to 3.13 mA at ff
       -40 C with the top aux code.
     - medium
     - gm is taken from width (about 350 um at 2.5 mA gives +0.35 dB at that
       crossing), and the search sees that crossing and idd at ff -40 C with
       the top aux code together (sections 1.2 and 3.2).
     - Crossing run at ss 85 C with low R and C. Rows s21 and idd.
     - In part. The main device has 35 fingers (350 um). The op and sp
       benches print idd and s21 of the extracted stage at tt, ss and ff. The
       sp bench was run once outside CI at the ss 85 C crossing with low R
       and C, which gave S21 of 0.43 dB at 2.4 mA (run records, section 2).
       darsize size takes the main width from S21 at that crossing with a
       0.3 dB margin and checks idd at ff -40 C with the top code with a
       0.1 mA margin. The pick has S21 of 0.44 dB at the crossing and 2.66 mA
       at ff with the top code (sizing record).
   * - R9
     - The NF definition counted the noise of the bench load resistor, which
       reads 1.2 dB high, and the matched attenuator check would then read
       its loss plus 3 dB. With a noiseless load the figure is still about
       9.3 dB, because the main channel noise is six times that of the
       source, and 8 dB would need about 2.2 times the current.
     - medium
     - NF is defined with a noiseless bench load (noisy=0), the attenuator
       check is kept, and the stretch row is printed as unmet with its noise
       breakdown (section 2.3).
     - Attenuator test of the NF code. Stretch row nf_stretch printed.
     - Covered. The noise bench runs with a noiseless load and prints
       nf_db, 8.59 to 8.72 dB at tt, ss and ff, so the stretch row is
       printed as missed. CI prints its breakdown (main device 69 %, source
       13.5 %, termination and damping resistors 13 %, aux 3 % at tt). The
       noise code has a test on matched pi and tee attenuators, whose NF
       equals their loss.


2 Second review of the plan
===========================

The plan was reviewed again at a later date. Case 1 of that review is
carried here.

Both reference currents are drawn out of the block through PMOS mirror
diodes, so the iref and iptat pins each sit one Vsg below vdd. At ss, -40 C
and 0.76 V a diode can need more than the whole rail (section 1.3), which puts
the pin at or below vss. A real sink returned to vss cannot draw 10 uA from
such a pin. The ideal current source of the bench still draws it, so the
failure does not show.

The rule taken into the plan gives iref and iptat a least pin voltage of 0.2 V
above vss. This value is to be confirmed when the bias generator is sized. The
least pin voltage is held as a sizing constraint at every corner and crossing.
Each bench sink is modelled as a current source in series with a device that
needs that compliance, so the sink loses current when the pin falls below it.

The case is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 26 20 24

   * - Case
     - Failing case
     - Rule taken into the plan
     - Covering test or run
     - Status
   * - 1
     - Ideal reference sinks hide iref and iptat pins that sit at or below
       ground.
     - Least pin voltage of 0.2 V above vss on iref and iptat (to be
       confirmed), held as a sizing constraint at every corner and crossing.
       Bench sinks with that compliance.
     - Sizing constraint on both pin voltages. The benches of the bias
       generator run with the compliant sinks, including the crossing at ss
       -40 C and 0.76 V.
     - Covered. Each reference pin is held by a loop at the Vgs of an nfet,
       so the pins lie at 0.41 to 0.62 V at tt, ss, ff and the seven
       crossings, with bench sinks of nfet_01v8 mirrors that lose current
       below about 0.2 V (doc/replicas.rst). The rule of 0.2 V is kept. The
       dac and startup benches use the same sinks.


3 Review of the changes for the RC view and the CI budget
==========================================================

The design review of the darsize plan records five findings, R10 to R14,
on the plan's changes for the source resistance, the signed aux reference,
the sign-off on the RC extraction and the CI budget. Each is listed in the
following table with its covering test or run and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Finding
     - Covering test or run
     - Status
   * - R10
     - The signed aux reference a iptat - b iref collapses at the cold,
       low-supply end (58 to 70 % under the ideal sum at ss and sf, -40 C,
       0.76 V).
     - The reference study with the built sum at every corner and crossing,
       and the dac and twotone benches at ss_cold and sf_cold_low.
     - Not built. The aux DAC keeps the PTAT reference alone.
   * - R11
     - A reference pin that feeds a plain pfet diode sits at 22 to 135 mV
       at the cold, low-supply end.
     - The replica comparison's pin voltages with compliant sinks at every
       corner and crossing.
     - Covered for the generator as built, whose pins are held by loops
       (section 2 and doc/replicas.rst). The signed sum of R10 is not built,
       so its branches were not run.
   * - R12
     - A core-minute budget does not bound the wall time on 2 cores, because
       the stages of the CI job run one after another.
     - The two-core CI run named in the run records at each issue's
       acceptance, and the budget that the CI job prints from its own log
       and run folders (``python3 -m darsize.budget``).
     - Measured: the CI job prints the wall time of each stage and the
       budget table at its end. The two-core run and the eight-core run of
       the landing are in the run records, section 12. The wall time on two
       cores is over the budget; darsize:ci:two_core_budget stays in
       signoff/pending with the measured time. The sign-off on the RC
       extraction has eight-core runs and the estimates of their budget
       tables only: 7,699 s and 23,891 s for 856be38 (run records, section
       13), 5,160 s and 16,823 s for 00731ca (section 14).
   * - R13
     - The two-tone run count cannot fit the budget.
     - The budget table with counts and costs, and the same case before and
       after each cut.
     - Cuts made and measured (run records, section 12): the coarse runs'
       pre-roll on free steps, the full runs at 25 ps, the acceptance checks
       inside darsize size, the generator on the stage's characterisation,
       the aux width search turned away at the ratio corner, pytest on every
       core, and a bench's two-tone cases of one step run as two ngspice
       runs side by side. The mismatch sample's ranking takes a second
       coarse code, which adds a coarse run a sample, because the one-code
       line picked the wrong code on the three lowest samples. The full
       runs' window moved from 500 to 850 ns, where the nulls are settled,
       at the same cost. The budget is not met: the CI of 329f403 took
       6,270 s on two cores (run records, section 12.6). On the RC
       extraction the CI of 856be38 took 7,699 s on eight cores, and its
       budget table puts it at 23,891 s on two cores (run records, section
       13). A sparser stand-in of the RC netlist, operating points that
       start in gmin stepping and up to five two-tone cases of a bench side
       by side brought the CI of 00731ca to 5,160 s and 16,823 s (section
       14). No two-core run on the RC extraction was made.
   * - R14
     - A reduced RC netlist compared once then signs off every later layout.
     - The stand-in against the full RC netlist in every CI run, and the
       comparison at tt, ss and ff of doc/rc_extraction.rst, section 7.5.
     - Covered: CI signs off on the RC extraction. op, sp, dac and startup
       simulate signoff's RC netlist; the twotone and noise benches a
       stand-in that darsize writes in each run from that netlist, so it
       follows every layout. At tt the twotone bench places the aux null on
       both netlists in every sign-off and fails when they lie more than
       half a trim code apart (darsize/rcview.py, tests/test_rcview.py and
       tests/test_bench.py). The stand-in leaves out the capacitors under
       10 aF and those between two pieces of vdd (section 7.6), and sp,
       which K and mu come from, runs on the full RC netlist.
