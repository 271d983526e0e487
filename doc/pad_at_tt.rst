===========================
The GPIO pad at tt
===========================

1 Design
========

sky130_fd_io__top_gpiov2 is characterised at tt (25 C, VCCD and VCCHIB 1.80 V, VDDIO,
VDDA and VSWITCH 3.30 V) from its prepared netlist (doc/pad_netlist.rst), in
push-pull output mode with the input buffer on. The ties of every mode pin are
those of config/sky130_fd_io__top_gpiov2.inst, and every port of the kit
netlist's ``.SUBCKT`` line is classified there, so an unclassified port stops the
run. Both arcs use the pwl driver. Tables that drive PAD follow the load rule of
section 8.1: they are simulated at external loads and written at the external load
plus the pad's own PAD capacitance as written.

The sample grids are 3 x 3 subsets of the kit's own tt index points, listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 34 16

   * - arc
     - input transition (ns)
     - load (pF)
     - held
   * - OUT to PAD
     - 0.01, 0.76, 1.5
     - 0.009995, 2.345205, 14.462485 external (the kit's 1.12721, 3.46242 and
       15.5797 less its PAD capacitance of 1.117215)
     - OE_N = 0
   * - PAD to IN
     - 0.01, 4.17, 8.34
     - 0.01, 0.118509, 1.40443
     - OE_N = 1, OUT = 0

Every figure of sections 1 to 7 comes from runs of ``cupring
flows/characterise.tcl tt config/cells.ci``, written to
build/reports/tt/sky130_fd_io__top_gpiov2.nldm.txt. The OUT to PAD verdict comes
from the run on the working tree after commit bf18c63, with the load rule; the pin
capacitances of section 5 come from the run at commit a22e885, and the other
figures from the run on the working tree of commit 003a6e0, which the run after
bf18c63 repeated for PAD to IN.

2 Comparison with the kit
=========================

signoff ships no sky130_fd_io tables, so its reference check says of the pad "not
compared, for want of a shipped table of the same arc and range". The flow's own
comparison stands in as the gate. It reads the kit's shipped tt table of the same
arc at run time (OUT to PAD when ``!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW``, PAD to
IN when ``!IB_MODE_SEL & !VTRIP_SEL``) and takes the median of the absolute
relative errors of all delays and slews of the table. Under the index convention
the kit is read at the own written index, the external load plus the own PAD
capacitance for a table that drives PAD. Under the physical convention it is read at
the same external load plus the kit's PAD capacitance (1.117215 pF), because the
kit's PAD index holds the pin's own capacitance. Both medians must be within the
25 % bound for a plain netlist.

The verdict is taken on the grid of every refinement round, before the points
between grid points of that round are run. An arc that misses on any round is left
out of the Liberty with the figures of the table it missed on, and an arc that is
written was judged last on its final table. The verdicts of the run are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 16 40

   * - arc
     - table
     - index median
     - physical median
     - result
   * - OUT to PAD
     - 3 x 3
     - 29.2 %
     - 31.1 %
     - misses on its first grid; left out and listed on signoff/pending
   * - PAD to IN
     - 3 x 3
     - 20.5 %
     - 20.5 %
     - met on its first grid, whose middles then missed the between-point bound
   * - PAD to IN
     - 4 x 4
     - 29.8 %
     - 29.8 %
     - misses on the refined grid; left out and listed on signoff/pending

Every OUT to PAD entry is faster than the kit: under the index convention the
delays by 23.7 % to 42.5 % and the transitions by 10.2 % to 48.2 %. On PAD to IN the
4 x 4 table adds a load column at 0.0344 pF and a slew row at 0.204 ns. Of the 28
entries that refinement adds, 16 lie in the new small-load column, whose IN
transitions of 46 to 58 ps stand against the kit's 99 to 109 ps. This fits the
kit's tables having been taken from a netlist with layout parasitics, and the
extracted-pad study is to settle which netlist the pad's Liberty stands on
(doc/pad_netlist_study.rst). With both arcs left out, the written pad holds pins,
capacitances and functions but no timing arc.

3 Points between grid points
============================

