Benches
=======

The benches simulate the extracted netlists that ``signoff extract`` writes, in
ngspice 45 with the kit's models, at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).
signoff runs each bench as a command: ``fastcarrysizer.measure`` takes the
circuit deck from ``benches/``, adds signoff's header and netlist, runs ngspice
once a pass and prints every figure as ``name = value``.

Every ngspice process runs on one thread (``set num_threads=1``) with
``PDK=ihp-sg13g2``, a fixed seed, and a stop time and step scaled to the input
ramp. A run fails, and prints why, when ngspice reports an error or exits
non-zero, a measure fails or is missing, a figure cannot be read, CO is not
within 10% of a rail before the step and at the end of the run, CO crosses
before its inputs, or the input crossings do not align.

ngspice 45 with the kit's OSDI models can land a hair short of the stop time
and then abort on a tiny last step ("timestep too small"). Each deck therefore
has a breakpoint half a step before its stop time.

Each bench has a second simulation in the tests: plain ngspice decks, written
apart from the bench code, on the same extracted netlists at tt. The tests do
not run the bench again. They compare their decks with the figures that the
bench printed in the sign-off run
(``build/signoff/fastcarry/spec/BENCH/tt/command.log``), so ``make test`` runs
``make signoff`` before pytest. A test fails when that log is missing, is older
than an extracted netlist of the bench's cells, prints a figure other than once
or prints one that is not a number, or when the netlist that signoff simulated
holds other subcircuits than ``build/extracted``.

carry_cell
----------

The carry_cell bench measures carry_direct_x1 in its own ripple chain. The cell
under test sits between a driver and a load carry_direct_x1. The driver has
A = 1 and B = 0, so its CO follows its CI, and its CI comes from a ramp through
sg13g2_inv_1. The load has A = 0 and B = 1, and its CI is the only load on the
CO under test. A and B of the cell under test come through sg13g2_inv_1 from
ramps of 96.6 ps from 20 to 80% (161 ps full swing), the second slew point of
the kit's Liberty tables. Every CI edge at the cell under test is therefore
the slew that a chain of these cells gives it.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``d_P_ps``
     - Pattern delay of P = (A, B, CI), entered from its complement, from the
       common 50% crossing of A, B and CI at the cell's pins to CO's 50%
       crossing
   * - ``passes_P``
     - alignment passes that pattern P took
   * - ``misalign_P_ps``
     - largest difference of the three input crossings in the last pass
   * - ``cout_spread_pct``
     - 100 (max d - min d) / mean d over the eight patterns
   * - ``ci_co_rise_ps``, ``ci_co_fall_ps``
     - CI to CO delay with A, B at 01 and at 10, the slower of the two side
       states for each edge
   * - ``cout_skew_pct``
     - 100 (rise - fall) / mean(rise, fall), positive when the rise is slower
   * - ``cout_mismatch_pct``
     - magnitude of the skew

The three inputs of a pattern reach the cell through different paths (an
inverter for A and B, the driver cell for CI), so sources that step together
would cross 50% at the cell up to a carry delay apart. The bench first runs
every pattern with no source delay and reads each pin's arrival. It then delays
each source so that all three arrive with the latest one, and runs again. CI's
arrival moves once CON switches with it, so the alignment is repeated from
each aligned run. A pattern is aligned when its three crossings lie within
1 ps, and the run fails when a pattern is not aligned after four passes. All
patterns of a pass share one deck.

The CI to CO edges start from the operating point. A second CI edge in the same
transient finds the stack nodes charged by the first and was 4 to 9 ps faster
on the schematic, so every edge is a transient of its own.

The second simulation in ``tests/test_carry_hand.py`` is a plain ngspice deck,
written apart from ``fastcarrysizer.measure``, that rebuilds the same chain from
the kit's model library and the extracted netlists and measures the CI to CO
rise and fall at tt with ``.meas`` trig and targ. The test requires both
delays to agree with the bench within 2 ps, and the rise and fall to differ by
more than twice that, so a factor of 2 or an exchanged rise and fall fails it.

slice
-----

The slice bench measures fa_slice and fa_slice_m as they sit in the column.
Each slice under test has a driver and a load slice of the other kind, so
fa_slice is benched between two fa_slice_m and fa_slice_m between two fa_slice.
The driver has A = 1 and B = 0, so its CO follows its CI, and its CI comes from
a ramp through sg13g2_inv_1. The load has A = 0 and B = 1, and its CI is the
only load on the CO under test. A and B of the slice under test come through
sg13g2_inv_1 from ramps of 96.6 ps from 20 to 80%, as in the carry_cell bench,
and S drives sg13g2_inv_1.

