=====================================
The pad on its extracted layout
=====================================

1 Design
========

The pad's tables are taken today from the prepared kit netlist
(doc/pad_netlist.rst), which has no junction capacitance (its transistors carry no
ad, as, pd or ps) and no wiring, and which misses the kit's pad tables by 25 to 30 %.
This study makes a C-only extraction of the kit's own layout a repeatable input,
measures it on the sample grid beside the plain netlist (candidate a), and writes
its capacitance and junction geometry back into the prepared hierarchical netlist
(candidate b, sections 6 to 9). It switches no netlist: the CI flow, the written
Liberty and signoff still use the plain prepared netlist, and section 10 gives the
recommendation that a design review decides on.

The extracted netlist is made by ``cupring flows/extract.tcl`` in three steps,
listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - step
     - what it does
     - writes
   * - schematic as drawn
     - ``write_schematic`` copies the kit netlist and applies
       config/sky130_fd_io__top_gpiov2.differences
     - build/schematic/sky130_fd_io__top_gpiov2.spice
   * - match and extraction
     - ``signoff extract signoff/extract.toml`` matches the kit layout (``.mag``)
       against that schematic and extracts it with ``parasitics = "c"``
     - build/extracted/sky130_fd_io__top_gpiov2.spice
   * - reduction and bins
     - ``reduce_capacitors`` drops zero capacitors and merges parallel ones;
       ``prepare_extracted`` points the out-of-bin ESD clamps to the widened model
     - build/netlist/extracted/sky130_fd_io__top_gpiov2.spice

None of these files is committed. The study grids are run by ``cupring
flows/study.tcl plain`` and ``cupring flows/study.tcl extracted``, which write
build/study/tt/sky130_fd_io__top_gpiov2.NETLIST.txt with every compared entry and
the histogram NETLIST.kit.csv and .png. The study runs outside CI.

2 Match of layout and schematic
===============================

signoff writes an extracted netlist only when its match with the schematic
passes. The match of the run of section 4 passed, with netgen reporting that the
circuits match uniquely. The schematic differs from the kit netlist by 65 listed
rows, each naming the device path, the drawn value and the kit's value. They fall
into the groups below.

.. list-table::
   :header-rows: 1
   :widths: 50 10 40

   * - difference
     - rows
     - cause
   * - the annular metal-1 short RI8 of ``Xggnfet6_q0`` and ``Xggnfet1_q0`` ends
       on a floating metal-1 stub
     - 2
     - the kit netlist ties that end back to VDDIO_Q, an edit its own file notes
   * - ESD clamp XI1 drawn 5.57 um wide
     - 2
     - the kit netlist gives 5.4 um
   * - metal-2 option links of the output driver (pull-down and pull-up) drawn
       0.65 um wide
     - 2
     - the kit netlist gives 0.26 um
   * - metal-1 shorts of the hold-disable block drawn 0.23 um by 0.025 or 0.01 um
     - 3
     - the kit netlist gives 1 um by 1 um
   * - metal-1 option links of the control level-shifter bank drawn 0.23 or
       0.26 um wide
     - 21
     - the kit netlist gives 0.66 um
   * - metal-1 option links of the output path (predriver and ``Xres_q0``) drawn
       0.23 to 2.5 um wide
     - 35
     - the kit netlist gives 0.66 um

The supply labels VDDIO, VSSA and VSSIO are drawn in pieces that the pad ring
joins, so signoff/extract.toml names them in ``joined``. An open metal-1 link is two
halves across a gap of about 0.2 um, and a half hangs off one net with nothing on
its far side, so the match cannot tell such halves on one net apart. Each was
therefore pinned to its link by pairing it with the half across the gap, from the
positions of Magic's nodes, and every link was found drawn with both halves the
same width. Four 2.01 um by 0.01 um metal-1 short markers of
``sky130_fd_io__res250only_small`` have both ends on one net and are dropped by the
match as shorted, so they need no row. With the row of one link removed, the match
fails on exactly that link's two resistors (0.66 um in the schematic against
0.23 um drawn), so an unlisted difference still fails. The only size left apart is
RS0<2> on metal 4 (12.37 um drawn against 12.35 um), inside signoff's 1 % tolerance.

