Calibration logic through the stock flow
========================================

The calibration logic (``rtl/calsar.sv``) is taken from RTL to a routed
layout by the stock OpenROAD-flow-scripts flow for ihp-sg13g2, unchanged, with
the design configuration in ``flow/calsar``. Run it with ``make flow`` (the
target lives in ``mk/flow.mk``), which runs::

    bash flow/run_flow.sh

The script needs ``FLOW_HOME`` and ``PDK_ROOT`` set, and ``make``, ``yosys``,
``openroad``, ``sta`` and ``klayout`` on the path. It calls the flow's own
Makefile with ``WORK_HOME=build/flow/work`` and ``NUM_CORES=2``, so every log,
report and result lands under ``build/flow/work``, and nothing is written in
``$FLOW_HOME`` or elsewhere in the project. ``HOME`` is pointed into the same
folder, so the run does not depend on your own settings. A whole run takes
70 to 80 s on two cores.

Constraints
-----------

The logic runs on CKL, which clkgen takes from the falling edge of CLK, at
4 MHz. The comparator is strobed on the CLK rising edge, half a period after
each CKL edge, and decides within 40 ns at the slow corner. The trim code and
CAL must be settled at that strobe. The input and output delays of
``flow/calsar/constraint.sdc`` follow from this.

==========  =========  ==========  ==========  ===============================================
Port        Direction  Max (ns)    Min (ns)    Reason
==========  =========  ==========  ==========  ===============================================
clk         input      period 250              CKL
dec         input      170         125         strobe at 125 ns plus the 40 ns decision time
trim[5:0]   output     125         0           must be settled at the next strobe
cal         output     125         0           must be settled at the next strobe
cal_done    output     125         0           taken by clkgen on CLK falling, ahead of CKL
rst_n       input      false path              EN, asynchronous, released by two flip-flops
==========  =========  ==========  ==========  ===============================================

Every output drives 10 fF.

Flow settings
-------------

Most settings are the platform's defaults. The ones below are set in
``flow/calsar/config.mk`` because the defaults do not suit this kit or this
block.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``CORE_UTILIZATION``
     - 30 %
     - a small block with room for the repair buffers
   * - ``PLACE_DENSITY``
     - 0.60
     - spreads the cells a little more than the platform's 0.65
   * - ``CORNERS``
     - slow fast
     - the flow repairs setup and hold at both corners
   * - ``SLOW_LIB_FILES``
     - sg13g2_stdcell_slow_1p08V_125C.lib
     - the PDK's own Liberty, which is timed below
   * - ``FAST_LIB_FILES``
     - sg13g2_stdcell_fast_1p32V_m40C.lib
     - the PDK's own Liberty, which is timed below
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - leaves hold slack after extraction and derating
   * - ``CTS_CLUSTER_SIZE``
     - 8
     - the kit's fanout limit of 8 binds the clock tree leaves
   * - ``CTS_BUF_DISTANCE``
     - 100 um
     - the same limit at the root of the tree
   * - ``MAKE_TRACKS``
     - ``make_tracks.tcl``
     - tracks on the cell grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5
   * - ``FASTROUTE_TCL``
     - ``fastroute.tcl``
     - layer adjustment 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells in the fill

The platform's own tracks miss the cell grid. With them and the platform's
layer adjustment, global and detailed routing of this block took 30 s
instead of 19 s.

Results
-------

The figures below come from the stock flow's routed layout
(``6_final.odb``, ``6_final.v`` and the flow's own extraction,
``6_final.spef``), made by ``bash flow/run_flow.sh`` on 25 December 2026 on
top of commit a8a9662.

=====================================  ====================================
Item                                   Value
=====================================  ====================================
Die                                    103.3 um x 103.3 um
Core                                   67.7 um x 64.3 um (4,349 um2)
Standard cell area                     1,524 um2, 35 % of the core
Cells, without fill                    95
Flip-flops                             17
Combinational cells and inverters      58
Repair buffers                         12
Clock buffers and inverters            8
Fill cells                             798
Routing DRC violations                 0
Antenna violations                     0
=====================================  ====================================

Each corner is timed on its own in OpenSTA, with only that corner's Liberty
loaded, propagated clocks, the project's SDC and
``set_timing_derate -early 0.95 -late 1.05``.

=======  ===================================  =================  ================
Corner   Liberty                              Setup slack (ns)   Hold slack (ns)
=======  ===================================  =================  ================
slow     sg13g2_stdcell_slow_1p08V_125C.lib   79.20              0.30
fast     sg13g2_stdcell_fast_1p32V_m40C.lib   79.67              0.13
=======  ===================================  =================  ================

The worst setup path starts at dec, whose 170 ns input delay takes most of
the period. The worst hold path is the synchronizer's own step from the first
flip-flop to the second at the fast corner.

What the script reads
---------------------

The script ends with three figures, for the bench ``flow``::

    violations = 0
    setup_slack_ns = 79.1954
    hold_slack_ns = 0.1259

``violations`` is the sum of the routing DRC violations and the antenna
violations after detailed routing. The slacks are the worst over the two
corners. The figures are read from these files under
``build/flow/work``:

===============================================  ====================================================
File                                             Read for
===============================================  ====================================================
``reports/.../5_route_drc.rpt``                  routing DRC violations, one entry each
``logs/.../5_2_route.log``                       the router's last violation count, which must agree,
                                                 and the net count of the antenna check after routing
``reports/.../drt_antennas.log``                 must exist
``logs/.../6_report.log``                        design area and cell counts, printed only
``results/.../6_final.v``, ``6_final.spef``      the netlist and parasitics for OpenSTA
``sta_slow.log``, ``sta_fast.log``               worst setup and hold slack, with the worst paths
===============================================  ====================================================

The script exits non-zero and prints no figure when a flow step fails, when
a result or report is missing, when a count or slack cannot be read, when
the two violation counts disagree, or when OpenSTA reports an error or an
unannotated net.
