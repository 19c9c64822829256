Routed block
============

``adder_rows`` is a small clocked design that places and routes every row cell
of the library beside kit cells, so that signoff's ``routed`` check can run the
kit's DRC and LVS on a real layout. Its source is ``block/adder_rows.v``, a
structural Verilog netlist with no behavioural logic. OpenROAD-flow-scripts
(ORFS) builds it on the ihp-sg13g2 platform with the project's LEF, Liberty and
GDS added.

Design
------

The block registers its inputs, passes them through the row cells, and
registers the results. Every register is an ``sg13g2_dfrbp_1`` on ``clk`` with
its reset on ``rst_n``. ``WIDTH`` is 4.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - clock of every register
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low
   * - ``a``, ``b``
     - input
     - WIDTH
     - operands
   * - ``ci``
     - input
     - 1
     - carry into stage 0
   * - ``aoi``
     - output
     - WIDTH
     - registered output of aoi21_x1 in each stage
   * - ``oai``
     - output
     - WIDTH
     - registered output of oai21_x1 in each stage
   * - ``co``
     - output
     - 1
     - registered carry out of the last stage

Stage ``i`` of the ``stage`` generate loop holds one instance of each row cell.
The carry cells form a ripple chain from ``ci`` to ``co``, and the two gates
take the same operands and the stage's carry in.

.. list-table:: Row cells of stage i
   :header-rows: 1

   * - Instance
     - Cell
     - Output
   * - ``carry_cell``
     - carry_direct_x1
     - carry[i+1] = maj(a[i], b[i], carry[i])
   * - ``aoi_cell``
     - aoi21_x1
     - !((a[i] & b[i]) | carry[i])
   * - ``oai_cell``
     - oai21_x1
     - !((a[i] | b[i]) & carry[i])

.. list-table:: Registers
   :header-rows: 1

   * - Instances
     - D
     - Q
   * - ``in_reg[i].a_reg``, ``in_reg[i].b_reg``, ``ci_reg``
     - ``a[i]``, ``b[i]``, ``ci``
     - operands and carry[0] of the row cells
   * - ``out_reg[i].aoi_reg``, ``out_reg[i].oai_reg``, ``co_reg``
     - outputs of the row cells
     - ``aoi[i]``, ``oai[i]``, ``co``

Every row cell output reaches a register, so synthesis keeps every instance.
A new row cell is added by placing an instance of it in the ``stage`` loop with
its own output register and port, and by adding its name to ``ROW_CELLS`` in
``block/config.mk``, which lists the LEF and GDS that the flow reads.

The constraints in ``block/adder_rows.sdc`` give ``clk`` a period of 3.0 ns and
every other port a delay of 20% of the period. Inputs are driven by
``sg13g2_buf_4`` and outputs carry 10 fF.

Flow settings
-------------

``block/config.mk`` is the ORFS design configuration. Its settings beyond the
platform's defaults are listed here.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS``
     - ``lef/CELL.lef``, ``build/gds/CELL.gds`` for each of ``ROW_CELLS``
     - the row cells' abstracts and layouts
   * - ``CORNERS``
     - ``slow fast``
     - the stock flow repairs a single corner otherwise
   * - ``SLOW_LIB_FILES``
     - kit slow (1.08 V, 125 C) and ``lib/fastcarry_ss_1p08V_125C.lib``
     - setup at the slow corner
   * - ``FAST_LIB_FILES``, ``LIB_FILES``
     - kit typical (1.20 V, 25 C) and ``lib/fastcarry_tt_1p20V_25C.lib``
     - the library has no fast corner, so hold is repaired at tt
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - margin for hold repair
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/keep_row_cells.tcl``
     - marks the row cells do-not-touch, after joining their rails
   * - ``MAKE_TRACKS``
     - ``block/make_tracks.tcl``, 0.48 um across and 0.42 um up on Metal1 to
       Metal5
     - the platform's tracks miss the 0.48 um site and 3.78 um row
   * - ``FASTROUTE_TCL``
     - ``block/fastroute.tcl``, layer adjustment 0.3
     - routing took a third of the time of the platform's 0.05
       (``signoff help closing``)
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the kit's Liberty limits fanout to 8, on the clock tree too
   * - ``CORE_UTILIZATION``
     - 30%
     - at 40% the core is too narrow for the platform's TopMetal1 straps
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells

The do-not-touch mark keeps the resizer from swapping a row cell for a kit cell
of the same function (aoi21_x1 for sg13g2_a21oi_1, for example). OpenROAD's
``global_connect`` skips instances with that mark, so ``keep_row_cells.tcl``
connects VDD and VSS before setting it. The flow prints warning ODB-0383 for
each row cell at every later ``global_connect``.

Running
-------

.. code-block:: sh

   make block
   signoff run signoff/fastcarry.toml --only routed

``make block`` builds the row cells, runs ORFS from ``$FLOW_HOME`` with
``WORK_HOME=build/block`` on as many threads as the machine has cores
(``WORKERS``), and then ``block/slack.tcl``, which prints the worst setup and
hold slack at each corner from the final database and its SPEF. ORFS writes
nothing outside ``build/block``.

.. list-table:: Results
   :header-rows: 1

   * - File
     - Contents
   * - ``build/block/results/ihp-sg13g2/adder_rows/base/6_final.odb``
     - routed database, ``routed.odb`` in ``signoff/fastcarry.toml``
   * - ``build/block/results/ihp-sg13g2/adder_rows/base/6_final.gds``
     - merged layout, ``routed.gds``
   * - ``build/block/logs/ihp-sg13g2/adder_rows/base/``
     - a log for each stage, and ``slack.log``
   * - ``build/block/reports/ihp-sg13g2/adder_rows/base/6_finish.rpt``
     - the flow's final timing and area report

The flow's own ``make drc`` and ``make lvs`` are not used. signoff's
``routed`` check runs the kit's KLayout DRC on the GDS and Magic with Netgen
for LVS, against a netlist built from the database and the cells' CDL.

Pin access
----------

The block's Metal2 tracks lie on the 0.48 um site lines and its Metal1 tracks
0.42 um apart. Every signal pin of a row cell is therefore a Metal1 bar of at
least 0.5 um on a site line, so that a Metal2 track crosses it in any placement
and flip, and the cell keeps every Metal2 shape, of any net, a spacing away from
the via that would land on the bar. The router of the cell chooses the bar's
place with the rest of the wiring (Row cells, Layout).

The first pins were drawn at the gate contacts, off the site lines, and the
flow stopped in global routing with no access point on aoi21_x1's A1 and Y and
on carry_direct_x1's A and CI (DRT-0073). With the bars on site lines every
stage runs to the final GDS, and signoff's ``routed`` check finds the block
clean in DRC and LVS.
