Design review
=============

The plan was examined once, before any design work, for three kinds of
failure: ordinary operation, limits and errors, and budgets. This gave
seventeen findings, R1 to R17, and each was fixed in the plan. The figures
quoted below come from small pre-layout ngspice decks on the kit's models with
stand-in circuits, not from the project's own cells.

Every row names the test or run that covers its fix. A row whose part is not
built yet says so in its status, and that part stands on the pending list
(``signoff/pending``) under the key given in the row. Later work that changes
the architecture goes through the same review, and its findings are added to
this table.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1. No Liberty model for column8
     - column8 has 97 input to output paths. On the 7 by 7 grid at two
       corners that is about 35,000 transients of an 8-bit netlist and a
       side-state search per arc, and the Liberty stage would never finish
       inside the CI budget.
     - high
     - column8 has no full Liberty. signoff accepts a block without Liberty
       and notes it. The column is held to DRC, LVS, LEF, the sampled logic
       check and the column bench. Case C5 below keeps column8 from ever being
       placed as one macro.
     - ``signoff run`` with column8 in the configuration
     - Built. column8 is listed with no Liberty, and its drc, lvs, pex, lef,
       original and logic items pass in CI (README, Column).
   * - R2. Kit reference column does not propagate
     - With g and p from sg13g2_and2_1 and sg13g2_or2_1 on every bit, the
       sg13g2_o21ai_1 of an odd bit cannot form the true carry from the
       inverted one. The reference CO never switches and the column bench
       fails.
     - high
     - Odd bits take !g from sg13g2_nand2_1 and !p from sg13g2_nor2_1, wired
       as A1 = inverted carry, A2 = !p, B1 = !g. Both stages give the carry
       in all eight (A, B, CI) states.
     - Reference delay of the column bench at tt and ss, and the column
       bench's own test of both stages over the eight (A, B, CI) states
     - Built. The reference column propagates at tt and ss in the column
       bench (figures in the README).
   * - R3. Routed block planned too late
     - The block was scheduled after fa_slice_m and column8, although the
       routed block of the row cells belongs with the central cells. A row
       cell that fails to place or route beside kit cells would be found
       only after the slices.
     - medium
     - The routed block is built with the first row cells in the second issue
       and grows as row cells are added.
     - signoff's routed check
     - Built. block/adder_rows places and routes aoi21_x1, oai21_x1 and
       carry_direct_x1 with kit flip-flops, and signoff's routed check finds
       it clean in DRC and LVS. The first routing found no pin access on the
       row cells, which led to pins on the block's tracks (Routed block, Pin
       access). Cells not built yet stand as ``fastcarry:routed:CELL``.
   * - R4. Specify delay names a missing table entry
     - The CI pin load of fa_slice (5 to 14 fF estimated) falls between the
       grid's 1 fF and 23.4 fF points, so no entry matches it and the Verilog
       writer has nothing to read.
     - moderate
     - Specify delays are the values at the first slew index and at the load
       index nearest that pin capacitance.
     - Unit test naming the table entry of each specify delay
       (``tests/test_verilog.py``), and signoff's liberty check that every
       specify delay lies within its table
     - Built. The specify delays take fa_slice's CI capacitance from the
       typical Liberty (10.7 fF), and ``tests/test_verilog.py`` names the entry
       of every specify delay of every cell.
   * - R5. Module I never switched in a bench
     - Every pattern step keeps A ^ B, so H never moves and slice_h_swing sees
       only static levels. A strong restorer in module I (A New Structural
       Carry-out Circuit in Full Adder, section IV) then holds H. With 0.15 um
       pass devices, a 0.5 um restorer gave a 4.0 ns H fall at ss, and 0.6 to
       0.7 um restorers kept H high.
     - high
     - The benches step A alone and B alone, both edges, through
       sg13g2_inv_1 at tt and ss. A candidate fails when H, HN or S misses
       90% or 10% of VDD or does not settle. The restorer is bounded to twice
       the pass width, and slice_sum_delay limits the sum delay to 500 ps.
     - slice_sum_delay and slice_h_swing, and a loop test in which an
       oversized restorer must be rejected
     - The slice bench is built and steps A alone and B alone in every side
       state at tt and ss. In the CI run of 103a3da the swing was 99.99% at tt
       and 99.80% at ss, and the sum delay 395.1 ps at tt and 654.7 ps at ss,
       which misses the limit and is pending as
       ``fastcarry:spec:slice_sum_delay``. fa_slice's restorers are 0.30 um
       against 0.42 um pass devices. With restorers 16 times the pass width
       (``tests/cases/slice/strong_restorer``) H does not settle and the bench
       fails (``tests/test_slice_restorer.py``). In the loop, a vector's
       restorer is held under twice its pass width when it is snapped
       (``tests/test_loop.py``, test_restorer_under_twice_the_pass_width, with
       a case just past the bound and one past it after rounding), and a
       candidate whose swing falls under the specification's 90% fails
       (test_swing_under_the_floor_fails, both slices in both orders).
   * - R6. Carry measured at the wrong slew
     - CI was driven by a 329 ps ramp, but a slice's CO has about 60 ps slew
       at tt and 90 ps at ss. On a stand-in carry gate the skew moved from
       -7.2% to -16.0% at the chain's own slew, so the mismatch would read
       too small.
     - high
     - A driver slice and a load slice from the same extracted netlist
       surround the slice under test, and CI comes from the driver's CO. The
       carry_cell bench does the same for carry_direct_x1, with a driver and a
       load carry_direct_x1.
     - carry_cell_mismatch on the carry_cell bench, and slice_mismatch on the
       slice bench
     - carry_cell and slice benches built and run in CI at tt and ss, each
       with a driver and a load of its own cell. Both mismatches miss the
       limit (figures in the README), pending as
       ``fastcarry:spec:carry_cell_mismatch`` and
       ``fastcarry:spec:slice_mismatch``.
   * - R7. Finger widths that hold no contact
     - Below 0.30 um, a finger whose width is an odd multiple of 5 nm is drawn
       with a 0.295 um contact window and gets no contact. Half of the 5 nm
       values from 0.155 to 0.295 um are affected, and splitting a total width
       (0.50 um in three fingers) lands on them. Such a device is drawn without
       a contact.
     - high
     - The optimiser's variables are the width per finger on a 10 nm grid and
       the finger count. The CDL and the layout are written from the same
       snapped numbers. The row cell generator also gives every contacted gap
       at least 0.30 um of Activ, so a narrower finger keeps its contacts.
     - ``tests/test_widths.py`` (snapping, every finger under 0.30 um on the
       10 nm grid, no split below the kit's minimum) and the lvs item of
       aoi21_x1 and oai21_x1
     - Covered for the row cells and the loop. A vector's totals are snapped
       to the 10 nm grid before they are split, and every width per finger
       lies on it (``tests/test_loop.py``). The gate's LVS passed fa_slice,
       fa_slice_m and slice_stack of every candidate that reached it in the
       first sizing run (doc/sizing.rst), and of both candidates of the loop's
       CI run.
   * - R8. Gate DRC misses the mirrored edges
     - A slice faces its own mirror image at both rails. NWell ending 0.05 to
       0.30 um short of the VDD edge, or pSD within 0.155 um or Activ within
       0.105 um of the VSS edge, passes DRC on one slice and fails in the
       column.
     - high
     - The gate runs DRC on a stack of slice_end, fa_slice, fa_slice_m and
       fa_slice drawn from the candidate's sizing. The slice template sets
       NWell, pSD and Activ at the edges.
     - The gate's DRC on the stack, and the drc item of column8
     - Covered for the library. The bottom of column8 is that stack, and its
       drc item passes at 4.32 um in ``signoff run`` and at 4.80 um in
       ``make pitches``. The loop's gate runs DRC on slice_stack, the same
       stack drawn from each candidate's sizing, and requires its drc item.
   * - R9. ngspice runs unconfigured and failed measures pass
     - The machine's PDK variable names another kit, so the kit's .spiceinit
       finds neither model files nor OSDI models. A failed ``meas`` prints an
       error and ngspice still exits 0, so a missing figure goes unnoticed.
     - high
     - Every ngspice process gets PDK=ihp-sg13g2. Figures are printed as
       "name = value", and a missing or failed figure fails the run.
     - Unit tests with a deck whose measurement fails, which must fail, for the
       carry_cell bench (``tests/test_measure.py``) and the characteriser
       (``tests/test_characterise.py``)
     - Built for the carry_cell bench and the characteriser. The slice and
       column benches are pending as ``fastcarry-plan:benches``.
   * - R10. Swapped rise and fall leave J unchanged
     - J uses the magnitude of the skew, so the optimiser cannot see rise and
       fall swapped in the mismatch term.
     - low
     - The skew is reported signed, and its sense is compared with cell_rise
       and cell_fall of the same arc in the Liberty. The swap is a planted
       fault.
     - Test of the objective with unequal rise and fall in both orders, and
       the planted fault
     - Built. ``tests/test_objective.py`` takes unequal rise and fall in both
       orders and compares the signed skew with the CI to CO arc of fa_slice
       in the typical Liberty, at the first slew and the load nearest the
       slice's CI capacitance. The planted fault objective_rise_fall_swapped
       fails that test on signoff's copy of the project.
   * - R11. Lock would freeze the pending list
     - Locking a file in ``signoff/`` would lock the pending list beside it
       while still empty, and parts not yet built could not be listed.
     - low
     - The limits file is locked under ``spec/`` (``spec/fastcarry.limits.toml``).
       ``signoff/pending`` is the project's own and is not locked.
     - ``signoff lock``, and the lock check of ``signoff run`` in CI
     - Done.
   * - R12. Gate trusts an incomplete or stale report
     - A gate that only reads the verdicts in report.json could accept a
       candidate whose drc, lvs or pex section is missing, or a report made
       from another GDS.
     - low
     - The gate requires the drc, lvs and pex sections with every item
       passed, and the GDS input hash must equal the hash recorded in the run
       folder.
     - Tests of the gate, written with it
     - Built. ``tests/test_loop.py`` refuses reports without each section,
       with a failed or missing item of each cell, with another GDS hash, and
       without checks or input hashes, and names the first failed rule of a
       cell. The gate ran on every candidate of the first sizing run, and
       refused one on the kit's DRC.
   * - R13. Carry gate needs both AN and BN
     - Module III of A New Structural Carry-out Circuit in Full Adder
       (section IV) takes AN and BN. With one input inverter the gate lacks an
       input, and with two, CO waits for AN or BN in four of the eight
       patterns, which shows as pattern spread.
     - low
     - The slice has two input inverters, and the sizing balances the four
       patterns that wait on them.
     - LVS of fa_slice and carry_direct_x1, slice_spread and
       carry_cell_spread
     - carry_direct_x1 built with both inverters, and its LVS passes. The
       patterns that wait on AN or BN are the slowest four, and the spread
       misses the limit (figures in the README), pending as
       ``fastcarry:spec:carry_cell_spread`` until the sizing loop balances
       them. fa_slice has the inverters for AN, AI and BN, its LVS passes, and
       its four patterns that wait on AN or BN are again the slowest, pending
       as ``fastcarry:spec:slice_spread``.
   * - R14. CI does not close on two cores
     - The 8-core stages summed to 42 minutes, and the Liberty stage alone
       reached 24 minutes on two cores (about 400 side-state sweeps of 49
       points at 2 to 12 s each). CI would run past 60 minutes on a 2-core
       machine.
     - high
     - Each arc's side states are compared at the four corners of the grid,
       and only those with the greatest figure of a table there are swept.
       Stop time and step of every transient scale with its slew and load.
       The budget has a 2-core column, and a whole CI run is timed under
       ``taskset -c 0,1``.
     - The timed CI runs, recorded in the README
     - Built for the three row cells, and CI timed on 8 and on 2 cores (figures
       in the README). The budget for 13 cells is not measured yet.
   * - R15. Loop budget ignored the generations
     - differential_evolution evaluates the population size times the number
       of variables in every generation (300 at the defaults for 20
       variables). A modest run was 6,200 candidates of 18 to 26 s, about
       4 hours on 8 workers against the 10 minutes planned.
     - high
     - Symmetric devices are tied (about ten variables for fa_slice). The
       population, generation count and the evaluation count they imply are
       set in ``templates/slice.toml``, polish is off, and ``make size``
       resumes from its cache. CI runs one initial population of 8 with no
       generation.
     - The loop test in CI, and the evaluation count printed by
       ``make size``
     - Built, with 14 variables (E2). The template states popsize,
       generations and the evaluation count and refuses counts that disagree.
       The first sizing (popsize 1, 3 generations, 56 evaluations) took 54
       minutes on 6 workers. CI runs scipy's least population of five, all
       from the cache, with no generation.
   * - R16. ngspice takes two threads a run
     - With the kit's .spiceinit, ngspice 45 starts two threads (187% CPU on
       one sweep) whatever OMP_NUM_THREADS says. Every parallel stage then
       loads the cores twice over.
     - high
     - ``set num_threads=1`` in the project's spiceinit lines and in the
       [spice] init of signoff.
     - The locked ``spec/fastcarry.limits.toml`` carries the setting in
       [spice] init. The carry_cell bench and the characteriser start ngspice
       through one function that writes the setting last into every start
       file, and a unit test checks it there (``tests/test_measure.py``).
     - Built for the carry_cell bench and the characteriser.
   * - R17. Sampled abutment pairs go unread
     - Ten own row cells and three kit cells in four flips give more than 500
       junctions, so signoff samples the abutment pairs. Reading only the
       verdict hides which pairs were judged.
     - low
     - The sampled pairs are read in signoff's report, and the README names
       the pairs the run judged.
     - The abutment item of ``signoff run`` in CI
     - Done.

