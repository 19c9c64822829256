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

The slice bench measures fa_slice in its column. The slice under test sits
between a driver and a load slice, all three fa_slice until fa_slice_m exists.
The driver has A = 1 and B = 0, so its CO follows its CI, and its CI comes from
a ramp through sg13g2_inv_1. The load has A = 0 and B = 1, and its CI is the
only load on the CO under test. A and B of the slice under test come through
sg13g2_inv_1 from ramps of 96.6 ps from 20 to 80%, as in the carry_cell bench,
and S drives sg13g2_inv_1. The figures take the same names and definitions as
in the carry_cell bench, with these added.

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
   * - ``h_glitch_pct``
     - peak of module I's glitch on H and HN while B and BN overlap, as a share
       of VDD; it is no settled level and does not enter ``h_swing_pct``
   * - ``energy_fj``
     - supply energy of the slice under test over 16 input vectors drawn from
       seed 1, less leakage, divided by 16

Each corner takes four ngspice runs, or five or six where a pattern needs more
alignment passes. The first runs one copy of the slice for each sequence of
steps: each starts with a CI step from the operating point and then steps A
and B alone around a Gray cycle, so the sequences cover the four CI steps and
all 16 A and B steps. The CI arrivals of these steps serve as the first,
undelayed pass of the pattern alignment, so ``passes_P`` counts from 1. The
pattern passes follow, then the energy run. The slice under test has a supply
of its own in the energy run. Leakage is each vector's mean supply current over
its last 161 ps times the vector period. The run is a closed cycle, so the
slice ends where it started.

A slice whose H or HN has not settled at the end of a step, or whose S never
crosses after an A or B step, fails the run. With the restorers of module I at
16 times the pass width (``tests/cases/slice/strong_restorer``), H and HN stay
between the rails and the bench fails. At 8 times, it prints a ``sum_ps`` over
the 500 ps of the specification.

The second simulations in ``tests/test_slice_hand.py`` are plain ngspice decks
on the schematic netlist at tt, written apart from ``fastcarrysizer.measure``.
They compare the CI to CO rise and fall and the skew sign, two aligned pattern
delays, the sum delay and the settled levels with the bench within 2 ps (0.5%
for levels), and the energy arithmetic with a stand-in cell of known current
within 1%. The glitch figure has no second check.
