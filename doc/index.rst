fastcarrysizer
==============

fastcarrysizer is a cell library for the IHP SG13G2 kit (ihp-sg13g2) and the
Python loop that sizes its ripple-carry adder slices. The loop applies a
sizing vector to a topology template, draws the layout, passes it through the
kit's DRC and LVS with signoff and extracts it. Only the extracted netlist is
simulated in ngspice and scored, on matched carry delay over the eight input
patterns, area and energy per operation.

The chosen sizings become the library. One-bit slices (fa_slice and its mirror
image fa_slice_m) stack by abutment into an 8-bit column (column8), and row
cells sit on the kit's CoreSite, where they abut sg13g2_stdcell cells in the
same row. Every cell is measured beside the nearest kit cell.

The slices fa_slice and fa_slice_m, the column end slice_end, the column
column8 and the row cells aoi21_x1, oai21_x1 and carry_direct_x1 are built.
Every cell passes the drc, lvs, pex, lef, original and logic items of
``signoff run`` (the row cells abutment too), and every cell but column8 has
Liberty at tt and ss from the project's own characteriser, which the liberty
and arcs items judge, and Verilog with specify delays. The row cells are placed
and routed in the block adder_rows. The slice bench measures each slice between
a driver and a load of the other, the carry_cell bench measures carry_direct_x1
in a ripple chain, and the column bench measures column8 beside a column of kit
cells. Every other part of the plan stands on the pending list
(``signoff/pending``).

.. toctree::
   :maxdepth: 2

   template
   cells
   slice
   column
   characterisation
   kit_comparison
   loop
   sizing
   block
   benches
   design_review