Each refinement round runs the grid and the middle of every interval along every
grid line and of every cell. Where all middles pass, the flow estimates for each
interval where the table's straight line strays furthest from the arc: a cubic is
laid through the interval's two ends, its middle and the nearest sample beyond it
on either side, and the side that strays further is kept. The point of largest
estimated error on each grid line, and the combination of the two axes' worst
points in each cell, is simulated whenever it lies more than a sixteenth of the
interval from the middle. The bound of 5 % or 2 ps must hold at every middle and
every such point, and a miss splits its intervals at their geometric means. A
round whose middles miss is split at once, and its chords are judged in the next
round. No point is simulated twice.

The rounds of the run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 38

   * - arc
     - grid
     - middles
     - chord points
     - worst between grid points
   * - sky130_fd_sc_hd__inv_2 A to Y
     - 3 x 3
     - 16
     - not run, middles missed
     - cell_fall -55.8 % at 1.5 ns, 0.00669 pF (a middle)
   * - 
     - 5 x 5
     - 56
     - not run, middles missed
     - cell_fall -23.8 % at 0.964 ns, 0.00771 pF (a middle)
   * - 
     - 7 x 9
     - 158
     - not run, middles missed
     - cell_fall -16.9 % at 1.15 ns, 0.00413 pF (a middle)
   * - 
     - 9 x 12
     - 283
     - 95
     - cell_fall -4.5 % at 0.615 ns, 0.0199 pF (a chord point in a cell); all 1512 values met
   * - OUT to PAD
     - 3 x 3
     - not run
     - not run
     - stopped by the kit verdict on its grid
   * - PAD to IN
     - 3 x 3
     - 16
     - not run, middles missed
     - fall_transition -7.78 % at 8.34 ns, 0.0643 pF (a middle)
   * - 
     - 4 x 4
     - not run
     - not run
     - stopped by the kit verdict on its grid

The inverter ends on a 9 x 12 grid as it did with middles alone, and its worst
point between grid points lies off a middle. The pad's tables are never refined
to the end because both arcs miss the kit, so no pad table is written with a
between-point figure.

4 Pin domains
=============

Each pin's related power and ground pins are derived from the prepared netlist.
For an input, the transistors whose gates are on the pin are found through the
hierarchy; for an output or inout, those whose drain or source is on the pin net,
reached through resistors. From each, the channel is followed through devices of
the same type to a supply port (pfets) or a ground port (nfets). Off clamps are
skipped (an nfet whose gate is on a ground, a pfet whose gate is on the supply of
its own source). A pin that reaches exactly one supply and one ground takes them.
A pin that reaches more must have one named in CELL.inst with ``-related``, and the
name must be among those reached, else the run stops and names the pin and every
domain. An open pin or a pin tied through a resistor carries no arc, so where the
netlist cannot settle its domain the named one is written and the report says why.

