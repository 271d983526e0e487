=========================
Driver modes and options
=========================

1 Design
========

The driver-waveform generator makes the input source of every NLDM deck from the
pin type of the arc's input. Every mode is scaled in time so that its time between
logic_low_threshold and logic_high_threshold, divided by the slew derate, equals
the requested slew. Crossings are taken by one rule (src/waveform/Crossing.cpp):
linear interpolation between the two samples that bracket the level, the first
crossing in the edge's sense. The modes built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - driver_mode
     - input waveform
     - source in the deck
   * - pwl
     - straight ramp
     - ``pulse``, altered per point
   * - custom
     - ``driver_pwl_rise`` and ``driver_pwl_fall``, pairs of time and level
       normalised to 0..1, stretched in time to the slew
     - ``pwl``, altered per point
   * - custom_perslew
     - one such pair of lists per slew of the pin type, ``{SLEW {PAIRS} ...}``
     - ``pwl``, altered per point

Hyphenated names (``custom-perslew``, ``active-waveform``) are synonyms of the
underscored ones. A list with an odd count, fewer than two pairs, a value outside
0..1, a time that does not move forward, a time that does not run from 0 to 1, or
ends that are not the edge's levels is a configuration error naming its line, and
so is a custom_perslew slew of the pin type with no list. A pwl source keeps one
length through every ``alter``, so shorter lists are padded at their end with points
at their last level.

The custom lists of "SiliconSmart Basics: Understanding the Basic Files and
Commands (Part 1)", section "Pin type definitions", are the test input
tests/fixtures/driver_pwl_reference.tcl, written by ``bash
scripts/fixture_driver_lists.sh REFERENCE_COPY``. Between its listed pairs the
rise crosses 20 % at 0.3 and 80 % at 0.55 of its span, and the fall 80 % at 0.2 and
20 % at 0.8, so a 100 ps slew spans 400 ps rising and 166.7 ps falling
(tests/test_driver.cpp).

2 Global options
================

configure.tcl sets the options below with ``set_config_opt NAME VALUE``; any other
name is an error. ``define_parameters`` is a synonym of ``pintype``.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - option
     - meaning
     - default
   * - active_pvts
     - operating conditions the flows may characterise; ``flows/characterise.tcl``
       takes the first one unless a corner is named, and refuses any other
     - every condition
   * - run_list_maxsize
     - decks one step may queue; a larger step fails before any run
     - no limit
   * - simulator_cmd
     - the ngspice command, whose ``-v`` output must name ngspice
     - ngspice

When a pin type gives both explicit points and a numsteps grid for an axis, the
explicit points win, as the reference document's rule gives, and the flow logs the
choice for every pin type of the cell it characterises.

3 Mode study
============

OUT to PAD was run on the plain netlist's 3 x 3 sample grid with OUT driven by the
reference document's custom edges (``cupring flows/study.tcl custom``, with
config/study/sky130_fd_io__top_gpiov2.custom.inst) and compared with the pwl run of
the same grid (``cupring flows/study.tcl plain``) by ``cupring
flows/study_compare.tcl custom plain``, on the tree of commit ea95e22. The differences of custom from pwl at the middle load of 3.46242 pF are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - slew 0.01 ns
     - slew 0.76 ns
     - slew 1.5 ns
   * - cell_rise
     - +0.03 %
     - -0.46 %
     - -0.48 %
   * - cell_fall
     - +0.07 %
     - +1.43 %
     - +2.05 %
   * - rise_transition
     - 0.00 %
     - 0.00 %
     - 0.00 %
   * - fall_transition
     - 0.00 %
     - -0.02 %
     - -0.06 %

Over all nine entries the largest differences are -0.56 % on cell_rise and
+2.33 % on cell_fall, both at 1.5 ns and 1.12721 pF, and at most 0.06 % on the
transitions. Around its 50 % point the custom rise is steeper than a straight
ramp of the same slew (0.69 against 0.6 of the swing per slew), and below 40 % the
custom fall is slower, which fits OUT reaching the input stage's switching level
earlier on a rise and later on a fall. The pad's output edges do not change with
the input's shape. The active and active_waveform columns come with those modes.

4 Not built
===========

The active and active_waveform modes (an hd buffer driving the pin, its slew floor
per corner, the recorded and replayed waveform), grids per operating condition, the
study's active columns and the planted fault of a replay recorded at the wrong slew
are not built and stand on signoff/pending.
