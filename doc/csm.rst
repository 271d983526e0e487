===========================
Current-source models (CSM)
===========================

1 Design
========

A model is a network of stages between an arc's input (``in``) and its output
(``out``). Every stage drives one node, the output or an internal node, with a
current read from a table over that node's own voltage and at most two fan-in
voltages, and it holds terminal charges on the nodes it couples to. The current of
a node is the sum over the stages that drive it, and every capacitive current is the
time derivative of a stored charge. The data model is src/csm/Model.h. Tables hold
one to three axes and are looked up multilinearly, with the edge value held outside
the grid (``CsmTable::at``).

The stages of an arc are described in its CELL.inst by the commands below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - command
     - meaning
   * - ``add_csm_arc -from A -to Y -points N``
     - the arc has a CSM whose tables take N points per axis (21 to 201)
   * - ``add_csm_node -from A -to Y -name x -spice NODE``
     - an internal node of the model at a SPICE node of the cell
   * - ``add_csm_input -from A -to Y -spice {NODE ...} -rails {LOW HIGH}``
     - the model's in is held at these SPICE nodes inside the cell, held together
       as one, and the arc's input pin is tied at its low rail
   * - ``add_csm_stage -from A -to Y -node out -fan_in {in}``
     - a stage on ``out`` or an internal node, with one or two fan-in nodes
   * - ``add_csm_node ... -off {RAIL ...}``
     - the rail at which each SPICE node of the internal node turns its output
       segment off; the output stage is then split at those levels (section 2)
   * - ``add_csm_subnet -from A -to Y -keep {PLACEMENT ...}``
     - the stage decks run on the cell with only these placements kept, each
       joining net held at its level in the whole cell's operating point
   * - ``add_csm_hold -from A -to Y -spice {NODE ...}``
     - SPICE nodes that the arc's decks hold at their level in the whole cell's
       operating point, all but the whole cell's off-level pair of a sub-netlist
       arc; a node held so is no node of the model

``cupring flows/characterise_csm.tcl ?CORNER? ?CELL_LIST?`` extracts every described
arc and writes build/models/CORNER/CELL.FROM-TO.csm.json, which ``make lib`` runs
after the NLDM flow. The file holds the tables with their axes and units, the nodes
and fan-ins, the latency stage, the thresholds and swings, what each stored charge
stands for, each rail's DC current and terminal charge (``supplies``, section 2), and
the cache key of every run it came from. Its reader
(src/csm/ModelFile.cpp) refuses a missing or garbled field by name, and the writer
applies the same checks, so a file that could not be read back is never written.

2 Decks
=======

Currents come from decks/csm_dc.sp. Every node of the model is forced by its own
source, and each axis runs 10 % of the swing beyond both rails. The fastest axis is
swept by one ``dc`` statement a row and the others are set by ``alter``, so the
netlist is parsed once, each row starts from its own operating point, and each row
runs upward and then downward. Architecture 3.2 sweeps two axes by one ``dc``
statement; there each row after the first starts from the far end of the one before,
and on the output path of the pad (section 6) such a start failed every stepping
that ngspice has, where the same row started from its own operating point converged
(21 rows of 21 points in under 45 s). The branch current of each read
source, which is the current the circuit drives into that node, is printed and read
back from the listing; ngspice's notes go to a file of their own, so they never
split a printed line. Each sweep's plot is destroyed once printed: kept, the 882
sweeps of PAD to IN's whole-pad deck (section 5) held every node of the pad and grew
past the development machine's 23 GB at sweep 690, where the run was killed. A deck
may sweep its fastest axis at a fraction of the grid step and read it at the grid
points (``CsmDcRequest::substeps``, 1 to 100); the off-level lines of the output do,
at a tenth (section 6.1). A point that ngspice reaches only by its transient
operating point is read as any other, and that state need not be the DC one: in a
trial on the whole pad with NBIAS and PBIAS held, the first point of a downward line,
reached so, read -7.08 uA at PAD = 3.63 V where a sweep reaching it by continuation
read -72.7 nA. Such a point is caught by the sweep-direction check only where the
other direction reaches it by continuation; no check refuses it by itself, and the
extraction's log names each deck that holds such points and their count
(``transient_operating_points`` in src/spice/Runner.h). The merged gate's stage DC
over (in, x, PAD) holds one (section 6.1).

Capacitances come from decks/csm_ramp.sp. One node is ramped across its grid at a
fixed rate at every level of the other, all in one transient, and the ramp runs 5 %
of its span past the grid at both ends so that no sample falls on a corner. The
capacitance of a matrix column is C = -(I - I_dc) / rate, with I_dc from the upward
DC table at the same voltages. Ramping ``in`` gives C_ii and C_oi and ramping
``out`` gives C_oo and C_io. The terminal charges Q_in and Q_out are integrated from
the matrix by the trapezoidal rule along two paths, zero at the grid's first corner.
The ramps run in 100 ps across the swing, with 50 ps of settling after each step of
the held node.

