Sizing loop
===========

The loop sizes fa_slice by differential evolution over the width per finger
of each of its 14 device groups. Every candidate is drawn, passed through the
kit's DRC and LVS by ``signoff``, extracted, and benched on its extracted
netlists before it is scored. fa_slice_m and slice_end follow from the same
sizing, so a candidate is the pair of slices that a column would use.

Finger plan
-----------

The finger count of every group is not a variable. It is the finger plan,
which ``cells/fa_slice/sizing.json`` holds beside the widths. The plan has a
name (``plan``), and for each group a side (``sides``): ``over`` for fingers
at or above the dogbone width, and ``under`` for fingers below it. The dogbone
width is the least Activ that holds a contact, Cnt.a plus twice Cnt.c
(0.30 um). A contacted gap beside a finger under it steps its Activ up, and the
gate beside the step must move away by the room that Gat.d needs, so the sides
keep that widening to the groups that need it.

.. list-table:: Bounds of a group's width per finger
   :header-rows: 1
   :widths: 16 42 42

   * - Side
     - Least
     - Widest
   * - over
     - the dogbone width, 0.30 um
     - the plan's ``finger_max_um`` of the group's kind, or its
       ``group_max_um`` where the template names the group, in
       ``[loop.plans.NAME]``
   * - under
     - the kit's least width, Act.a (0.15 um)
     - one grid step under the dogbone width, 0.29 um

The widest finger of a plan is the widest whose skeleton routes at the
template's pitch. It is found once for each plan by routing skeletons with
``python -m fastcarrysizer.skeleton --finger-max N P`` and recorded in the
template. A new plan is a run of its own.

Candidate
---------

A vector holds one width per finger a group, in the order of
``cells/fa_slice/sizing.json``. It is snapped to a sizing as follows, and the
CDL and the layout are both written from the snapped numbers.

#. Each width is held inside its group's bounds and snapped to the 10 nm
   sizing grid.
#. The restorer group (pr) is held under ``loop.restorer_ratio_max`` times
   the pass group (nx) in total width, so that module I can still pull H and
   HN low.
#. The finger counts, the plan's name and the sides are the plan's.

Vectors that snap to the same sizing are one candidate. Each candidate runs
in its own folder, ``build/runs/RUN/KEY``, where KEY is the start of its cache
key.

