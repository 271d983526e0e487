==============
Cupring budget
==============

1 Method
========

CI must end within 60 minutes on two cores with an empty run cache. The figures
below are wall times of one whole ``bash .ci/run`` in a fresh clone of commit 82b19ee
with an empty HOME, pinned to two cores by ``taskset -c 0,1``, with ngspice 45, on
the development machine of that commit. That machine is slower than the one of the
earlier figures of this document: the model library alone parses in 10.3 s there,
against 4.5 s in the plan. ``.ci/run`` stamps ``make test`` and signoff, and ctest
reports its own total, so the build was timed by a separate ``make build`` in
another fresh clone pinned to two other cores, and the NLDM sample is the
remainder. ``scripts/budget.sh`` prints the same step and deck figures for any
later commit. Speed is a figure of this benchmark and never a bound of a test.

2 CI steps
==========

The steps of that run took the wall times listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 14 50

   * - step
     - wall time
     - content
   * - build
     - 3 min 35 s
     - package check, CMake configure and compile of ``cupring`` and the test programs
   * - NLDM sample at tt
     - 33 min
     - inverter and pad decks on two jobs (section 3)
   * - ctest
     - 2 min 29 s
     - unit tests, the pad decks of the tests, both written libraries through
       OpenSTA and Yosys
   * - signoff run (tt)
     - 5 min 41 s
     - every check and the planted fault ``kit_error_over_own``
   * - total
     - 44 min 39 s
     - whole ``bash .ci/run``

3 Decks
=======

A deck holds every point of its table in one ngspice process. A refinement round
runs the grid and the middles of its intervals, and, where every middle passes, the
points where each interval's chord is estimated to stray furthest. No point runs
twice: a later round takes the points an earlier one ran, and the first grid is
handed over from the first decks of the cell. A round whose points form one set is
dealt into one deck a job. The deck times of the run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 44 12 10 14

   * - deck
     - points
     - round
     - wall time
   * - inverter grid 3 x 3
     - 9
     - 1
     - 17.3 s
   * - inverter between 3 x 3, two parts
     - 16
     - 1
     - 12.2 s and 13.1 s
   * - inverter grid 5 x 5, new points
     - 16
     - 2
     - 15.3 s
   * - inverter between 5 x 5
     - 56
     - 2
     - 26.6 s
   * - inverter grid 7 x 9, new points
     - 38
     - 3
     - 18.9 s
   * - inverter between 7 x 9, new points
     - 148
     - 3
     - 45.8 s
   * - inverter grid 9 x 12, new points
     - 45
     - 4
     - 24.0 s
   * - inverter between 9 x 12, new points
     - 192
     - 4
     - 53.9 s
   * - inverter chord points 9 x 12, two parts
     - 95
     - 4
     - 18.8 s and 20.5 s
   * - pad OUT to PAD grid 3 x 3
     - 9
     - 1
     - 429.1 s
   * - pad OE_N capacitance
     - 1
     - 
     - 79.9 s
   * - pad tied-pin capacitances
     - 17 pins
     - 
     - 524.8 s
   * - pad PAD to IN grid 3 x 3
     - 9
     - 1
     - 598.4 s
   * - pad PAD to IN between 3 x 3, two parts
     - 16
     - 1
     - 504.1 s and 523.0 s
   * - pad PAD to IN grid 4 x 4, new points, two parts
     - 7
     - 2
     - 229.9 s and 166.8 s

The pad's first decks take about 17 min of wall time, because the OUT to PAD grid,
the OE_N deck and the tied-pin deck follow one another on one job while PAD to IN
runs on the other. OUT to PAD is stopped by its kit verdict on its first grid, and
PAD to IN by its verdict on the 4 x 4 grid, so neither runs chord points.

4 Cost of the stronger between-point check
==========================================

Chord points run only in a round whose middles all pass, which is the last round of
a written table. On the inverter that round added 95 points in two decks of about
20 s. The pad's arcs stop at their kit verdicts before any such round. The verdict
on each round's grid comes before that round's middles, so PAD to IN no longer runs
the 33 middles of its 4 x 4 grid (513 s at commit 60e2755), and the reuse of points
cuts its 4 x 4 grid from 16 points to 7. Against the flow of commit 60e2755 the PAD to
IN decks after the first grid went from 16 + 16 + 33 points to 16 + 7 points.

5 signoff
=========