signoff extract prints at most six differences, so the full list was read while
the match was worked out by calling signoff's own extraction functions from a
scratch script. This only read signoff, and nothing of it is part of the flow.

3 Preparation and reduction
===========================

signoff's extraction holds 11237 capacitors, none of 0 F. The reduction merges
parallel capacitors between the same two nets, in either order of the nodes, and
conserves the total exactly, because values are summed as integers of 1e-24 F. Its
figures for the run of section 4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - capacitors before and after
     - 11237 and 11095
   * - zero capacitors dropped
     - 0
   * - parallel capacitors merged
     - 142
   * - total capacitance before and after
     - 7729.7082 fF and 7729.7082 fF
   * - ESD clamps pointed to the widened model
     - 2 (w = 5.57 um, l = 0.6 um)

The capacitance on each signal net, to ground and to other nets together, read from
the reduced netlist, is 576.33 fF on PAD, 31.16 fF on OUT, 53.76 fF on IN,
18.46 fF on OE_N and 65.90 fF on IN_H.

4 Medians against the kit
=========================

Both netlists were run on the sample grid of doc/pad_at_tt.rst (3 x 3 per arc, the
index value placed as the external load, no refinement), with the same decks, by
``cupring flows/study.tcl`` at commit 8077d58. Each median covers all 36 delays and
slews of an arc. Under the index convention the kit is read at the own index value
(the own external load); under the physical convention it is read at the own
external load plus the kit's PAD capacitance of 1.117215 pF at tt, which is how the
kit's index reads. PAD to IN drives IN, so its two conventions coincide. No
compared entry lies outside the kit's index range. The plain netlist is held to
the 25 % bound and the extracted one to the 10 % bound for extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 18 18 16 16 32

   * - netlist
     - arc
     - index median
     - physical median
     - against its bound
   * - plain
     - OUT to PAD
     - 25.6 %
     - 28.2 %
     - misses 25 % under both
   * - plain
     - PAD to IN
     - 20.5 %
     - 20.5 %
     - meets 25 % on this grid (misses on the refined 4 x 4 table)
   * - extracted
     - OUT to PAD
     - 12.5 %
     - 7.1 %
     - misses 10 % under the index convention, meets it under the physical one
   * - extracted
     - PAD to IN
     - 7.3 %
     - 7.3 %
     - meets 10 %

The ranges of the errors per table are listed below for the extracted netlist. The
plain netlist is faster than the kit on every entry (OUT to PAD -8.4 % to -37.9 %,
PAD to IN -6.9 % to -66.9 %); the extracted netlist is slower on almost every entry.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - arc
     - table
     - index convention
     - physical convention
   * - OUT to PAD
     - cell_rise
     - +5.6 % to +17.4 %
     - +3.9 % to +7.0 %
   * - OUT to PAD
     - cell_fall
     - +7.0 % to +16.5 %
     - +5.8 % to +8.9 %
   * - OUT to PAD
     - rise_transition
     - +2.0 % to +14.5 %
     - -3.5 % to +8.2 %
   * - OUT to PAD
     - fall_transition
     - +6.9 % to +28.2 %
     - +5.2 % to +16.1 %
   * - PAD to IN
     - cell_rise
     - -1.3 % to +12.8 %
     - same
   * - PAD to IN
     - cell_fall
     - +4.7 % to +12.3 %
     - same
   * - PAD to IN
     - rise_transition
     - +9.9 % to +20.0 %
     - same
   * - PAD to IN
     - fall_transition
     - -7.3 % to +8.0 %
     - same

