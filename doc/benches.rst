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