The signoff runs of the pad are listed below. Those outside CI were made on all
eight cores.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - run
     - wall time
     - content
   * - signoff/cupring.toml in CI, commit 82b19ee, two cores
     - 5 min 41 s
     - every check, with the fault ``kit_error_over_own`` rebuilt in a copy
   * - signoff/cupring.toml, working tree of commit 003a6e0
     - 5 min 22 s
     - arcs 95 s, logic 125 s, fault 195 s
   * - signoff/cupring-trial.toml, commit 8077d58
     - 6 min 36 s
     - logic 135 s; arcs 394 s, which judged all 24 OUT to PAD items of the
       trial library against signoff's own ngspice runs and passed them

The 370 s of logic measured earlier on the trial library came from signoff's
fallback to an unjudged random walk, because the trial configuration then lacked
the ``open`` entries of TIE_HI_ESD and TIE_LO_ESD. Both configurations now include
signoff/cells.toml.

6 Against the plan
==================

The plan gave 4 minutes to the build and unit tests, 5 minutes to the NLDM sample of
the pad and the inverter, and 15 minutes to signoff with three faults. At commit
82b19ee the NLDM sample took about 33 minutes and the whole CI run 44 min 39 s. Later
runs of the same kind, listed below, came after the pad's decks were reworked
(doc/pad_at_tt.rst) and as the CSM decks and planted faults were added.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 30

   * - commit
     - ``make test``
     - signoff
     - whole run
     - signoff's planted faults
   * - 7e78036
     - not split
     - not split
     - 23 min 51 s
     - one, 116 s
   * - 1b35c6a
     - 21 min 31 s
     - 8 min 26 s
     - 29 min 57 s
     - two, 432 s
   * - 94bdcd0
     - 25 min 12 s
     - 11 min 37 s
     - 36 min 49 s
     - three, 609 s

The 3 minutes 41 s between the ``make test`` of the last two runs came from the
pad's decks (the 3 x 3 grid of PAD to IN took 297 s in one and 344 s in the other)
on the same machine, and each planted fault rebuilds the core library in a copy
of the project. The unseen waveforms, the transistor-level ring and the CSM decks of
the pad are not built, so their lines are not measured; at 94bdcd0 about 23 minutes
of the 60 remain for them.

7 CSM decks
===========

The CSM decks of the CI sample run in ``make lib`` after the NLDM flow, and those of
PAD to IN run as a study. Their wall times, from runs of ``cupring
flows/characterise_csm.tcl tt`` and ``cupring flows/study_csm.tcl`` on the working
tree after commit 1b35c6a with an empty cache for these decks, on cores 0 and 1, are
listed below (doc/csm.rst).

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - deck
     - wall time
     - content
   * - sky130_fd_sc_hd__inv_2 A to Y, DC
     - 6.4 s
     - 25 x 25, up and down
   * - sky130_fd_sc_hd__inv_2 A to Y, ramp of A
     - 7.8 s
     - 25 ramps in one transient
   * - sky130_fd_sc_hd__inv_2 A to Y, ramp of Y
     - 7.0 s
     - 25 ramps in one transient
   * - sky130_fd_io__top_gpiov2 PAD to IN, DC over three nodes (study)
     - 719.8 s
     - 21 x 21 x 21, up and down, whole pad
   * - sky130_fd_io__top_gpiov2 PAD to IN, DC over two nodes (study)
     - 118.1 s
     - 21 x 21, up and down, whole pad
   * - sky130_fd_io__top_gpiov2 PAD to IN, two ramps (study)
     - 215.2 s and 249.9 s
     - 21 ramps in one transient each, whole pad

On the whole pad a DC point costs 39 ms in the three-node deck and 134 ms in the
two-node one, against 4 ms (6.8 s for 1681 points) on the output path alone in the
plan, so the plan's CSM line (12 minutes for three
corners on two jobs) cannot hold with PAD to IN on the whole pad: its four decks at
tt take 21.7 minutes on one job before its (in_b, out) decks. Run again at this
issue's later commits, with one ``dc`` statement a row and 1 ns ramps with 2 ns of
settling (doc/csm.rst section 5), all seven of its decks took 4022.2 s, 67 minutes of
one core, of which 2067.3 s went to the three-node DC.

The merged-gate candidate of OUT to PAD (doc/csm.rst section 6) ran its DC deck over
(OUT, the held gates, PAD) on the whole pad at about 240 ms a point, 20 of its 42
sweeps in 35 minutes on one core, before a point at OUT = 0.9 V failed to converge and
the run was stopped after 48 minutes. A whole-pad DC deck of three nodes at 21 points
therefore takes over an hour for OUT to PAD, where the latch stays in the DC path.
With the latch outputs held as well (merged_gate_latched.inst) the same deck ran 2 of
its 42 sweeps in 9 minutes, about 4 minutes a sweep. The measurement of the latch
latencies (decks/study_latency.sp, three slews and both edges on the whole pad) took
173.0 s; run again at commit f7ce835 beside one other ngspice run it took 80.2 s and
gave the same latencies.