Two structures are extracted. One stage on ``out`` from ``in`` takes one DC deck
over (out, in) and the ramps of (in, out). One internal node x, with a stage on x
from {in, out} and a stage on ``out`` from {in, x}, takes one DC deck over (in, x,
out) for both stage currents, and the matrices of (in, out) with x at its low rail
and of (x, out) with ``in`` at its low rail, each with a DC deck of its pair for the
subtraction. Q_in comes from the first matrix, Q_x and Q_out from the second.
Other structures are refused as not built.

A one-stage model also reads every supply and ground rail's source: its branch
current in the DC deck, over the stage's own axes, and in both ramps, from which
the rail's terminal charge over (in, out) is integrated along the same two paths as
Q_in and Q_out and checked the same way. The file stores them as ``supplies``, the
current being the one the circuit drives into the rail's source (negative where the
rail feeds the cell) and the charge the one the cell holds on the rail, zero at the
grid's first corner. Where no tie or held input's source takes charge as well, the
terminals' charges must then sum to their zero at every point (section 3). Models
with an internal node hold no rails yet (``"supplies": []``, signoff/pending).

When the internal node names the off level of each of its SPICE nodes
(``-off``), the output stage is split as architecture 3.2 stores it: a stage on
``out`` with no fan-in holds I_o,0(Vout) and Q_out,0(Vout) of the whole cell with
every node of x at its off level, and the stage on ``out`` from {in, x} holds the
increase over the stage decks' own off level, so nothing on the output is counted
twice. The off level takes one DC sweep of ``out`` and one ramp of ``out`` on each
netlist, the ramp's held axis being one group of x's nodes at its one level, and
``in`` held at its low rail. With ``add_csm_subnet`` the stage decks run
on the sub-netlist written by src/netlist/Subnet.cpp; its joining nets are held at
their levels in an operating point of the whole cell (decks/csm_levels.sp) with the
arc's ties and its input pin low, the same ties that architecture 2.5 names. The
off-level pair of the whole cell then comes from the whole cell, and every other
table from the sub-netlist. A v() in a B source is no terminal to the sub-netlist
planner, so a net that only a behavioural source reads is not held; every net of
the pad's output path reaches a transistor. The same operating point gives the
level of each node of ``add_csm_hold``, and every deck of the arc, on either
netlist, holds it there by a source of its own (``vf_h1`` and on), except the whole
cell's off-level pair beside a sub-netlist. Those decks force every node of x at
its off level, so a held node ahead of them changes no current on the output, and
held, the pad's NBIAS and PBIAS cut nodes of their bias chains off every DC path:
the whole pad's operating point at PAD = -0.33 V then failed gmin and source
stepping and the transient operating point, and with them free it converges
(section 6.1).

Each SPICE node of a split x is a segment of the output stage. For each, one DC deck
on the stage decks' circuit sweeps (that node, ``out``) with every other node of x
at its off level and ``in`` at its low rail; less the stage decks' own off level,
it is that segment's increment. The increments are not stored, for the model has
one node x, but the additivity check holds the stage's own current, read at ``in``'s
low rail with all of x's nodes at one voltage, against the off level plus the sum
of the increments at every (x, out) of the grid (section 3). Beside a sub-netlist the
sum is also held against the whole cell, as architecture 4.2 asks: two lines of
``out`` on the whole cell, with x's nodes together at the grid levels next inside
x's rails, so that one side's segments are on, the held nodes free as in the whole
cell's off level and the line at a tenth of the grid step, against the whole cell's
off level plus the sub-netlist's increments at that level. Between the rails the
whole cell is not swept over x.

3 Fit checks
============

A model is refused when a check below fails, and the error names the check, the
table and the worst point. The limits are the constants of src/csm/Checks.h.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - check
     - rule
   * - sweep direction
     - upward and downward sweeps agree within 1 % of the larger value or 1 uA
   * - monotonicity
     - the DC output current, with every internal node at its equilibrium, is
       monotone in Vin at every output grid voltage between the output rails; a
       step against a row may not exceed 1 % of its span or 1 uA
   * - sign
     - at each input rail, the output current drives toward the rail the arc ends
       at, by more than 1 uA, wherever Vout lies at least 10 % of the swing from it
   * - charge paths
     - the two paths of each stored charge agree within 2 % or 0.1 fC
   * - additivity
     - a whole equals its off-level table plus the increments of the segments that
       are on, within 2 % (1 uA or 0.1 fC at least)
   * - charge sum
     - where the charges of every terminal are recorded (in, out and each rail, no
       tie or held input), they sum to zero at every point within 2 % of the largest
       of them or 0.1 fC; a rail's charge paths are checked as Q_in's

The architecture asks for monotonicity at every Vout. Beyond an output rail the
device to that rail conducts backward, so the current is not monotone there. On the
inverter at tt, at Vout = -0.18 V, the current into Y rises from 112.4 uA to
133.3 uA as A goes from 0.99 V to 1.08 V, through the NMOS with Y as its source.
The check therefore runs between the rails. Additivity runs on every split output,
the pad's OUT to PAD among them (section 6.1). The playback check needs the ngspice
subcircuit, and comes with it.

