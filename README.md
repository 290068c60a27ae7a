# darsize

darsize sizes derivative-superposition (DS) linearizers on SKY130. It is
proved on one block, ds_preamp, a single-ended DS transconductor that serves
as an IF preamplifier on a 0.8 V rail, with its third-order intermodulation
cancelled on chip by an auxiliary device biased near threshold. Its bias
generator, ds_bias, holds two 4-bit pfet current DACs: the main DAC on the
constant reference `iref` and the aux DAC on the PTAT reference `iptat`,
each driving a replica of its stage device. The top cell ds_preamp holds the
stage (cell ds_stage) and ds_bias, with the ports of the specification's
port table (in, out, vdd, vss, iref, iptat, bm0 to bm3, ba0 to ba3, auxen);
every bench drives it through those pins. darsize writes the schematic
netlists, the ngspice benches and the Magic Tcl that draws the layouts from
one design file, and the command `signoff` judges the result.

## 1 Set-up and commands

The project needs the following tools on PATH, as installed on this
workplace's chip machines: `signoff`, ngspice 45, Magic 8.3, Netgen, KLayout,
GNU Make and Python 3.11 with its venv module. PDK_ROOT must point at a
folder that holds sky130A (default /opt/pdk).

The two commands below do all the set-up on a fresh clone. Each one creates
the virtual environment .venv with the Python packages of pyproject.toml
(numpy, jinja2, matplotlib, pytest and pytest-xdist, which runs the tests on
every core) on its first run. scipy and spicelib,
named there before, were dropped: no module of the project imports them.