The merged-gate candidate on the output path (doc/csm.rst section 6.1) took the
times below, one core each, its decks named by their cache keys there. On the
predriver and final driver alone (217 transistors) its DC over (in, x, PAD) at 21
points a node, one row a ``dc`` statement, took 262.7 s (224.7 s without reading
I_in), against 1037.8 s on the whole output path (385 transistors). The DC decks of
its two pairs took 9.4 s and 11.8 s; its four ramps of 1 ns a swing with 2 ns of
settling 38.6 to 41.5 s each, against 256.5 s and 262.0 s with 100 ps ramps and the
same settling, whose finer step set the cost; the sub-netlist's off-level DC 6.5 s
and ramp 8.9 s; the whole pad's operating point for the joining nets' levels 20.0 s.
Without the whole pad's off-level decks, which failed then (section 6.1 there), the
candidate's decks came to about 9 minutes on one core.

Since each sweep's plot is destroyed once printed (doc/csm.rst section 2), the same
DC over (in, x, PAD) took 96.1 s against 331.1 s the run before on the same decks
otherwise, beside one other ngspice run, and the pairs' DC decks 13.2 s and 12.6 s.
The whole pad's off-level line, its bias nodes free and swept at a tenth of the grid
step, took 152.6 s for its DC and 82.7 s for its ramp; the levels' operating point
38.7 s and the four ramps 47.1 to 57.6 s each in that session. The candidate's decks
at tt then come to 96.1 + 13.2 + 12.6 + 9.0 + 152.6 + 82.7 + 38.7 + 47.1 + 57.6 +
47.7 + 47.8 + 7.6 = 612.7 s, about 10.2 minutes on one core, for a structure whose
figures miss its bound; three corners on two jobs come to about 15 minutes for OUT to
PAD alone, so the plan's CSM line (12 minutes for three corners on two jobs) is not
confirmed. The latencies of decks/study_latency.sp took 132.5 s run again. The seven
segment decks that the additivity check reads (doc/csm.rst section 2) took 10.0 to
13.2 s each, 79.1 s in all, beside one other ngspice run, which brings the candidate's
decks to 691.8 s at tt, about 17 minutes for three corners on two jobs. The whole
pad's two lines that the additivity check holds against the segments took 62.7 s and
45.2 s more, 799.7 s in all at tt, about 20 minutes for three corners on two jobs.

8 Sub-netlists, KLU and the faults' builds
==========================================

The sub-netlist issue ran ``bash .ci/run`` in a fresh clone of commit bf18c63 with
an empty HOME, pinned to cores 0 and 1 while other cores of the machine compiled
and ran probes. It passed in 41 min 12 s (2472 s), and its steps took the wall times
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - step
     - wall time
     - content
   * - ``make test``
     - 2229 s
     - build, the NLDM sample and CSM decks at tt, and ctest
   * - of which ctest
     - 155 s
     - 38 of 38 tests passed
   * - signoff run (tt)
     - 243 s
     - arcs 112 s, logic 147 s, faults 94 s (checks run side by side)
   * - total
     - 2472 s
     - SIGNOFF OPEN, with only the 'tool:' logic row of the pad open

The pad's decks in that run took 365.3 s (OUT to PAD grid), 522.7 s (PAD to IN
grid), 372.3 s and 314.9 s (tied pins, two parts), 76.0 s (OE_N), the two PAD to IN
between decks and its 4 x 4 grid in two parts of 144.9 and 207.6 s. They ran about a
quarter slower than the same decks a few minutes before on the same machine
(doc/subnetlists.rst, section 7), so the machine was busier during the run.

signoff's three planted faults took 94 s, against 522 to 609 s at commit f55409f,
because each copy of the project now compiles through the compiler cache that
build/ carries (CMakeLists.txt), and only what the patch touches is compiled again.
A fault's build in a copy of the project, timed alone with ``negated_miller``, took
26 s from the main build's cache. No sub-netlist of the pad passed its proof, so
the pad's arcs still run on the whole pad (doc/subnetlists.rst).

9 The pad on its back-annotated netlist
=======================================

The switch issue ran the flow and signoff with the pad on its back-annotated
netlist (doc/pad_at_tt.rst, section 8), but not a whole ``bash .ci/run``, because
the measured steps already add up to more than the 60 minutes. The lines below are
the wall times of those runs on cores 0 and 1 of the development machine, with the
first decks taken as the two jobs would run them from an empty cache.

