================================
Pad netlist prepared for ngspice
================================

1 Reason
========

The kit netlist of the GPIO pad, ``sky130_fd_io__top_gpiov2`` in
``libs.ref/sky130_fd_io/spice/sky130_fd_io.spice``, does not simulate in ngspice 45
as installed. With the model library loaded by
``.lib libs.tech/combined/sky130.lib.spice tt``, an operating point of the pad stops
while the circuit is read:

.. code-block:: text

   Error on line 631 or its substitute:
     m.xpad.xipath_q0.xi120.xggnfet6_q0.xi1.msky130_fd_pr__esd_nfet_g5v0d10v5 ...
     ... l=    6.000000000000000e-01     w=    5.400000000000000e+00 ...
   could not find a valid modelname
       Simulation interrupted due to error!

The device is the clamp ``XI1`` of subcircuit
``sky130_fd_io__signal_5_sym_hv_local_5term``, an instance of the kit model
subcircuit ``sky130_fd_pr__esd_nfet_g5v0d10v5`` with ``w=5.4 l=0.6``. The kit sets
``.option scale=1.0u``, so this is W = 5.4 um and L = 0.6 um, while the bounds of a
``.model`` card are in metres. The model subcircuit holds a single bin, and
W = 5.4 um lies below its smallest width, so ngspice finds no model for the device.

A second definition of the model subcircuit does not help: a deck that includes,
after the library and before the kit netlist, the widened copy of section 4 under
the kit name ``sky130_fd_pr__esd_nfet_g5v0d10v5`` stopped in ngspice 45 with
``Error: unknown subckt: xpad.xamux_q0.xi43 ... sky130_fd_io__condiode`` and reached
no operating point. The fix is therefore made in the netlist: Cupring writes
the pad's subcircuits with each out-of-bin clamp pointed to a renamed copy of the kit
model subcircuit whose bin is widened to hold it.

The clamps have their gate on ground and stay off: under the pad, the subcircuit is
placed twice in ``sky130_fd_io__gpio_ovtv2_buf_localesd``, and both placements tie
its port ``GATE`` to ``VSSD``. So the widened bin only changes how their
junction capacitance and leakage are computed; no other device of the pad changes.

2 Bin of the kit model
======================

The model subcircuit ``sky130_fd_pr__esd_nfet_g5v0d10v5`` of
``libs.tech/combined/continuous/models_fet.spice`` (``.subckt`` at line 3095) holds
the one bin listed below, with its bounds as read from the file.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - bin
     - lmin (m)
     - lmax (m)
     - wmin (m)
     - wmax (m)
   * - ``sky130_fd_pr__esd_nfet_g5v0d10v5_model.0``
     - 5.45e-07
     - 1.05e-06
     - 17.495e-06
     - 1.05e-04

The clamp's L = 0.6 um lies inside the L range; its W = 5.4 um lies below wmin.

3 Edited instances
==================

The generator walks the hierarchy below ``sky130_fd_io__top_gpiov2`` (95 subcircuits
of the kit netlist) and checks every instance of
``sky130_fd_pr__esd_nfet_g5v0d10v5`` against the bin. The instances it re-points on
the installed kit are listed below; this is the list it printed.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 42

   * - subcircuit
     - instance
     - W (um)
     - L (um)
     - new model
   * - ``sky130_fd_io__signal_5_sym_hv_local_5term``
     - ``XI1``
     - 5.4
     - 0.6
     - ``cupring_sky130_fd_pr__esd_nfet_g5v0d10v5_widened``

The subcircuit is placed twice in the pad, as ``Xipath_q0.XI120.Xggnfet6_q0`` and
``Xipath_q0.XI120.Xggnfet1_q0``, so two clamps of the flattened pad use the widened
model. No other instance of ``sky130_fd_pr__esd_nfet_g5v0d10v5`` lies under the pad.
The kit netlist holds another clamp with ``w=5.40 l=0.60`` in
``sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd``, which is not under the pad and
is not written.

4 Generated bin
===============

The copy ``cupring_sky130_fd_pr__esd_nfet_g5v0d10v5_widened`` is the kit model subcircuit
with the subcircuit and its model renamed (``.model
cupring_sky130_fd_pr__esd_nfet_g5v0d10v5_widened_model.0``). Only the bounds of its first
bin change, each widened to 1 nm beyond the farthest edited instance where that
instance lies outside; every other parameter is copied as written in the kit. The
resulting range is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - bin
     - lmin (m)
     - lmax (m)
     - wmin (m)
     - wmax (m)
   * - ``cupring_sky130_fd_pr__esd_nfet_g5v0d10v5_widened_model.0``
     - 5.45e-07
     - 1.05e-06
     - 5.399e-06
     - 1.05e-04

L = 0.6 um was already inside the kit bin, so only wmin moves.

5 Generation
============

The prepared netlist is written by the cupring Tcl command ``prepare_netlist`` to
``build/netlist/tt/sky130_fd_io__top_gpiov2.spice``. It is generated from the kit
and is not committed. The file starts with a comment block naming the kit netlist
and the model file it came from and listing every edit, then holds the generated
model subcircuit, then the subcircuits of the pad with the top first. It is written
under a temporary name and renamed. A deck loads the model library with ``.lib``
and then includes this file in place of the kit netlist.

The C++ function is ``prepare_netlist`` of ``src/netlist/Prepare.h``. It throws an
input error naming the file when the kit netlist or the model file cannot be read,
the cell or a subcircuit used below it is missing (subcircuits named
``sky130_fd_pr__*`` come from the model library and are allowed), or a model has no
bin.

6 Checks
========

``tests/test_prepare.cpp`` runs ngspice 45 in batch mode on the real kit at tt. The
deck ties every supply to its voltage, every control input to a source (strong
output mode, ``OUT`` low) and every output or analog port through 1 Mohm to ground.
Three runs of the test program on the 8-core development machine, made while
the generator was written, gave the results listed below; the wall time of each ngspice run is the range over
those three runs.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - netlist included
     - result
     - ngspice wall time
   * - kit ``sky130_fd_io.spice``
     - ``could not find a valid modelname``, no operating point
     - 16.5 s to 22.8 s
   * - prepared netlist
     - operating point reached, ``v(pad) = 2.804783e-09``, no error line
     - 15.9 s to 23.9 s

The driven high state is shown by ``tests/test_pad_states.cpp``, where ``OUT`` at
1.8 V holds ``PAD`` at 3.29999 V against a 10 Mohm pull to ground.
