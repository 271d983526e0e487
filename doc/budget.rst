==============
Cupring budget
==============

1 Method
========

CI must end within 60 minutes on two cores with an empty run cache. The figures
below are wall times on the 8-core development machine with every run pinned to
two cores by ``taskset -c 0,1``, with ngspice 45. The CI steps come from one whole
``bash .ci/run`` in a fresh clone with an empty HOME, and the decks from one run of
``cupring flows/characterise.tcl`` with an empty cache. ``scripts/budget.sh`` prints
the same step and deck figures for any later commit. Speed is a figure of this
benchmark and never a bound of a test.

2 CI steps
==========

The steps of ``bash .ci/run`` in a fresh clone of commit f95a508 took the wall
times listed below. ``.ci/run`` stamps ``make test`` (1127 s) and signoff (86 s)
and ctest reports its own total, so the build was timed by a separate
``make build`` in another fresh clone and the NLDM sample is the remainder. The
Debian packages were already installed, so an ``apt-get install`` on a new machine
adds to the build.

.. list-table::
   :header-rows: 1
   :widths: 36 14 50

   * - step
     - wall time
     - content
   * - build
     - 54 s
     - package check, CMake configure and compile of ``cupring`` and the test programs
   * - NLDM sample at tt
     - 17 min
     - inverter and pad decks on two jobs (section 3)
   * - ctest
     - 45 s
     - unit tests, three pad decks of the tests, the written Liberty through OpenSTA
       and Yosys
   * - signoff run (tt)
     - 86 s
     - every check and the planted fault ``kit_error_over_own``
   * - total
     - 20 min 13 s
     - whole ``bash .ci/run``

3 Decks
=======

A deck holds every point of its table in one ngspice process. Each refinement
round runs the grid and the points between grid points, and the grid grows where
a point between grid points misses the 5 % or 2 ps bound. The deck times of the
run at commit 60e2755 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 14

   * - deck
     - points
     - round
     - wall time
   * - inverter grid 3 x 3
     - 9
     - 1
     - 4.7 s
   * - inverter between 3 x 3
     - 16
     - 1
     - 4.3 s
   * - inverter grid 5 x 5
     - 25
     - 2
     - 6.0 s
   * - inverter between 5 x 5
     - 56
     - 2
     - 10.3 s
   * - inverter grid 7 x 9
     - 63
     - 3
     - 12.0 s
   * - inverter between 7 x 9
     - 158
     - 3
     - 15.2 s
   * - inverter grid 9 x 12
     - 108
     - 4
     - 13.4 s
   * - inverter between 9 x 12
     - 283
     - 4
     - 28.4 s
   * - pad OUT to PAD grid 3 x 3
     - 9
     - 1
     - 137.2 s
   * - pad OE_N capacitance
     - 1
     - 1
     - 27.4 s
   * - pad PAD to IN grid 3 x 3
     - 9
     - 1
     - 195.3 s
   * - pad PAD to IN between 3 x 3
     - 16
     - 1
     - 327.8 s
   * - pad PAD to IN grid 4 x 4
     - 16
     - 2
     - 263.0 s
   * - pad PAD to IN between 4 x 4
     - 33
     - 2
     - 513.1 s

The whole flow took 18 min 21 s. OUT to PAD misses the kit bound after its grid, so
it is not refined. The PAD to IN decks dominate, because their input ramps reach
13.9 ns (slew 8.34 ns) on every edge of the whole pad.

4 signoff
=========

signoff's items of the pad are short, because it simulates only what it can drive
(doc/pad_at_tt.rst). The runs below were made on all eight cores.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - run
     - wall time
     - content
   * - signoff/cupring.toml, commit 79f950a
     - 50 s
     - arcs 37 s and logic 47 s for both cells; the fault entry failed to run
       (its command needed its own build)
   * - signoff/cupring.toml --only faults, commit f95a508
     - 65 s
     - ``kit_error_over_own`` rebuilt in a copy, its flow ran from the copied cache
   * - signoff/cupring-trial.toml, commit ee9998e
     - 6.2 min
     - logic 370 s, whose pad deck ran a 3.84 us transient where the CI
       library's logic check ran 47 s; no pad arc was simulated
   * - logic only, step_ns 2000, working tree before ee9998e
     - 4.6 min
     - the high-impedance probe of doc/pad_at_tt.rst

5 Against the plan
==================

The plan gave 4 minutes to the build and unit tests, 5 minutes to the NLDM sample of
the pad and the inverter, and 15 minutes to signoff with three faults. The NLDM
sample takes about 18 minutes, because the between-point bound needs a 4 x 4 PAD to
IN table and its decks carry long input ramps, while signoff takes about 2 minutes
because it cannot simulate the pad's arcs. The CSM sweeps, the unseen waveforms, the
transistor-level ring and two of the planted faults are not built, so their lines of
the plan are not measured yet.