The domains of the run are listed below beside the kit's.

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - pin
     - derived
     - kit
     - note
   * - AMUXBUS_A
     - VDDA, VSSA
     - VDDA, VSSA
     - named in CELL.inst; not derived (names VDDA as its supply, but its devices reach VDDIO, VDDIO_Q)
   * - AMUXBUS_B
     - VDDA, VSSA
     - VDDA, VSSA
     - named in CELL.inst; not derived (names VDDA as its supply, but its devices reach VDDIO, VDDIO_Q)
   * - ANALOG_EN
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - ANALOG_POL
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - ANALOG_SEL
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - DM[0]
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - DM[1]
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - DM[2]
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - ENABLE_H
     - VDDIO_Q, VSSD
     - VDDIO, VSSIO
     - differs from the kit
   * - ENABLE_INP_H
     - VDDIO_Q, VSSD
     - VDDIO, VSSIO
     - differs from the kit
   * - ENABLE_VDDA_H
     - VDDA, VSSA
     - VDDA, VSSA
     - same as the kit
   * - ENABLE_VDDIO
     - VCCHIB, VSSD
     - VCCHIB, VSSD
     - same as the kit
   * - ENABLE_VSWITCH_H
     - VSWITCH, VSSA
     - VSWITCH, VSSA
     - same as the kit
   * - HLD_H_N
     - VDDIO_Q, VSSD
     - VDDIO, VSSIO
     - differs from the kit
   * - HLD_OVR
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - IB_MODE_SEL
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - IN
     - VCCHIB, VSSD
     - VCCHIB, VSSD
     - same as the kit
   * - INP_DIS
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - IN_H
     - VDDIO_Q, VSSD
     - VDDIO_Q, VSSD
     - same as the kit
   * - OE_N
     - VCCHIB, VSSD
     - VCCHIB, VSSD
     - same as the kit
   * - OUT
     - VCCHIB, VSSD
     - VCCHIB, VSSD
     - named in CELL.inst; also reaches VCCD
   * - PAD
     - VDDIO, VSSIO
     - VDDIO, VSSIO
     - named in CELL.inst; also reaches VDDIO_Q, VSSA, VSSD, VSSIO_Q
   * - PAD_A_ESD_0_H
     - VDDIO, VSSIO
     - VDDIO, VSSIO
     - named in CELL.inst; also reaches VDDIO_Q, VSSA, VSSD, VSSIO_Q
   * - PAD_A_ESD_1_H
     - VDDIO, VSSIO
     - VDDIO, VSSIO
     - named in CELL.inst; also reaches VDDIO_Q, VSSA, VSSD, VSSIO_Q
   * - PAD_A_NOESD_H
     - VDDIO, VSSIO
     - VDDIO, VSSIO
     - named in CELL.inst; also reaches VDDIO_Q, VSSA, VSSD, VSSIO_Q
   * - SLOW
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit
   * - TIE_HI_ESD
     - VDDIO, VSSIO
     - VDDIO, VSSIO
     - named in CELL.inst; not derived (is driven by no transistor)
   * - TIE_LO_ESD
     - VDDIO, VSSIO
     - VDDIO, VSSIO
     - named in CELL.inst; not derived (is driven by no transistor)
   * - VTRIP_SEL
     - VCCD, VSSD
     - VCCD, VSSD
     - same as the kit

The differences from the kit have these causes:

- OUT drives the data level shifter's input inverter on VCCHIB and VSSD and also an
  inverter of the analog-mux decoder on VCCD. The kit names the output path, and
  so does CELL.inst.
- PAD is driven by the 52 final-driver transistors on VDDIO and VSSIO, and also
  reaches the analog-mux pull devices on VDDIO_Q and VSSIO_Q, the analog-mux pass
  switches whose middle node is shunted to VSSA, and the input pass gate whose far
  side reaches VSSD. CELL.inst names VDDIO and VSSIO, as the kit does.
- ENABLE_H, ENABLE_INP_H and HLD_H_N drive only devices of the control block
  (``Xctrl_q0``), which is connected to VDDIO_Q, VSSD and VCCD alone, so they are
  derived on VDDIO_Q and VSSD where the kit states VDDIO and VSSIO.
- TIE_HI_ESD and TIE_LO_ESD are each a resistor to VDDIO or VSSIO with no
  transistor, and the AMUXBUS pins reach only the analog-mux pass switches, whose
  gate drivers on VDDA and VSSA a walk along channels never sees. Their domains are
  named in CELL.inst as the kit's and are not derived.

5 Pin capacitances
==================

Pin capacitance is the charge the driving source delivers over a whole edge
divided by the swing. OUT comes from the OUT to PAD grid and PAD from the PAD to IN
grid (OE_N = 1), each at the grid's centre point, and OE_N from a deck of its own
with OUT = 0. Every mode pin is measured in one more deck, one ngspice process with
one transient per pin switched by ``alter``, with OUT = 0 and OE_N = 0 and every
other tie unchanged. Each mode pin leaves its tie level for the other end of its
derived domain's swing and returns, with a 0.01 ns edge and 5 ns to settle.