.. list-table::
   :header-rows: 1
   :widths: 44 16 40

   * - step
     - wall time
     - source
   * - build
     - about 5 min
     - the CI run of section 8
   * - extraction and back-annotation
     - 47 s
     - ``annotate_cell`` from an empty build/extracted
   * - inverter, NLDM and CSM
     - about 5 min
     - the flow run
   * - pad first decks: two grids, two tied-pin parts, OE_N
     - about 925 s
     - decks of 614.2, 454.9, 364.8, 311.2 and 88.0 s on two jobs
   * - OUT to PAD refinement, two rounds
     - 1057 s
     - the flow run, timing-only decks
   * - PAD to IN refinement, one round
     - 859 s
     - the flow run, timing-only decks
   * - ctest
     - about 155 s
     - the CI run of section 8
   * - signoff run (tt), ``step_ns = 20``
     - 1067 s
     - arcs 773 s, logic 143 s, faults 292 s, side by side
   * - total
     - about 77 min
     - against the 60 allowed

A pad deck spends about 55 s before its first transient: ngspice reported 10.8 s
to load the netlist and models and 42.2 s to expand the pad's subcircuits and
parameters on the OUT to PAD chord deck, then about 40 s a point. The rounds of
refinement read timing only, so their decks now leave out the DC sweep and the
charge readings and wait the pad's 4 ns intrinsic delay instead of the 8 ns that
the annotated pad's input charge needs, which cut those decks by 12 % to 18 %
against the same decks with charge windows. No sub-netlist of the pad passes its
proof (doc/subnetlists.rst), so the pad's decks cannot be cut by the plan's own
means, and the switch stands on signoff/pending until the budget or the CI sample
is reviewed.

10 Transient solver
===================

The solver's tests add under a few seconds to ctest. The dense and sparse ladders
take most of it (about 1.5 s on one core), and the pi network's ngspice run about
0.1 s. The runs below were made on the development machine, one core each, to
compare the solver with ngspice at transistor level. The refused merged-gate model
of OUT to PAD (doc/csm.rst section 6.1), behind the threshold latency stage, played
a rising and a falling edge of the structure study (45.0 to 50.0 ns at a 1 ps step,
45034 to 50000 steps) in 0.35 to 0.73 s a run, its operating point found by the
pseudo-transient in 5 to 7 steps, against 47.5 s for one edge of the whole pad in
ngspice below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - run
     - simulated time
     - wall time
   * - solver, the inverter's table file into 2 pF, a rising and a falling 100 ps
       ramp at a 1 ps step (``flows/solve_edge.tcl``, doc/solver.rst section 6)
     - 60.3 ns
     - 0.29 s
   * - ngspice, the inverter at transistor level, same input and load, ``tran 1p``
       (decks/study/inverter_edge.sp)
     - 60.3 ns
     - 12.1 s from a copy outside the repository; 7.1 s for the committed deck at
       commit f7ce835
   * - ngspice, the whole plain pad, one rising OUT edge of 100 ps into 2 pF on
       PAD, the NLDM deck's ties and 10 ps step (decks/study/pad_out_edge.sp)
     - 6.5 ns
     - 67.5 s, of which 48.1 s parse, expansion and operating point, from a copy
       outside the repository; 47.5 s for the committed deck at commit f7ce835
       (PAD at half of VDDIO 2495.2 ps after OUT, slew 850.6 ps)

11 CSM structure study and additivity
=====================================

``bash .ci/run`` in a fresh clone of commit be4249c with an empty HOME, pinned to
cores 0 and 1 while no other ngspice run went on the machine, passed in 24 min 28 s
(1468 s). Its steps took the wall times listed below; the run stamps only these, so
the build, the NLDM sample and the inverter's CSM are one figure. The study decks
of doc/csm.rst sections 5 and 6.1 run outside CI (section 7).

.. list-table::
   :header-rows: 1
   :widths: 36 14 50

   * - step
     - wall time
     - content
   * - ``make test``
     - 1348 s
     - package check, build, the pad's extraction and back-annotation, the NLDM
       sample and the inverter's CSM at tt, and ctest
   * - of which ctest
     - 123.3 s
     - 43 of 43 tests passed
   * - signoff run (tt)
     - 120 s
     - arcs 46 s and logic 54 s side by side, then the four planted faults in
       65 s; SIGNOFF OPEN with only the pad's 'tool:' logic row open
   * - total
     - 1468 s
     - 24 min 28 s of the 60 minutes

The same run at commit 351ed7a, before the whole cell's additivity lines and the
fourth fault, took 1426 s (``make test`` 1264 s, ctest 122.4 s, signoff 162 s with
three faults in 76 s). About 35 minutes of the 60 remain for the parts still to
come.
