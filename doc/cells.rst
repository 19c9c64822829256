Row cells
=========

A row cell is a topology template and a sizing, drawn by one generator
(``fastcarrysizer.layout``). Each cell has a folder ``cells/CELL/`` with three
files, and the views are written from them.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``topology.sp``
     - SPICE subcircuit whose devices give ``w={name}`` and ``nf={name}``
   * - ``sizing.json``
     - value of each width per finger (um) and finger count
   * - ``cell.toml``
     - inputs, function of each output and the nearest kit cell

.. list-table:: Built cells
   :header-rows: 1

   * - Cell
     - Function
     - nmos / pmos per finger (um)
     - Size (um)
   * - aoi21_x1
     - Y = !((A1 & A2) | B1)
     - 0.74 / 1.12
     - 2.40 x 3.78
   * - oai21_x1
     - Y = !((A1 | A2) & B1)
     - 0.74 / 1.12
     - 2.40 x 3.78

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Written by
     - Where
   * - CDL
     - ``fastcarrysizer.topology.cdl``, fingers as ``m``
     - ``cdl/CELL.cdl``
   * - GDS
     - ``fastcarrysizer.layout.rowcell``
     - ``build/gds/CELL.gds``, not committed
   * - LEF
     - ``fastcarrysizer.lef`` from the GDS: CLASS CORE, SITE CoreSite, pins on
       their own Metal1, all other metal under OBS
     - ``lef/CELL.lef``
   * - Verilog
     - ``fastcarrysizer.verilog`` from ``cell.toml``, function only
     - ``verilog/CELL.v``

The Verilog holds no specify block yet, because its delays are read from
Liberty, which does not exist yet. This stands on the pending list.

Layout
------

The cell has one nmos row over the VSS rail and one pmos row under the VDD rail.
Each rail has a tap row of Activ with contacts on a 0.48 um pitch: ptap under
VSS, in pSD, and ntap under VDD, in NWell. Both taps run the full width of the
cell, so a row of abutted cells has continuous ties.

Gates stand in columns on the 0.51 um gate pitch with a diffusion gap between
neighbouring columns. A column pairs an nmos and a pmos finger on the same gate
net where it can. The column order is found by a search over the fingers that
joins neighbouring fingers by shared diffusion and counts a break, an empty
column, where they share no net. Orders with the fewest breaks are tried
first. A gap gets contacts unless its net joins only the two fingers beside it
and is no port.

Wiring is found by a grid router on Metal1 and Metal2. The grid has a column at
every gap, at every gate and at 0.115 um on either side of every gate, where a
poly contact may sit beside its gate, and a row every 0.17 um. Every wire, pad
and via is kept as a box of its net, and a step is taken only when its boxes
keep the kit's spacing from the boxes of every other net (Euclidean, corner to
corner). Contacts keep their spacing within one net too. A diffusion terminal
may be joined at any routing node over its gap, a gate at any node in the band
between the rows, where a poly contact keeps Cnt.e from the Activ. Nets are
routed one at a time with A* in a few fixed orders, from a fixed seed. Every
input pin is then lengthened along its column to at least 0.5 um, and every
diffusion strap is run over the free contact nodes of its gap before its
contacts are placed. Notches inside a net are closed, and every piece of metal
must meet the kit's least area, or the attempt fails and the next order is
tried.

Pins are labelled on Metal1 in the top cell (``Metal1.text``) and drawn on
``Metal1.pin``. The cell outline is ``prBoundary`` (189/4).

Planted fault
-------------

``tests/faults/aoi21_a1_b1_swapped.patch`` exchanges A1 and B1 on every device of
the aoi21_x1 topology. The CDL and the layout are then written from the same
wrong topology and still match, so LVS passes, and signoff's logic check finds
the transistors at odds with the cell's Verilog function. It is the
``aoi21_a1_b1_swapped`` entry of ``signoff/fastcarry.toml``.
