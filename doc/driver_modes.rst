=========================
Driver modes and options
=========================

1 Design
========

The driver-waveform generator makes the input source of every NLDM deck from the
pin type of the arc's input, at the operating condition of the run. Every mode is
scaled so that the input's time between logic_low_threshold and
logic_high_threshold, divided by the slew derate, equals the requested slew.
Crossings are taken by one rule (src/waveform/Crossing.cpp): linear interpolation
between the two samples that bracket the level, the first crossing in the edge's
sense. The modes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - driver_mode
     - input waveform
     - source in the deck
   * - pwl
     - straight ramp
     - ``pulse``, altered per point
   * - active
     - the pin type's ``driver`` cell, fed by a ramp of ``driver_rise_time`` and
       ``driver_fall_time``, drives the pin with a capacitor on its output sized per
       slew and edge (section 2)
     - ``pulse`` into the driver, one transient per edge and point
   * - active_waveform
     - the active driver's edge on the pin, recorded once per slew and edge and
       replayed
     - ``pwl``, altered per point
   * - custom
     - ``driver_pwl_rise`` and ``driver_pwl_fall``, pairs of time and level
       normalised to 0..1, stretched in time to the slew
     - ``pwl``, altered per point
   * - custom_perslew
     - one such pair of lists per slew of the pin type, ``{SLEW {PAIRS} ...}``
     - ``pwl``, altered per point

Hyphenated names (``custom-perslew``, ``active-waveform``) are synonyms of the
underscored ones. The reference document's emulated mode (the CCS predriver) is
not one of Cupring's modes and is refused by name. A list with an odd count,
fewer than two pairs, a value outside 0..1, a time that does not move forward, a
time that does not run from 0 to 1, or ends that are not the edge's levels is a
configuration error naming its line, and so is a custom_perslew slew of the pin
type with no list. A pwl source keeps one length through every ``alter``, so
shorter lists are padded at their end with points at their last level.

Every NLDM deck also measures the slew of each input edge on the pin. Where the
input is an ideal source (every mode but active) that slew must lie within 2 % of
the point's slew, or the run stops naming the point and the edge. The pin
capacitance decks (capacitance.sp, tie_capacitance.sp) always use a straight ramp.

The custom lists of "SiliconSmart Basics: Understanding the Basic Files and
Commands (Part 1)", section "Pin type definitions", are the test input
tests/fixtures/driver_pwl_reference.tcl, written by ``bash
scripts/fixture_driver_lists.sh REFERENCE_COPY``. Between its listed pairs the
rise crosses 20 % at 0.3 and 80 % at 0.55 of its span, and the fall 80 % at 0.2 and
20 % at 0.8, so a 100 ps slew spans 400 ps rising and 166.7 ps falling
(tests/test_driver.cpp).

2 Active driver
===============

The driver cell is named in configure.tcl by ``import_driver``, which reads its
``.subckt`` line and needs every port named once.

::

  import_driver sky130_fd_sc_hd__buf_4 -netlist PATH -kit_library sky130_fd_sc_hd \
      -input A -output X -supplies {VPWR VPB} -grounds {VGND VNB}

A pin type in an active mode names it with ``driver`` and gives
``driver_rise_time`` and ``driver_fall_time``, the slews of the ramp into the
driver. The driver's supplies sit at the pin type's logic_high rail and its grounds
at the logic_low rail. The pin's swing must equal the nominal voltage of the
driver library's shipped Liberty at the run's operating condition within a part in
10\ :sup:`6`, so an active mode on the pad's PAD (3.3 V at tt against the hd
library's 1.8 V) is a configuration error.

