=================
Transient solver
=================

1 Design
========

The solver (src/solver/Solver.h) integrates a circuit of CSM instances, linear
resistors and capacitors and ideal voltage sources over time. Each source holds one
node at a piecewise-linear voltage, held before its first and after its last point,
so the generator's driver edges play as they are. A CSM instance places a table file
of doc/csm.rst between two circuit nodes for its ``in`` and ``out``, and each of its
internal nodes becomes a circuit node named INSTANCE/NODE. Every other node is a free
node, and the solver writes one equation for each of them.

The equations are the charge form of modified nodal analysis. For a free node x,
q_x is the charge that the elements store on it and i_x the current that leaves it
through conductive paths. The contributions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - element
     - contribution
   * - capacitor C between a and b
     - C (V_a - V_b) to q_a, the negative to q_b
   * - resistor R between a and b
     - (V_a - V_b) / R to i_a, the negative to i_b
   * - CSM stage on node n
     - its table current I_n over (V_n, fan-ins) enters n, so it is subtracted from i_n
   * - CSM charge on a terminal
     - its table charge over its axes to q of that terminal, the input charge Q_in included
   * - latency node of a CSM
     - C_L V_L to q of that node
   * - every free node
     - gmin V_x to i_x, 1e-12 S unless set

Backward Euler solves (q - q_prev) / h + i = 0 at each new time point and the
trapezoidal rule solves (q - q_prev) / h + (i + i_prev) / 2 = 0, so every capacitive
current is the difference of a stored charge and charge is conserved by
construction, the Miller terms of a charge over two axes included. The step h is
fixed for the run. The charge delivered by each source is summed by the same rule,
so a network without a path to ground returns exactly what its capacitors to ground
hold.

Each time point is found by Newton iteration on Eigen, with the Jacobian C/h + θG
(θ = 1 for backward Euler, 1/2 for the trapezoidal rule) taken from the tables'
slopes. A table is multilinear, so its slope along one axis is the difference
quotient of the grid interval there, weighted by the other axes, and it is zero
beyond the grid where the edge value holds (``CsmTable::at`` with slopes, the same
lookup that gives the values). The matrix is factored by dense LU with partial
pivoting below 200 free nodes and by sparse LU with COLAMD ordering from 200 up.

2 Newton iteration and step halving
===================================

A time point has converged when the last Newton update moves no node by more than
1e-9 V. The settings of the iteration are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - setting
     - value
     - reason
   * - Newton limit per time point
     - 200 iterations
     - architecture 3.7; a limit by count
   * - halvings of a step that misses the limit
     - 10
     - architecture 5
   * - largest update on any node
     - 0.5 V
     - beyond a table's grid the slope is zero, so a whole update there would move by volts per picoampere
   * - halvings of an update that raises the residual
     - 8
     - damping; an arctangent-shaped current is reached only with it (test ``Newton.DampedUpdateReachesAnArctangentRoot``)
   * - voltage tolerance
     - 1e-9 V
     - far below the crossing rule's resolution

A step whose Newton iteration misses its limit is taken again as two halves, each
of which may be halved again, and the waveforms are still recorded at the fixed
step. After the tenth halving the run stops with ``SolverError`` naming the time
point, the node with the largest last update and the count of halvings, for example
``Newton missed its limit of 200 iterations at t = 9.765625e-14 s on node a after 10
halvings of the step``. A singular matrix stops the run at its time point.

Without given initial voltages, the operating point at t = 0 is solved with the
sources at their first values, by Newton from every free node at 0 V. The gmin
conductance sets a node that has only capacitive paths to 0 V there. Newton can leave
a table's grid, where the edge value holds and the slope is 0, and walk on there: the
merged-gate model of OUT to PAD (doc/csm.rst section 6.1) did so with OUT low, PAD
going below -0.33 V half a volt an iteration. When Newton misses, a pseudo-transient
leads the nodes in by the circuit's own charges: backward Euler from the same start
with the sources held at their first values, at the run's step doubled after each
step that Newton takes and halved when it misses, until Newton of the operating point
converges from the state reached, at most ``kOperatingSteps`` (200) steps and ten
halvings over the search. The run reports its steps (``operating_steps``); the
error, when both miss, names the node and the steps taken. Played so, the merged-gate
model gives the figures of doc/csm.rst section 6.1 to the 0.1 ps printed. Initial
voltages, when given, must name every free node and no driven one.

