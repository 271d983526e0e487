===========================
Cupring design review table
===========================

1 Scope
=======

Cupring characterises the sky130 GPIO pad (sky130_fd_io__top_gpiov2) and the hd
inverter sky130_fd_sc_hd__inv_2 with ngspice, fits a current-source model to each
arc, writes NLDM Liberty and predicts the period of a ring of three pads and the
inverter. What is built now characterises sky130_fd_sc_hd__inv_2 and the pad at tt
and writes NLDM only.

This table holds every finding of the "Design review of the Cupring architecture"
together with its fix and the test or run that covers it. Severities are those given
by the review. Section numbers in parentheses refer to the Cupring architecture.
A finding whose covering part is not built yet stands on signoff/pending until that
part lands. Section 4 holds the five cases of issue 9, which came from a second
review of the plan made by reading alone, with nothing simulated. Sections 5 and 6
hold the third round (the pad at tt as built) and the fourth (the netlist route).

2 Findings of the first round
=============================

The findings of the section "Findings" of the "Design review of the Cupring
architecture" are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - high
     - A gate-drain capacitance depends on Vx and Vout separately, so no Miller
       charge Q_m(Vx, Vout) exists. Separately ramped C_x and C_out each already
       held Cgd, and the plan added it a third time. On this slew-limited pad (kit
       rise_transition 1.20 to 1.32 ns while the load triples) the Vx node sets the
       edge.
     - Terminal charges Q_x(Vx, Vout) and Q_out(Vx, Vout) are integrated from the
       2 x 2 capacitance matrix of two ramps, and the two integration paths must
       agree (3.3, 4.1). The negated-Miller fault flips the cross terms.
     - CSM fitting issue, with a test on a linear two-node RC-C network of known
       Cgd and the path check. Stands on signoff/pending until then.
   * - DR-2
     - high
     - The transistor-level ring at 70 ns per corner costs about 15 min (13 s per
       simulated ns, all nodes saved, 2.7 GB), about 30 min for three corners on two
       jobs against 11 budgeted. The 70 ns hold only 1.5 periods at ss, and without
       a common start rule ngspice and the solver would not measure the same period.
     - Both simulators start from the operating point with the inverter output
       released at t = 0. The period is taken from the second to the third rising
       edge, and the run stops at about 3.3 predicted periods with ring nodes only
       saved (7, 9).
     - Ring issue, with the transistor-level ring at three corners inside the CI
       budget. Stands on signoff/pending until then.
   * - DR-3
     - high
     - The shipped grids cannot run in CI. PAD to IN slews reach 1500 ns (a 5000 ns
       deck of about 67 min), OUT to PAD loads reach 551 pF (decks of 340 to 460 ns),
       and 399 decks would spend 76 min on parsing alone with two jobs.
     - CI characterises a 3 x 3 subset of the kit's index points for each arc at tt,
       one ngspice process per table with ``alter``, and stop time and step follow
       from slew and transition. max_transition and max_capacitance are stated at
       the largest point, and the whole grid runs in ``make full`` (3.4).
     - The CI sample of 3 x 3 kit index points for the inverter and both pad arcs
       at tt. All points of one table run in one ngspice process with ``alter``,
       with stop time and step from slew and load. The measured CI time is in
       doc/budget.rst.
   * - DR-4
     - high
     - The kit's pad load index includes the PAD pin's own 1.117 pF. The plain
       netlist gave 2.84 ns at 5 pF where the kit gives about 4.0 ns at the matching
       point (about 29 % faster), so the pad median can miss the 25 % bound, and
       signoff cannot judge it because it has no sky130_fd_io tables.
     - The index is the external load, as signoff simulates it, until case 1 of
       section 4 changes it. The comparison with the kit matches physical load and
       reports the median under both conventions. A missed arc leaves the written
       library (the released one only, since case 2) and is listed with its error
       (3.4, 8.2). Probes of the 3 x 3 sample gave medians of
       25.7 % (OUT to PAD) and 29 % (PAD to IN), so a study of the kit's C-extracted
       layout comes before any change of netlist.
     - The pad's own kit comparison at tt under both conventions, taken on every
       round's table (doc/pad_at_tt.rst). Both arcs miss and stand on
       signoff/pending with their figures (section 5, DR-18). The extracted-pad
       study stands on signoff/pending.
   * - DR-5
     - high
     - One latency per edge cannot follow the kit's slew dependence (about 7 % worst
       at OUT to PAD). DC sweeps in one direction through the Schmitt input buffer
       (trip points 57.6 % and 39.1 % of VDDIO at tt) fit one branch only, which puts
       the other edge about 0.31 times the slew wrong.
     - The PAD to IN internal node is in_b, which cuts the Schmitt loop. Every sweep
       runs up and down, and a table whose directions differ is rejected. The level
       shifter's latency is a fitted latency stage, the error against slew is
       reported, and a miss goes to a reviewed design change (3.1, 3.2, 3.3).
     - CSM fitting issue, with the error against input slew for both arcs and both
       edges. Stands on signoff/pending until then.
   * - DR-6
     - medium
     - The ring counted the PAD capacitance twice. The driver's C_out, measured on
       the whole pad, already holds it, and the plan added the receiver's
       capacitance on the same node (about 5 to 7 % of the period).
     - Each physical capacitance is counted once at a node. The receiver's charge is
       added only where the driver is off, and model files list the charges they
       hold (4.1, 7).
     - Ring issue, with a single-pad test of the shared-node rule. Stands on
       signoff/pending until then.
   * - DR-7
     - medium
     - ngspice 45 ``pwl()`` extrapolates linearly (pwl(4.54; 0,0, 1,1, 2,0) gives
       -2.54), so hat functions leak outside their support and the edge value is
       not held. Playback would fail for every model. B-source parse time grows
       faster than linearly (about 12 s for 4500 terms).
     - Every argument is clamped to the grid and every hat function has flat zero
       tails. A subcircuit has a term budget, 2000 at first and 3000 since DR-16
       (4.3).
     - Writer issue, with a playback test off the grid and beyond both edges.
       Stands on signoff/pending until then.
   * - DR-8
     - medium
     - An hd buf_4 with the pin attached cannot make a 0.01 ns edge (its floor is
       about 111 ps on the pad's OUT pin at tt). Sizing its load capacitor would need
       a negative value, and clamping it would silently do what the wrong-slew fault
       does.
     - A slew floor is computed per corner and a slew point below it is a
       configuration error. The replayed waveform is checked against the requested
       slew within 2 % (3.5).
     - Driver-mode issue, with a floor test and a replay-slew test. Stands on
       signoff/pending until then.
   * - DR-9
     - medium
     - A charge and energy bound taken from the spread of repeated runs is zero,
       because ngspice is deterministic and the cache returns the same output.
     - Repeats differ only in numerical settings (reltol, maximum step, start
       offset) under distinct cache keys, and the bound comes from their spread
       (8.1). Case 4 of section 4 sets it per cell, arc, edge and load.
     - Energy issue, with the spread run and its written justification. Stands on
       signoff/pending until then.
   * - DR-10
     - medium
     - Validation on unseen waveforms (17 shapes per corner for OUT to PAD alone)
       costs about 18 min of CPU against 6 budgeted.
     - One deck per arc and corner. Every driver mode runs at tt in CI and straight
       ramps at off-grid points run at ss and ff in ``make full`` (8.1, 9).
     - Validation issue, with its measured CI time. Stands on signoff/pending until
       then.
   * - DR-11
     - low
     - With Vx forced, I_o hardly depends on Vin, so a monotonicity check of I_o in
       Vin tests noise.
     - Monotonicity is checked on the DC output current with the internal nodes at
       their stage-1 equilibrium, and on each segment's I_o,k in its Vx_k (4.2).
     - CSM fitting issue, with tests just past each limit. Stands on
       signoff/pending until then.
   * - DR-12
     - medium
     - A sign-off probe made for the review found that signoff has no schematic for
       the pad without the ``netlist`` key and reports N/A for the pad's reference
       check. It fails the high-impedance step of its logic check at the default
       step (PAD at 0.99 V and 0.68 V after 15.8 ns), and its arcs check spends
       about 20 to 40 s per pad simulation.
     - ``netlist`` names the prepared netlist and the pad gets a longer ``step_ns``.
       The comparison of the pad with the kit's tables stands in as the accuracy
       gate. The probe took 8.3 min for one 2 x 2 table at one corner, so CI signs
       off a tt sample and ``make full`` the three corners (8.2, 9).
     - signoff/cupring.toml holds both cells, the pad with ``netlist``, ``bias``,
       ``fixture`` and ``step_ns``, and ``signoff run`` gates CI. The
       high-impedance step still fails at step_ns 60 and 2000, because signoff's
       pull leaves PAD near 1 V, so it stands as a 'tool:' row with
       tests/test_pad_states.cpp in its place (doc/pad_at_tt.rst).

3 Findings of the second round
==============================

The pad's final driver is segmented and its segments turn on in order, so the plan
moved from one merged gate node to one gate node per segment. The findings of the
section "Second round: the stage structure of the output path" of the "Design review
of the Cupring architecture" are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-13
     - high
     - One merged gate node cannot follow the driver. After OUT rises, PD_H[4:1]
       turn off at 0.76 to 1.01 ns and PU_H_N[1], [2] and [3] turn on at 1.51, 2.35
       and 3.08 ns, while PAD crosses 50 % at 2.26 ns.
     - Each active segment keeps its own gate node, and the output current and
       charge are sums over the segments (3.1, 4.1).
     - CSM fitting issue, with the structure study against transistor-level edges.
       Stands on signoff/pending until then.
   * - DR-14
     - high
     - The turn-on order is paced by the bias nodes NBIAS (from PU_H_N[2]) and PBIAS
       (from PD_H[4]), which pulse on each edge and sit at their disabled level in
       DC. The stage-1 current of PU_H_N[3] at Vin high and 2.0 V is 12.2 uA with
       NBIAS at its DC level and 318 uA at its pulse level. Holding PU_H_N[3] to the
       DC rate moved delay by 9 % and slew by 49 % at 15.58 pF.
     - A model is a network of stages, each a table over its own node and at most
       two fan-in nodes. NBIAS and PBIAS are model nodes and fan-ins of the stages
       they gate, and every node is forced during extraction. The structure is
       measured against simpler candidates and reviewed before it lands (3.1, 4.1).
     - CSM fitting issue, with the structure study. Stands on signoff/pending until
       then.
   * - DR-15
     - high
     - Summing per-segment output charges taken on the whole pad counts everything
       on PAD once per segment. With 0.22 pF on the output path's PAD, the copies
       add about 1.55 pF, and 1.127 pF against 2.68 pF moves the delay by 17.8 %.
     - Output-stage tables are increments over the segment's gate at its off level,
       taken on the final driver alone. The rest of the pad is held once in I_o,0
       and Q_out,0, and an additivity check compares the sum with the whole pad
       (3.2, 3.3, 4.2).
     - CSM fitting issue, with the additivity check. Stands on signoff/pending until
       then.
   * - DR-16
     - medium
     - A 2000-term subcircuit could hold seven segments only at about 8 points per
       axis, where bilinear interpolation of one pull-up unit's current misses by
       13.5 % (2.5 % at 21 points).
     - A two-axis table costs one ``pwl()`` per grid line. Output-stage tables have at
       least 21 points per axis, the term budget is 3000 and the parse time is
       reported (4.3).
     - Writer issue, with the parse time and playback of the full pad model. Stands
       on signoff/pending until then.
   * - DR-17
     - medium
     - The CSM line of the CI budget was not recomputed for seven segments. On the
       whole pad, 45 DC decks would spend 17 min of CPU on parsing and 588 ramps
       31 min per corner.
     - Predriver stages are extracted on the output path alone, increments on the
       final driver alone, and all ramps of a node run in one transient. The line is
       restated at 12 min and measured before the structure is fixed (9).
     - CSM fitting issue, with its measured budget. Stands on signoff/pending until
       then.

4 Cases of the second review of the plan
========================================

Issue 9 brought five cases found by reading the plan and its specification. Each
was reasoned through against the numbers of the Cupring architecture, and all five
hold for the plan as written. None of the parts concerned exists yet, so each rule
below is taken into the design of the part that will build it.

4.1 PAD capacitance counted twice by OpenSTA
--------------------------------------------

The PAD tables are indexed by external load, yet the written Liberty also states the
PAD pin capacitance (about 1.1 pF). OpenSTA adds the capacitance of every pin on a
net, the driving PAD pin included, so it looks the tables up at the external load
plus the pin capacitance.

The case holds. The plan characterises with the index value as the external load
(3.4) and writes the pin capacitances of the three-state PAD (6). Its probes give
2.26 ns at 1.127 pF and 2.84 ns at 5 pF, a slope of about 0.15 ns/pF. With 2 pF
outside, OpenSTA reads the entry for 3.1 pF, so each OUT to PAD delay comes out about
0.17 ns (7 %) long. Over OUT to PAD to IN this is about 5 %, inside the 10 % bound for
timed paths (8.1). signoff places the index value as the load, so it passes as well.

The PAD tables are to be indexed by external load plus the written PAD pin
capacitance, as the kit's are. signoff's differing load convention stands as a
'tool:' pending row, with a small check of Cupring's own at the correct external
load.

4.2 Timed-path gate without pad arcs
------------------------------------

The timed-path gate runs OpenSTA on the written library, but the plan removes from
that library every pad arc that misses the kit median.

The case holds. The probes of the 3 x 3 sample give medians of 25.7 % (OUT to PAD)
and 29 % (PAD to IN) against the 25 % bound, so both arcs leave the written library
until the extracted-pad study settles the netlist (3.4). The gate then either cannot
run and CI is never green, or it times the inverter alone and passes without a pad.
The gates of 8.1 may not stand on the pending list, so neither outcome is allowed.

The timed-path gate is to run on a build-only Liberty that holds every characterised
arc, and it fails when a pad arc is missing from the path. Missed arcs are kept out
of the released library only.

4.3 No supply charges in the CSM
--------------------------------

Supply current is taken from the DC sweeps alone, and the ramps read only the node
sources, so the model holds no supply charge and cannot give the energy of a
transition.

The case holds. Supply currents appear only in the DC sweeps (3.2), the ramps read
the currents into the two node sources (3.3), and the equations of 4.1 have no supply
term. For a gate node such as PU_H_N[1] falling from VDDIO to 0 V with a capacitance
C to VDDIO, the DC table misses the charge C x VDDIO that the supply delivers through
that capacitance and books it on the return edge instead. Each edge is then wrong by
C x VDDIO^2, which is 10.9 pJ per pF at 3.3 V. The latency stage also replaces the
level shifter by a fixed capacitance with no supply current. The energy bound of 8.1
is only the numerical spread, so a correct build of this model would fail it.

Supply currents are to be recorded in the ramp transients, and supply terminal
charges are stored beside Q_n and Q_out. The level shifter gets a measured supply
charge per edge.

4.4 One absolute energy bound
-----------------------------

One absolute energy bound for the pad and the inverter is too wide to fail the
inverter.

The case holds. The plan sets one absolute bound from the spread between numerical
settings (8.1). A pad edge into 15.58 pF at 3.3 V takes about 170 pJ from the supply,
where an inv_2 edge at 1.8 V with about 10 fF in total takes about 32 fJ. A spread of
0.1 % at the pad is already 170 fJ, so an inverter model that reports zero energy,
twice the energy or the wrong sign stays inside the bound.

The bound is to be set for each cell, arc, edge and load from that case's own
numerical spread, and it must be well below half of the case's reference energy, so
a factor of 2 or a swapped edge fails.

4.5 signoff time with both pad arcs
-----------------------------------

The 15 min that the budget gives signoff cannot hold both pad arcs on 3 x 3 tables.

The case holds. The probe of 8.2 took 496 s for the arc items of one 2 x 2 pad table.
Two pad arcs take 992 s (16.5 min) even if the item count does not grow with the
table, and 496 x 2 x 9/4 = 2232 s (37 min) if it grows with the points, which brings
CI to about 75 min against 60 (9). Early runs do not show this, because both pad arcs
miss the kit median and are left out, and an extracted netlist simulates more slowly
still.

signoff is to be timed on a trial library with both pad arcs before the CI tables are
sized. The CI tables and the other steps are sized from that figure, both arcs stay in
CI and the larger tables go to ``make full``.

4.6 Status
----------

The status of each case and the part that will build its rule are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 40 16 36

   * - case
     - subject
     - status
     - built by
   * - 1
     - PAD capacitance counted twice by OpenSTA
     - still open, listed
     - the pad's tables are indexed by external load, as the pad issue asked, and
       no arc driving PAD is written yet (OUT to PAD misses the kit bound); the
       rule comes with the first written OUT to PAD arc
   * - 2
     - timed-path gate without pad arcs
     - not built yet
     - validation issue, with the build-only Liberty from the writer issue
   * - 3
     - no supply charges in the CSM
     - not built yet
     - CSM fitting issue and energy issue
   * - 4
     - one absolute energy bound
     - not built yet
     - energy issue
   * - 5
     - signoff time with both pad arcs
     - measured
     - signoff/cupring-trial.toml on the trial library, which holds both pad arcs,
       took 6 min 36 s at commit 8077d58, 135 s of it in the logic check and 394 s in the arcs check, which passed all 24 OUT to PAD items (doc/budget.rst). The 6.2 min and 370 s of logic measured
       before were a random walk that signoff fell back to because the trial
       configuration lacked the ``TIE_HI_ESD`` and ``TIE_LO_ESD = "open"`` entries.
       Both configurations now include one cell description, signoff/cells.toml

5 Findings of the third round
=============================

The pad at tt as first landed was run against transistor-level decks written apart
from the project, its kit median was recomputed with separate code, and its tests
were tried with mutants of the code they guard. The findings of the section "Third
round: review of the pad at tt as built" of the "Design review of the Cupring
architecture" are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-18
     - high
     - The kit gate judged the 3 x 3 grid of PAD to IN (20.5 %), and refinement then
       wrote a 4 x 4 table that is 29.8 % off the kit.
     - Every round's grid is judged before its points between are run, so the
       verdict that admits an arc is the one on its final table, and a miss on any
       round leaves the arc out with the figures of the table it missed on (3.4).
     - tests/test_refine.cpp, ``VerdictOnTheWrittenTableStopsAnArcThatPassedOnItsFirstGrid``
       (a table at 24 % on its first grid and 27 % after refinement) and
       ``AdmittedArcWasJudgedOnItsFinalTable``; tests/test_kit_compare.cpp tests
       the verdict at 25.00 % and just past it under each convention. The flow
       run of doc/pad_at_tt.rst left PAD to IN out at 29.8 % on its
       4 x 4 table.
   * - DR-19
     - high
     - The between-point check tried interval middles only, and off-middle runs in
       the widest slew interval of PAD to IN missed by -5.0 to -5.65 % where the
       middle passed at -4.73 %.
     - Where every middle of a round passes, a cubic through each interval's three
       samples and a neighbour estimates where its chord strays furthest, and that
       point is simulated too, on every grid line and in every cell (3.4).
     - tests/test_refine.cpp, ``MiddlesPassButTheChordPointJustPastTheBoundSplits``
       and ``ChordPointJustInsideTheBoundPassesAndIsTheWorst`` on an analytic table
       whose worst error lies a third of the way from the far end of an interval,
       and the ``Chord`` tests of the estimate itself.
   * - DR-20
     - medium
     - The written pad put PAD on VSSD, where the kit puts PAD on VDDIO and VSSIO
       and OUT and IN on VCCHIB.
     - Each pin's related power and ground pins are derived from the prepared
       netlist, and a pin whose devices reach several domains names one in
       CELL.inst, which must be among those reached (6).
     - tests/test_domains.cpp on a two-domain netlist, and the domain table of
       doc/pad_at_tt.rst beside the kit's.
   * - DR-21
     - medium
     - Nine tests pass with the code they guard broken, among them every
       interpolation test and the kit comparison.
     - Each test gets a case that its mutant fails.
     - Tests repair issue: interpolation on a table of nine unrelated values
       (tests/test_table.cpp, tests/test_kit_table.cpp), four different own and
       kit tables and the kit verdict at 25.00 % with the bound the flow uses
       (tests/test_kit_compare.cpp), the kit pin reader, unknown kit templates
       refused, bin bounds (tests/test_prepare.cpp), the round limit on an
       analytic table (tests/test_refine.cpp) and on the RC inverter, the
       two-rail RC buffer (tests/test_nldm_deck.cpp), the settled check of the
       charge window (tests/test_edge_charge.cpp, and a window just too short in
       tests/test_capacitance_deck.cpp), and the capacitance deck on both RC
       cases.

6 Findings of the fourth round
==============================

The findings of the section "Fourth round: the netlist route" of the "Design review
of the Cupring architecture" are listed below. The study issues built them, and the
switch of netlist that the study recommends stands on signoff/pending under
``plan:netlist:annotated_pad_switch`` until its review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-22
     - high
     - The flat extraction runs about 4 times the plain netlist per point and has no
       output path to sweep alone, so the pad's CI lines would grow from about 34 to
       about 136 min, and the ring's period by about 1.7 times.
     - The study's verdict includes the measured CI cost, and the flat extraction is
       the reference, never the CI netlist (3.4, 9).
     - Extracted-pad study (doc/pad_netlist_study.rst). The flat extraction runs
       4.5 to 4.8 times the back-annotated netlist per grid deck, and serves as the
       reference only; the CI cost of the back-annotated netlist is measured in
       its section 9.
   * - DR-23
     - high
     - Under the back-annotated netlist a segment gate's lumped capacitance lies in
       the output path, outside the final driver on which its ramps ran.
     - A node's charge is ramped on the smallest sub-netlist that holds every device
       and annotated capacitance of its net, and one whole-output-path ramp must
       match Q_n within 2 % (3.3).
     - The study's second half: the output path of the back-annotated netlist runs
       alone, and a ramp of PU_H_N[3] on it gives the whole pad's charge within
       0.001 % (doc/pad_netlist_study.rst, section 8). The CSM issue applies the
       rule to every node.
   * - DR-24
     - medium
     - OpenSTA adds the inout PAD's own capacitance to the load, so a table indexed
       by external load alone reads about 4 % slow per pad at 2 pF.
     - Tables that drive PAD are indexed by external load plus the written PAD
       capacitance, and signoff's placement of the index as load stands as a
       'tool:' row with an own check (3.4).
     - The first written OUT to PAD arc (``plan:review2:pad_capacitance_index``).
   * - DR-25
     - medium
     - The kit verdict flips with the load convention, and the CI loads map to kit
       indexes that are no kit point.
     - Both conventions are defined exactly with each corner's kit PAD capacitance,
       points outside the kit's range are listed, and both medians must meet the
       bound (3.4).
     - Both medians gate every round (DR-18), and every compared entry read
       beyond the kit's index is marked in the reports (tests/test_kit_compare.cpp,
       ``EntriesBeyondTheKitIndexAreMarked``). The sample grids of both netlists
       have none (doc/pad_netlist_study.rst).
   * - DR-26
     - medium
     - The back-annotation has no rule for capacitor-only metal, stubs behind extra
       resistors, merged parallel devices or interchangeable source and drain.
     - Folding, stopping, grouping and conservation rules (3.4).
     - Study, second half: ``annotate_netlist`` folds capacitor-only pieces, stops
       on an unmapped net at a device, groups junction geometry by model and nets
       and assigns it by net, and checks conservation exactly
       (tests/test_annotate.cpp, doc/pad_netlist_study.rst section 6).

