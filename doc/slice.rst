Full-adder slice
================

fa_slice is one bit of a ripple-carry column: the full adder of A New
Structural Carry-out Circuit in Full Adder (section IV), drawn as a block at the
bit pitch. Slices stack upward with the carry chained by abutment.

=====  =========  ===============================================
Port   Direction  Function
=====  =========  ===============================================
A, B   input      operands, Metal3 columns
CI     input      carry in, Metal2 at the bottom edge
S      output     S = A ^ B ^ CI, Metal3 column
CO     output     CO = maj(A, B, CI), Metal2 at the top edge
VDD    supply     Metal1 rail on the top edge
VSS    ground     Metal1 rail on the bottom edge
=====  =========  ===============================================

Circuit
-------

The slice has four modules, listed with their devices in cells/fa_slice/cell.toml.

======  ======================================================================
Module  Circuit
======  ======================================================================
input   three inverters: AN = !A, AI = !AN, BN = !B
I       nmos pass devices gated by B and BN pass AI and AN to H = A ^ B and
        HN = !H, and two cross-coupled pmos restore the high level
II      two carry inverters give CIN = !CI and CIB = !CIN, two transmission
        gates selected by H and HN pass CIB or CIN to SN, and an inverter
        drives S = !SN
III     CON = !(A & B | A & BN & CI | AN & B & CI) with CI next to CON in
        each three-high stack, and an inverter drives CO = !CON
======  ======================================================================

A, B and CI reach transistor gates only. Every source of a pass device is
driven inside the slice (AI and AN in module I, CIN and CIB in module II), so
no pass current flows through a pin and the arcs to S do not depend on the
driver of A, B or CI. CI to CO is two stages, the complex gate and its
inverter, and never passes through module I.

Starting sizing
---------------

The sizing in cells/fa_slice/sizing.json is a logical-effort sizing on a unit
inverter of 0.42 um nmos and 0.64 um pmos, which gives about equal rise and
fall in this kit. The carry path sets the rest. CO drives the next slice's CI,
which loads it with two complex-gate stacks and a carry inverter. Module III is
therefore taken as sized for carry_direct_x1 (0.74 um and 1.12 um in every
stack and in the output inverter), so that each three-high stack drives about
half a unit inverter and the stage effort per bit stays near 4. The input,
carry and module I inverters are unit inverters, because each drives at most
three gate loads of about a unit each. The sum inverter matches sg13g2_inv_1
(0.74 um and 1.12 um), so S can drive a wire to a register.

The pass devices of module I are 0.42 um. A restorer must lose to a pass
device in series with a unit inverter while H or HN falls, so the restorers are
0.30 um, under the pass width and well inside the plan's bound of twice it. A
restorer that is too strong holds H, which the slice bench's h_swing_pct and
sum_ps catch.

Layout
------

The generator draws the slice from the same row machinery as the row cells,
with the slice's numbers from the template (section ``[slice]``) and the kit's
rule table.

The modules stand side by side, module III first so that CO lies near the
carry column. Each module's columns follow common Euler trails of its nmos and
pmos networks: a column pairs an nmos and a pmos finger on one gate, and the
order with the fewest diffusion breaks is found by a search over the remaining
fingers and the two row ends that keeps the result of every state it has seen.
A diffusion break separates modules.

Each module is routed on its own, in its own process, by the negotiating router
of the row cells on Metal1 and Metal2. Its searches first stay within 1.2 um of
their ends. Every net that leaves the module gets a pin: a Metal1 bar 0.21 um
wide and at least 0.5 um long, wide enough for a via from above, with every
net's Metal2 kept a spacing away. A pin stands on a site line with its middle
in the band between the rows, as in a row cell. A module whose band is shorter
than a pin (its fingers fill the rows) places its pins on any site line or
diffusion gap with the middle anywhere between the outer Activ edges, because a
via lands on a module pin from above. The other placement is tried when the
first routes with no net order. The modules are then joined by a second negotiating router on Metal2
(vertical) and Metal3 (horizontal), which lands on the module pins with a
Via1, takes every module's Metal2 as fixed, and reaches the slice pins. A
landing on a module pin carries the kit's least Metal2 area by itself wherever
the module leaves room for it. A joining wire keeps a spacing from a module's
Metal2 of its own net or overlaps it by a full width both ways, because a nearer
piece of one net merges with a neck under the least width. Where joining fails,
it is tried again with the failed net first, up to four net orders, and so is
a joining that leaves a piece under the least area with no room to grow. The
joining is deterministic, so an order that comes round again ends the tries. The
joining grid has the rows of the first module and the Metal3 tracks, and a
module pin with none of those rows within a via's reach gets its own module's
rows there. The drawing
checks the width and spacing of all its Metal1, Metal2 and Metal3 and fails on
any fault, before signoff sees it.