Note that the trapezoidal rule is not L-stable. A step much longer than a node's time
constant makes it ring around the solution, so a case with such nodes takes backward
Euler or a shorter step.

3 Measurement
=============

Delays and slews of solver waveforms are measured by the crossing rule of
architecture 3.6 in src/waveform/Crossing.cpp, which the active driver's recordings
also use: linear interpolation between the two samples that bracket the level. A
delay runs from the input's first crossing of its delay level in its sense to the
output's, and a slew from the first low-threshold to the first high-threshold
crossing of its edge (the other way for a fall), divided by the derate. A measure
whose waveform does not cross its levels is an error naming the measure.

4 Tcl commands
==============

A flow script runs a solver case with the commands below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - command
     - does
   * - ``solve_circuit NAME -elements LIST -step S -stop S``
     - builds and runs the circuit; options ``-method trapezoidal|backward_euler``, ``-initial {NODE VOLTS ...}``, ``-measures LIST``, ``-swings {NODE {LOW HIGH} ...}``, ``-thresholds {DELAY LOW HIGH}``, ``-derate FACTOR`` and ``-waveforms build/PATH``; returns a dict of the measures in seconds, the wall time, steps, Newton iterations, halved steps, the pseudo-transient's steps to the operating point and each source's charge
   * - ``csm_model FILE``
     - reads a table file and returns its cell, arc, corner, swings, thresholds, internal nodes and stage count

An element is ``resistor A B OHMS``, ``capacitor A B FARADS``, ``source NODE {T V
...}`` or ``csm NAME MODEL_FILE {in NODE out NODE}``, with ``0`` as ground. A measure
is ``delay NAME FROM rise|fall TO rise|fall`` or ``slew NAME NODE rise|fall``. A
measured node on a CSM pin takes that model's swing, and the thresholds of the first
CSM hold unless given. Waveforms, one CSV column per node, are written only under
build/. ``cupring flows/solve_edge.tcl MODEL SENSE LOAD SLEW HOLD ?STEP?`` plays one
rising and one falling straight ramp through a table file into a capacitor.

5 Tests
=======

