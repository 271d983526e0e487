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
run. Both arcs use the pwl driver, and the index value of each table is placed on
the output as its external load.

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
     - 1.12721, 3.46242, 15.5797
     - OE_N = 0
   * - PAD to IN
     - 0.01, 4.17, 8.34
     - 0.01, 0.118509, 1.40443
     - OE_N = 1, OUT = 0

2 Comparison with the kit
=========================

signoff ships no sky130_fd_io tables, so its reference check says of the pad "not
compared, for want of a shipped table of the same arc and range". The flow's own
comparison stands in as the gate. It reads the kit's shipped tt table of the same
arc at run time (OUT to PAD when ``!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW``, PAD to
IN when ``!IB_MODE_SEL & !VTRIP_SEL``) and takes the median of the absolute
relative errors of all delays and slews of the 3 x 3 grid (36 entries). Under the
index convention the kit is read at the own index value. Under the physical
convention it is read at the own index plus the kit's PAD capacitance
(1.117215 pF), because the kit's PAD index holds the pin's own capacitance. An
arc is written only when both medians are within the 25 % bound for a plain
netlist.

The medians of the run of ``cupring flows/characterise.tcl`` at commit ee9998e are
listed below. The flow writes every entry to
build/reports/tt/sky130_fd_io__top_gpiov2.nldm.txt and the histogram to
build/reports/tt/sky130_fd_io__top_gpiov2.kit.csv and .png.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - arc
     - index median
     - physical median
     - result
   * - OUT to PAD
     - 25.6 %
     - 28.2 %
     - misses; left out of the Liberty and listed on signoff/pending
   * - PAD to IN
     - 20.5 %
     - 20.5 %
     - written

Every OUT to PAD entry is faster than the kit: under the index convention the
delays by 22.5 % to 30 % and the transitions by 8.4 % to 34.3 %. This fits the
kit's tables having been taken from a netlist with layout parasitics.
The extracted-pad study is to settle which netlist the pad's Liberty stands on.

3 Pin capacitances
==================

Pin capacitance is the charge the driving source delivers over a whole edge
divided by the swing. OUT comes from the OUT to PAD grid and PAD from the PAD to
IN grid (OE_N = 1), each at the grid's centre point, and OE_N from a deck of its
own with OUT = 0. The values of the same run are listed below beside the kit's.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - own (fF)
     - kit (fF)
     - note
   * - OUT
     - 11.2
     - 36.8
     - signoff's own run gave 11.22 to 11.23 fF
   * - OE_N
     - 8.6
     - 24.9
     - not simulated by signoff
   * - PAD
     - 611
     - 1117
     - OE_N = 1

4 Sign-off
==========

The pad is signed off from the same prepared netlist (``netlist`` key), with its
mode pins and supplies in ``bias`` and the AMUXBUS pulls in ``fixture``. Two items
cannot be served by signoff and stand on signoff/pending as 'tool:' rows, listed
below with the check that stands in.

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
   * - arcs of PAD to IN, OE_N capacitance
     - signoff drives only OUT and OE_N, and refuses PAD in ``vectors``
     - the flow's between-point check against ngspice, and
       tests/test_nldm_deck.cpp