Second review
-------------

A second reading of the plan and the specification gave five more cases. None
could be simulated yet, because every part they concern is still unbuilt. Each
case held on reading the plan. The rule that fixes it is written into the
part's pending row, and the case stays pending until the part is built and the
case is run.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1. Module I passes an operand from its pin
     - Module I has only AN and BN inside the slice, so a pass device must
       also pass A or B straight from the pin. When H falls, its charge and
       the restorer current sink into whatever drives that pin. A weak or
       shared driver slows B to S and disturbs net A, and Liberty's B to S arc
       has no term for it, so block timing is optimistic.
     - medium
     - Every pass source of module I is driven inside the slice, by a second
       inverter for the passed operand (and for CI if module II passes it),
       so operand pins reach gates only.
     - LVS of fa_slice against a schematic in which A, B and CI drive gates
       only, and the slice bench's sum delay
     - Built. Module I passes AI and AN from the slice's own inverters, and
       module II passes CIN and CIB, so no pin of fa_slice reaches a source or
       drain. fa_slice's LVS passes. No bench drives the operands from a weak
       driver, because no pin carries pass current.
   * - C2. Pattern delays start from skewed inputs
     - A and B reach the slice through one inverter but CI through a whole
       driver slice, so stepping the sources together lets CI arrive a carry
       delay late. The wait for AN or BN is then hidden in some patterns and
       the spread depends on which input's crossing is the reference.
     - high
     - For pattern delays, the 50% crossings of A, B and CI are aligned at the
       slice pins for each edge and corner, delays are measured from that
       common crossing, and the run fails when the crossings differ by more
       than 1 ps.
     - The carry_cell bench, whose tests feed it a source skewed past 1 ps
       that never aligns and must fail, and the slice bench, when built
     - carry_cell and slice benches built. The slice bench's tests feed a
       source jitter of 0.55 ps and 1.5 ps past the tolerance, which must fail,
       and 0.45 ps, which must pass. Every pattern of fa_slice aligned in one or
       two passes in CI (figures in the README).
   * - C3. fa_slice_m is never held to the matching limits
     - Bits 1, 3, 5 and 7 are fa_slice_m, whose carry wiring is redrawn, but
       only fa_slice is extracted and benched. A mirror slice with worse
       spread or mismatch would pass every row and fill half of each column.
     - high
     - fa_slice_m is extracted too, the slice benches run on both, each with
       the other as its neighbours, and the worse value is reported in the
       slice figures and in J.
     - The slice bench
     - Built. The slice bench runs fa_slice between a driver and a load
       fa_slice_m and fa_slice_m between two fa_slice, and the bare figures
       are the worse of the two (figures of both in the README). J takes the
       worst of both slices over every corner benched, and
       ``tests/test_objective.py`` puts each worst in either slice and corner,
       both ways round.
   * - C4. The loop's cache outlives the layout
     - The cache is keyed by the snapped vector alone. After a change to the
       pitch, the generator, a bench or a topology with the same vector
       length, old scores come back with no new layout, DRC, LVS or
       extraction, and the gate's GDS hash is never reached.
     - high
     - The cache key is the snapped vector with a hash of the topology,
       template, generator, benches, corners, kit and tool versions. The
       cache keeps raw figures and J is computed again from them.
     - A loop test that changes the template between two runs, when the loop
       is built
     - Built. ``tests/test_loop.py`` changes the pitch, a routing pitch, the
       corners, a layout, measurement and candidate source, the bench deck and
       a kit model file, and each gives another key.
   * - C5. column8 placed as a macro has no timing model
     - With no Liberty, a path from a register through A0, eight carries and
       S7 to a register is not timed, and operand drivers see no load. A
       clock shorter than the ripple delay passes every check.
     - high
     - column8 is never placed as one macro. A block places slice_end and the
       eight slices as abutted instances, each timed by its own Liberty, and
       OpenSTA's CI to CO7 and A0 to S7 delays through them are compared with
       the column bench at tt and ss. A difference above 5% stands on the
       pending list.
     - That comparison, in the block step
     - Not built yet. Pending as ``fastcarry-plan:column_block_timing``.