4 The inverter at tt
====================

sky130_fd_sc_hd__inv_2 A to Y is one stage on ``out`` with fan-in ``in``, on 25
points per axis from -0.18 V to 1.98 V. Its run of ``cupring
flows/characterise_csm.tcl tt`` (working tree after commit 1b35c6a, cores 0 and 1 of
the development machine, empty cache for these decks) met every check that applies
and gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - figure
     - value
   * - DC deck, 25 x 25 up and down
     - 6.4 s
   * - ramp decks of in and of out
     - 7.8 s and 7.0 s
   * - Q_in from (0, 1.8 V) to (1.8 V, 0) over the swing
     - 4.110 fF
   * - NLDM deck of A, charge over swing on a rising input
     - 4.113 fF
   * - Q_in over the swing at Vout = 0 and at Vout = 1.8 V
     - 3.403 fF and 3.491 fF

The input charge of the model agrees with the NLDM deck's own measurement of A,
made by a separate transient of the whole inverter, within 0.1 %.

With its rails read (``cupring flows/characterise_csm.tcl tt config/cells.ci`` at
the commit that adds them, one core, DC 6.4 s and ramps 13.1 s and 13.7 s), the
model holds VPWR, VPB, VGND and VNB. Their DC currents run from -339 uA to 94 uA
(VPWR) and from -274 uA to 716 uA (VGND) over the grid, and their charges up to
1.42 fC, 2.08 fC, 1.61 fC and 1.10 fC. The charges of all six terminals sum to at
most 2.3e-21 C at any grid point, against 7.42 fC for the largest terminal charge:
the ramps conserve charge to the solver's precision, a check independent of the
two-path one.

5 PAD to IN at tt, a study
==========================

PAD to IN is described as one internal node, in_b of the Schmitt input buffer
(``xdut.xipath_q0.xi106.xbuf_q0.in_b``, swinging between VSSD and VDDIO_Q), with a
stage on in_b from {in, out} and a stage on IN from {in, in_b}, on 21 points per axis
(config/study/sky130_fd_io__top_gpiov2.csm.inst). ``cupring flows/study_csm.tcl
sky130_fd_io__top_gpiov2 config/study/sky130_fd_io__top_gpiov2.csm.inst`` ran it on
the whole pad (working tree after commit 1b35c6a, cores 0 and 1). Its decks took the
wall times listed below.

.. list-table::
   :header-rows: 1
   :widths: 56 14 30

   * - deck
     - wall time
     - content
   * - DC over (in, in_b, out)
     - 719.8 s
     - 21 x 21 x 21, up and down
   * - DC over (in, out), in_b at 0 V
     - 118.1 s
     - 21 x 21, up and down
   * - ramp of in against out
     - 215.2 s
     - 21 ramps in one transient
   * - ramp of out against in
     - 249.9 s
     - 21 ramps in one transient

Both stage currents met the sweep-direction check, so neither the level shifters
nor the Schmitt feedback left a hidden state once in_b was forced. The model was
refused by the charge-path check of Q_in: at PAD = -0.132 V and IN = 1.872 V the two
paths give 32.1 fC and 167.6 fC, apart by 135.5 fC against a limit of 3.4 fC. Below
VSSD the pad's ESD diodes conduct, and the steady current then far exceeds the
capacitive current that the ramp adds, so small differences between the DC and the
transient currents enter the matrix. The (in_b, out) decks did not run, because the
extraction stopped then at the first failed check. The four decks alone took 21.7
minutes, which does not fit beside CI's other steps, so the arc runs outside CI.

The description now ramps 1 ns a swing and lets each row settle 2 ns, as OUT to
PAD's candidate does (section 6.1), and the extraction goes on past a failed check.
Run again so (``cupring flows/study_csm.tcl sky130_fd_io__top_gpiov2
config/study/sky130_fd_io__top_gpiov2.csm.inst`` at this stop's commits, one core,
beside one other ngspice run most of the time), its decks took the wall times below.

.. list-table::
   :header-rows: 1
   :widths: 56 14 30

   * - deck
     - wall time
     - content
   * - DC over (in, in_b, out)
     - 2067.3 s
     - 21 x 21 x 21, up and down, one row a ``dc`` statement
   * - DC over (in, out), in_b at 0 V
     - 153.2 s
     - 21 x 21, up and down
   * - ramps of in and of out against each other
     - 369.7 s and 370.0 s
     - 21 ramps in one transient each
   * - DC over (in_b, out), in at 0 V
     - 186.4 s
     - 21 x 21, up and down
   * - ramps of in_b and of out against each other
     - 453.9 s and 421.7 s
     - 21 ramps in one transient each

The three-node DC took almost three times as long as at commit 1b35c6a, each of its
441 rows being one ``dc`` statement from its own operating point (section 2); its
first run at this stop, which kept every sweep's plot, was killed at sweep 690 when
it outgrew the machine's memory. Q_in now meets its charge-path check: the earlier
miss at the second grid level came from rows that started unsettled. Both stage
currents meet the sweep-direction check again. The model is refused by three checks:

