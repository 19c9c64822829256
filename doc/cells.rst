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
   * - carry_direct_x1
     - CO = maj(A, B, CI)
     - inverters 0.42 / 0.64, carry gate 0.74 / 1.12, output 0.74 / 1.12
     - 6.72 x 3.78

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
   * - Liberty
     - ``fastcarrysizer.characterise`` from the extracted netlist (see
       Characterisation)
     - ``lib/fastcarry_tt_1p20V_25C.lib``, ``lib/fastcarry_ss_1p08V_125C.lib``
   * - Verilog
     - ``fastcarrysizer.verilog`` from ``cell.toml`` and the typical Liberty
     - ``verilog/CELL.v``

Each Verilog module holds the cell's function and a specify block. Every arc's
rise and fall delay is the typical Liberty's cell_rise and cell_fall at the
first slew index and at the load index nearest the input capacitance of
fa_slice's CI pin, which is the 1 fF column while that capacitance is under
12.2 fF. A test names the table entry of every specify delay, and
``tests/test_icarus.py`` runs every cell's Verilog through Icarus Verilog with
the specify delays (``-gspecify``) over every single-input change, against the
cell's function. Every module sits inside an include guard
(``FASTCARRY_CELL_V``), so that column8's Verilog can include the slices'
files from the include path.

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

Neighbouring fingers of one diffusion run may differ in width, and a finger
under 0.30 um is too narrow for a contact, so the contacted gap beside it is
taller than the finger (a dogbone). Either way the Activ steps in height
between two gates, and the step must keep the kit's poly to Activ spacing
(Gat.d, 0.07 um) from the gate of the lower finger. On the plain gate pitch,
the Activ of a contacted gap ends 0.04 um from the gates beside it, because it
encloses the contact by Cnt.c (0.07 um) and the contact keeps Cnt.f (0.11 um)
from the gate. The step is drawn as follows.

.. list-table::
   :header-rows: 1

   * - Gap
     - Drawing
     - Reason
   * - Contacted, Activ taller than a finger beside it
     - The gap is widened by 0.03 um on that side only, so that the gate moves
       away from the step. A gap whose fingers are both as tall as it keeps
       the plain pitch.
     - The contacts need their Activ enclosure over the gap's whole height,
       so the step cannot move into the gap.
   * - Without contacts, fingers of unequal width
     - The wider finger's Activ stops Gat.d past the narrower gate. The gap
       keeps the plain pitch.
     - The 0.38 um between the two gates holds Gat.d on the narrow side and
       the kit's source and drain extension (Act.c, 0.23 um) on the wide side.

The room is computed from the kit's rule table, and a gap without contacts is
widened too if the two rules ever fail to fit between its gates. Only gaps
whose Activ steps grow, so a cell of equal fingers is drawn exactly as before.
``tests/test_fingers.py`` draws two test cells (tests/cases/fingers), one with
its nmos in series and its pmos in parallel and one the other way round, with
unequal widths in both orders: a finger at the kit's least width (0.15 um)
beside the widest of the row (0.96 um nmos, 1.24 um pmos), beside one 10 nm
wider, and a middle pair. For each it finds every Activ step and checks it
against Gat.d and every gate's diffusion against Act.c, with the values read
from the kit's rule table. ``make fingers`` draws the same cases and runs
``signoff run signoff/fingers.toml --only drc,lvs`` on each.

Where two gates of one net are a widened gap apart, their gate contacts can
face each other closer than the poly spacing (Gat.b), so notches inside a net
are closed on GatPoly as on the metals. The router keeps the plain Metal1
spacing (M1.b). M1.e asks 0.22 um beside a line over 0.3 um wide, such as a
rail or a net whose wire closes on itself, where the parallel run is over 1 um.
After routing, the drawing's own check takes the wide lines as the kit's deck
does (the parts that an opening by 0.3 um keeps) and counts the run along the
whole stretch over which one neighbour stays closer than 0.22 um, over the
steps of either line. A run over 1 um fails the attempt, so that the next net
order is tried. The kit's KLayout deck, which signoff's DRC runs, counts each
pair of facing edges on its own, so it passes a neighbour that steps part of
the way along. ``tests/test_wide_spacing.py`` runs the drawing's check on the
layout of every built cell and of the routed block.