Every charge is read from a trapezoidal running integral of the source current,
less the steady current that a DC sweep of the same source gives at each level
(the leaving level's up to the middle of the ramp, the reached level's after it).
OUT carries such a current at its high level, so without it the charge would
grow with the window. A charge counts only when the last quarter of its window,
less the steady current, holds at most 0.1 % of the edge charge, and a run that
misses this fails and names its point. The values of the run are listed below
beside the kit's.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - pin
     - own rise (fF)
     - own fall (fF)
     - kit (fF)
     - note
   * - OE_N
     - 8.81
     - 8.79
     - 24.90
     - own deck, OUT = 0
   * - DM[2]
     - 3.62
     - 3.62
     - 6.44
     - tied-pin deck
   * - DM[1]
     - 3.62
     - 3.62
     - 4.67
     - tied-pin deck
   * - DM[0]
     - 3.62
     - 3.62
     - 6.33
     - tied-pin deck
   * - SLOW
     - 3.62
     - 3.62
     - 14.12
     - tied-pin deck
   * - INP_DIS
     - 3.62
     - 3.62
     - 6.64
     - tied-pin deck
   * - HLD_H_N
     - 5.12
     - 5.14
     - 5.35
     - tied-pin deck
   * - ENABLE_H
     - 15.30
     - 15.32
     - 18.19
     - tied-pin deck
   * - ENABLE_INP_H
     - 8.21
     - 8.24
     - 12.30
     - tied-pin deck
   * - ENABLE_VDDA_H
     - 11.38
     - 11.24
     - 33.01
     - tied-pin deck
   * - ENABLE_VSWITCH_H
     - 9.92
     - 9.78
     - 28.24
     - tied-pin deck
   * - ENABLE_VDDIO
     - 8.47
     - 8.56
     - 51.97
     - tied-pin deck
   * - HLD_OVR
     - 3.62
     - 3.62
     - 6.88
     - tied-pin deck
   * - IB_MODE_SEL
     - 3.62
     - 3.62
     - 5.34
     - tied-pin deck
   * - VTRIP_SEL
     - 3.62
     - 3.62
     - 6.72
     - tied-pin deck
   * - ANALOG_EN
     - 4.95
     - 4.98
     - 32.78
     - tied-pin deck
   * - ANALOG_POL
     - 2.33
     - 2.35
     - 17.68
     - tied-pin deck
   * - ANALOG_SEL
     - 2.33
     - 2.35
     - 16.76
     - tied-pin deck
   * - OUT
     - 11.21
     - 11.22
     - 36.79
     - OUT to PAD grid centre
   * - PAD
     - 616
     - 607
     - 1117
     - PAD to IN grid centre, OE_N = 1

The own figures of the mode pins lie well below the kit's for the same reason as
OUT's and OE_N's: the prepared netlist holds no junction or wiring capacitance. PAD
with OE_N = 1 is 611 fF against the kit's 1117 fF.

6 Conditions and constant pins
==============================

Each arc's ``when`` and ``sdf_cond`` are written from the levels of the pins that
its ``add_arc -when_pins`` names, each held by the arc or tied by the cell. OUT to
PAD is written with ``!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`` and
``OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0``, the same
condition as the kit's group, and PAD to IN with ``OE_N & !IB_MODE_SEL &
!VTRIP_SEL``. TIE_HI_ESD and TIE_LO_ESD carry the functions "1" and "0".

Both arcs are left out of the released Liberty, so these conditions appear only
in the trial library, build/trial/lib/tt. The readers were run on both libraries
with the results below.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - reader
     - library
     - result
   * - OpenSTA
     - build/lib/tt
     - reads both cells with no warning (ctest ``sta_reads_liberty``)
   * - OpenSTA
     - build/trial/lib/tt
     - reads both pad arcs with their ``when`` and ``sdf_cond`` and the
       constant functions with no warning (ctest ``sta_reads_trial_liberty``)
   * - Yosys
     - both
     - maps the small design onto the inverter and the pad (ctest
       ``yosys_maps_design`` and ``yosys_maps_trial_design``)
   * - signoff
     - build/lib/tt
     - liberty check passes; TIE_HI_ESD and TIE_LO_ESD are read and, being
       ``open`` in ``bias``, not compared by the logic check
   * - signoff
     - build/trial/lib/tt
     - liberty check passes; the arcs check judged all 24 OUT to PAD items
       under their ``when`` against its own ngspice runs and passed them; the PAD
       to IN items are not simulated, because signoff cannot drive PAD; the logic
       check fails only on PAD's high-impedance step, the item of the 'tool:' row,
       which names the CI configuration and so does not cover the trial run

7 Sign-off
==========