- charge paths of Q_in_b, 57.7 fC against 66.9 fC at in_b = 0.66 V, out = 0.036 V,
  limit 1.34 fC;
- charge paths of Q_out against in_b, -23.1 fC against 15.5 fC at in_b = 1.254 V,
  out = 1.98 V, limit 0.46 fC, where the charge is near zero;
- output monotonicity: at in = 1.452 V, out = 0.036 V the current into in_b falls
  through zero twice over in_b's grid, so the check finds no single equilibrium. The
  Schmitt buffer holds either state there, which the model is meant to keep in its
  own dynamics (architecture 3.1); the check, which takes one equilibrium of every
  internal node (DR-11), cannot judge such a node, and that is raised for review.

The refused model is written to build/study/tt for a study, and the arc stands on
signoff/pending with these figures. Its decks took 67 minutes of one core
(4022.2 s in all), so the arc runs outside CI.

6 Structure study of OUT to PAD
===============================

The study compares candidate structures of OUT to PAD, played in the solver
(doc/solver.rst), with the whole pad at transistor level at the corners of the tt
sample grid. The references are the NLDM flow's own grid deck of OUT to PAD on the
plain netlist (slews 0.01 and 1.5 ns, external loads 0.009995 and 14.462485 pF, both
edges), listed below from build/trial/lib of ``make lib`` at commit 39a4990.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - slew (ns)
     - load (pF)
     - rise (ps)
     - fall (ps)
     - rise slew (ps)
     - fall slew (ps)
   * - 0.01
     - 0.009995
     - 1776.5
     - 1828.5
     - 593.7
     - 513.0
   * - 0.01
     - 14.462485
     - 3524.4
     - 3908.0
     - 1618.7
     - 2212.1
   * - 1.5
     - 0.009995
     - 2030.6
     - 2351.2
     - 593.7
     - 513.1
   * - 1.5
     - 14.462485
     - 3780.1
     - 4431.1
     - 1618.7
     - 2211.9

The first candidate holds the gates of every active segment, PU_H_N[3:1] and
PD_H[4:1], together as one node x (config/study/sky130_fd_io__top_gpiov2.merged_gate.inst).
Both gate sets fall on a rising PAD, so one voltage between VSSIO and VDDIO moves them
the same way. Nodes held together hang by 0 V sources from the node of one force
source, whose current is then the sum of theirs (``force_lines`` in
src/deck/CsmDcDeck.h). ``cupring flows/study_csm.tcl sky130_fd_io__top_gpiov2
config/study/sky130_fd_io__top_gpiov2.merged_gate.inst`` extracts it on the whole pad,
and ``cupring flows/study_structure.tcl MODEL ?LISTING?`` plays a table file at the
four corners.

The level shifter and the cross-coupled latch at the head of the output path hold
the edge before any gate moves. decks/study_latency.sp measured, on the plain pad
with 2.345205 pF on PAD, the delay from OUT at half its swing to each latch output at
half of VDDIO (run at commit 61a12af, 173.0 s on one core). The latch
output that turns a segment off moves first and the one that turns a segment on
follows about 0.7 ns later, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - slew (ns)
     - rise, off side DRVLO_H_N (ps)
     - rise, on side DRVHI_H (ps)
     - fall, off side DRVHI_H (ps)
     - fall, on side DRVLO_H_N (ps)
   * - 0.01
     - 671.4
     - 1343.4
     - 673.8
     - 1314.7
   * - 0.76
     - 857.9
     - 1527.3
     - 989.0
     - 1624.3
   * - 1.5
     - 928.9
     - 1597.5
     - 1197.7
     - 1836.7

A quasi-static table follows OUT with no such delay, so the study plays each model
once as it is and once behind a latency stage fitted to the six on-side latencies
(``flows/study_structure.tcl`` with the listing of decks/study_latency.sp). The
latencies grow with the slew by about a tenth of the ramp on a rise and a fifth on a
fall, as if the latch turned when OUT passed a threshold above half its swing on a
rise and below it on a fall. The stage of flows/lib/latency.tcl
(``fit_threshold_latency``, ``write_threshold_latency``) is that: its node turns
toward the rail past the threshold that its own side selects, with a time constant
each way, so that a rise lags by (th_rise - 0.5) T + tau_rise ln 2 behind a ramp of
length T, and a fall by (0.5 - th_fall) T + tau_fall ln 2. Fitted by least squares a
line an edge to the latencies above (the listing of the run at commit f7ce835), it
gives the figures below against the RC lag of the first study, which grows by less
than the latencies with the slew.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - figure
     - threshold stage
     - RC lag
   * - thresholds of OUT's swing, rise and fall
     - 0.6024 and 0.2897
     - 0.5 and 0.5
   * - time constants, rise and fall
     - 1962.4 ps and 1914.1 ps
     - 2145.0 ps
   * - rms error over the six latencies
     - 24.3 ps
     - 138.2 ps