The extracted OUT to PAD arc misses under the index convention because the CI
grid places the kit's index values as external loads, so the own pad is loaded by
1.117 pF more than the kit entry it is read against; the errors shrink from +17 %
at 1.127 pF to +6 % at 15.58 pF as that offset loses weight. Under the convention
of the plan's load rule, the grid would take external loads of 0.01, 2.3452 and
14.4625 pF (the kit's index less its PAD capacitance) and write the index as that
load plus the written PAD capacitance. That grid was not run in this study.

5 Cost
======

The deck times of the grids, one ngspice process per table on a machine also
running compiles, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - grid deck (9 points)
     - plain
     - extracted
     - ratio
   * - OUT to PAD 3 x 3
     - 304.7 s
     - 1291.7 s
     - 4.2
   * - PAD to IN 3 x 3
     - 483.4 s
     - 2084.7 s
     - 4.3

The parse, set-up and operating point of each netlist were timed once, both at
the same time, from the PAD to IN grid deck with its control block cut to ``op``.
The transient time per point is the grid deck's time less that figure, over its
nine points.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - plain
     - extracted
     - ratio
   * - parse, set-up and operating point
     - 50.6 s
     - 108.8 s
     - 2.2
   * - peak memory of that run
     - 0.76 GB
     - 1.28 GB
     - 1.7
   * - transient per point, OUT to PAD
     - 28.2 s
     - 131.4 s
     - 4.7
   * - transient per point, PAD to IN
     - 48.1 s
     - 219.5 s
     - 4.6

Each CI line of doc/budget.rst is restated below for the flat extraction in place
of the plain netlist, scaling the pad's runs by the ratios above (about 4.5 for a
transient-bound deck). These are estimates from the measured ratios, not runs.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - CI step
     - plain, measured
     - extracted, estimated
   * - build
     - 3 min 35 s
     - the same
   * - NLDM sample at tt
     - 33 min (pad decks about 29 min)
     - about 135 min, before any refinement round that a passing verdict would start
   * - ctest
     - 2 min 29 s (pad decks of the tests 2 min 27 s)
     - about 8 min, if the pad's tests move to the extraction
   * - signoff run (tt)
     - see doc/budget.rst
     - its pad items (logic 125 s, arcs 95 s at commit 003a6e0) about 4.5 times longer

The flat extraction therefore cannot be the CI netlist. It serves as the reference
that the back-annotated hierarchical netlist of the second half is measured
against.

6 Back-annotated hierarchical netlist
=====================================

Candidate (b) is the prepared kit netlist with the extraction's capacitance and
junction geometry written into its own hierarchy, so the output path can still be
run alone and every node keeps its hierarchical name. ``cupring
flows/annotate.tcl`` writes it from the extraction and schematic of
``flows/extract.tcl`` and the prepared tt netlist, as
build/netlist/annotated/tt/sky130_fd_io__top_gpiov2.spice with a report beside it.
Its rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - quantity
     - rule
   * - net names
     - an extracted net is named by the schematic's flattened name (instance path
       lower-cased, bus brackets squared, joined by ``_``), compared without case
   * - place-name nets
     - a net that Magic named by position is mapped through the elements it
       touches: by propagation when every matching schematic element gives one net,
       then by elimination over all its elements together (equal lengths, one
       extracted net a schematic net), then, where the schematic holds
       interchangeable nets that no element tells apart, by taking the first
       candidate by name; each such choice is listed in the report
   * - unmapped nets
     - an extracted net left unmapped that touches a transistor or a resistor stops
       the run
   * - net capacitance
     - every capacitor counts fully at each of its ends, so a coupling capacitor is
       taken to ground at both nets; the sum is placed as one capacitor to ground at
       the hierarchy level where the net is local
   * - capacitor-only pieces
     - folded: their capacitors count at their other ends only, and their number and
       total are reported
   * - copies
     - a subcircuit whose placements are annotated differently is written once per
       distinct annotation (``NAME__annK``), and each placement points at its copy
   * - junction geometry
     - ad, as, pd and ps are summed per group of transistors with the same model,
       gate net and pair of drain and source nets, shared over the schematic's
       devices of that group by width times multiplier, and assigned to source and
       drain by net, never by terminal order
   * - conservation
     - the annotated total, read back from the written netlist, must equal the
       extraction's net total less the folds and the nets the prepared netlist
       lacks, exactly in units of 1e-24 F

