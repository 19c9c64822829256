Column
======

column8 is an 8-bit ripple-carry adder built by abutment. slice_end sits at
y = 0, and fa_slice (even bits) and fa_slice_m (odd bits) stack upward on it,
bit 0 lowest, each placed as an instance of its own cell. No wire is added
between them: each rail is shared with the neighbour, and each slice's CO on
Metal2 at its top edge meets the next slice's CI at the same x. The column is
described by cells/column8/cell.toml (the end cell, the two slices and the bit
count), from which fastcarrysizer.column writes its CDL and Verilog and
fastcarrysizer.layout.column places the drawn cells.

=====================  =========  ==============================================
Port                   Direction  Pin
=====================  =========  ==============================================
A0 to A7, B0 to B7     input      Metal3 columns of each bit
CI                     input      Metal3 column of slice_end
S0 to S7               output     Metal3 column of each bit
CO                     output     Metal2 at the top edge of bit 7
VDD, VSS               supply     the Metal1 rails, one piece on each edge of
                                  every cell, joined by the level above
=====================  =========  ==============================================

At the 4.32 um bit pitch the column is 18.72 um wide and 38.88 um tall (nine
cells). The internal carries are C0 (slice_end's CO, bit 0's CI) to C7, and
bit 7's CO is the column's CO.

Views
-----

The CDL instantiates slice_end and the slices as subcircuits, one line a cell,
and is written from the description, never from the layout. The Verilog is a
structural module with the same instances and no specify block, so its timing
comes from the slices' own Verilog. The LEF is written from the drawn column
like every other block's, with each Metal3 pin and rail labelled in the top
cell. column8 has no Liberty, because a model of its 97 input to output paths
would take tens of CPU-hours to characterise (design review R1). It is never
placed as one macro in a timed block. A block that uses the column places
slice_end and the eight slices as abutted instances with their own Liberty.

Sign-off
--------

signoff lists column8 as a block (row = false) and judges its drc, lvs, pex,
lef, original and logic items on the array, so the kit's rules are checked
across every abutted edge of the column. The bottom three slices of the column
are the stack of slice_end, fa_slice, fa_slice_m and fa_slice that the plan
asks the sizing loop to check, which therefore needs no cell of its own in the
library. The Icarus test of the column (tests/test_icarus_column.py) runs the
column's Verilog against A + B + CI over every carry-propagate run length from
0 to 8 with both carry-in values and 256 vectors from a fixed seed. The column
bench (Benches) simulates the extracted column beside the kit-cell reference
column.