Review of the changed plan
--------------------------

The plan with C1 to C5 folded in was read once more and worked through a
pre-layout stand-in slice at ss. This gave four more cases, D1 to D4, each
fixed in the plan. The stand-in figures are the reviewer's, not the project's.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1. fa_slice_m is benched but never drawn by the loop
     - The loop drew and extracted fa_slice alone, yet the benches use
       fa_slice_m as the neighbours of fa_slice. With no LVS-matched netlist
       of fa_slice_m every candidate would fail or be scored on an unchecked
       netlist.
     - high
     - The loop draws fa_slice_m as its own top cell. The gate requires drc,
       lvs and pex of both cells and of the stack, with every GDS hash
       recorded, and both netlists are extracted.
     - The loop's gate test with a candidate whose fa_slice_m fails LVS
     - Built. Each candidate draws fa_slice_m from fa_slice's routed modules
       and the stack from the slices' GDS, and both slices are extracted. The
       gate's test refuses a report whose fa_slice_m failed LVS. In the first
       sizing run, 16 of the 32 layout failures were fa_slice_m's own.
   * - D2. One alignment pass cannot meet 1 ps
     - CI's arrival moves by up to 14 ps once the sources are delayed,
       because CON then switches with CI and changes the Miller charge on the
       CI gates. After one calibration the crossings were 2.4 to 13.2 ps
       apart, so every run would fail.
     - high
     - Each pattern is aligned again from the aligned run, for up to four
       passes, and only a run that has not converged fails. The bench prints
       the pass count of each pattern.
     - The carry_cell bench's tests (a source skewed past 1 ps that never
       aligns, and one that needs a fifth pass, must fail), and the slice
       bench when built
     - carry_cell and slice benches built. The carry_cell bench aligns every
       pattern in two or three passes at tt and ss, and the slice bench in one
       or two, counting the steps run as its first pass.
   * - D3. No margin in the 2-core budget
     - The 2-core column summed to exactly 60 minutes, and benching both
       slices with aligned crossings raises a candidate's events from 44 to
       68 a slice and corner.
     - high
     - The CI loop test benches at tt only, the budget keeps 10% to spare on
       two cores, and each issue that adds a bench or a cell times CI under
       ``taskset -c 0,1``.
     - The timed CI runs in the README
     - CI timed on 8 and on 2 cores with fa_slice, its Liberty, the slice and
       carry_cell benches and the routed block (figures in the README). The
       2-core run took 32 min 59 s, 27 minutes inside the budget, with
       characterisation the largest stage (864 s). With the column and both
       slices benched, the CI run of 10ee376 took 38 min 34 s on 2 cores, with
       characterisation (886 s) and the signoff run (844 s) the largest
       stages. The loop's CI run is timed in the README's CI table, where the
       2-core figure and its miss stand.
   * - D4. The cache key was too broad and too narrow
     - Hashing the whole template made a new weight or a longer run miss
       every cached evaluation, and leaving out the measurement code let a
       fixed measurement return old figures.
     - medium
     - The key holds the geometry and rule part of the template and the
       source of every module that makes raw figures, but not the targets,
       weights or counts.
     - A loop test that changes a weight (all hits) and then the measurement
       source (all misses)
     - Built. A changed weight, target, generation count or popsize keeps the
       key, and a changed measurement source misses (``tests/test_loop.py``).
       J is computed from the stored raw figures on every read.