Every figure of a slice is printed under the name of its cell
(``fa_slice_cout_spread_pct``, ``fa_slice_m_cout_spread_pct``). The figures
that the specification and the sizing loop read are printed again under the
bare name, at the worse of the two slices: the larger delay, spread, mismatch,
glitch and energy, the smaller swing, and the skew of the slice with the
larger mismatch, with its sign. A mirror slice with a worse carry or a weaker
module I therefore fails the specification rows even where fa_slice meets
them. The figures take the same names and definitions as in the carry_cell
bench, with these added.

.. list-table:: Figures of the slice bench
   :header-rows: 1

   * - Figure
     - Definition
   * - ``sum_ps``
     - slowest 50% to 50% delay from A or B to S, with A alone and B alone
       stepping on both edges and the other two inputs at each of their values
   * - ``h_swing_pct``
     - 100 (lowest settled high level - highest settled low level) / VDD over
       H, HN, S and CO, read at the end of every CI, A and B step and every
       pattern
   * - ``glitch_P_pct``
     - largest distance of H or HN from its settled level in pattern P, while
       B and BN overlap, as a share of VDD. It is no settled level and does
       not enter ``h_swing_pct``
   * - ``h_glitch_pct``
     - largest ``glitch_P_pct`` over the eight patterns
   * - ``energy_fj``
     - supply energy of the slice under test over 16 input vectors drawn from
       seed 1, less leakage, divided by 16

Each corner takes four ngspice runs, or five or six where a pattern needs more
alignment passes, and both slices share every run. The first runs one copy of
each slice for each sequence of steps: each starts with a CI step from the
operating point and then steps A and B alone around a Gray cycle, so the
sequences cover the four CI steps and all 16 A and B steps. The CI arrivals of
these steps serve as the first, undelayed pass of the pattern alignment, so
``passes_P`` counts from 1. The pattern passes follow, and a pattern that has
aligned is not run again, whichever slice it belongs to. The energy run comes
last, with a supply of its own for each slice under test. Leakage is each
vector's mean supply current over its last 161 ps times the vector period. The
run is a closed cycle, so the slice ends where it started.

A slice whose H or HN has not settled at the end of a step, or whose S never
crosses after an A or B step, fails the run. With the restorers of module I at
16 times the pass width (``tests/cases/slice/strong_restorer``), H and HN stay
between the rails and the bench fails. At 8 times, it prints a ``sum_ps`` over
the 500 ps of the specification.

The second simulations in ``tests/test_slice_hand.py`` are plain ngspice decks
on the extracted netlists at tt, written apart from ``fastcarrysizer.measure``.
Each slice is benched in turn between a driver and a load of the other, as in
the bench. They compare the CI to CO rise and fall and the skew sign, the sum
delay and the settled levels with the bench within 2 ps (0.5% of VDD for
levels). The pattern deck delays each source as the bench did in the pass that
aligned the pattern, read from that pass's deck in the sign-off run. A, B and
CI must cross within 2 ps in the test's deck, each pattern delay must agree
with the bench within 2 ps and each pattern's glitch within 0.5% of VDD. The
test also requires the glitches to differ by more than 2% of VDD between
patterns, and H's glitch to exceed HN's by more than 1% in some pattern and
HN's to exceed H's in another, so that a bench which mixed up the patterns or
read one node alone would fail. The energy arithmetic is compared with stand-in
cells of known current, a different one for each slice, within 1%. The unit
tests of the bench check that each slice's figures come from its own runs and
that the worse of the two is taken, with unequal figures in both orders.

column
------

The column bench measures the extracted column8 end to end, with the kit-cell
reference column in the same deck, at tt and ss. ``fastcarrysizer.column_bench``
takes the circuit deck ``benches/column.sp``, places one copy of a column for
each edge and side state, and runs all copies in one ngspice transient a
corner. Every copy starts from its operating point.

Both columns see the same surroundings. Each A and B comes through
sg13g2_inv_1 from a source, and the carry in comes from a ramp of 96.6 ps from
20 to 80% through sg13g2_inv_1. In column8 that edge enters slice_end's CI, and
in the reference column it enters sg13g2_buf_1, whose output is the
reference's bit-0 carry. Each S of column8 drives sg13g2_inv_1, and CO drives
the CI of one more fa_slice with A low and B high, because bit 8 of a longer
column would be a propagating fa_slice. The reference's carry out drives the
carry and sum gates of a propagating bit 8.