The pad is signed off from the same prepared netlist (``netlist`` key), with its
mode pins and supplies in ``bias`` and the AMUXBUS pulls in ``fixture``, all in
signoff/cells.toml, which signoff/cupring.toml and signoff/cupring-trial.toml both
include. One item cannot be served by signoff and stands on signoff/pending as a
'tool:' row, listed below with the check that stands in.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - item
     - what was seen
     - own check
   * - logic of PAD at OE_N = 1
     - PAD stays at 0.999 V and 0.688 V after 54 ns under signoff's pulls to each
       rail, and at 1.025 V and 0.709 V after 1.8 us (step_ns 2000)
     - tests/test_pad_states.cpp: PAD follows a 10 Mohm pull to each rail with
       OE_N = 1, and follows OUT against it with OE_N = 0

signoff drives only OUT and OE_N and refuses PAD in ``vectors``, so the arcs of PAD
to IN have no signoff item. PAD to IN is left out of the written Liberty, and its
'tool:' row returns with its first written table. The capacitance decks are
checked on RC cases of known capacitance on each edge
(tests/test_capacitance_deck.cpp, tests/test_tie_capacitance.cpp).

8 The pad on its back-annotated netlist
=======================================

The switch of the pad to its back-annotated netlist is built and was run in full,
but it is not the CI configuration yet, because its CI run would take about 77
minutes on two cores of the development machine (section 8.4). The switch is the
description config/study/sky130_fd_io__top_gpiov2.annotated.inst: the pad's own
CELL.inst, then ``back_annotate`` (the kit netlist with the listed differences as
the schematic, ``signoff extract`` of the kit layout against it, and the
annotation of the prepared netlist), the 10 % kit bound of extracted netlists, and
8 ns windows where the input's charge is read. ``annotate_cell`` in
flows/characterise.tcl writes the netlist before the pad's first deck, and reuses
the extraction while its schematic and configuration are unchanged. Every figure
of this section comes from one run of ``cupring flows/characterise.tcl tt
config/cells.ci`` on the working tree after commit bf18c63 with that description
in the pad's own CELL.inst, and from one ``signoff run signoff/cupring.toml`` on its
libraries with the annotated netlist in ``netlist`` and ``step_ns = 20``.

8.1 Load rule
-------------

Every table that drives PAD is characterised at external loads, the kit's tt index
less the kit's PAD capacitance of 1.117215 pF (0.009995, 2.345205 and
14.462485 pF), and written at the external load plus the PAD capacitance that the
Liberty states for the pin, the mean of its rise and fall charge over swing with
OE_N = 1 (2.069 pF on this netlist). max_capacitance follows from the written
index. The kit is read at the same written index under the index reading and at
the same external load, plus the kit's own PAD capacitance, under the physical
reading, and both medians must be within the bound on the written table after its
last refinement round. The rule is in the CI configuration for the plain netlist
too (sections 1 and 2), and tests/test_liberty.cpp and tests/test_kit_compare.cpp
check it against hand calculations on made-up tables.

8.2 Arcs
--------

Both arcs meet the 10 % bound on every round and are written. Their figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 46

   * - arc
     - table
     - index median
     - physical median
     - worst entry and worst between grid points
   * - OUT to PAD
     - 3 x 4 after 2 rounds
     - 3.7 %
     - 4.7 %
     - fall_transition +15.3 % by index and +25.6 % physical at 0.01 ns and the
       smallest load; between grid points cell_rise -3.28 % at 0.385 ns and
       1.18 pF external, of 152 values over 38 points
   * - PAD to IN
     - 3 x 3 after 1 round
     - 2.9 %
     - 2.9 %
     - rise_transition -8.9 % at 8.34 ns and 1.40443 pF; between grid points
       cell_rise -4.09 % at 2.09 ns and 0.01 pF, of 100 values over 25 points

OUT to PAD's first round missed between grid points (rise_transition +7.12 % at
0.01 ns and 8.4 pF), so its load axis was split at 5.824 pF. The written OUT to PAD
index is 2.079, 4.414, 7.893 and 16.53 pF.

8.3 Pin capacitances
--------------------

