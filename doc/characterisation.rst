Characterisation
================

Every cell is characterised by the project's own ngspice runs on the
netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``), with
the model sections, seed, temperature and supply of signoff's own decks.
``fastcarrysizer.characterise`` writes one Liberty file a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Liberty
   * - tt
     - 1.20 V, 25 C
     - ``lib/fastcarry_tt_1p20V_25C.lib``
   * - ss
     - 1.08 V, 125 C
     - ``lib/fastcarry_ss_1p08V_125C.lib``

The files follow the kit's sg13g2_stdcell Liberty in units, thresholds and
index grid, which is read from the kit's file at run time: 7 input slews from
18.6 ps to 2.51 ns by 7 loads from 1 fF to 300 fF, 50% delay thresholds and
20 to 80% slews. The input is a straight ramp whose full swing lasts the slew
over 0.6.

``make lib`` extracts the cells, characterises them into ``build/lib`` and
copies the result over ``lib/``. signoff's rebuilt check compares the two within
1% or 0.5 ps, so the committed files must be rebuilt after any change to a
layout. The Verilog takes its specify delays from ``lib/``, so ``make views``
follows ``make lib``.

Arcs
----

Where an output is unate in an input, the pair is one combinational arc with no
``when``, and its timing_sense comes from the cell's function. With no
``when``, every side state that lets the input switch the output is allowed,
and the table must hold the slowest. This covers every arc of the row cells and
the arcs of fa_slice to CO.

An output that is not unate in an input (A, B and CI to S of fa_slice) has two
arcs, one positive_unate and one negative_unate. Each carries a ``when`` that
lists exactly the side states of its sense (for A to S, ``!B&!CI|B&CI`` and
``!B&CI|B&!CI``) and holds the slowest of them. One arc a sense rather than one
a side state gives fewer timing groups, and OpenSTA and Yosys read the pair
without warning.

Every side state is first simulated at the four corners of the grid. For each
table of an arc, the state with the greatest value at each corner is chosen
(the longest delay, the longest transition or the largest energy), and every
state chosen for any table of the arc is swept over all 49 points. Each table
keeps the greatest value of those states point by point. The delay and the
transition of one arc can come from different states: at ss, CI to CO of
carry_direct_x1 rises slower with A = 0 and B = 1, but its output edge is
slower with A = 1 and B = 0 at a large input slew and a light load. One
transient times every output that an input edge switches, so the S and CO arcs
of fa_slice share their runs.

Each transient stops after 10 ps, the ramp, a settling time and 40 ps for
every fF of load, with a largest step of a two-hundredth of that. Every output
must end within 5% of its rail. The supply current must have settled too,
because its value at the end stands for leakage over the whole run. Where its
move over the last tenth of the run, taken over the whole run, exceeds 5% of
the edge's energy and 0.1 fJ, the point counts as unsettled. In fa_slice, H and
HN still drew 26 to 44 uA at ss when S had settled, and the A to S energy came
out a third low until this rule was added.

The corners of the grid run with a settling time of 600 ps. Only the points
that have not settled are run again, in a smaller deck with twice the settling
time, up to three runs (600, 1200 and 2400 ps). Each sweep starts with the
longest settling time that its own edge needed at the corners. At ss
the A to S path of fa_slice takes about 625 ps even at 1 fF, so the A edges
and the falling B edges of fa_slice are swept at 1200 ps from the start. Every
point keeps the figures of the first run in which it settled. Because the step
follows the stop time, a point timed at 1200 ps can differ slightly from the
same point timed at 600 ps.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Pin capacitance
     - charge drawn through the pin over the swing, for a rising and a falling
       input, averaged over the side states
   * - Leakage
     - supply power at the operating point of every input state, as
       ``leakage_power`` groups with their ``when``, and their mean as
       ``cell_leakage_power``
   * - Internal energy of an arc
     - supply energy of the edge, less leakage over the run, and less the
       C V\ :sup:`2` of every rising output's load; an edge that switches
       both outputs of fa_slice shares its energy between their arcs
   * - Internal energy of an input
     - the same for an edge that switches no output, one group for each such
       side state

Failures
--------

Every ngspice process runs on one thread with ``PDK=ihp-sg13g2`` in its own
folder under ``build/characterise``, from a pool of ``WORKERS`` processes (the
machine's core count in the Makefile). An ngspice error, a failed or missing
``meas``, a figure that cannot be read or an output that does not settle stops
the cell with an error that names the case and the grid point, and no Liberty
file is written.

The test ``test_carry_delay_against_a_plain_deck`` simulates carry_direct_x1's
CI to CO arc at tt, 18.6 ps and 64.8 fF, in a plain ngspice deck written apart
from the characteriser, and requires the table to agree within 1% on both
edges. It also requires rise and fall to differ by more than four times that
tolerance, so a swapped edge fails it.

``tests/test_carry_transition_hand.py`` simulates the CI to CO arcs of
carry_direct_x1, fa_slice and fa_slice_m at ss in plain decks, with A and B
at 1, 0 and at 0, 1, each from its own operating point, at the first and the
last input slew and 1 fF. It requires the ss Liberty's delay and transition
tables of both edges to hold the greater of the two states within 5% or 2 ps,
the tolerance of signoff's arcs check.