The tests of tests/test_solver.cpp and tests/test_solver_command.tcl, all run by
ctest, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - checks
   * - ``Rc.ChargeIsConservedOverTheRun``
     - both methods, an RC network with a capacitor between two nodes and none to ground through a resistor, stopped while current still flows: the source's charge equals the charge on the capacitors to ground within 1e-15 C
   * - ``Rc.TrapezoidalRuleMatchesTheExponential``
     - step response within 0.1 % of 1 - exp(-t/τ) at every sample, h = τ/100
   * - ``Rc.BackwardEulerWithinItsFirstOrderBound``
     - the error is positive and below exp(-t/τ)(exp(t h / 2τ²) - 1) at every sample, and its largest value is h / (2eτ) within 2 %
   * - ``Rc.HalvingTheStepHalvesBackwardEulersError``
     - the ratio of the largest errors at τ/100 and τ/200 is 2 within 0.05
   * - ``Rc.LadderOnDenseAndSparseMatricesMatchesItsMatrices``
     - ladders of 199 and 200 sections, on either side of the dense limit, against an independent trapezoidal rule on the ladder's own matrices, within 1e-9 V
   * - ``Rc.PiNetworkAgreesWithNgspice``
     - a 500 ohm driver into 200 fF, 1 kohm and 300 fF against ngspice's trapezoidal run of the same network, at 200 and 400 ps within 0.01 %
   * - ``Csm.LinearChainMatchesTheClosedForm``
     - the model of tests/cases/solver/linear_chain.csm.json (x1 fed by in, x2 fed by x1, two output segments of 2 mS and 0.7 mS fed by x2 and x1, linear tables) against the eigenvector solution of its three equations for a 1 ps ramp, within 1e-4 V, and the input charge against 5 fF x 1 V
   * - ``Csm.SegmentsOfUnequalSizeInEitherOrder``
     - the two segments given in the other order give the same waveforms
   * - ``Csm.LatencyNodeHoldsItsCapacitance``
     - x1 as a latency node with 10 fF gives the same chain; 20 fF slows it
   * - ``Csm.ChainsIntoAnotherModelsInput``
     - a second chain on the first one's output, its Q_in taking 5 fF of the first one's load
   * - ``Newton.LinearStepNeedsExactlyTwoIterations``
     - a limit of two passes and one stops with the named error after ten halvings
   * - ``Newton.StepPastTheLimitIsHalved``
     - a nonlinear step past a limit of four is taken as two halves, equal to a run at half the step, and stops naming its time and node with no halving allowed
   * - ``Newton.DampedUpdateReachesAnArctangentRoot``
     - a current of -1 mA atan((V - 0.9) / 0.05) into 1 fF at 1 ns steps settles at 0.9 V only with the damped update
   * - ``Newton.OperatingPointByPseudoTransient``
     - a made-up two-node model shaped after the merged gate, which Newton from 0 V walks off its grid, settles by the pseudo-transient at its roots by hand, 3.25875 V and 0.0348 V, within 1 uV; a steady 1 mA into 1 pF, with no operating point short of 1e9 V, stops with the named error
   * - ``Newton.OperatingPointFromTheSources``, ``Newton.PartialInitialVoltagesAreRefused``
     - a divider's operating point by hand, and initial voltages that miss a free node, name a driven or unknown one, or come with no step, refused
   * - ``SourceWave.*``, ``Csm.UnknownPinsAndNodesAreRefused``
     - the held ends and interpolation of a source, and garbled sources, pins, nodes and names refused
   * - ``CsmTable.TwoAxesSlopes``, ``CsmTable.ThreeAxesSlopesByHand``
     - slopes off the grid in both axes, in the last interval and beyond both edges of a table whose corners all differ, and at one point of a three-axis table, by hand
   * - ``Crossing.DelayAndSlewByHandOnBothEdges``
     - delays and slews of both edges of a coarse waveform against a hand calculation
   * - ``solver_command``
     - delay and slew of an RC case against the closed form, the CSM levels taken from a table file, and each garbled element, option, measure and path refused

The test that two input edges closer together than the latency give the same
output as the ngspice subcircuit of the same model waits for that subcircuit
(part 5) and stands on signoff/pending.

6 Figures
=========

The inverter's table file of ``make lib`` at tt was played by ``cupring
flows/solve_edge.tcl build/models/tt/sky130_fd_sc_hd__inv_2.A-Y.csm.json
negative_unate 2e-12 100e-12 20e-9`` and compared with ngspice at transistor level on
the same input (straight ramps of 100 ps slew, 2 pF on Y, 1 ps step in both), the
transistor-level deck being decks/study/inverter_edge.sp. The figures are listed
below. The 2 pF load lies beyond the inverter's NLDM grid. The deck was first run
from a copy outside the repository (12.1 s); the committed deck, run again at
commit f7ce835 on one core beside one other ngspice run, gave the same four
figures to the last digit in 7.1 s.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - solver
     - ngspice
     - difference
   * - fall delay
     - 3254.99 ps
     - 3255.14 ps
     - -0.005 %
   * - fall slew
     - 4229.98 ps
     - 4226.47 ps
     - +0.08 %
   * - rise delay
     - 7418.39 ps
     - 7417.63 ps
     - +0.01 %
   * - rise slew
     - 10503.83 ps
     - 10494.35 ps
     - +0.09 %
   * - wall time for 60.3 ns
     - 0.29 s
     - 12.1 s (first run), 7.1 s (committed deck)
     -