.. list-table:: Steps of a candidate
   :header-rows: 1
   :widths: 12 40 48

   * - Step
     - Tool
     - Result
   * - netlist
     - fastcarrysizer.topology
     - CDL of fa_slice, fa_slice_m, slice_end and the stack
   * - layout
     - fastcarrysizer.skeleton, which stretches the kept skeleton of the
       plan (see Skeleton)
     - GDS and LEF of fa_slice, fa_slice_m, slice_end (at fa_slice's width)
       and slice_stack, the column of slice_end, fa_slice, fa_slice_m and
       fa_slice assembled from their GDS
   * - gate
     - ``signoff run candidate.toml --only drc,lvs,pex``, with the folder as
       the project root
     - gate.json, the report of the run
   * - extract
     - ``signoff extract candidate.toml fa_slice fa_slice_m sg13g2_inv_1``
     - the netlists under build/extracted of the folder, and extracted.json,
       which records their hashes beside the hashes of the GDS they came from
   * - bench
     - fastcarrysizer.measure, the slice bench's own decks, at each corner
       that ``loop.corners`` names
     - the raw figures of both slices

The gate passes a candidate only when the report has the drc, lvs and pex
sections, every item in them passed, drc and lvs have items for fa_slice,
fa_slice_m and slice_stack, pex has items for both slices, and the report's
input hashes of the GDS are those that the loop recorded after drawing. A
missing section, a failed item, a crash or a run past 30 minutes fails the
candidate.

The bench is fed one netlist built from the extracted files. It refuses the
candidate unless extracted.json exists, the GDS in the folder still has the
recorded hashes, and each netlist is the file that signoff extract wrote, by
its hash. A pre-layout netlist can therefore never be scored. The bench starts
from a calibration run of the candidate itself, so its figures do not depend
on the candidates that a worker met before.

A failed step ends the candidate. Its record names the step and the reason,
and the loop goes on with a J of 1e9.

Skeleton
--------

A candidate's layout is stretched, never routed. For each topology, pitch
and finger plan, the modules of fa_slice are placed, routed and joined once
with every finger at the widest of its bounds, and fa_slice_m is joined from
the same routed modules. The result is kept in
``build/skeletons/KEY/skeleton.pickle``, where KEY hashes the topology and
cell files, the pitch, the plan and its bounds, the template's geometry, the
kit's rule and layer tables and the generator's source. The skeleton is made
so that any width inside the bounds draws without moving a wire:

* Every gap is as wide as any pair of widths inside the bounds needs. A
  contacted gap between two groups takes the room of Gat.d on both sides,
  because either finger can be the narrower. Between fingers of one group
  the widths are always equal, and only a group under the dogbone width
  steps its Activ.
* Each diffusion is joined to its wiring at a routing row inside the Activ
  of the least widths, and its Metal1 strap then grows over the rows of the
  widest Activ. Every finger has a routing row through the middle of its
  least Activ.
* The rows, the band between them, the NWell and pSD edges and every wire,
  gate line and pin come from the widest fingers.

A candidate is drawn by setting each finger's Activ to its width from the
rail side, with the gap's Activ the wider neighbour or the dogbone, and
contacts wherever the net's strap covers that Activ. The rooms that the
candidate's own widths need are checked against the skeleton's, and a width
outside the bounds is refused. The drawing's own checks of metal width,
spacing and area then run as for a routed slice.

``make cells`` draws the committed fa_slice and fa_slice_m by the same
stretch, so the shipped layout is the one that the loop scores. A skeleton
that does not route fails with its reason, which is kept beside its key, and
no candidate falls back to routing of its own. The loop routes the skeleton
once before its pool starts, with the modules side by side.

Objective
---------

J is computed from the raw figures every time a record is read.

.. math::

   J = t_{worst} \left(1 + w_{skew} \frac{|skew|}{100}
       + w_{spread} \frac{spread}{100}\right) p_{area} \, p_{energy}

.. list-table:: Terms of J
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Definition
   * - t_worst
     - the slowest of the eight pattern delays d(p), over both slices and
       every corner benched
   * - skew
     - 100 (rise - fall) / mean(rise, fall) of CI to CO, in percent, positive
       when the rise is slower. The slice and corner of largest magnitude is
       taken, and J uses the magnitude
   * - spread
     - 100 (max d - min d) / mean d over the eight patterns, the worse slice
       and corner
   * - p_area, p_energy
     - 1 + w (value / target - 1) past the target in ``[targets]``, and 1
       under it. The area is the slice's footprint (width times pitch), the
       energy the worse slice's energy per operation

The weights are ``[loop.weights]``. The targets are the committed sizing's
area and energy before the first run, rounded up, so that a candidate pays
for growing the slice.

Cache
-----

A record is stored in ``build/cache`` under a key that hashes the snapped
sizing, finger counts and plan included, and the key of its skeleton, with
everything else its raw figures depend on:

* the topology and cell files of fa_slice, fa_slice_m and slice_end, and
  slice_end's own sizing,
* the template without ``[loop]`` and ``[targets]``, plus the loop's corners,
* the source of every module that turns a vector into figures, and the slice
  bench deck,
* the specification's corners and spice settings,
* the kit's rule and layer tables and its ngspice models,
* the versions of signoff, ngspice, Magic, KLayout and Python.

Weights, targets and counts are not in the key. The bounds reach it through
the skeleton's key, because the widest finger shapes the skeleton. A new weight gives a
new J from the same records, and a longer run reuses every evaluation. Two
vectors that snap alike wait on one lock, so only one of them is evaluated.

Optimiser
---------

``scipy.optimize.differential_evolution`` runs with the template's seed,
``popsize`` and ``generations``, polish off, deferred updating and no
convergence tolerance, so it always runs the counted generations. The
committed sizing is the first member of the initial population. The
evaluation count, popsize times variables times (generations + 1), is stated
in the template, which refuses counts that do not agree.

The pool is a map-like callable for scipy's ``workers`` argument. Its
processes are daemonic and as many as the process's CPU affinity allows, or
``--workers``. An evaluation draws its modules one after another in its own
process, because a daemonic process cannot open a pool.

``make size`` runs the loop with the template's counts and prints one line a
candidate: its number, J, the figures that make J, pass or the failed step and
its reason, whether it came from the cache, and the seconds of each step. It
ends with a table of the starting and the best candidate and the median
seconds of a candidate by step, writes the best sizing to
``cells/fa_slice/sizing.json`` when its J beats the start's, and writes the
run's report to ``doc/sizing.rst``. The report counts the candidates that
reached the bench and the failed ones by reason, with places and figures left
out so that like failures count together, and names the run of the report it
replaces, which is read before the run starts. After a stop it resumes from
the cache.

Tests
-----

tests/test_loop.py tests the snapping, the gate's reading of a report, the
bench's refusal of netlists, the cache key and the pool without drawing. Its
test_bench_takes_the_extracted_netlists extracts the cells of ``make cells``
in a candidate folder and checks that the bench is fed those netlists. The
planted fault objective_prelayout_netlist feeds the bench the pre-layout CDL
of both slices, and that test fails on it.

tests/test_loop_run.py is the loop's CI run. The committed sizing and one
vector drawn with the loop's seed are evaluated through every step at tt in
the pool of ``make size``. Their records must pass, and their figures must
come from the netlists extracted in their own folders. The committed sizing's
delays must agree with those of signoff's slice bench within 1 ps. Differential
evolution then runs twice with scipy's least population, which snaps to the
two vectors, and no generation. Every member must come from the cache, and
both runs must choose the same vector.