The merged-gate extraction was run by ``cupring flows/study_csm.tcl
sky130_fd_io__top_gpiov2 config/study/sky130_fd_io__top_gpiov2.merged_gate.inst`` at
commit 39a4990 with the forcing of commit 61a12af, on one core. Its DC deck over (in,
x, out) ran 20 of its 42 sweeps of 441 points in 35 minutes, about 240 ms a point
against 39 ms in PAD to IN's deck, with dynamic gmin stepping at 650 points. In the
21st sweep, at OUT = 0.9 V, one point failed dynamic and true gmin stepping and source
stepping, and ngspice's transient operating point had run for 13 minutes when the run
was stopped, 48 minutes after it started. No table file was written, so no structure
was played and none is kept.

With only the gates held, the level shifter and the cross-coupled latch of the
output path stay in the DC path, and with OUT half-way between its rails the latch
has no single DC state. The next candidate therefore holds the latch outputs
(DRVHI_H and DRVLO_H_N) as the predriver's input in the DC and ramp decks and feeds
them from the latency stage, as architecture 3.3 has the stages fed by the level
shifter take V_L as their input. ``add_csm_input`` holds a model's in at such nodes
and ties the arc's input pin low, and
config/study/sky130_fd_io__top_gpiov2.merged_gate_latched.inst describes that
candidate, which ``flows/study_structure.tcl`` plays behind the latency stage with
OUT's swing mapped onto the latch's (PIN_SWING ``"0 1.8"``). Its whole-pad DC deck
was started at commit 8ed910b and ran 2 of its 42 sweeps in 9 minutes, with dynamic
gmin stepping at 66 of their 882 points and one point reached only by ngspice's
transient operating point, so the deck would have taken close to three hours on one
core. It was stopped,
and the candidate has no figures either. The whole pad is the wrong netlist for these
tables: architecture 3.2 extracts the predriver stages on the output path alone.

6.1 The merged gate on the output path
--------------------------------------

