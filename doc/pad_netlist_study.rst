=====================================
The pad on its extracted layout
=====================================

1 Design
========

The pad's tables are taken today from the prepared kit netlist
(doc/pad_netlist.rst), which has no junction capacitance (its transistors carry no
ad, as, pd or ps) and no wiring, and which misses the kit's pad tables by 25 to 30 %.
This study makes a C-only extraction of the kit's own layout a repeatable input and
measures it on the sample grid beside the plain netlist. It switches no netlist:
the CI flow, the written Liberty and signoff still use the plain prepared netlist.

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

6 What was not run
==================

The extracted netlist was run on the 3 x 3 sample grids only. Neither arc was
refined on it, so no between-point figure and no median on a refined table exists
for it. The grid by external load of section 4 was not run. The tie and pin
capacitance decks, signoff and the tests were not run on the extracted netlist.
The back-annotated hierarchical netlist (candidate b of the plan) is the subject of
the study's second half.