The figures of the run of section 7 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - extracted nets mapped by name, by case, by propagation
     - 577, 11, 24 of 885
   * - mapped by elimination, chosen among interchangeable nets
     - 71, 52
   * - capacitor-only pieces folded, and their total
     - 150, 0.401 fF
   * - schematic nets the prepared netlist lacks
     - 2 (the stub ends of the ``Xggnfet1_q0`` and ``Xggnfet6_q0`` shorts), 0 fF
   * - extraction net total and annotated total
     - 15459.4164 fF and 15459.0154 fF
   * - capacitors written, subcircuit copies
     - 720, 207
   * - transistor groups and devices given junction geometry
     - 959, 1009 (every transistor of the schematic)
   * - net capacitance of PAD, OUT, IN and OE_N
     - 576.33, 31.16, 53.76 and 18.46 fF
   * - run time
     - 0.3 s

The 52 chosen nets are interchangeable in the schematic's topology (for example
the four gate nets of the strong pull-down driver that metal-2 links tie to
PD_H[3], the halves of open metal links, the inner nets of parallel stacks in the
predriver's NAND gates, and the stub nets of the two input clamps), so a choice
moves capacitance only between nets that the schematic's elements do not tell
apart. The net totals of the four signal pins equal the reduced flat extraction's
of section 3.

7 Fidelity of the annotated netlist
===================================

The annotated netlist (b) was run on the sample grid of section 4 by ``cupring
flows/study.tcl annotated`` on the tree of commit 005f5ae, and the flat extraction
(a) was run again beside it by ``cupring flows/study.tcl extracted`` at commit
8ec9d04, whose study grids read delays and slews only. Both take their timing
windows with 8 ns (b) and 12 ns (a) of settling after each edge where the plain
netlist takes 4 ns, because the OUT input charge of the extracted pad still moves
after 4 ns (on (a) it moves after 12 ns too, see below). The medians against the
kit are listed below, with the 10 % bound for extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 16 28

   * - netlist
     - arc
     - index median
     - physical median
     - against 10 %
   * - (b) annotated
     - OUT to PAD
     - 8.6 %
     - 6.0 %
     - meets under both
   * - (b) annotated
     - PAD to IN
     - 2.9 %
     - 2.9 %
     - meets
   * - (a) flat extraction
     - OUT to PAD
     - 12.5 %
     - 7.1 %
     - misses under the index convention
   * - (a) flat extraction
     - PAD to IN
     - 7.3 %
     - 7.3 %
     - meets

The medians of (a) equal those of section 4, whose windows were 4 ns. The ranges of
the errors of (b) against the kit are listed below. Its OUT to PAD fall transition
is the figure furthest from the kit, slower by up to 41 % under the index
convention at the smallest load.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - arc
     - table
     - index convention
     - physical convention
   * - OUT to PAD
     - cell_rise
     - +1.4 % to +12.4 %
     - -0.3 % to +2.7 %
   * - OUT to PAD
     - cell_fall
     - +6.6 % to +15.3 %
     - +5.4 % to +8.6 %
   * - OUT to PAD
     - rise_transition
     - -2.7 % to +7.2 %
     - -7.9 % to +1.3 %
   * - OUT to PAD
     - fall_transition
     - +9.0 % to +40.7 %
     - +7.2 % to +27.4 %
   * - PAD to IN
     - cell_rise
     - -1.6 % to +3.9 %
     - same
   * - PAD to IN
     - cell_fall
     - -1.9 % to +3.1 %
     - same
   * - PAD to IN
     - rise_transition
     - -8.9 % to +4.0 %
     - same
   * - PAD to IN
     - fall_transition
     - -3.1 % to +8.6 %
     - same

The worst difference of (b) from (a) per table, in percent of (a), was taken by
``cupring flows/study_compare.tcl annotated extracted`` over all nine entries of
each table and is listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 44

   * - arc
     - table
     - worst
     - at
   * - OUT to PAD
     - cell_rise
     - -4.8 %
     - 0.01 ns, 3.46242 pF
   * - OUT to PAD
     - cell_fall
     - -2.9 %
     - 1.5 ns, 1.12721 pF
   * - OUT to PAD
     - rise_transition
     - -6.4 %
     - 0.76 ns, 1.12721 pF
   * - OUT to PAD
     - fall_transition
     - +9.9 %
     - 1.5 ns, 1.12721 pF
   * - PAD to IN
     - cell_rise
     - -12.8 %
     - 0.01 ns, 1.40443 pF
   * - PAD to IN
     - cell_fall
     - -8.2 %
     - 0.01 ns, 0.01 pF
   * - PAD to IN
     - rise_transition
     - -17.1 %
     - 4.17 ns, 1.40443 pF
   * - PAD to IN
     - fall_transition
     - +4.5 %
     - 8.34 ns, 1.40443 pF