Wiring is found by a grid router on Metal1 and Metal2. The grid has a column at
every gap, at every gate and at 0.115 um on either side of every gate, where a
poly contact may sit beside its gate. It has a row every 0.17 um and one more at
each edge of the band between the diffusion rows, where a poly contact keeps
Cnt.e from the Activ. The two band rows are a poly pad and its spacing apart, so
the gate contacts of neighbouring columns can be staggered. Every wire, pad and
via is kept as a box of its net, and spacing is judged between boxes
(Euclidean, corner to corner). Contacts keep their spacing within one net too,
and so do the vias of one path.

A diffusion terminal may be joined at any routing node over its gap, a gate at
any node in the band. Every signal port has a pin terminal of its own: a
Metal1 bar of at least 0.5 um across the band on one of the cell's inner site
lines (multiples of 0.48 um), where a block's Metal2 tracks lie. Its Metal1
tracks are 0.42 um apart, so the bar holds an access point in every placement
and flip. The bar's terminal also keeps every net's Metal2, its own too, a
spacing away from a via landing on the bar. Metal1 prefers vertical steps and
Metal2 horizontal ones (a step against the preferred direction costs three
times as much). Metal2 keeps half its spacing from the cell edges, so that
cells in flipped rows meet cleanly.

Nets are routed with A* by negotiation. In each pass every net is ripped up and
routed again, and it may cross another net's routed shapes at a price. The price
grows by half each pass, and every node under a crossing keeps a history cost
for the passes that follow, so the nets settle where they do not meet. Rails and
gate lines are fixed and are never crossed. Routing stops when no two nets come
too close, or fails after 30 passes, and then the next net order and then the
next column order are tried. After routing, every diffusion strap is run over
the free contact nodes of its gap before its contacts are placed, and every
piece of metal under the kit's least area (a lone via landing, say) is
lengthened. Notches inside a net are closed, and a piece that still misses the
least area fails the attempt.

Pins are labelled on Metal1 in the top cell (``Metal1.text``) and drawn on
``Metal1.pin``. The cell outline is ``prBoundary`` (189/4).

carry_direct_x1
---------------

carry_direct_x1 is module III of the full adder of A New Structural Carry-out
Circuit in Full Adder (section IV) as a row cell. Two input inverters give AN
and BN, a complex gate gives CON, and an output inverter drives CO.

    CON = !(A & B | A & BN & CI | AN & B & CI)

The pull-down has three parallel branches, one for each block of the document:
A and B in series (block 3), CI, BN and A in series (block 2) and CI, B and AN in
series (block 1). The pull-up holds the same three branches in pmos, which is
the complement of the pull-down because the majority function is self-dual.
CI is the device next to CON in both three-high stacks of each network, because
it arrives last in a ripple chain and its stack nodes are then already charged.

The column search puts the two input inverters side by side on a shared VSS
and VDD gap, and the carry gate and the output inverter in one run of diffusion
with a single break, 12 columns in all. The cell is 6.72 um (14 sites) wide.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``aoi21_a1_b1_swapped``
     - ``tests/faults/aoi21_a1_b1_swapped.patch`` exchanges A1 and B1 on every
       device of the aoi21_x1 topology. The CDL and the layout are then written
       from the same wrong topology and still match, so LVS passes.
     - logic, against the Verilog function
   * - ``carry_direct_p2_cut``
     - ``tests/faults/carry_direct_p2_cut.patch`` gives the drain of MN_P2_BN a
       net of its own, which cuts the series node between the CI and BN devices
       of the pull-down's A, BN, CI branch. The fault's build (``make cells``)
       draws the layout again and leaves the committed CDL whole.
     - lvs of carry_direct_x1
   * - ``objective_prelayout_netlist``
     - ``tests/faults/objective_prelayout_netlist.patch`` makes the loop feed
       the slice bench the pre-layout CDL of fa_slice and fa_slice_m in place
       of the netlists that signoff extract wrote for the candidate.
     - the loop's own test test_bench_takes_the_extracted_netlists, because
       the bench refuses a netlist that the extraction record does not name
   * - ``objective_rise_fall_swapped``
     - ``tests/faults/objective_rise_fall_swapped.patch`` swaps rise and fall
       in the objective's skew.
     - the objective's own test test_liberty_arc_gives_the_skew_its_sense,
       because the signed skew then has the opposite sense of the CI to CO
       arc's cell_rise and cell_fall in the Liberty

The last two are own tests in signoff's faults check: the command passes on a
clean copy of the project and fails on the patched one.

``tests/test_faults.py`` applies the second patch to a copy and checks that the
drain of MN_P2_BN is the only device terminal that changes, and that no other
device reaches its new net.
