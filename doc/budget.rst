==============
Cupring budget
==============

1 Method
========

CI must end within 60 minutes on two cores with an empty run cache. Each step of
the CI path is timed by ``scripts/budget.sh``, which starts from a clean build folder
and prints the wall time of every step and of every ngspice deck. The figures below
come from one run of that script in a fresh clone of commit 48bd005, pinned to two
cores with ``taskset -c 0,1`` on the 8-core development machine, with ngspice 45.
Speed is a figure of this benchmark and never a bound of a test.

2 CI steps
==========

The steps of ``bash .ci/run`` took the wall times listed below. The build step
includes the check of the Debian packages, which were already installed, so an
``apt-get install`` on a new machine adds to it.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - step
     - wall time
     - content
   * - build
     - 37.3 s
     - CMake configure and compile of ``cupring`` and nine test programs
   * - NLDM sample at tt (inverter)
     - 65.6 s
     - ``cupring flows/characterise.tcl``: four refinement rounds, eight decks on two
       jobs
   * - ctest
     - 0.3 s
     - unit tests, and the written Liberty through OpenSTA and Yosys
   * - signoff run (tt)
     - 2.5 s
     - ``signoff run signoff/cupring.toml``, every check, no planted fault
   * - total
     - 105.7 s
     - a whole ``bash .ci/run`` in a fresh clone on two cores took 116 s

3 Decks of the inverter
=======================

Each round runs two decks at once: the grid and the points between grid points. A
deck holds every point of its table in one ngspice process. The grid grows where a
point between grid points misses the 5 % or 2 ps bound, so the last round holds
the 10 x 13 table that is written.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 14

   * - round
     - deck
     - points
     - wall time
   * - 1
     - grid 3 x 3
     - 9
     - 6.7 s
   * - 1
     - between 3 x 3
     - 16
     - 6.6 s
   * - 2
     - grid 5 x 5
     - 25
     - 7.9 s
   * - 2
     - between 5 x 5
     - 56
     - 8.9 s
   * - 3
     - grid 8 x 9
     - 72
     - 11.5 s
   * - 3
     - between 8 x 9
     - 183
     - 19.8 s
   * - 4
     - grid 10 x 13
     - 130
     - 16.1 s
   * - 4
     - between 10 x 13
     - 345
     - 29.4 s

Every deck first parses the sky130 models, which the Cupring architecture (section 9)
gives as 4.5 s on one core, so the small decks are mostly parse time.

4 Against the plan
==================

The plan gave 4 minutes to the build and unit tests and 5 minutes to the NLDM sample
of the pad and the inverter together. The inverter alone uses about 1.1 minutes of
the second. The pad's decks, the CSM sweeps, the unseen waveforms, the
transistor-level ring and the planted faults are not built, so their lines of the
plan are not measured yet.