Both netlists hold the same capacitance per net, and the same junction area and
perimeter in total. What (b) changes is where the coupling capacitance ends: each
coupling capacitor of (a) joins two nets, so the charge it takes depends on how
both move (a Miller term, doubled when they move against each other and gone when
they move together), while (b) takes it to ground at each end. (b) is faster than
(a) on every entry of the OUT to PAD rise delay and rise transition and of the PAD
to IN fall delay and rise transition, and slower on every OUT to PAD fall
transition, which fits couplings between nets that move against each other in (a)
on some edges and together on others. The study does not trace each difference to
single capacitors.

The OUT input charge of (a) does not settle: with 12 ns of settling, the last
quarter of the window of its first point (0.01 ns, 1.12721 pF) still takes 0.14 %
of the edge charge, where the flow allows 0.1 %, and 0.16 % with 8 ns. The study
grids therefore read delays and slews only, and no OUT capacitance of (a) was
measured. (b) and the plain netlist meet the check.

8 Sub-netlists of the annotated netlist
======================================

The current-source model sweeps and ramps each stage on the smallest sub-netlist
that holds every device and every annotated capacitance of its node's net, and
one ramp of each segment gate on the whole output path must match that charge
within 2 % (architecture, section 3.3). ``cupring flows/study_subnet.tcl
annotated`` checks that both still hold on the annotated netlist, from the decks
of decks/study/. The output path (sky130_fd_io__gpiov2_opath) is placed alone
beside the whole pad, its control inputs copying the pad's own nets, with OUT
shared and PAD copied. The gate of the pull-up segment PU_H_N[3] is forced from
3.3 V to 0 by its hierarchical name in both, with OUT low and PAD held at 0 V,
at two ramp times (0.5 and 5 ns, 4 ns to settle). The predriver still drives the
gate, so each forcing source also carries a DC current, whose part of the charge
scales with the ramp time while the gate's charge does not, so the two rates
separate them. The figures of the run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - annotated netlist
   * - PAD current over OUT and PAD, 11 x 11 points, largest
     - 76.20 mA
   * - worst difference, output path alone against the whole pad
     - 1.58 nA
   * - output path alone, 41 x 41 DC sweep, whole deck with parse
     - 15.2 s
   * - charge of PU_H_N[3], whole pad
     - 1.02679 pC
   * - charge of PU_H_N[3], output path alone
     - 1.02679 pC, a difference below 0.001 %

The annotated output path therefore runs alone, and its gate charge equals the
whole pad's, because every capacitance of the gate's net sits inside the output
path's own copy. On the flat extraction neither check can be made, since it has no
output path to place alone and its node names are flat.

9 Cost of the annotated netlist
===============================

The grid decks of the three netlists were timed on one machine, each table in one
ngspice process and two at a time, and are listed below with the settling time of
each netlist's windows.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - grid deck (9 points)
     - plain, 4 ns
     - (b), 8 ns
     - (a), 8 ns
     - (a), 12 ns
   * - OUT to PAD 3 x 3
     - 179.3 s
     - 216.4 s
     - 976.3 s
     - 1446.5 s
   * - PAD to IN 3 x 3
     - 308.8 s
     - 282.1 s
     - 1349.9 s
     - 1962.6 s

The plain figures come from the CI flow's run at commit a22e885, the others from
the study runs of section 7. At the same 8 ns, (a) takes 4.5 and 4.8 times as long
as (b); (b) takes about what the plain netlist takes.