Review of the slice generator
-----------------------------

fa_slice changed the generator's architecture. A flat routing of its 40
devices on Metal1 and Metal2 left nine nets in conflict after 12 passes and
about 3.5 minutes at both 3.78 and 4.32 um, so each module is now routed on its
own and the modules are joined on Metal2 and Metal3 (Full-adder slice, Layout).
The cases below were found while drawing fa_slice and checking it with
``signoff run --only drc,lvs``.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1. A gap grown for a contact comes too close to its gate
     - The slice's rows start 0.38 um from the rails, and the module grid
       had no row inside the contact range of a 0.42 um finger. The gap was
       grown past the finger for a contact and came closer to the next gate
       than Gat.d allows (26 errors).
     - high
     - Every finger has a routing row through its middle, so its contacts
       need no grown gap.
     - drc of fa_slice at 4.32 and 4.80 um
     - Fixed. Both pass.
   * - G2. A landing on a module pin is boxed in under the least Metal2 area
     - A via from a module pin straight up to Metal3 leaves a Metal2 landing
       of 0.058 um2, and the module's own Metal2 can leave no room to lengthen
       it (a landing of H stopped at 0.103 um2).
     - high
     - Each landing carries a bar of the least area by itself, upright or
       across and clear of the other nets' pins, wherever the module leaves
       room. A landing that still falls short is lengthened or patched after
       routing, and the drawing fails when neither fits.
     - drc of fa_slice, and the area check of the drawing
     - Fixed. Both pitches pass.
   * - G3. A joining wire meets a module wire of its own net with a neck
     - The joining router took a module's Metal2 of the same net as free, so
       a landing of CI came 0.175 um from the module's CI. The two merged with
       a neck of 0.075 um, and the first CI run failed M2.a at 4.80 um.
     - high
     - A module's Metal2 of the same net must lie a spacing away from a
       joining wire or overlap it by a full width both ways. The drawing also
       checks the width and spacing of its joined metal and fails on a fault.
     - ``tests/test_slice.py`` (a neck and a gap just under the spacing must
       fail), and drc of fa_slice at both pitches in CI
     - Fixed. The drawing's own check, applied to the layout of the failed
       run, reported the same place.
   * - G4. fa_slice does not route at 3.84 um
     - At the least pitch, eight nets cross the xor module on nine Metal3
       tracks, and the pins and the carry column crowd the left end. Joining
       leaves up to six nets in conflict after 24 passes and four net orders.
     - medium
     - None yet. The pins and carry column could move to the slice ends, or
       the modules could be reordered, at some cost in width.
     - ``make pitches`` draws 4.80 um only
     - Open. Pending as ``fastcarry-plan:pitch_3p84``.
   * - G5. Drawing takes tens of seconds, not seconds
     - On an idle machine the modules route in parallel in 16 s, and joining
       them takes 27 s, mostly in spacing checks of the Python router.
     - medium
     - The column orders now come from the Euler-trail search in
       milliseconds, and fixed shapes are checked once and kept. Joining is
       still the slowest step.
     - The drawing time printed by ``make cells``
     - Open. Pending as ``fastcarry-plan:generator_speed``.

Third review
------------

The plan with measured budgets, the carry study before the rest of the core
and the loop's CI run was read once more, with the README's timed CI runs and
the committed template and sizing at hand. This gave five more cases, E1 to E5,
each fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1. The 2-core budget does not close with the column and the loop
     - fa_slice_m's characterisation, slice_end's, benching both slices and
       the faults' builds of every cell bring the 2-core run to about 48
       minutes, and five loop evaluations on two workers to about 63.
     - high
     - The loop's CI run evaluates two vectors, and its differential
       evolution starts from a population that snaps to them. pytest runs on
       the workers and takes drawn and extracted cells from build/, and a
       fault's build draws only the cell that its patch touches.
     - The timed 2-core CI runs of the column and loop issues
     - Built for the column: pytest-xdist, tests on build/, and fault builds
       of one cell. With fa_slice_m, slice_end, column8 and both benches, the
       CI run of 10ee376 took 19 min 37 s on 8 cores and 38 min 34 s on 2
       (README, CI time), 21 minutes inside the budget. The loop's CI run
       (``tests/test_loop_run.py``) evaluates the two vectors on two workers,
       and its differential evolution takes all five members from the cache
       twice and chooses the same vector.
   * - E2. The make size estimate was about three times too low
     - The template has 14 width and 14 finger variables. A population of 4 a
       variable over 10 generations is 1232 evaluations, about 13 hours on 8
       workers. Reusing routed modules between candidates saves little.
     - high
     - The total width of each group is the variable and the finger count
       follows (14 variables). The evaluation count is popsize times variables
       times (generations + 1). The levers are in the drawing (fa_slice_m from
       fa_slice's routed modules, a spatial index for the joining) and the
       bench.
     - make size's report of the median cost by step
     - Built. The first sizing's median candidate took 387 s (147 s of layout,
       233 s of bench at tt). The router's kept spacing answers then took a
       committed candidate's layout from 148 to 75 s and the candidate from
       421 to 305 s on one core. The goal of half is missed, because the
       bench was not changed (``fastcarry-plan:candidate_cost``).
   * - E3. The generator's pool crashes inside the loop's pool
     - The slice generator opens a fork pool for its modules, and scipy's
       pool workers are daemonic, so every candidate would fail at its layout
       with "daemonic processes are not allowed to have children".
     - medium
     - An evaluation draws its modules in its own process, one after
       another, and the CI run uses the same pool as make size.
     - The loop's CI run, which draws through the pool
     - Built. ``candidate.draw`` routes the modules with ``workers=1`` in the
       pool's worker, and the loop's CI run and ``make size`` both draw through
       ``optimise.Pool``.
   * - E4. A per-slice objective mis-sizes the alternating-polarity column
     - Each slice of that column is one inverting stage, so every slice shows
       about 21% mismatch while the two-bit path's edges are equal. J would
       spend area on what the structure balances already.
     - medium
     - An alternating structure is benched as an even and odd pair, its
       mismatch and spread are taken over the pair, and each spec row names
       the structure it applies to.
     - The carry study's pair bench
     - Not built yet. Pending as ``fastcarry-plan:carry_study``.
   * - E5. Alignment from the previous candidate depends on worker order
     - A run stops anywhere within the 1 ps tolerance, so two predecessors
       can leave pattern delays up to 1 ps apart and move the spread by up to
       0.9 points.
     - low
     - Each bench starts from a calibration run of the candidate itself.
     - A loop test that evaluates one vector after two different
       predecessors
     - The slice bench starts each slice's alignment from that slice's own
       calibration run, and a candidate keeps no state from one to the next.
       The loop's CI run requires the committed sizing's delays to equal
       those of signoff's slice bench, run in another process on another
       drawing, within 1 ps. The test in the plan's form is not built,
       because it costs one more bench, and is pending as
       ``fastcarry-plan:order_test``.

