===========================
Sub-netlists of the pad
===========================

1 Design
========

A deck of the pad runs on the smallest part of the pad's netlist that gives the
same answer as the whole cell, because ngspice evaluates every transistor at every
time step, moving or not. A sub-netlist is the cell's netlist with whole placements
removed, at any level of the hierarchy. CELL.inst names, for each arc, the
placements its decks keep (``add_subnet -from PIN -to PIN -keep {PATH ...}``, paths
with ``/`` between levels). A named placement is kept whole, its ancestors are kept
in part, and every other placement inside a partly kept one is removed. Devices that
sit directly in a partly kept subcircuit always stay.

The writer (``plan_subnet`` and ``write_subnet`` of src/netlist/Subnet.h) flattens the
hierarchy and sorts every net by what still touches it. The rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - net or element
     - rule
   * - joining net: a kept device on it and a removed device or capacitor on it
     - held by a voltage source at its level in the whole cell's operating point,
       placed in the subcircuit where the net is local
   * - joining net that is a port of the cell
     - never held, because the deck's own load or tie sits on it; its excursion is
       checked like any other
   * - port the deck drives by an ideal source (rails, source ties, the arc's input,
       held inputs)
     - neither held nor checked: whatever hangs on it only loads that source
   * - joining net inside the cell that the deck forces by its hierarchical name
       (``SubnetRequest::forced``; a CSM's held input, doc/csm.rst)
     - not held, since the deck's own source drives it, and named in the header
   * - capacitor left with no device or source on one of its nets
     - dropped, and listed in the sub-netlist's header
   * - kept net with no DC path to ground, a held net or a driven port
     - refused before ngspice starts, with every such net named

Each partly kept subcircuit is written as a copy of its own (``NAME__subN``), and the
cell keeps its name, so a deck includes either the whole netlist or the sub-netlist
with no other change. The run cache keys on the written file as on any include.

2 Proof against the whole cell
==============================

Every arc that runs on a sub-netlist is proven at the point of its grid with the
fastest edges (smallest slew and smallest load), where a held net is pushed
hardest. The whole cell runs that point first, with a copy of every joining net
probed by a unit-gain source, and gives each net's level, lowest and highest value
over the transient. A joining net that moves more than 1 mV from its level stops
the flow, naming the net, its excursion and the placement behind it. The
sub-netlist is then written at the measured levels, and its grid runs on it. The
grid's first point is the proof point on the sub-netlist. Its delays and slews
must lie within 0.2 % of the whole cell's, or the flow stops naming the deck and
the figure.

The sub-netlist's decks read timing only. The pin capacitance of an arc's input
is read from the whole cell's proof deck at the fastest point, and an arc on the
whole cell reads it at its grid's centre as before. OE_N's capacitance deck and the
active driver modes stay on the whole cell, and so do the tied pins (section 6).

3 Sub-netlists tried on the pad
===============================

The expected sub-netlists of architecture section 2.5 were tried on the pad's
prepared netlist at tt, each in the CI flow (``cupring flows/characterise.tcl tt
config/cells.ci`` on the working tree after commit e227dde, with ``.options klu``),
and each was stopped by its joining-net check on the whole pad. The proof points
were slew 0.01 ns with 1.12721 pF on PAD for OUT to PAD, and slew 0.01 ns with
0.01 pF on IN for PAD to IN. Transistors are the MOS cards kept of the pad's 1009.
The trials are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 8 40

   * - arc
     - placements kept
     - transistors
     - joining nets
     - largest excursions in the whole pad
   * - PAD to IN
     - Xipath_q0
     - 133
     - 7
     - vtrip_sel_h_n 5.99 mV, ib_mode_sel_h_n 5.28 mV, ib_mode_sel_h 3.14 mV,
       all behind Xctrl_q0
   * - PAD to IN
     - Xipath_q0, Xctrl_q0
     - 309
     - 10
     - hld_i_h 7.13 mV behind Xamux_q0, hld_i_h_n 1.92 mV behind Xamux_q0 and
       Xopath_q0
   * - OUT to PAD
     - Xopath_q0, Xipath_q0, Xresd1_q0 to Xresd4_q0, and every placement of
       Xamux_q0 but XBBM_logic and the two supply diodes xI43 and xI78
     - 552
     - 27
     - hld_i_ovr_h 421 mV and 16 more over 1 mV (section 4)

PAD's 0.01 ns edge (3.3 V in 16.7 ps) couples into the control nets that the
input buffer, the output driver and the analog mux's pass gates read, and the
control block and the mux's control logic hold them with finite strength. Every
cut between those blocks therefore fails the 1 mV rule, and the only placements
whose removal joins nothing are the four ESD resistors between PAD and its
PAD_A_ESD pins, whose removal saves no measurable time. Both arcs therefore run on
the whole pad, and the plan's expected sub-netlists stand on signoff/pending
(``plan:subnet:pad_arcs``). The writer, its checks and the proof are in the flow
and run wherever a CELL.inst names a sub-netlist.

4 Joining nets of the OUT-to-PAD trial
======================================

The 27 joining nets of the OUT-to-PAD trial, with their level at the operating
point and their excursion over the whole pad's transient at the proof point, are
listed below (run of section 3).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - net
     - level (V)
     - excursion (mV)
     - behind it
   * - hld_i_ovr_h
     - 3.3
     - 421.0
     - Xctrl_q0
   * - Xamux_q0/nga_pad_vpmp_h, Xamux_q0/ngb_pad_vpmp_h
     - 0
     - 132.9
     - XBBM_logic
   * - Xamux_q0/pga_pad_vddioq_h_n, Xamux_q0/pgb_pad_vddioq_h_n
     - 3.3
     - 121.1, 121.2
     - XBBM_logic
   * - Xamux_q0/pu_csd_vddioq_h_n
     - 3.3
     - 94.26
     - XBBM_logic
   * - Xamux_q0/pd_csd_vswitch_h
     - 0
     - 66.19
     - XBBM_logic
   * - od_i_h
     - 0
     - 28.62
     - Xctrl_q0
   * - Xamux_q0/nga_amx_vpmp_h, Xamux_q0/ngb_amx_vpmp_h
     - 0
     - 11.06
     - XBBM_logic
   * - Xamux_q0/pga_amx_vdda_h_n, Xamux_q0/pgb_amx_vdda_h_n
     - 3.3
     - 3.429
     - XBBM_logic
   * - Xamux_q0/nmida_vccd, Xamux_q0/nmidb_vccd
     - 1.8
     - 3.198
     - XBBM_logic
   * - ib_mode_sel_h
     - 0
     - 3.167
     - Xctrl_q0
   * - dm_h<2>
     - 3.3
     - 2.637
     - Xctrl_q0
   * - ib_mode_sel_h_n
     - 3.3
     - 2.565
     - Xctrl_q0
   * - dm_h<1>, vtrip_sel_h_n, dm_h<0>, Xamux_q0/net0127, dm_h_n<2>,
       dm_h_n<1>, hld_i_h_n, hld_i_h, dm_h_n<0>, inp_dis_h_n
     - 0 to 3.3
     - 0.413 down to 0.035
     - Xctrl_q0 or XBBM_logic

5 Proof figures
===============

No sub-netlist of the pad passed its joining-net check, so no proof of delay and
slew was reached on the pad. The proof was run on the made-up pair of
tests/test_subnet.cpp (an RC path of 1 kohm into 1 pF, a bias block joined through
one static net, a load block on the output), whose figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - case
     - worst difference
     - verdict
   * - bias block removed, joined through a net that moves about 1 nV
     - below 0.001 %
     - passes
   * - load block of 2.121 fF on the measured net removed
     - -0.21 %
     - fails
   * - load block of 1.919 fF on the measured net removed
     - -0.19 %
     - passes
   * - bias net moved by 1.1 mV and by 0.9 mV through the path
     - 1.1 and 0.9 mV, within 1 % of the node equations
     - stops, passes

6 Tied pins
===========

The capacitance of a tied mode pin is one deck's measurement, with no grid. Its
proof on the whole cell is that very deck, so a sub-netlist would only add a run
and save none. The tied pins therefore stay on the whole cell. Their 17 pins are
dealt over both jobs as a lone set of points is, in two decks of 9 and 8 pins. The
plan's sub-netlist row for them stands on signoff/pending
(``plan:subnet:tied_pin_capacitance``) as a proposed change of architecture
section 2.5.

7 KLU and deck times
====================

Every deck template runs with ``.options klu`` but the tied-pin deck. The
OUT-to-PAD grid deck that CI rendered at commit e227dde (nine points, whole pad)
took 370.9 s with ngspice's default sparse solver and 328.5 s with KLU, both run
side by side on one core each, and its 36 delays and slews moved by at most
0.054 %. The tied-pin deck with KLU stopped at both of its parts with "Timestep too
small" at a pin's 0.01 ns return edge (at 5.067 ns, trouble with the branch of the
last pin's source), and the same part ran through in 208.8 s without it, so that
template keeps the default solver.

The pad's decks before and after this change are listed below. "Before" is
``make lib`` in a fresh clone of commit e227dde (default solver, one tied-pin deck
of 17 pins), "after" the CI flow on the working tree after e227dde with the keep
lists removed (KLU, tied pins in two decks). Both ran two ngspice jobs pinned to
cores 0 and 1 of the development machine while other cores compiled, so the
figures carry a few percent of noise.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - pad deck
     - before (s)
     - after (s)
   * - OUT to PAD grid 3 x 3
     - 347.8
     - 297.9
   * - PAD to IN grid 3 x 3
     - 497.4
     - 428.8
   * - OE_N capacitance
     - 77.5
     - 71.6
   * - tied-pin capacitances
     - 480.5, one deck
     - 291.3 and 265.2, two decks
   * - PAD to IN between 3 x 3, two parts
     - 453.0 and 468.5
     - 396.3 and 420.7
   * - PAD to IN grid 4 x 4, 7 new points, two parts
     - 213.8 and 162.4
     - 220.9 and 160.5

The pad's first decks now end when the longer job's queue does, about 690 s after
they start (PAD to IN's grid and a tied-pin part on one job, OUT to PAD's grid, the
other part and OE_N on the other), where the single tied-pin deck behind OUT to
PAD's grid and OE_N ended at about 907 s.