The CI flow itself was run on (b) by ``cupring flows/study_characterise.tcl
annotated``: the pad as in CI, refinement and pin capacitances included, under the
10 % bound for extracted netlists. Both arcs meet the bound on every round and
would be written, which starts refinement on both. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - (b) in the CI flow
   * - OUT to PAD
     - 3 x 4 after 2 rounds, medians 8.6 % and 6.5 %, worst between grid points
       rise_transition +2 % at 0.01 ns, 10.6 pF
   * - PAD to IN
     - 3 x 3 after 1 round, medians 2.9 % and 2.9 %, worst between grid points
       cell_rise -4.09 % at 2.09 ns, 0.01 pF
   * - pin capacitance of OUT, OE_N and PAD (rise)
     - 42.4, 27.5 and 2073 fF (kit 36.8, 24.9 and 1117 fF)
   * - decks run
     - 13, besides the two grids of section 7 taken from the run cache
   * - wall time of the pad, two jobs
     - 21 min 52 s, and 4 min 42 s for the two cached grids, so 26.6 min

The plain netlist's pad took about 15 min of the 16.5 min run at commit a22e885 on
the same machine (the sum of its batches' longest decks), and 29 of the 33 min of
the NLDM line on the two-core CI machine of doc/budget.rst, so that machine runs the
pad about 1.9 times slower. The CI
lines of doc/budget.rst are restated for (b) below by that factor. They are
estimates from the measured runs above, not a CI run on (b).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - CI step
     - plain, measured
     - (b), estimated
   * - build
     - 3 min 35 s
     - the same
   * - NLDM sample at tt
     - 33 min (pad about 29 min)
     - about 56 min (pad about 51 min, both arcs refined)
   * - ctest
     - 2 min 29 s
     - the same, with the pad's tests on the plain netlist
   * - signoff run (tt)
     - 5 min 41 s
     - longer by the arcs items of two written pad arcs, not measured
   * - total
     - 44 min 39 s
     - about 68 min, over the 60 min budget

One pad's loop edges were run on each netlist by ``cupring flows/study_subnet.tcl``:
OUT driven by a 0.1 ns edge, PAD loaded by the ring's 2 pF, OUT to IN measured on
each edge. Three pads take three rises and three falls of the loop's period. The
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - plain
     - (b)
     - (a)
   * - OUT to PAD, rise and fall (ns)
     - 2.495, 2.534
     - 3.702, 4.036
     - 3.878, 4.067
   * - OUT to IN, rise and fall (ns)
     - 3.458, 3.586
     - 5.214, 5.677
     - 5.474, 5.829
   * - three pads' share of the period (ns)
     - 21.13
     - 32.67
     - 33.91
   * - against plain
     - 1
     - 1.55
     - 1.60

The plain share matches the transistor-level ring of the plan (21.17 ns, the
inverter's share included), so the ring on (b) would run about 1.55 times longer in
simulated time, and its CI line with it.

10 Recommendation
=================

The back-annotated hierarchical netlist (b) should carry the pad. It meets the
10 % bound for extracted netlists on both arcs at every refinement round (8.6 % and
2.9 % under the index convention), where the plain netlist misses 25 % and the
flat extraction misses 10 % on OUT to PAD. It keeps the pad's hierarchy and node
names, so the output path runs alone and a segment gate's charge on the output path
equals the whole pad's. It costs about what the plain netlist costs per deck, and
between 4.5 and 4.8 times less than the flat extraction, which stays the
reference that (b) is checked against.

Two costs go with it and belong to the review of the switch. The pad's CI lines
grow to about 56 min of NLDM, because both arcs are then written and refined and
the windows need 8 ns to settle, so the CI budget no longer holds with the parts
still to come unless some pad lines move to ``make full``. The ring's period grows
by about 1.55 times. The written PAD capacitance would be 2.07 pF against the kit's
1.117 pF, so the PAD load index of section 3.4 of the architecture moves with it.
The switch is a design change and is not made by this study; it stands on
signoff/pending as ``plan:netlist:annotated_pad_switch``.

11 What was not run
===================

Neither netlist was refined in the study grids of section 7; the CI flow on (b) of
section 9 was refined. The flat extraction's OUT capacitance was not measured,
because its charge does not settle within 12 ns. The grid by external load of
section 4, the tied-pin deck on (a), signoff and the tests on (a) or (b), and a
transistor-level ring on any netlist were not run. The CI lines of (b) in section 9
are scaled from local runs, not a CI run. Which coupling capacitors cause the
differences of section 7 was not traced.