Review of the column
--------------------

The column changed the generator and the views in three ways: fa_slice_m is
joined again on fa_slice's routed modules, column8 places drawn cells as
instances, and column8's Verilog instantiates the slices' modules. The cases
below were found while building the column and checking it with
``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - K1. signoff cannot find the slices of column8's Verilog
     - signoff compiles ``verilog/column8.v`` alone, with the Verilog folder
       on the include path, and Icarus stopped on "Unknown module type:
       slice_end", so the logic, liberty and arcs items of column8 ended in
       error.
     - high
     - Every cell's Verilog sits inside an include guard, and column8's
       Verilog includes the files of the cells it instantiates.
     - The logic items of column8, and ``tests/test_icarus_column.py``, which
       compiles the column the same way
     - Fixed. The 18 logic items of column8 pass at tt and ss in the CI run
       of 10ee376.
   * - K2. Unequal neighbouring fingers break Gat.d
     - slice_end was first drawn with 0.42 and 0.74 um nmos fingers side by
       side in one diffusion run. The wider finger's Activ stepped 0.04 um
       from the narrower gate, and DRC found two Gat.d errors (0.07 um).
     - medium
     - A contacted gap whose Activ is taller than a finger beside it is
       widened on that side until the gate keeps Gat.d. A gap without
       contacts keeps the pitch, and the wider finger's Activ stops Gat.d
       past the narrower gate, which leaves it the kit's Act.c extension
       (Row cells, Layout). slice_end's second inverter is one finger of
       0.74 and 1.12 um again.
     - ``tests/test_fingers.py`` (both orders, nmos and pmos, contacted and
       plain gaps, least beside widest and beside 10 nm wider), the slice_end
       case in ``tests/test_blocks.py``, ``make fingers``, and the four
       sizings of ``make sizings`` in CI
     - Fixed. ``make fingers`` passed DRC and LVS on all 12 drawn cases. The
       least sizing of fa_slice passes DRC and LVS in CI. The other three
       fail for other reasons (L3 to L5).
   * - K3. Joining upside down is slower
     - fa_slice_m joins fa_slice's routed modules in 63.9 s at 4.32 um
       against 28.3 s for all of fa_slice, and in 12.7 s at 4.80 um (CI run
       of 10ee376). The loop draws both slices for every candidate.
     - medium
     - None yet. The joining's spacing checks are the lever named in the
       plan's budgets.
     - The drawing times printed by ``make cells`` and ``make pitches``
     - Open. Pending as ``fastcarry-plan:generator_speed``.
   * - K4. column8's logic check is the longest sign-off item
     - signoff simulates the extracted column at transistor level over 225
       input steps at each corner, which took 397 s of the signoff run on 8
       cores (CI run of 10ee376).
     - medium
     - column8 sets ``step_ns`` to 4.5 ns, from the column bench's
       ``settle_ns`` at ss (3.222 ns) with 25% margin, in place of signoff's
       default of 6 ns. signoff also sets its largest time step to a sixth of
       ``step_ns``, so the transient takes about as many time points (41,855
       against 42,206 at tt) and the check is hardly shorter.
     - The timed CI runs, and ``settle_ns`` in the column bench
     - Open. 397 s on 8 cores and 760 s on 2 in the CI runs of 10ee376
       (README, CI time). With 4.5 ns, the logic check of every cell took
       1322 s on one core, of which column8's decks took 675 s at tt and
       about 600 s at ss, and every column8 item passed. column8's tt deck
       at 6 ns, run alone in ngspice on one core, took 629 s. In the 2-core
       CI runs of 1f1f2c3 and 64e5f86, side by side, the logic check took
       1087 s and 932 s, beside the other checks of the signoff run.
   * - K5. A test can read a built file older than its sources
     - Tests now take drawn and extracted cells from build/, where a stale
       GDS or netlist would pass a test of code that no longer draws it.
     - medium
     - The readers of build/ fail when a file is older than the template,
       the drawing code or the cell's folder, or when an extracted netlist is
       older than its GDS.
     - ``tests/test_built.py``
     - Fixed.

Fourth review
-------------