config/study/sky130_fd_io__top_gpiov2.merged_gate_opath.inst describes the same
candidate with its stage decks on a sub-netlist (``add_csm_subnet``), its output split
at the segments' off levels (``-off``: PU_H_N[3:1] off at VDDIO, PD_H[4:1] at VSSIO)
so that I_o,0 and Q_out,0 come from the whole pad, and NBIAS and PBIAS held
(``add_csm_hold``). ``cupring flows/study_csm.tcl sky130_fd_io__top_gpiov2
config/study/sky130_fd_io__top_gpiov2.merged_gate_opath.inst`` ran it at tt, one
core, in the steps listed below; each deck is named by the first twelve digits of its
cache key, so that a run can be found again. The runs were made at this issue's
commits f7ce835 to the one that adds this section.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - step
     - outcome
   * - stage decks on Xopath_q0 (385 of 1009 transistors), NBIAS and PBIAS free,
       two axes a ``dc`` statement
     - DC (1e22c1b17ce0): the first row at the second level of in, which starts
       where the row before ended, failed dynamic and true gmin stepping and source
       stepping, and ngspice's transient operating point ran for over 4 minutes;
       stopped. Rows were then made one ``dc`` statement each (section 2)
   * - the same, one row a ``dc`` statement
     - DC (ec0a71c47608): stopped in the transient operating point at in = -0.132
       V. The operating point at in = -0.132 V, x = -0.132 V, out = -0.33 V alone
       failed within 100 s, and converged in 14.8 s with NBIAS and PBIAS forced.
       The pad's own operating point holds NBIAS at 18.8 nV and PBIAS at 3.300 V
       with OUT low, and 1.08 uV and 3.300 V with OUT high: their disabled levels,
       at which the candidate now holds them
   * - NBIAS and PBIAS held, stage decks on Xopath_q0
     - DC (7797f259602d) 1037.8 s, four points reached only by the transient
       operating point; refused by the charge paths of Q_in, 0.646 pC against
       1.570 pC at in = 1.848 V, out = 3.63 V: the level shifter and latch ahead of
       the held input take milliamperes from its source and stay in the ramps
   * - stage decks on the predriver and final driver alone (Xopath_q0/Xodrvr_q0,
       Xopath_q0/Xopath_q0/Xpredrvr_q0, 217 transistors), the latch outputs forced
       as joining nets (``SubnetRequest::forced``)
     - DC (218058d55b58) 262.7 s; refused by the sweep direction of I_in, -1.466
       uA upward against 9.5 pA downward at in = 0.066 V, x = -0.132 V, out = -0.33
       V. No table of the model uses that current: the two-stage DC no longer reads
       it, and the DC decks of each pair, whose currents are the capacitances' DC
       parts, are checked up against down instead (DC rerun 224.7 s)
   * - ramps of 100 ps a swing, 50 ps settling
     - refused by the charge paths of Q_in, 30.88 fC against 35.60 fC at in =
       -0.132 V, out = 2.046 V, limit 0.71 fC
   * - ramps of 1 ns, 50 ps settling
     - Q_in 19.04 fC against 39.73 fC at in = -0.132 V, out = -0.132 V. After the
       ramped node returns, 50 ps leave the predriver unsettled: the first sample
       of the first row reads -0.673 mA and that of every later row -0.070 mA
   * - ramps of 100 ps, 2 ns settling (``add_csm_arc -settle_time``)
     - Q_in 68.79 fC against 70.76 fC at in = 0.066 V, out = 3.63 V, limit 1.42
       fC; the two ramps of in and out took 256.5 s and 262.0 s
   * - ramps of 1 ns, 2 ns settling (``-ramp_time 1e-9``), the candidate as
       committed
     - Q_in meets its check. Q_x: 18.19 fC against 17.41 fC at x = 0.066 V, out =
       2.046 V, limit 0.36 fC. There Q_x is the small difference of terms near 0.4
       pC (C_xx 874 fF and C_xo -175 fF); the check takes 2 % of the local charge.
       Ramps 38.6 to 41.5 s each; the sub-netlist's off-level DC 6.5 s and ramp
       8.9 s
   * - the whole pad's off level: DC of out with in, the gates and the bias nodes
       held
     - (028e68a8a0a8): the operating point of the upward sweep's first point,
       out = -0.33 V, failed gmin and source stepping and ngspice's transient
       operating point ("Timestep too small"); the downward sweep, which the
       listing holds, reached -0.33 V by continuation (0.533 uA). An earlier
       reading of that listing had it the other way round. With the latch outputs
       left free the first point already went to the transient operating point for
       over 6 minutes (a04145b77317), stopped
   * - the same operating point alone, one ngspice run each
     - with NBIAS and PBIAS held it fails as in the sweep (91.5 s); with them free
       it converges by true gmin stepping (63.1 s) and gives 0.53298 uA, against
       0.53301 uA at the end of the held downward sweep. Held, they leave nodes of
       their bias chains on no DC path (one reads -3e-57 V). The whole cell's
       off-level decks now leave the held nodes free (section 2)
   * - the whole pad's off level, bias nodes free, at the grid step
     - (ae82a6839168): the upward sweep lost Newton after its first point and
       ran ngspice's transient operating point for over 8 minutes; stopped
   * - the same upward sweep at a tenth of the grid step, one run
     - converged over all 201 points in 190.8 s, the input buffer switching at
       PAD = 1.927 V. The off-level lines now sweep at a tenth (section 2)
   * - the candidate on the decks of section 2 before the segment decks were
       added (one core)
     - levels 38.7 s; stage DC on the sub-netlist 96.1 s (331.1 s before plots
       were destroyed, section 2), the two pairs' DC 13.2 s and 12.6 s, the
       sub-netlist's off-level DC 9.0 s; the four ramps of the pairs (47.1, 57.6,
       47.7 and 47.8 s) and the sub-netlist's off-level ramp (7.6 s) from the
       run just before, whose decks were the same; the whole pad's off-level DC 152.6 s
       (830861253429) and ramp 82.7 s (6d07217ce0e0). Refused by two charge-path
       checks: Q_x as before, and Q_out against x, -1.91 fC against 4.80 fC at x
       = 1.65 V, out = 2.64 V against the 0.1 fC floor, where the increment's
       charge is near zero. Written to build/study/tt for the study
   * - the same with ramps of 2 ns (a copy of the description outside the
       project), one core
     - the four ramps of the pairs 39.8 to 47.5 s, the off-level ramps 10.8 s
       and 80.1 s; still refused by Q_x, 17.04 fC against 16.44 fC at x = 0.264
       V, out = 2.838 V, limit 0.34 fC, and by Q_out against x as before; the
       committed description keeps 1 ns
   * - the candidate as committed: the same decks from the cache and the seven
       segment decks (section 2), one core
     - segment decks 10.0 to 13.2 s each, 79.1 s in all. Refused as well by
       additivity: at x = 1.254 V, out = 2.838 V the stage's current is 0.253 mA
       and the off level plus the seven increments -0.064 mA, apart by 0.317 mA
       against 5.1 uA. The stage's current, read at in's low rail between two
       rows of its grid, moves by at most 19 uA between those rows (at x =
       -0.132 V, against 38 mA). Read again from the decks' listings for every
       x (by a script outside the project), the sum meets the check (at most 0.7
       of its limit) for x up to 0.858 V and from 2.442 V up, where only the
       pull-up or only the pull-down segments conduct, and misses it from 1.056
       to 2.244 V, by up to 62.6 times its limit, where both conduct at once. In
       the final driver (sky130_fd_io__gpiov2_odrvr_sub) the strong segments
       meet at PAD itself, but the strong-slow pair, PU_H_N[1] and PD_H[1],
       meet at strong_slow_pad and reach PAD through one resistor and 250 ohm,
       so their currents add up only while one of them is off; with its gates
       merged, the candidate forces that band, which the pad's own predriver
       avoids by turning one side off before it turns the other on
       (architecture 3.1)
   * - the whole pad against the segments (section 2), at this stop's last
       commit, one core
     - the whole pad's lines of PAD with x at 0.066 V and at 3.234 V, 62.7 s
       and 45.2 s: the whole pad's off level plus the seven increments of the
       sub-netlist meet the whole pad's current within 0.038 and 0.034 of the
       check's limit (32.296 mA against 32.272 mA, -70.671 mA against -70.624
       mA at the worst points, read again from the listings by a script
       outside the project), so the output path's increments carry over to the
       whole pad while one side is on

