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
the rise capacitor (measures such as ``cell_rise_rN``) and, from a high start, with
the fall capacitor (``cell_fall_fN``). The rise-input figures come from the first
edge of the first transient and the fall-input figures from the first edge of the
second. The pin's slew is measured and reported, not checked, because the driver
was sized with the first load and the pin's Miller charge moves with the load.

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

OUT to PAD was run on the plain netlist's sample grid with OUT driven in each mode
(``cupring flows/study.tcl plain|custom|active|active_waveform``, with the study
descriptions in config/study/), and every own entry was compared with the pwl run
by ``cupring flows/study_modes.tcl custom active active_waveform``, on the tree of
commit 44264d4. The hd buffer sky130_fd_sc_hd__buf_4, fed by a 10 ps ramp, has a
floor of 36.98 ps rising and 30.35 ps falling on OUT with the pad attached (and
23.51 ps and 22.77 ps on the inverter's A, by ``cupring flows/driver_floor.tcl``).
The sample grid's first slew, 0.01 ns, lies below the OUT floor, and the active run
with it stops with ``slew point 1 (10 ps) lies below the driver's rise floor of
36.981 ps with the pin attached``, so the active columns hold the sample grid's
0.76 ns and 1.5 ns. The driver's capacitors, sized on the first PAD load, are listed
below with the slews they gave.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - slew
     - rise capacitor
     - rise slew
     - fall capacitor
     - fall slew
   * - 0.76 ns
     - 273.2 fF
     - 0.7566 ns
     - 701.2 fF
     - 0.7597 ns
   * - 1.5 ns
     - 556.8 fF
     - 1.500 ns
     - 1402 fF
     - 1.500 ns

Across the three loads OUT's slew under the active driver moved by at most 0.02 %
(measures ``input_rise_rN`` and ``input_fall_fN`` of the active 2 x 3 deck, run
2c007eb44ab4), so the pad's OUT barely loads the buffer. The differences from
the pwl run at the middle load of 3.46242 pF are listed below, in percent of the
pwl value.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 12 11

   * - figure
     - custom 0.01 ns
     - custom 0.76 ns
     - custom 1.5 ns
     - active 0.76 ns
     - active 1.5 ns
     - active_waveform 0.76 ns
     - active_waveform 1.5 ns
   * - cell_rise
     - +0.03
     - -0.46
     - -0.48
     - +0.01
     - -0.03
     - -0.04
     - -0.07
   * - cell_fall
     - +0.07
     - +1.43
     - +2.05
     - +0.71
     - +0.60
     - +0.22
     - +0.16
   * - rise_transition
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - fall_transition
     - 0.00
     - -0.02
     - -0.06
     - -0.19
     - -0.17
     - -0.02
     - -0.10

Over all entries the largest differences are, for custom, -0.56 % on cell_rise and
+2.33 % on cell_fall (1.5 ns, 1.12721 pF), for active +0.72 % on cell_fall (0.76 ns,
1.12721 pF) and +0.45 % on fall_transition (1.5 ns, 1.12721 pF), and for
active_waveform +0.28 % on cell_fall (0.76 ns, 1.12721 pF) and -0.10 % on
fall_transition. The pad's output edges hardly follow the input's shape. Around its
50 % point the custom rise is steeper than a straight ramp of the same slew (0.69
against 0.6 of the swing per slew), and below 40 % the custom fall is slower, which
fits OUT reaching the input stage's switching level earlier on a rise and later on a
fall. The buffer's edges are rounded at both ends and move cell_fall by about
+0.6 %. The replay of the recorded edge leaves out the buffer's own response to the
pin, and its cell_fall lies 0.4 to 0.5 % below that of the live buffer.