The annotated pad's capacitances come close to the kit's, where the plain netlist's
were about half of them. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - pin
     - rise (fF)
     - fall (fF)
     - kit (fF)
     - deck
   * - PAD
     - 2073.0
     - 2065.6
     - 1117.2
     - PAD to IN grid centre, OE_N = 1
   * - OUT
     - 42.37
     - 42.37
     - 36.79
     - OUT to PAD grid centre
   * - OE_N
     - 27.45
     - 26.71
     - 24.90
     - own deck, OUT = 0
   * - DM[2], DM[1], DM[0]
     - 7.30, 6.41, 9.92
     - 7.29, 6.39, 10.17
     - 6.44, 4.67, 6.33
     - tied-pin decks
   * - SLOW, INP_DIS, HLD_H_N
     - 17.83, 7.32, 6.98
     - 17.35, 7.31, 7.02
     - 14.12, 6.64, 5.35
     - tied-pin decks
   * - ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H
     - 20.84, 11.73, 40.41
     - 20.75, 12.12, 38.54
     - 18.19, 12.30, 33.01
     - tied-pin decks
   * - ENABLE_VSWITCH_H, ENABLE_VDDIO, HLD_OVR
     - 32.19, 64.99, 7.95
     - 31.19, 62.44, 7.94
     - 28.24, 51.97, 6.88
     - tied-pin decks
   * - IB_MODE_SEL, VTRIP_SEL
     - 5.86, 7.61
     - 5.85, 7.60
     - 5.34, 6.73
     - tied-pin decks
   * - ANALOG_EN, ANALOG_POL, ANALOG_SEL
     - 38.86, 22.74, 25.50
     - 37.16, 22.29, 24.66
     - 32.78, 17.68, 16.76
     - tied-pin decks

8.4 Sign-off and cost
---------------------

signoff ran on the annotated pad with ``step_ns = 20``, which holds the sample's
slowest edges (PAD to IN's 8.34 ns PAD slew is a 13.9 ns ramp, and OUT to PAD's
edge at the largest index ends about 14 ns after OUT starts to move). Its arcs
check passed 14 of 18 items in 773 s. The four items that failed are all OUT to PAD
items at which signoff placed the written index as the external load, so the pad
carried its own 2.07 pF twice. The flow's own deck at signoff's placed load, taken
as external, gives signoff's figure within 0.65 % at each of them (``cupring
flows/signoff_loads.tcl tt REPORT config/study/sky130_fd_io__top_gpiov2.annotated.inst``),
so the miss is the placed load and not the table. The items are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - item (OUT to PAD)
     - placed load (pF)
     - table (ps)
     - signoff (ps)
     - flow at that load (ps)
     - flow against signoff
   * - fall_transition, slew 10 ps
     - 16.53
     - 2628.2
     - 2854.1
     - 2857.7
     - +0.13 %
   * - fall_transition between points, slew 1130 ps
     - 12.21
     - 2104.3
     - 2348.8
     - 2351.1
     - +0.10 %
   * - cell_rise, slew 760 ps
     - 2.079
     - 3265.6
     - 3878.6
     - 3892.9
     - +0.37 %
   * - rise_transition, slew 760 ps
     - 2.079
     - 1156.0
     - 1343.2
     - 1352.0
     - +0.65 %

These become 'tool:' rows on signoff/pending when the switch lands, each stating the
placed load and both figures, with the flow's own between-point runs at the correct
external load standing in. signoff simulated no PAD to IN item ("no allowed input
sequence shows them"), so that arc's 'tool:' row returns with the switch. The logic
check left PAD at 0.274 V and 0.262 V after 18 ns under its pulls to each rail with
OE_N = 1, the item of the existing 'tool:' row. The whole signoff run took 17 min
47 s on two cores, of which arcs 773 s, logic 143 s and the three faults 292 s, run
side by side. The DR-27 probe of the design review ran 15 OUT to PAD items in
1675 s with ``step_ns = 60``; that setting was not run again here.

The flow itself took 45 min 23 s on two cores with the tied-pin and OE_N decks taken
from the run cache (the grids 454.9 and 614.2 s, OUT to PAD's refinement 1918 s
and PAD to IN's 1667 s of deck time), and the tied-pin decks take about 11 minutes
of deck time more from an empty cache. With the build, the extraction (47 s),
ctest and signoff, a CI run with the switch would take about 77 minutes on two
cores of this machine, against the 60 allowed, so the switch waits for a reviewed
change of the budget or of the sample (``plan:netlist:annotated_pad_switch``).