The reference column is one inverting stage a bit. Each carry node also drives
the A input of sg13g2_xnor2_1, whose B input is held high, which is the value
of A ^ B in a propagating bit.

.. list-table:: Bits of the reference column
   :header-rows: 1

   * - Bit
     - Carry gate
     - A1
     - A2
     - B1
   * - even
     - sg13g2_a21oi_1
     - true carry
     - p from sg13g2_or2_1 of A and B
     - g from sg13g2_and2_1 of A and B
   * - odd
     - sg13g2_o21ai_1
     - inverted carry
     - !p from sg13g2_nor2_1 of A and B
     - !g from sg13g2_nand2_1 of A and B

.. list-table:: Figures of the column bench
   :header-rows: 1

   * - Figure
     - Definition
   * - ``carry_rise_ps``, ``carry_fall_ps``
     - 50% crossing of C0 (slice_end's CO, bit 0's CI) to the 50% crossing of
       CO, named by CO's edge, with every bit propagating. Each is the slower
       of two side states, A = 1 and B = 0 in every bit, and A = 0 and B = 1
       in every bit
   * - ``carry_EDGE_abAB_ps``
     - the same delay in one side state
   * - ``cout_skew_pct``
     - 100 (rise - fall) / mean(rise, fall), positive when the rise is slower
   * - ``cout_mismatch_pct``
     - magnitude of the skew
   * - ``kit_rise_ps``, ``kit_fall_ps``
     - 50% crossing of the reference's bit-0 carry to that of its bit-7 carry
       out, named by the carry out's edge, with A = 1 and B = 0 in every bit
   * - ``carry_vs_kit``
     - slower of ``carry_rise_ps`` and ``carry_fall_ps`` over the slower of
       ``kit_rise_ps`` and ``kit_fall_ps``
   * - ``sum_rise_ps``, ``sum_fall_ps``
     - 50% crossing of A0 at the column's pin to the last 50% crossing of S7,
       named by S7's edge. A0 steps alone, with B0 = 0, CI = 1 and A = 1,
       B = 0 in bits 1 to 7
   * - ``settle_ns``
     - 50% crossing of the stepping pin (CI or A0) at the column's pin to the
       last time that any of S0 to S7 and CO enters 10% of its final rail,
       the slowest of the four carry runs and the two sum runs. Every output
       switches in each of them

C0 has no pin, so the bench probes it inside the column (``xNAME.xcolumn.c0``).
This relies on ``signoff extract`` keeping the schematic's net name C0, and a
netlist whose column8 has no net C0 fails the run before ngspice starts.

The time step is 1/32 of the ramp, and the run stops 31 ramps (5.0 ns) after
the sources start to move. Eight slices at ss take about 3 ns, and a column
that is slower fails on the settling rules below rather than giving a figure. A
run fails, and prints why, when ngspice reports an error or exits non-zero, a
measure fails or is missing, a timed output (CO, the reference's carry out or
S7) is not within 10% of its rail when the sources start to move and at the end
of the run, or an output crosses before its source. In the column copies every
S and CO must also be within 10% of its rail at both times, and must enter that
band after the pin's crossing and at least four ramps (644 ps) before the end
of the run, so that the last output is seen settled for good. The last output
may therefore settle up to about 4.2 ns after the pin.

``settle_ns`` at ss sets ``step_ns`` of column8 in the sign-off configuration,
which is the time that signoff's logic check gives each input vector. The
logic check asks for every output within 10% of a rail, the bench's own band.

The second simulation in ``tests/test_column_hand.py`` is a plain ngspice deck,
written apart from ``fastcarrysizer.column_bench``, that rebuilds both columns
gate by gate on the extracted netlists in ``build/extracted`` and measures
C0 to CO and the reference's carry at tt with ``.meas`` trig and targ. The
test requires the column's rise and fall and the reference's rise and fall to
agree with the bench within 2 ps. The same deck times every output of column8
from the CI or A0 pin with ``.meas`` trig and targ at ``cross=last``, in the
four carry copies and two copies that step A0, and its slowest settling must
agree with ``settle_ns`` within 5 ps. The sum delays have no second simulation.
They are checked, with the carry figures and the settling, on a stand-in
column of ideal delay lines (``tests/cases/column``), where the bench must give
the lines' delays within 1 ps. The wiring of the reference bits is checked on the kit's own
cells against the carry over the eight (A, B, CI) states, and the whole
reference column against A + B + CI for six operand vectors.