7 Findings of the fifth round
=============================

The findings of the section "Fifth round: the switch to the back-annotated netlist
and sub-netlists" of the "Design review of the Cupring architecture" are listed
below. The sub-netlist issue built the rows of sub-netlists and fault builds. The
switch issue built the load rule and the switch itself, measured in full, but the
switch waits on signoff/pending for its CI cost.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-27
     - high
     - signoff's arcs check places a PAD table's index as the load, so on a table
       indexed by external load plus the pad's own capacitance it simulates the pad
       loaded by that capacitance twice (13 of 15 items failed by -6.8 % to -16.8 %).
     - The load rule stays. Each such item stands as a 'tool:' row with signoff's
       placed load and figure and the flow's figure at that load, and the flow's
       between-point runs at the correct external load stand in (8.2).
     - The load rule is built and in CI (tests/test_kit_compare.cpp,
       tests/test_liberty.cpp). On the back-annotated pad signoff failed four OUT to
       PAD items, and at each the flow's own deck at signoff's placed load gives
       signoff's figure within 0.65 % (``flows/signoff_loads.tcl``, doc/pad_at_tt.rst
       section 8.4). Their 'tool:' rows land with the switch, which stands on
       signoff/pending (``plan:netlist:annotated_pad_switch``) for its CI cost.
   * - DR-28
     - medium
     - Removing placements strands annotated capacitors on nets with no device or
       source, and ngspice then finds no DC path at the operating point.
     - The writer drops a capacitor left with no device or source on one of its
       nets, lists it, and refuses a kept net with no DC path before ngspice
       starts (2.5).
     - tests/test_subnet.cpp: ``PlanHoldsTheBiasNetAndDropsTheStrandedCapacitor``,
       ``WrittenFileHoldsTheLevelAndListsWhatItLeftOut`` and
       ``NodeLeftWithoutADcPathIsRefused`` (doc/subnetlists.rst, section 1).
   * - DR-29
     - medium
     - The 1 mV rule for joining nets was checked at one point, but coupling onto a
       held net grows with the edge rate.
     - Each proof runs at the grid point with the fastest edges and records every
       joining net's excursion; ``make full`` runs the proofs at ss and ff first (2.5).
     - The flow's proof decks at tt (doc/subnetlists.rst, sections 2, 4 and 5) and
       ``JoiningNetThatMovesJustPastOneMillivoltStopsTheFlow``; the proofs of ss and
       ff come with ``make full`` (``plan:signoff:full``).
   * - DR-30
     - high
     - The rule kept every placement on a net the deck drives, which contradicts
       the output path's own row, and in the ring every block would stay.
     - A gate on a net driven by the deck's own ideal source keeps nothing, while a
       net driven by a real stage keeps its loads (2.5).
     - The writer never holds or checks a port the deck drives by an ideal source
       (``PlanHoldsTheBiasNetAndDropsTheStrandedCapacitor``, whose removed Xtap
       reads the driven input); the ring's part comes with the ring (``plan:ring``).
   * - DR-31
     - high
     - signoff's three faults took 522 to 609 s, mostly compiling each copy from
       nothing, and a lone long deck left one job idle.
     - The faults build from the main build's objects, a lone long deck is dealt
       over both jobs, and signoff's step and time are measured with the switch
       (8.2, 9).
     - A compiler cache under build/ that signoff's copy carries (CMakeLists.txt),
       the tied pins dealt over both jobs (doc/subnetlists.rst, section 6); the
       figures are in doc/budget.rst. signoff on the back-annotated pad with
       ``step_ns = 20`` took 773 s for its arcs and 17 min 47 s in all
       (doc/pad_at_tt.rst, section 8.4); that step lands with the switch.

8 Defects found after landing
=============================

Defects of the documents found after a part landed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 30 20

   * - issue
     - failing case
     - fix
     - covered by
   * - 37
     - The README said that ``make lib`` extracts and back-annotates the pad, which
       it characterises on its plain prepared netlist.
     - The README names the netlists that ``make lib`` characterises.
     - README, section 1.