The plan was read again after its budgets were restated from a 2-core run on
a slower host, with both timed CI logs, the signoff report and the next issues
at hand. The reviewer worked by reading and arithmetic. This gave five more
cases, F1 to F5, each fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1. The levers of the repair issue could not meet its goal
     - Two cores were busy 95% of the run, so a lever saves about half its
       core-seconds, not the stage time it shortens. A 6-minute net cut would
       have needed nearly all of pytest from the duplicate benches.
     - high
     - Every lever is priced in core-seconds, the corner sizings are drawn
       as fa_slice only, and the reruns at ss join the levers. The goal is
       0.85 of the reference's 2-core time on the same host.
     - The timed runs of 1f1f2c3 and of this issue's last commit (README, CI
       time)
     - Missed. On this host, CI runs of 1f1f2c3 and 64e5f86 under ``taskset``
       side by side (cores 0 and 1, 2 and 3) took 58 min 21 s and 59 min 2 s,
       a ratio of 1.01. Characterisation fell from 1466 s to 984 s (the reruns
       at ss) and pytest from 539 s to 371 s (the hand checks), the column's
       logic step saved little (K4), and the four sizings took 630 s. Pending
       as ``fastcarry-plan:ci_time_goal``.
   * - F2. The loop's own tests fell outside its budget
     - The order test of E5 benched one vector twice more, and the
       pre-layout fault's test drew, gated and extracted a candidate of its
       own, 5.5 minutes together on 2 cores.
     - high
     - Every loop test and fault is budgeted by its evaluations. The order
       test reuses the CI run's two vectors in the same pool, and the fault's
       test starts from the cells already drawn and extracted in build/.
     - The loop issue's timed 2-core run
     - Built in part. The pre-layout fault's test extracts the slices of
       ``make cells`` in a folder of its own (about 4 s) and draws nothing. The
       order test in the plan's form is not built (``fastcarry-plan:order_test``).
       The loop's CI run costs two candidates on two workers, timed in the
       README.
   * - F3. make size was priced at tt, while the row it must move misses only at ss
     - slice_sum_delay misses only at ss, where the slice bench takes about
       1.5 times as long, so a candidate costs about 10 minutes and a
       population of 42 on 8 workers takes 6 rounds a generation.
     - medium
     - The time of make size is (generations + 1) times the population over
       the workers, rounded up, times the candidate's cost at the loop's
       corners, with the population a multiple of the workers.
     - make size's report of the median cost by step and the run's wall time
     - Built. The loop benches at tt (``loop.corners``), because J does not
       weigh the sum delay and its other terms move together at tt and ss,
       and the sum delay is judged by signoff's bench. The first sizing's 56
       evaluations took 54 minutes on 6 workers, 4 generations of 14 in three
       rounds each, against about 12 rounds of 387 s estimated.
   * - F4. The finished library ran past 60 minutes on 2 cores
     - The cells and structures still to come bring the 2-core run to about
       78 minutes, and the plan let a 2-core miss stand.
     - high
     - Only a 2-core run between 54 and 60 minutes may stand on the pending
       list, and the next issue pays it back before it adds a cell. A run past
       60 minutes is a fault of the landing. The carry study signs off only
       its winner.
     - The timed runs of each landing
     - Met for this issue. The 2-core run of 64e5f86, scaled by 1f1f2c3's
       ratio to 50 min 36 s, is 51 min 11 s, inside 54 minutes.
   * - F5. Landings were timed on one host against another host's budget
     - Stage ratios between the hosts differ (characterisation 1.49, whole
       run 1.31), so a landing timed on the faster host hid most of the slower
       host's margin.
     - medium
     - Each landing times a reference commit and itself on the same host, and
       scales by the reference's ratio to the slower host's 50 min 36 s.
     - The README's CI table, which gives both
     - Done for this issue: 1f1f2c3 and 64e5f86 were timed on the same host,
       side by side on 2 cores and one after the other on 8 (README, CI
       time).

Review of the unequal fingers
-----------------------------