| Command | Does |
| --- | --- |
| `make` | main job: sizes the stage and then the bias generator with the aux trim planned on its real DAC (`darsize size` writes design/ds_preamp.sizing.toml), characterises the pick (`darsize char` writes build/char/*.npz), writes cells/*.spice, layout/*.tcl and benches/*.sp from the design file and the sizing record, and builds build/gds/ds_stage.gds, build/gds/ds_bias.gds and the top cell build/gds/ds_preamp.gds in batch Magic |
| `make check` | runs pytest, sizes the stage and the generator again and rebuilds every view into build/rebuilt, runs the guard ring check on the rebuilt layout, runs `signoff run signoff/ds_preamp.toml` whole and prints signoff/pending |
| `make guard-ring` | checks that a closed p+ tap ring on vss surrounds every transistor of ds_stage in build/gds/ds_preamp.gds (checks/guard_ring.py, run with `$PYTHON_EXE`, default /opt/eda/bin/python3, which has the klayout module; doc/guard_ring.rst, which also describes the gate_short and cut_spacing faults) |

`bash .ci/run` is the CI job. It checks that the tools are present, calls
`make check`, and prints the time of each stage and each signoff check, the
noise breakdown, signoff/pending and its own elapsed time. It keeps its log
in build/ci.log and ends with the CI budget that `python3 -m darsize.budget
--log build/ci.log` reads from that log and the run folders: the count and
core-seconds of each kind of run and the wall time on two cores (doc/runs.rst,
sections 12 and 13). A log or run folder that the budget cannot read fails
the job. Signed off on the RC extraction, the job took 5,160 s on eight
cores in the CI of 00731ca (doc/runs.rst, section 14); no run held to two
cores was made on it.
Every ngspice
run is one thread in its own run folder. ngspice starts two threads unless
its start-up lines say `set num_threads=1`, which the sign-off
configuration and darsize's own runs give; OMP_NUM_THREADS=1 alone does not
hold it to one.

## 2 Sign-off

`signoff` is the project's sign-off tool, and the project does not work
without it. Its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed is listed in
signoff/pending, the list of figures and parts that are not met or not
built yet, which CI prints. No release is cut while that list holds a row.

The specification table is signoff/ds_preamp.limits.toml, an equal copy of
the locked one. signoff/ds_preamp.toml names the cell, its layout and
schematic, the benches and the committed views that CI rebuilds.

Two kinds of run are made outside CI. `signoff sim
signoff/ds_preamp.crossings.toml BENCH --corner NAME` runs a bench at one of
the crossing corners of the specification (slow and cold, fast and hot at low
supply, passives against transistors, and the skewed processes at 27 C and
0.80 V and at each end of the temperature range at each end of the supply
range). `darsize twotone --iaux UA` makes one settled two-tone run of the
extracted stage with its stand-in bias (after `signoff extract
signoff/ds_preamp.toml ds_stage`) on one core and prints the tone and IM3
figures and its run time. `darsize replicas --doc
doc/replicas_table.rst` compares the three closures of the main replica (the
common-gate hold in the cell, a plain diode and an nfet_03v3_nvt follower)
at the sign-off corners and every crossing, on the schematic. doc/runs.rst,
doc/replicas.rst and doc/bias_generator.rst record such runs.

`darsize tonepair --f1 HZ --f2 HZ` runs the twotone bench at one tone pair
on the extracted whole block (after `signoff extract signoff/ds_preamp.toml
ds_preamp`), at tt unless `--corner` names another. It takes the shortest
window that holds whole cycles of both tones and whole steps, after the
pre-roll of the design file's runs (500 ns for the coarse runs, 850 ns for
the full ones), and fails with the shortest such window when it is
longer than the design file's longest_window_s (2 us). Coarse runs of aux
off and codes 0, 5, 10 and 15 place the null as the bench does; full runs
(25 ps step, reltol 1e-6) of aux off and the two codes next to it (every
code with `--all-codes`) give the suppression, the best code and the parts
of IM3L at it in phase with and in quadrature to the aux-off IM3L, and the
quadrature floor: the suppression that the quadrature part at the null
leaves, which no aux current raises. `darsize tonestudy` runs the study
points of the design file the same way and writes doc/tone_study_table.rst
and doc/tone_study.png (matplotlib), each naming its command and commit;
`--collect` reads the figures from the full runs already made in its run
folders. doc/tone_study.rst records the study. `--header FILE` takes the
model header that a sign-off run wrote for one mismatch sample
(build/signoff/ds_preamp/spec/twotone/tt_sample_N/header.spice) in place of
the corner's models, so that `--all-codes` gives every code of that sample.

signoff/ds_preamp.toml takes the extraction of every cell from its
variable `extraction`: "rc", Magic's resistance and capacitance
extraction, on which CI signs off, unless a command says
`-D extraction=c` (wiring capacitance only). The op, sp, dac and startup
benches simulate signoff's RC netlist as it is. The twotone and noise
benches simulate a stand-in that darsize writes from it in each run folder
(stand_in.spice, darsize/rcview.py): the pieces of `vdd` joined into the
pin's node, the resistors above 10 kohm and the capacitors under 10 aF
left out. A coarse two-tone case on it takes 37 % of the time on the full
RC netlist, a full run 25 % (doc/rc_extraction.rst, section 7.6). At tt
the twotone bench runs its coarse cases on signoff's own netlist as well
and fails when the two place the aux null more than half a trim code
apart. `signoff extract signoff/ds_preamp.toml ds_preamp -D
extraction=rc` writes the RC netlist for `darsize tonepair --netlist` and
for `darsize sourceres --netlist`, which prints the source resistance of
the stage's main and aux devices and their common one (1 A into a
device's source terminals, shared equally, out at the vss pin).
doc/rc_extraction.rst compares the rows at tt, ss and ff on both
extractions.

`darsize bias` sizes the bias generator; `darsize size` runs it after the
stage (`--stage-only` leaves it out). It takes the least unit pfet area
whose sigma of DNL and of the main current over 40 fixed-seed mismatch
samples of the dac bench meet the bounds of the design file, sets the main
pedestal so that the nominal main code gives the main current of the design
file at tt, and checks that the main codes reach that current at every
corner and crossing. It then places the two-tone null of every corner,
crossing and mismatch sample on the codes of the real aux DAC and sets the
aux reference and pedestal so that each null lies at least one LSB inside
both ends, with the finest LSB that does. Last it predicts the suppression
with the stage's aux device doubled (the planted fault aux_width_doubled)
by the twotone bench's runs of the doubled stage at the real DAC's gate
voltages, and prints whether a sign-off corner falls 3 dB under the im3 row;
the prediction is printed, never imposed on the design. It writes its part
at the end of the sizing record.

`darsize size` characterises the stage on the 50 ohm load line at every
sign-off and crossing corner (`darsize char` does the same for one run),
places the aux bias at the loaded g3 null, plans the aux trim codes for the
PTAT reference over the corners, the crossings and 40 mismatch samples, and
picks the least gate area that meets the constraints with margin. It runs
as many ngspice runs side by side as the machine has cores (`--jobs N`
sets another count), each on one thread in its own folder under
build/size.

The twotone and noise benches of the sign-off (`python3 -m darsize.bench`)
deal the two-tone cases of one step (the coarse runs, the full runs) over
two ngspice runs side by side where the process may use two cores or more,
each in its own part_N folder; each case starts from its own operating
point, so the figures are the same as from one run.

## 3 Files

The design files and the generated views are listed in the following table.
Generated files are committed and carry a banner that names their generator.

| Path | Contents |
| --- | --- |
| design/ds_preamp.toml | design inputs: device kinds, passives, bench drive, search ranges and margins |
| design/ds_preamp.sizing.toml | sizing record (generated by `darsize size`) |
| darsize/ | the Python package and its Jinja2 templates |
| cells/ds_preamp.spice, cells/ds_stage.spice, cells/ds_bias.spice | schematic netlists of the whole block, the stage and the bias generator (generated by `darsize netlist`) |
| layout/procs.tcl, layout/ds_stage.tcl, layout/ds_bias.tcl, layout/ds_preamp.tcl | Magic Tcl that draws the layouts, with the drawing procedures the cells share; ds_preamp.tcl places the other two from their GDS (generated by `darsize layout`) |
| benches/op.sp, benches/sp.sp, benches/dac.sp, benches/startup.sp | ngspice benches of the whole block, driven through its pins: codes as logic levels from the rail, the references as nfet_01v8 mirror sinks that lose current below about 0.2 V, auxen low for the aux-off baseline (generated by `darsize benches`) |
| darsize/bench.py | the twotone and noise benches of the whole block, which signoff runs as commands at each corner and sample |
| checks/guard_ring.py | the guard ring check, a KLayout Python script |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy of the project |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table, run records, the bias generator's description, the replica comparison, the tone-pair study, the guard ring check and the table on the RC extraction |
| doc/tone_study_before.rst, doc/tone_study_before.png, doc/tone_study_table.rst, doc/tone_study.png | tables and plots of the tone-pair study before and after the stacked vbm decoupling (generated by `darsize tonestudy`) |
| tests/ | pytest tests, with inputs the project writes in tests/cases |