fa_slice and fa_slice_m are routed this way once for each finger plan, as a
skeleton with every finger at the widest of its bounds, and every sizing of
the plan is stretched from it (Skeleton, on the Sizing loop page). The
committed slices are drawn by the same stretch. Because the skeleton is wired
for the widest fingers, a sizing stretched from it carries that wiring: at the
committed sizing, CI of fa_slice loads its driver with 12.0 fF against 10.5 fF
when the slice was routed at its own widths, and CI of fa_slice_m with 12.0
against 11.1 fF (typical Liberty).

=======================  ===========================================================
Item                     Drawn as
=======================  ===========================================================
rails                    Metal1, 0.44 um, centred on the bottom (VSS) and top (VDD)
                         edge
carry                    CI on Metal2 from the bottom edge and CO on Metal2 from the
                         top edge, 0.2 um wide and 0.6 um long, both at x = 0.96 um
operand and sum pins     Metal3 columns 1.26 um tall at x = 1.44 (A), 1.92 (B) and
                         2.40 um (S), at least 0.21 um from the edges
taps                     a ptap and an ntap at each end of the slice, each tied to its
                         rail by Metal1
NWell                    the full width, from between the diffusion rows up to the
                         VDD edge
pSD                      the pmos row up to the VDD edge, and each ptap, which keeps
                         half the pSD spacing from the VSS edge
=======================  ===========================================================

The nmos row starts 0.38 um above the VSS edge and the pmos row ends 0.38 um
below the VDD edge, so that a contact's Metal1 keeps its spacing from the rail
and a gate's poly end keeps half the poly spacing from the edge. Every finger
has a routing row through its middle, because a diffusion gap grown past its
fingers for a contact would come closer to the gate beside it than Gat.d
allows. The NWell edge lies halfway between the widest nmos and pmos fingers of
the slice. The slice width is a multiple of 0.48 um.

Mirror slice
------------

fa_slice_m is fa_slice mirrored about x, with VDD on its bottom edge and VSS on
its top edge, so that the odd bits of a column share each rail with their
neighbours. A slice that was only flipped would put CI on its top edge, so the
carry wiring is drawn again. fa_slice_m takes fa_slice's topology, sizing and
modules (cells/fa_slice_m/cell.toml names fa_slice with ``mirror_of``) and
reuses fa_slice's routed modules, which the skeleton of their plan holds for
both. Only the joining is routed again, upside down and with CI
and CO exchanged on the carry column, and the whole slice is then flipped about
x. CI therefore still enters on Metal2 at the bottom edge and CO leaves at the
top edge, at x = 0.96 um as in fa_slice, and A, B and S keep their columns.

Column end
----------

slice_end sits below bit 0 of a column. It drives the column's carry in
through two inverters (CO = CI) and holds a ptap and an ntap at each end.

=====  =========  ===============================================
Port   Direction  Function
=====  =========  ===============================================
CI     input      carry in of the column, Metal3 column at x = 1.44 um
CO     output     CO = CI, Metal2 at the top edge at x = 0.96 um
VDD    supply     Metal1 rail on the bottom edge
VSS    ground     Metal1 rail on the top edge, shared with bit 0
=====  =========  ===============================================

It is drawn by the slice generator as a one-module slice, mirrored as
fa_slice_m is, and as wide as fa_slice (``width_of`` in its cell.toml), so that
the column is a rectangle. The first inverter is 0.37 um nmos and 0.56 um pmos,
and the second has the width of fa_slice's CO inverter (0.74 um nmos, 1.12 um
pmos, one finger each), so that bit 0's CI has the slew of every other bit's
carry. The two inverters share their rail gaps, so their fingers of unequal
width stand side by side, drawn as the Row cells page describes. Its Liberty
sets it beside sg13g2_buf_1 on the Kit comparison page.