For each arc whose input is active, decks/driver.sp is run with the cell attached
as in its NLDM deck (rails, ties and held inputs) and its output loaded with the
first load of its grid. Every transient of these decks holds one edge, which
leaves a settled level, so a fall sized with a large capacitor never starts from
an unfinished rise. The first deck holds four trials, each edge with no capacitor
and with a 100 fF probe, in the windows of a 100 ps and a 1 ns slew. The
no-capacitor trials give the floor of each edge, and a slew point below either
floor is a configuration error naming the point, the edge and the floor. Nothing
is clamped. Later decks place, for every slew and edge not yet
sized, the capacitor given by the line through the tightest bracket of the trials
so far (above every trial, the line through the two largest, at most ten times the
largest). A slew is sized when a trial's slew lies within 0.5 % of it on that edge.
A slew not sized after eight decks stops the run. Each trial runs for the longer
input ramp, 0.5 ns and six times its slew after its edge starts, with a step of a
fiftieth of its slew (at most 20 ps).

The NLDM deck of an active pin places the driver between the source and the pin,
with its capacitor ``cdrv`` on the driver's output and a 0 V source ``vsense``
into the pin, whose current gives the pin's charge. Each point runs twice, with
the rise capacitor (measures such as ``cell_rise_rN``) and, from a high start, with the fall
capacitor (``cell_fall_fN``). The rise-input figures come from the first edge of the first
transient and the fall-input figures from the first edge of the second. The pin's slew is measured and reported, not checked, because the
driver was sized with the first load and the pin's Miller charge moves with the
load.

Under active_waveform each sized edge is run once more in a recording deck that
samples the pin at 200 evenly spaced times. The span runs from a quarter of the
edge's 1 % to 99 % time before its 1 % crossing (not before the driver's input
ramp starts) to half of it after the 99 % crossing. The recording must start and
end within 1 % of its levels, and its slew by the crossing rule must lie within
2 % of the requested slew. It is then replayed as the ``pwl`` source of every NLDM
deck. Sizing and recording decks are runs of the cache like any other. The
limits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - limit
     - value
     - where
   * - sized slew, share of the request
     - 0.5 %
     - ``kSizingShare``, src/waveform/Driver.h
   * - recorded or ideal input slew, share of the request
     - 2 %
     - ``kReplayShare``
   * - sizing decks
     - 8
     - ``kSizingRounds``
   * - swing against the driver's supply
     - 1 part in 10\ :sup:`6`
     - ``check_driver_swing``
   * - samples of a recording
     - 200
     - ``kRecordingSamples``, src/deck/DriverDeck.h

3 Global options
================

configure.tcl sets the options below with ``set_config_opt NAME VALUE`` or with
``set NAME VALUE`` in the body of ``define_parameters default``; any other name is
an error naming its line. The options are listed below.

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

4 Grids per operating condition
===============================

A grid parameter (numsteps, smallest, largest and explicit_points of slew or load)
may name an operating condition, as in ``set explicit_points_load(ss) {...}``.
For a run at that condition it wins over the plain parameter of the same pin type,
and a child's plain parameter wins over its parent's of the condition. Only grid
parameters take a condition, and the condition must exist. When a pin type gives
both explicit points and a numsteps grid for an axis, the explicit points win, as
the reference document's rule gives. Both choices are logged for every pin type of
the cell that a flow characterises.

5 Tests
=======

tests/test_active_driver.cpp drives a made-up 20 fF pin from a made-up driver that
copies a 10 ps ramp through 1 kohm rising and 2 kohm falling
(tests/cases/driver/), so the pin is an RC node whose slew is worked out from the
ramp response. The measured floors lie within 1 % of that calculation, and the
sized capacitors within 2 % for both edges at 100 and 300 ps, asked in either
order. A slew 1 % below the larger floor is refused naming the point and the fall
edge, and one 1 % above it is sized. The recordings cross 50 % at the hand
calculation's time after their 20 % point within 1 %. Both active modes give the
pin's 20 fF within 1 % in the NLDM deck, and their delays and slews agree within
1 %. tests/test_driver.cpp covers the configuration errors of the active modes,
``import_driver`` and the grids per condition, and tests/test_nldm_deck.cpp the
2 % input check just inside and just past its limit on either edge. The planted
fault tests/faults/wrong_slew_replay.patch records every edge with the capacitor
of the largest slew. It is caught by the recording's 2 % check in
``ActiveDriver.UnequalSlewsInBothOrders``.

6 Mode study
============

The study is given in section 6 once its runs are made.