The refused model was played in the solver at the four corners of the sample grid
behind the threshold latency stage (``cupring flows/study_structure.tcl
build/study/tt/sky130_fd_io__top_gpiov2.OUT-PAD.refused.csm.json LISTING "0 1.8"``,
the listing of decks/study_latency.sp run again at this commit with the latencies
of section 6, 132.5 s on one core; the solver's four runs took 1.9 s). The solver's
Newton from 0 V with OUT low left the model's grid, where the slope is 0, and missed
its operating point; the pseudo-transient of doc/solver.rst section 2 finds it, and a
first run that instead started PAD low and x at its high rail, settling over the
15 ns before the first edge, gave the same figures. They and their errors against
the references of section 6 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 19 19 19 19

   * - slew (ns)
     - load (pF)
     - rise (ps)
     - fall (ps)
     - rise slew (ps)
     - fall slew (ps)
   * - 0.01
     - 0.009995
     - 2110.5 (+18.8 %)
     - 2481.1 (+35.7 %)
     - 156.4 (-73.7 %)
     - 182.3 (-64.5 %)
   * - 0.01
     - 14.462485
     - 2880.0 (-18.3 %)
     - 3018.7 (-22.8 %)
     - 1133.5 (-30.0 %)
     - 583.9 (-73.6 %)
   * - 1.5
     - 0.009995
     - 2364.8 (+16.5 %)
     - 3003.9 (+27.8 %)
     - 156.4 (-73.7 %)
     - 182.3 (-64.5 %)
   * - 1.5
     - 14.462485
     - 3134.4 (-17.1 %)
     - 3541.5 (-20.1 %)
     - 1133.5 (-30.0 %)
     - 583.9 (-73.6 %)

The merged gate's worst delay error is +35.7 % (fall, 0.01 ns, 0.009995 pF) and its
worst slew error -73.7 % (rise, small load), far outside the specification's 5 % or
2 ps. PAD moves too fast at the small load and too slowly to start: all seven
segments turn on together once the latency stage has passed its threshold, where the
pad turns PU_H_N[1] to [3] on over 1.5 ns in order (architecture 3.1). The model is
also one that the fit checks refuse, so these figures judge the structure with that
caveat. It is the only structure with figures, and so the one kept for now; the
arc's miss stands on signoff/pending with these figures. The structures with one
node per segment and with NBIAS and PBIAS as model nodes need more internal nodes
than the extraction handles, and the charge-path limit at points where a charge is
the small difference of large terms is raised for review.

7 Tests
=======

The tests below run on made-up circuits in tests/cases/csm.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - test
     - what it holds
   * - test_csm_dc
     - a resistor network over one, two and three swept nodes matches Ohm's law
       within 1 pA; a Schmitt trigger fails the sweep-direction check and a plain
       inverter passes it; a two-segment driver's increments of 1 and 3 kohm add
       up to its whole current in either order and fail when one is counted twice;
       garbled listings fail
   * - test_csm_dc (held together)
     - nodes A and B held by one force source read the sum of their currents,
       (VC - V)(1/2k + 1/4k), within 1 pA; the deck lines of one and of several
       held nodes, and a node list that names none refused
   * - test_csm_extract (split output)
     - a made-up segmented driver (tests/cases/csm/split_output.*) with its stage
       decks on Xdrv alone: the whole cell's off-level current and charge, the
       increment over Xdrv's off level, the x stage and Q_in match the circuit
       within 1 nA and 1 %, the bias net behind the removed Xrest is held at its
       0.6 V, and the off-level decks hold the two gate groups at 1.8 V and 0 V;
       ``-off`` of the wrong count or rail and ``add_csm_subnet`` twice, empty or
       before ``add_csm_arc`` fail
   * - test_csm_extract (rails)
     - a made-up one-stage cell fed from VPWR (tests/cases/csm/supplied.*): the
       current driven into VPWR's source, -(1.8 - Vin - Vout) / 2k, within 1 nA, no
       DC current into VGND, and the rails' charges, -2 fF a volt of in and -3 fF a
       volt of out on VPWR and -1 fF a volt of out on VGND, within 1 %, as the
       circuit's equations give them; the file reads them back
   * - test_csm_checks (charge sum)
     - a sum just inside and just past 2 % of the largest charge and the 0.1 fC
       floor, with the terminals in both orders; the worse of two failing points in
       both orders; one table, tables on other grids or a value not finite refused
   * - test_csm_file (rails)
     - the rails' round trip, and a missing, empty, repeated or garbled rail field
       refused at its field
   * - test_csm_extract (held node, refusal)
     - a node of the predriver held at its operating-point level, 1.8 V, in all 11
       decks of the arc; the model then no longer follows in and is refused by the
       output sign check, the refusal holding that one failure and the whole model
       of three stages; ``-ramp_time`` 200 ps and ``-settle_time`` 60 ps place x's
       ramp as its closed form gives; either time just outside 10 ps to 10 ns and
       ``add_csm_hold`` empty or twice fail at their line; a sub-netlist without
       off levels, or without a folder, is refused before any deck runs
   * - test_subnet (forced)
     - a joining net that the deck forces is neither held nor taken for a floating
       net, and the written file says it is forced
   * - test_csm_dc (levels)
     - the operating point of the resistor network puts the free node at 0.54 V
       within 1 nV; a missing level names its node; an empty node list or a node
       of two words is refused
   * - test_csm_ramp (one level)
     - a held axis of one level is ramped; a held axis of none and a ramped axis
       of one point are refused
   * - test_csm_extract (held input)
     - a made-up cell whose model holds its in at the internal node x gives its
       output current within 1 nA and its charges within 1 %, the deck holds x
       and ties A low, and add_csm_input twice, empty or without rails fails
   * - latency_fit
     - the RC lag's half crossing against a step (tau ln 2), a long ramp and the
       closed form by hand; latencies made from a known tau fitted back within
       0.5 ps; two unequal latencies in both orders fit the same; a missing or
       garbled listing value refused. The threshold stage: latencies computed in
       closed form from thresholds 0.6 and 0.3 and time constants 1.9 and 1.8 ns fitted back
       exactly in either order, the rms of one moved latency against its closed
       form, each threshold just inside and just past its limit (the swing, the
       fall below the rise), a time constant not positive, one ramp an edge and
       garbled points refused, and the written stage played in the solver within 2
       ps of the made latencies on both edges at three ramps
   * - test_csm_ramp
     - a linear two-node circuit gives C_nn 30 fF, C_no and C_on -20 fF and C_oo
       50 fF within 1 %, after its 10 kohm DC current is taken off
   * - test_csm_extract
     - a made-up one-stage inverter gives its current within 1 nA and its charges
       within 1 % of 10 fF and 14 fF, and reads back from its file; a made-up
       two-stage inverter gives both stage currents and Q_in, Q_x and Q_out the
       same way; a Schmitt cell is refused; garbled CSM descriptions fail at
       their line
   * - test_csm_extract (segments)
     - on the split output, one DC deck a segment with the other at its off level,
       whose increments add up to the stage's current and to the whole cell's
       lines at x = 0.036 V and 1.764 V; the same cell with both segments behind
       one shared 1 kohm (tests/cases/csm/split_shared.*) refused by both
       additivity checks and no other; with its bias made from Y on the whole cell and held on the
       sub-netlist (tests/cases/csm/split_coupled.*), refused by the whole cell's
       additivity alone, at x = 1.764 V
   * - test_csm_extract (hidden state of a pair)
     - the two-stage inverter with a keeper on A
       (tests/cases/csm/two_stage_keeper.*),
       whose stage currents are single-valued and whose current into A is not,
       is refused by the sweep direction of I_in in the DC deck of the pair (in,
       out), and by no check of the stage currents
   * - test_csm_checks
     - every check just inside and just past its limit, worst points in both
       orders, garbled inputs, a two-segment additivity case with one increment
       counted twice
   * - test_csm_table, test_csm_file
     - the lookup off the grid, in the last interval and beyond both edges on a
       table whose corners all differ; the file's round trip and each refusal

The planted fault tests/faults/negated_miller.patch negates the cross terms C_no and
C_on before the charges are integrated. It is caught by
``CsmExtract.OneStageMatchesItsCircuit``, whose Q_in and Q_out then miss the made-up
circuit's charges. The planted fault tests/faults/segment_counted_twice.patch counts
the first segment's increment twice in the sum that the additivity check holds
against a split output's stage current; ``CsmExtract.SplitOutputOnItsSubnet`` then
fails, the made-up driver being refused by additivity (a sum of 0.341 mA against 53.4
uA at x = 0.9 V, out = 1.224 V, in a run of the patched copy).

8 Not built
===========

OUT to PAD needs a model that meets the charge-path and additivity checks, a
structure within the specification's 5 % or 2 ps (the merged gate misses by +35.7 %
in delay and -73.7 % in slew, section 6.1), more internal nodes than the extraction
handles (the segment gates, NBIAS and PBIAS), the per-segment increments on the
final driver alone and stored as stages on their own gates, and the latency stage in
the model file; the off-level split with the whole pad's off level, the stage decks
on a sub-netlist, the held input and bias nodes, the segment decks with the
additivity check and the merged gate's figures are built. PAD to IN needs a model
that meets the charge-path checks of Q_in_b and Q_out, a monotonicity check that can
judge its bistable in_b, and decks that fit CI. Supply currents and
charges, the ss and ff corners, the ngspice subcircuit and the playback
check are not built either. Each stands on signoff/pending.