The generator now widens a contacted gap where its Activ steps. fa_slice was
drawn from four sizings at the corners of the loop's space
(tests/cases/sizings): every finger at the kit's least width (0.15 um), every
finger at the widest that both rows of the slice hold (1.47 um), and the two
alternations of least and widest from group to group within each kind. Each
was checked with ``signoff run signoff/sizing.toml --only drc,lvs``. The cases
below were found that way. The committed cells were drawn again with the
changed generator and compared shape by shape with the layouts of 1f1f2c3.
Every layer of aoi21_x1, oai21_x1, carry_direct_x1, fa_slice and fa_slice_m was
the same, and only slice_end, whose sizing changed, and column8, which holds
it, differed.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1. Gate contacts of one net face each other across a widened gap
     - In the least sizing, two gates of one net stand 0.06 um further apart,
       and their poly pads faced each other 0.04 um apart. DRC found one
       Gat.b error. The router never checks the spacing within a net.
     - high
     - Spaces within one net's poly under Gat.b are filled. A space of
       exactly Gat.b is left open, so no committed layout changed.
     - ``tests/test_generator.py`` (0.175 um filled, 0.18 um not), and drc of
       the least sizing
     - Fixed.
   * - L2. Metal1 runs along a rail closer than M1.e
     - With 0.15 um fingers the router ran a 1.12 um wire 0.21 um from the
       VSS rail. It keeps M1.b (0.18 um), but the kit asks 0.22 um beside a
       line over 0.3 um wide for a run over 1 um (one M1.e error).
     - high
     - After routing, Metal1 is checked against M1.e, with the run counted
       over the whole stretch as in row N8, and a fault ends the attempt,
       so that the next net order is tried.
     - ``tests/test_generator.py`` (0.215 um over 1.2 um fails, 0.22 um
       passes, and a run of 1.0 um passes while 1.01 um fails), and drc of
       the least sizing
     - Fixed.
   * - L3. Module pin bars shorter than the pin length
     - A pin bar spans three rows of its module's grid, and the rows that
       wide fingers add through their middles crowd those steps. Bars of
       0.37 um were drawn, and the joining found no row within a via's
       reach of one ("A: no free node for its bar terminal").
     - high
     - A bar runs on over further rows until it is 0.5 um long. The joining
       grid gets a bar's own module rows where it has none within reach.
     - ``tests/test_generator.py`` (every bar of the widest xor module is at
       least 0.5 um), and the sizings in CI
     - Fixed.
   * - L4. The band between wide rows cannot hold the pins
     - At 1.47 um both rows fill the slice and the band for gate contacts is
       0.18 um tall. The xor module left its pins and gate nets in conflict
       after 12 net orders, in 308 s of one core.
     - high
     - Module pins may stand on any site line or diffusion gap, anywhere
       between the outer Activ edges. A module whose band is shorter than a
       pin tries this first, every other module after its band placement
       fails. The xor module then routed in 103 s.
     - ``tests/test_generator.py`` (the order of the two placements, and the
       open placement's lines and span)
     - Fixed for the modules. The widest and least_widest sizings still fail
       at the joining (L5).
   * - L5. Joining at the corners of the space
     - In the widest and least_widest sizings, joining leaves A and B in
       conflict after 24 passes and four net orders. In the widest_least
       sizing, the joining passes, but the drawing's own check finds Metal2
       under its width or spacing at (1.320, 0.250) um, at the left end
       beside the carry column, and refuses the layout.
     - medium
     - A joining that leaves a piece under the least Metal2 area is tried
       again with the next net order. The crowding of the left end is the
       case of G4 at 3.84 um, and is not fixed yet.
     - ``make sizings`` in CI
     - Open. Pending as ``fastcarry-widest``, ``fastcarry-least_widest`` and
       ``fastcarry-widest_least``.


Review of the sizing loop
-------------------------

The loop added the candidate's own run folder, its gate, the cache and the
pool to the architecture. The cases below were found while building it,
running its CI test and running the first sizing (doc/sizing.rst), and while
timing the router for the candidate's cost.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1. Workers share one extraction
     - ``signoff extract`` writes build/extracted/CELL.spice under the project
       root, whatever the configuration. Two workers would overwrite each
       other's netlists and the project's own, and a bench could simulate
       another candidate's slice.
     - high
     - Each candidate's folder is the project root of its gate and its
       extraction, with a copy of the specification's limits file, so every
       netlist and report stays in the folder. The bench checks the netlist's
       hash against the folder's extraction record.
     - ``tests/test_loop_run.py`` (two candidates on two workers, each
       benched on its own folder's netlists)
     - Fixed.
   * - M2. A failed rule read as a missing cell
     - When a cell fails the kit's DRC, signoff reports items CELL/RULE in
       place of the item CELL. The gate first named the missing item, so the
       log of the first sizing run said "drc has no item fa_slice" for a
       GatPoly fault.
     - low
     - The gate names the first failed item before it looks for the items of
       each cell. The candidate failed either way.
     - ``tests/test_loop.py`` (test_gate_names_the_first_failed_rule)
     - Fixed after the first sizing run, which ran with the old message.
   * - M3. Snapping split a total before rounding it
     - Splitting each total into fingers before rounding it let two vectors a
       fraction of a grid step apart become different candidates across a
       finger boundary, and the restorer bound, applied before rounding,
       could let the restorer round above twice its pass width.
     - medium
     - Totals are clamped and rounded to the grid first, the restorer bound
       is applied to the rounded pass width, and the fingers follow.
     - ``tests/test_loop.py`` (the key of a vector nudged by an eighth of the
       grid, and the restorer after rounding)
     - Fixed.
   * - M4. Two-finger carry modules take minutes to route
     - A vector drawn from bounds of two or three fingers a group gave a
       module III of two-finger groups that had not finished routing after
       10 minutes on one core.
     - high
     - The bounds allowed one finger a group of the committed sizing's
       widest (0.74 um nmos, 1.12 um pmos). The finger counts are now the
       finger plan's, and the one-finger plan reaches 0.90 and 1.35 um (N1).
     - ``tests/test_loop.py`` (test_finger_counts_are_the_plans)
     - Worked round in the plan. The two-finger plan is N4, and the router's
       speed is pending as ``fastcarry-plan:generator_speed``.
   * - M5. Most candidates fail before they are scored
     - In the first sizing run, 45 of 56 candidates failed: 32 in the layout
       step (joining, and the drawing's own Metal2 and Metal3 checks), 1 on
       the kit's DRC (GatPoly under Gat.a and Gat.b with 45-degree edges),
       and 12 in the bench (outputs not settled in the 1.45 ns step,
       crossings not aligned within 1 ps).
     - high
     - Each failure is logged with its step and reason, and the loop goes on
       with a J of 1e9. Candidates are now stretched from a kept skeleton
       (fifth review, G1), and the run's report counts them by reason.
     - ``make size``'s log and doc/sizing.rst
     - Open. In the yield run at 760bb58 all 56 candidates reached the bench
       and 28 passed. The other 28 failed at the bench, which the next issue
       changes. Pending as ``fastcarry-plan:loop_yield``.
   * - M6. A fault's copy holds no bench run
     - signoff copies only the report and its own files of a run folder into
       a fault's copy, so a test that reads the slice bench's printed figures
       fails on the clean copy too.
     - medium
     - The rise and fall fault's command runs the objective's Liberty test,
       which takes rise and fall from the committed Liberty. The bench test
       runs in ``make pytest``.
     - signoff's faults check (objective_rise_fall_swapped)
     - Fixed.
   * - M7. The Liberty's sense depends on the point
     - At the first input slew, fa_slice's CI to CO cell_rise is under
       cell_fall up to the fifth load index (0.108 pF) and over it at the
       sixth and seventh (0.18 and 0.3 pF), loads far above the next slice's
       CI.
     - low
     - The sense test reads the load index nearest the CI capacitance of the
       next slice, the load that the bench drives.
     - ``tests/test_objective.py``
     - Fixed.
   * - M8. fa_slice_m at the least sizing
     - fa_slice_m drawn from tests/cases/sizings/least.json is refused by the
       drawing's own check (Metal2 under its width or spacing near (1.320,
       0.387) um), with the old and the new router. ``make sizings`` draws
       fa_slice alone, so CI does not see it.
     - medium
     - None in this issue.
     - A drawing of fa_slice_m from the least sizing, run once outside CI
     - Open. Pending as ``fastcarry-plan:least_mirror``.
   * - M9. The router's blocked record outlived solid_joins
     - The router kept its record of what fixed shapes block when
       ``solid_joins`` changed. The joining sets it before any check, so no
       drawing changed.
     - low
     - The record is cleared when ``solid_joins`` is set.
     - ``tests/test_router.py``
     - Fixed.

Fifth review
------------

The first sizing run found no candidate better than the committed sizing, and
most of its candidates failed before they were scored. The plan then changed:
a candidate's layout is stretched from a kept skeleton, the variables are
widths per finger under a finger plan, and the bench measures slow
candidates. The rows below are the fifth review's G1, G3 and G7, which the
skeleton answers. They are not the slice generator's G rows above. G2, G4,
G5, G6 and G8 belong to the bench and the objective and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1. Routing every candidate afresh failed most of them
     - In the run size at d244fda, 45 of 56 candidates failed before they
       were scored, 32 in the layout step (the joining of the modules, or the
       drawing's own Metal2 and Metal3 checks). The bounds held 6 of the 14
       groups at the committed sizing.
     - high
     - The modules are placed, routed and joined once for each topology,
       pitch and finger plan, with every finger at the widest of its bounds,
       and a candidate is stretched from that skeleton, so any width inside
       the bounds draws when the skeleton does. More total width comes from a
       plan with more fingers.
     - ``tests/test_skeleton.py`` (every corner of the spans drawn from one
       wiring and checked against Gat.d and Act.c), ``tests/test_reach.py``
       (16 vectors stretched), ``make reach`` (eight of them through the
       kit's DRC and LVS) and the yield run in doc/sizing.rst
     - Fixed for the plan one_finger. In the yield run at 760bb58
       (doc/sizing.rst) no candidate failed in the layout step or at the
       gate, against 33 of 56 in the run at d244fda.
   * - G3. A changed finger plan could hit the old plan's cache entries
     - A cache keyed by the widths alone would return a first plan's figures
       to a second plan resumed with the same seed, and a miss would be
       stretched from the wrong skeleton.
     - high
     - The cache key holds the whole snapped sizing with its finger counts,
       plan and sides, and the key of its skeleton, which hashes the plan,
       its bounds, the pitch, the topology, the generator's source and the
       kit's rules.
     - ``tests/test_loop.py`` (a changed plan alone gives another cache key
       and another skeleton key, and so does a changed widest finger)
     - Fixed.
   * - G7. A skeleton for the whole range would have given every candidate
       the worst case
     - With the least width under 0.30 um, every contacted gap takes the
       dogbone widening, and fa_slice would grow from 18.72 to about
       20.16 um.
     - medium
     - The plan puts each group's fingers on one side of the dogbone width.
       Only a gap between two groups, or beside a group under the dogbone
       width, takes the room of Gat.d. ``make cells`` draws the committed
       slices by the same stretch.
     - ``tests/test_skeleton.py`` (rooms between groups, within a tied group
       and under the dogbone), the committed fa_slice's width (18.72 um) and
       signoff's rebuilt check of its LEF
     - Fixed. fa_slice stays 18.72 x 4.32 um.

Review of the skeleton
----------------------

The skeleton changed how fa_slice and fa_slice_m are drawn: they are routed
once for their finger plan at its widest fingers and stretched for every
sizing, the committed slices too. The cases below were found while finding
the widest fingers, reproducing the gate's GatPoly fault of the first runs and
rebuilding the views from the stretched slices.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 24 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1. The xor module does not join at the kinds' widest fingers
     - With nx and pr at 0.74 and 1.12 um, joining left a piece of H on
       Metal2 under the kit's least area, and at 0.62/0.96 and 0.56/0.86 um
       it left H, AI, AN or CI in conflict. The other modules joined at those
       widths.
     - medium
     - The plan's bounds name the widest of a group apart from its kind's
       (``group_max_um``): nx and pr reach 0.54 and 0.82 um, the other groups
       0.90 and 1.35 um. The routing is not monotonic in the width (0.80/1.20
       fails where 0.84 to 0.90 route), so the widest is the widest of a
       ladder of tries, recorded with them in the template.
     - The skeleton routed in every CI run by ``make cells``, and
       ``make reach``
     - Worked round in the bounds.
   * - N2. Gate pads of one net a row apart draw a slanted neck
     - Candidate 6 of a run with seed 7 at 1977520 failed the kit's DRC with
       GatPoly under Gat.a and Gat.b and off-angle edges near
       (4.32, 1.53) um. Two gates of CI had their contact pads one routing
       row apart with 0.02 um of overlap in x, because the router passes over
       its own net's shapes. The fill of the gap under Gat.b joined them with
       a quadrilateral whose edges slope 13 degrees and whose neck is 0.04 um.
     - high
     - Pads of one net on GatPoly keep the poly spacing from each other
       unless they span the same rows or columns, so every fill between them
       is a rectangle. The committed cells' layouts are unchanged by it.
     - ``tests/test_generator.py``
       (test_gate_pads_of_one_net_line_up_or_keep_gat_b), and the case
       ``tests/cases/gat_a/gat_a.json`` routed and checked by signoff's DRC
       and LVS in ``make sizings``
     - Fixed.
   * - N3. The skeleton's wiring loads CI more
     - The committed sizing stretched from the skeleton of its plan carries
       wiring made for the widest fingers. The typical Liberty gives CI of
       fa_slice 10.5 fF when the slice was routed at its own widths and more
       when it is stretched (README, Slices), so every bit's carry drives a
       heavier CI.
     - medium
     - None in this issue. The shipped slice is the one that the loop scores,
       so the sizing loop weighs the load in J.
     - The committed Liberty's pin capacitance and the slice bench
     - Open. The slice rows of the specification carry the new figures.
   * - N4. The two-finger plan has no skeleton
     - The carry module of two-finger groups found no net order after 12
       orders of 12 passes, in about half an hour of one core.
     - high
     - None in this issue. The loop runs on the one-finger plan.
     - ``python -m fastcarrysizer.skeleton --sizing
       tests/cases/plans/two_finger.json``, run outside CI
     - Open. Pending as ``fastcarry-plan:two_finger_plan``.
   * - N5. A strap ends near its own net without meeting it
     - The first CI run of the skeleton stopped at the 4.80 um pitch: the
       drawing's own check found Metal1 of AN under its spacing near
       (7.255, 1.157) um. A diffusion strap, grown to the top of the widest
       Activ, ended 0.07 um across and 0.115 um below a pad of AN, a
       diagonal gap that closing the notches inside a net cannot fill.
     - high
     - The straps are grown as before, and where that leaves a fault in a
       net's own Metal1, they are grown again one step at a time, each step
       kept only where it leaves none. Every committed layout is unchanged by
       this (compared layer by layer). The skeleton now also draws itself at
       its widest before it is kept, so a wiring fault fails the skeleton.
     - ``tests/test_generator.py`` (test_own_faults_of_a_net_near_itself,
       test_grow_stops_where_accept_refuses), ``make pitches``
     - Fixed. DRC and LVS pass at 4.80 um.
   * - N6. The 2-core CI run passes 54 minutes
     - The 2-core run of f313b99 took 1.099 times as long as 1f1f2c3 beside
       it, 55 min 37 s on the slower host. The reach cases (136 s on 2 cores)
       and the gat_a case are new stages, and the skeleton and reach tests
       add to pytest. The loop's CI run and the cells stage saved their
       routing.
     - high
     - None in this landing. The next issue pays it back before it adds a
       cell. The levers left are the three corner sizings that never draw,
       whose joinings fail after 24 passes and four net orders, and
       characterisation, the largest stage.
     - The timed runs in the README (CI time)
     - Open. Pending as ``fastcarry-plan:ci_time_goal``.
   * - N7. A transition table held the faster side state
     - At ss, the CI to CO rise_transition of carry_direct_x1 and both slices
       was up to 15% short.
     - medium
     - Side states are chosen for each table at the four grid corners.
     - ``tests/test_carry_transition_hand.py``
     - Fixed.
   * - N8. A neighbour that steps beside a wide line passes M1.e
     - In aoi21_x1, A1's wire to its pin closed on itself into Metal1
       0.44 um wide. Y ran beside it 0.185 um away for 0.29 um, then 0.21 um
       away for 0.745 um, 1.035 um in all. The kit's deck counts each pair of
       facing edges on its own, so neither piece reached 1 um and DRC
       passed. A report on 706be13 found the fault in aoi21_x1, 24 times in
       the rows of signoff's abutment check and in the four aoi21_x1 of the
       routed block.
     - high
     - The drawing's own check counts the run along the whole stretch of
       one neighbour, over the steps of either line. aoi21_x1 takes the next
       net order, and no other cell changed.
     - ``tests/test_generator.py`` and ``tests/test_wide_spacing.py`` (a
       stepped wire or line of 1.01 um fails and 1.00 um passes, in both
       orders), and the check on every built cell and the routed block in
       ``tests/test_wide_spacing.py``
     - Fixed.
