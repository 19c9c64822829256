# fastcarrysizer

A cell library for the IHP SG13G2 kit (ihp-sg13g2) and the Python loop that sizes its ripple-carry adder slices. Every cell is drawn by the project's own generator from a topology netlist and a sizing, passes the kit's DRC and LVS, is extracted, and is measured beside the nearest cell of sg13g2_stdcell. The design is described in the reference manual under doc/ (reStructuredText).

The one-bit slices fa_slice and fa_slice_m (the full adder and its mirror image, drawn as blocks at the 4.32 um bit pitch), the column end slice_end, the 8-bit column column8 built of them by abutment, and the row cells aoi21_x1, oai21_x1 and carry_direct_x1 (module III of the full adder, CO = maj(A, B, CI)) are built. Every cell but column8 has Liberty at tt and ss from the project's own characteriser and Verilog whose specify delays come from that Liberty. A routed block (block/adder_rows) uses the three row cells. The slice bench measures each slice between a driver and a load of the other, the column bench measures column8 beside a column of kit cells, and the carry_cell bench measures carry_direct_x1 in a ripple chain. Everything else of the plan stands on the pending list, signoff/pending.

## Set-up

Two commands, from the project's root, as root on a fresh machine:

    bash setup/packages.sh
    make venv

The first installs the Debian packages the project uses (make, patch, rsync, git). The second makes the Python environment .venv on pyenv's Python 3.12.1 with uv: gdsfactory 9.51, gplugins 2.1, ihp-gdsfactory 2.0.1 (installed without its dependencies, after pdk-schema and scikit-rf), scipy, numpy, pytest, pytest-xdist and the project itself. The package lists are kept in setup/python.mk, and a change to them makes `make venv` install again into the existing .venv.

These tools come with the machine image and are used where they lie: `signoff`, KLayout, Magic, Netgen, ngspice 45, OpenROAD, Yosys and Icarus Verilog, with the kit under `$PDK_ROOT/ihp-sg13g2`.

## Main job

    make signoff

This builds the views of every built cell, characterises them into build/lib, places and routes the block, draws the slices, slice_end and column8 at the other bit pitch and fa_slice from the four sizings at the corners of the loop's space and checks them, and runs `signoff run signoff/fastcarry.toml`. `signoff` is the project's sign-off tool, and the project needs it. The last line of its output is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands on signoff/pending. `make pending` prints that list.

## Tests

    make test

This runs the whole sign-off run, then the pytest tests, and prints the pending list. .ci/run runs the two set-up commands and then this one. The tests run on `WORKERS` processes (pytest-xdist), and a test that needs a drawn or extracted cell reads it from build/, where `make liberty` wrote it, and fails when it is missing or older than its sources. The benches are run by signoff itself (`signoff sim signoff/fastcarry.toml slice` runs one alone). The hand checks simulate decks of their own and compare them with the figures that the benches printed in the sign-off run (build/signoff/fastcarry/spec/BENCH/tt/command.log), which must be newer than the extracted netlists, so `make pytest` alone needs a `make signoff` first.

## Make targets

| Target | Makes |
|---|---|
| venv | .venv |
| cells | build/gds/CELL.gds and build/views/{cdl,lef,verilog} for every built cell and column8, the cells drawn in parallel (fa_slice and fa_slice_m stretched from the kept skeleton of their finger plan in build/skeletons, which the first process to need it routes, and column8 last, from the drawn slices) |
| views | cells, then copies build/views over the committed cdl/, lef/ and verilog/ |
| liberty | cells, `signoff extract` of each cell, of column8 and of the kit cells that the tests' plain decks use, and the characterisation of the cells of `CELLS` into build/lib |
| lib | liberty, then copies build/lib over the committed lib/ |
| block | cells, then block/adder_rows placed and routed by OpenROAD-flow-scripts into build/block |
| pitches | cells, then fa_slice, fa_slice_m, slice_end and column8 drawn at each pitch of `PITCHES` (4.80 um) into build/pitch_P, and `signoff run --only drc,lvs` on them |
| sizings | fa_slice routed afresh from each sizing of tests/cases/sizings (the corners of the loop's earlier space, which name no finger plan) and from tests/cases/gat_a/gat_a.json into build/sizings/NAME, and `signoff run signoff/sizing.toml --only drc,lvs -D sizing=NAME` on each |
| reach | cells, then fa_slice and fa_slice_m stretched from the kept skeleton with the four corners and lhs_01 to lhs_04 of tests/cases/reach into build/reach/NAME, and `signoff run signoff/reach.toml --only drc,lvs -D case=NAME` on each |
| size | the sizing loop: differential evolution over fa_slice with the template's counts, every candidate in build/runs/$(RUN)/KEY, records in build/cache; writes cells/fa_slice/sizing.json when the best J beats the committed sizing's, and doc/sizing.rst; not part of test |
| fingers | the unequal-finger test cells of tests/cases/fingers drawn with each of their sizings into build/fingers/NAME and judged by `signoff run signoff/fingers.toml --only drc,lvs`; not part of test |
| signoff | cells, liberty, block, pitches, sizings and reach, then `signoff run signoff/fastcarry.toml` |
| pytest | the tests under tests/ on `WORKERS` processes, on what `make signoff` built |
| test | signoff, then pytest and the pending list |

The committed CDL, LEF, Liberty and Verilog must equal the rebuilt ones (signoff's rebuilt check). A new cell's Verilog needs the cell in the committed Liberty, so its first `make cells` stops after its GDS, CDL and LEF are written, and `make lib` then `make views` complete it. After any change to a topology, a sizing, the template or the generator, `make lib` and then `make views` are run and their results committed, because the Verilog takes its delays from the committed Liberty. The CDL is written from the topology and the sizing, never from the layout. `WORKERS` (default: the processors that `nproc` gives, which follows `taskset`) sets the characteriser's ngspice processes, the pytest workers and the block's threads. A fault's build draws only the cell that its patch touches (`CELLS=... COLUMNS=`). `python -m fastcarrysizer.compare` writes doc/kit_comparison.rst from lib/ and the kit's Liberty, and a test requires the committed page to be current.

## Drawing

The generator draws with klayout.db (the KLayout module of the venv) and takes the layer numbers from the kit's own layer table (sg13g2.lyp) and every rule value from the kit's rule table (drc_rules in sg13g2_tech_default.json), both read at run time. ihp-gdsfactory is installed and imports, but the import takes about 27 s on this machine, so the generator does not import it for its layer map. Devices use the kit's device names sg13_lv_nmos and sg13_lv_pmos.

Neighbouring fingers of unequal width share a diffusion run. Where a contacted gap is taller than a finger beside it, the gap is widened by 0.03 um on that side, so that the step of the Activ keeps the kit's Gat.d (0.07 um) from the gate. Across a gap without contacts the wider finger's Activ stops Gat.d past the narrower gate (Row cells, in the reference manual). A cell of equal fingers is drawn as before: with this generator every layer of oai21_x1, carry_direct_x1, fa_slice and fa_slice_m is the same as at 1f1f2c3. aoi21_x1 takes another net order, because the drawing's own M1.e check counts a parallel run over the steps of a wire (design review N8). tests/test_fingers.py draws two test cells (tests/cases/fingers) with unequal widths in both orders, on nmos and pmos, across contacted and plain gaps, from a finger at the kit's least width beside the widest of the row or beside one 10 nm wider, and checks every Activ step against Gat.d and every gate's diffusion against Act.c. `make fingers` passed `signoff run --only drc,lvs` on all 12 drawn cells.

fa_slice and fa_slice_m are stretched from a kept skeleton, never routed for a sizing (Sizing loop, in the reference manual). cells/fa_slice/sizing.json names its finger plan (`one_finger`, one finger a group) and the side of the 0.30 um dogbone width on which each group's fingers lie (every group over it). The skeleton of a plan is routed once with every finger at the widest of its bounds and every gap as wide as any width inside the bounds needs, and kept under build/skeletons/KEY, where KEY hashes the topology, the pitch, the plan and its bounds, the template's geometry, the kit's rules and the generator's source. A sizing is drawn from it by setting each finger's Activ and contacts to its width from the rail side, so no wire moves. `python -m fastcarrysizer.skeleton` routes or reads the skeleton of a sizing and prints its width and routing time. sizings without a plan (the row cells, slice_end, tests/cases/sizings) are routed as before.

tests/cases/sizings holds four sizings of fa_slice at the corners of the loop's earlier space (total widths split into fingers of up to 1.47 um), written by `python -m fastcarrysizer.corners`: every finger at the kit's least width (0.15 um), every finger at the widest that both rows of the slice hold (1.47 um at 4.32 um), and least and widest alternating from group to group within each kind, both ways round. `make sizings` draws fa_slice from each and runs `signoff run signoff/sizing.toml --only drc,lvs` on it. In the CI run of 64e5f86, the least sizing passes DRC and LVS (fa_slice is 20.16 um wide, because its contacted gaps beside 0.15 um fingers are widened). The other three stand on the pending list with their reasons: in the widest and least_widest sizings the modules route, but joining them leaves A and B in conflict, and in the widest_least sizing the drawing's own check refuses a Metal2 width or spacing fault of the joining at the left end. On 2 cores the stage took 630 s, most of it in the joinings that fail.

## Row cells

The figures below are from the CI run of commit f9ce5aa on a clean clone, 2026-12-20 (`bash .ci/run` with an empty HOME on 8 cores): areas and wiring capacitances from signoff 1.6c (build/signoff/fastcarry/report.json). aoi21_x1 was routed again since (design review N8), and its wiring is from the 2-core CI run of 8467ffb on a clean clone, 2026-12-24, where the other two cells gave the same figures. The kit's areas are from its typical Liberty file.

| Cell | Size (um) | Area (um2) | Wiring (fF) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|
| aoi21_x1 | 2.40 x 3.78 | 9.072 | 2.43 | sg13g2_a21oi_1 | 9.072 |
| oai21_x1 | 2.40 x 3.78 | 9.072 | 2.34 | sg13g2_o21ai_1 | 9.072 |
| carry_direct_x1 | 6.72 x 3.78 | 25.402 | 9.25 | none (the kit-cell reference carry comes with the column bench) | |

Abutment: the same run judged 69 side-by-side junctions in 11 rows, every pair of the built row cells, sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_dfrbp_1 and sg13g2_fill_1 in every flip, without sampling (the kit cells are the ones named by `abuts` in signoff/fastcarry.toml). Above and below, signoff places each cell against itself and a sample of the others.

The Kit comparison page of the reference manual sets each cell beside its kit cell from both Liberty files at tt and ss. The page as written from the Liberty of 8467ffb gives, at an input slew of 96.6 ps and a load of 23.4 fF, a worst delay at tt of 211.3 ps for aoi21_x1 against 219.6 ps for sg13g2_a21oi_1, and 210.6 ps for oai21_x1 against 256.0 ps for sg13g2_o21ai_1. Our cells spend 10.35 and 10.23 fJ of internal energy against the kit's 9.24 and 9.73 fJ, with about the same input capacitance.

signoff's DRC runs the kit's KLayout deck, which measures M1.e (0.22 um beside a line over 0.3 um wide, for a parallel run over 1 um) one pair of facing edges at a time. The drawing's own check counts the run along the whole stretch of one neighbour, over the steps of either line (Row cells, in the reference manual), and tests/test_wide_spacing.py runs it on every built cell and on the routed block.

## Slices

fa_slice is the full adder of A New Structural Carry-out Circuit in Full Adder (section IV), with the input inverters and carry inverters of the plan, drawn as a block at the 4.32 um bit pitch (Full-adder slice, in the reference manual). Its 40 devices stand in four modules side by side, each routed on its own and then joined on Metal2 and Metal3, once for its finger plan as a skeleton with every finger at the widest of the plan's bounds, and the committed sizing is stretched from that skeleton like any candidate of the loop. It is 18.72 x 4.32 um inside its prBoundary, 80.87 um2, or 89.11 um2 as signoff counts it with the halves of the rails beyond the boundary, the same as when it was routed at its own widths (18.72 um and 80.9 um2 at 1977520). The skeleton's wiring, made for the widest fingers, loads CI more: the typical Liberty gives fa_slice 12.0 fF on CI against 10.5 fF at 1977520, and fa_slice_m 12.0 against 11.1 fF (design review N3). One bit of the kit-cell reference column is 41.73 um2 on an even bit (sg13g2_a21oi_1, sg13g2_and2_1, sg13g2_or2_1 and sg13g2_xnor2_1, from the kit's typical Liberty) and 38.10 um2 on an odd bit (sg13g2_o21ai_1, sg13g2_nor2_1, sg13g2_nand2_1 and sg13g2_xnor2_1), so the slice takes about twice the area of a kit bit.

fa_slice_m is fa_slice mirrored about x, VDD at its bottom edge, for the odd bits of a column. It takes fa_slice's topology, sizing and routed modules from the same skeleton, and only the joining is routed again, with CI and CO exchanged on the carry column before the slice is flipped, so that CI still enters at the bottom edge. It has the same size and pins as fa_slice.

slice_end is the bottom cap of a column: two inverters drive the column's carry in (CO = CI) from a Metal3 pin to bit 0's CI, with ptap and ntap ties at both ends and VSS on its top edge. It is as wide as fa_slice, 18.72 x 4.32 um, and its second inverter is one finger of the width of fa_slice's CO inverter, beside the narrower first inverter in one diffusion run, so that bit 0's CI has the slew of every other bit's. The Kit comparison page sets it beside sg13g2_buf_1: at tt its worst delay at the page's grid point is 154.0 ps against 149.2 ps, with 2.31 against 2.26 fF of input capacitance, and it takes 80.87 um2 against 7.26 um2 because it fills the column's width.

In the CI run of 9cf1ed3, drc, lvs, pex, lef, original, logic, liberty and arcs of all three pass at tt and ss. `make pitches` draws the three at 4.80 um from a skeleton of that pitch, with column8 of them, and DRC and LVS pass there too. At 3.84 um the modules route but cannot be joined, which stands on the pending list. Routing a skeleton takes 93.3 s on one core for fa_slice and fa_slice_m together (this landing, `python -m fastcarrysizer.skeleton` into an empty folder), not the seconds that the sizing loop needs, but it is done once for each plan and pitch, and the loop's candidates are stretched from it. This stands on the pending list (`fastcarry-plan:generator_speed`).

The slice bench (Benches, in the reference manual) measures each slice as it sits in the column, on the extracted netlists: fa_slice between a driver and a load fa_slice_m, and fa_slice_m between a driver and a load fa_slice, A and B through sg13g2_inv_1 and S loaded by sg13g2_inv_1. The specification rows judge the worse of the two. These figures are from the CI run of 9cf1ed3 on a clean clone (build/signoff/fastcarry/spec/slice/CORNER/command.log), with both slices stretched from the skeleton of their plan. Delays are in ps, from the common 50% crossing of A, B and CI at the slice's pins.

| Slice, corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | Spread | CI to CO rise | CI to CO fall | Skew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fa_slice, tt | 149.5 | 168.1 | 311.0 | 279.6 | 306.4 | 273.1 | 162.2 | 147.6 | 72.7% | 213.5 | 250.1 | -15.8% |
| fa_slice_m, tt | 147.4 | 167.2 | 317.7 | 271.5 | 294.0 | 278.7 | 161.7 | 145.7 | 77.2% | 211.1 | 245.0 | -14.9% |
| fa_slice, ss | 242.1 | 278.6 | 502.4 | 454.6 | 496.1 | 444.1 | 265.2 | 234.6 | 73.4% | 346.5 | 400.8 | -14.5% |
| fa_slice_m, ss | 238.7 | 275.2 | 514.5 | 441.1 | 475.1 | 454.9 | 264.5 | 231.9 | 78.1% | 343.0 | 392.7 | -13.5% |

| Slice, corner | Sum delay | Swing (H, HN, S, CO) | Glitch of H and HN | Energy an operation |
|---|---|---|---|---|
| fa_slice, tt | 418.2 ps | 99.99% | 42.5% | 46.8 fJ |
| fa_slice_m, tt | 415.2 ps | 99.99% | 41.1% | 46.5 fJ |
| fa_slice, ss | 692.6 ps | 99.50% | 41.5% | 37.5 fJ |
| fa_slice_m, ss | 687.2 ps | 99.45% | 40.0% | 37.3 fJ |

Every pattern aligned within 1 ps in two to four passes. The swing meets the specification (at least 90%), and the sum delay meets it at tt (at most 500 ps) but not at ss. The spread (at most 15%) and the mismatch (at most 10%) miss at both corners. The judged figures are 77.2% and 78.1% of spread (fa_slice_m, whose 010 pattern is the slowest), 15.8% and 14.5% of mismatch (fa_slice), and 418.2 and 692.6 ps of sum delay (fa_slice). As in carry_direct_x1, the four patterns that wait on AN or BN are the slowest, and CO falls slower than it rises. These misses stand on the pending list with their values, for the sizing loop.

The stretched slices are slower than the same sizing routed at its own widths, as the CI run of 10ee376 measured it: CI to CO of fa_slice rises in 213.5 against 200.5 ps and falls in 250.1 against 233.4 ps at tt, and the sum takes 418.2 against 395.1 ps, because the skeleton's wiring, made for the widest fingers, is longer and CI carries 12.0 against 10.5 fF (design review N3). The spread fell a little (72.7% against 74.4% on fa_slice). The shipped slice is now the one that the loop scores.

## Sizing loop

`make size` sizes fa_slice by differential evolution over the width per finger of its 14 device groups, under the finger plan that cells/fa_slice/sizing.json names (Sizing loop, in the reference manual). Every candidate is stretched from the plan's kept skeleton as fa_slice, fa_slice_m, slice_end and a stack of slice_end, fa_slice, fa_slice_m and fa_slice in a folder of its own, which is also the project root of its gate, `signoff run candidate.toml --only drc,lvs,pex`, and of `signoff extract`, so that no two workers share an extracted netlist. The slice bench then runs on those netlists alone, refusing any netlist that the extraction record does not name, and the objective J is computed from the raw figures each time a record is read. Records are cached under a key of the snapped sizing (finger counts and plan included), the skeleton's key and everything else that makes its figures, so a stopped run resumes, a new weight reuses every evaluation, and a changed plan or widest finger evaluates anew. The loop benches at tt only (`loop.corners`), because ss would double a candidate's bench. The sum delay, which misses at ss only, is not in J and is judged by signoff's slice bench on the committed sizing.

Under the plan one_finger every group lies over the dogbone width, so each width per finger runs from 0.30 um to 0.90 um (nmos) or 1.35 um (pmos), and nx and pr, whose xor module does not join any wider, to 0.54 and 0.82 um (design review N1). Those are the widest of a ladder of skeletons routed on this landing's tree, recorded in templates/slice.toml: 0.92/1.38, 0.94/1.41 and 0.96/1.44 um do not route, nor does 0.80/1.20, so the routing is not monotonic in the width. The committed sizing's sum, carry and output groups, which sat at the old bound of 0.74 and 1.12 um, can now grow. The plan two_finger (tests/cases/plans/two_finger.json), with two fingers in ns, ps, nc, pc, no and po, has no skeleton: its carry module found no net order in about half an hour of one core, so its corners are not drawn and it stands on the pending list (`fastcarry-plan:two_finger_plan`).

tests/cases/reach holds 16 sizings of the plan, written by `python -m fastcarrysizer.reach`: the four corners of the bounds (every width least, every width widest, and the two alternations from group to group) and 12 vectors of a Latin hypercube with seed 1. tests/test_reach.py stretches fa_slice and fa_slice_m from all 16 and runs the drawing's own checks, and all 32 draw. `make reach` runs `signoff run signoff/reach.toml --only drc,lvs` on both slices of the four corners and of lhs_01 to lhs_04, and in the CI run of 9cf1ed3 all 16 cells pass DRC and LVS. The sizing of the first runs' GatPoly fault (Gat.a and Gat.b with off-angle edges near (4.32, 1.53) um, candidate 6 of a run with seed 7 at 1977520) is tests/cases/gat_a/gat_a.json. Its cause was two gate pads of CI one routing row apart, which the router now refuses (design review N2), and `make sizings` routes the case afresh and passes it through signoff's DRC and LVS.

The layout step of a candidate of the committed sizing, with the skeleton already kept, takes 2.9 s on one core as a whole process, of which the drawing of fa_slice, fa_slice_m, slice_end and the stack is 2.1 s (median of three runs on this landing's tree), against 72.8 s at 1977520 (median of three runs, one core, the same script run from a worktree of 1977520). That meets the goal of at most 5 s a candidate. The skeleton is routed once for each plan and pitch: 93.3 s on one core for both slices, and 86 s in the 8-core CI run of 9cf1ed3, where `make cells` routes its modules side by side beside the row cells. With the layout step gone, the slice bench is most of a candidate's cost (see the yield run below), and the goal of half of 305 s stands on the pending list (`fastcarry-plan:candidate_cost`).

The yield run, `python -m fastcarrysizer.optimise --run yield --workers 8 --report doc/sizing.rst` at 760bb58 with the committed counts (popsize 1 over 3 generations, 56 evaluations) and seed 1, took 39 minutes on 8 workers and is reported in doc/sizing.rst, which the run wrote. It was run without `--write`, so it committed no sizing: the bench is the next issue's. Every one of its 56 candidates drew and passed the gate and reached the bench, against 23 of 56 in the run size at d244fda, and 28 passed against 11. All 28 failures are the bench's: 17 because CO had not settled at the end of the bench's fixed step (8 of them in the p011 pattern) and 11 because A, B and CI did not align within 1 ps in four passes (design review G2 of the plan, `fastcarry-plan:loop_yield`). The layout step of a candidate took a median of 4 s beside seven other workers, against 147 s in the run at d244fda, and a candidate 287 s in all, 240 s of it the slice bench. The best candidate's J was 568.3 ps against 638.1 ps for the committed sizing stretched from the same skeleton, with the spread at 58.0% against 77.2% and the skew at +10.3% against -15.8%, but its CI to CO was not part of J, and it is not committed.

The loop's CI run (tests/test_loop_run.py) evaluates the committed sizing and one vector drawn with the loop's seed through every step at tt in the pool of `make size`, checks that each one's figures came from its own extracted netlists, and requires the committed sizing's pattern and carry delays to equal those of signoff's slice bench within 1 ps. Differential evolution then runs twice with scipy's least population, snapping to the two vectors, and no generation: every member must come from the cache, and both runs must choose the same vector. Two planted faults are own tests of signoff's faults check: the loop fed the pre-layout CDL (caught by tests/test_loop.py, because the bench refuses it) and rise and fall swapped in the objective's skew (caught by tests/test_objective.py against the Liberty's cell_rise and cell_fall of CI to CO).

## Column

column8 is the 8-bit ripple-carry column: slice_end at y = 0, then fa_slice and fa_slice_m alternating, placed as instances that abut, with no wire added between them (Column, in the reference manual). It is 18.72 x 38.88 um, with A0 to A7, B0 to B7, S0 to S7 and CI on Metal3, CO on Metal2 at bit 7's top edge, and a VDD or VSS rail on every edge between cells. Its CDL and Verilog instantiate the slices and are written from cells/column8/cell.toml. It has no Liberty (design review R1), and it is never placed as one macro in a timed block. In the CI run of 9cf1ed3, its drc, lvs, pex, lef, original and logic items pass at tt and ss, so the kit's rules hold across every abutted edge, and at 4.80 um its DRC and LVS pass too. tests/test_icarus_column.py runs its Verilog against A + B + CI over every carry-propagate run length from 0 to 8 with both carry-in values and 256 vectors from seed 8.

The column bench (Benches, in the reference manual) simulates the extracted column8 beside the kit-cell reference column in one deck: sg13g2_a21oi_1 on even bits and sg13g2_o21ai_1 on odd bits, one inverting stage a bit, its bit-0 carry driven by sg13g2_buf_1. Carry delays run from the 50% crossing of C0 (slice_end's CO, bit 0's CI) to that of CO with every bit propagating, the slower of A = 1, B = 0 and A = 0, B = 1 in every bit, and the reference's from its bit-0 carry to its bit-7 carry out. The sum runs from A0 to S7 with B0 = 0, CI = 1 and the higher bits propagating. The settling is the time from the stepping pin's 50% crossing until the last of column8's outputs stays within 10% of its rail, the slowest over those runs, and sets column8's `step_ns` for signoff's logic check (4.5 ns). These figures are from the CI run of 9cf1ed3 (build/signoff/fastcarry/spec/column/CORNER/command.log), in ps, with the slices stretched from their skeleton.

| Corner | Carry rise | Carry fall | Skew | Kit rise | Kit fall | Carry over kit | Sum rise | Sum fall | Settling |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1702.6 | 1988.7 | -15.5% | 905.0 | 799.1 | 2.20 | 1887.6 | 1682.8 | 2132.9 |
| ss | 2764.8 | 3187.9 | -14.2% | 1410.1 | 1282.3 | 2.26 | 3035.8 | 2740.7 | 3416.7 |

The column's mismatch of 15.5% at tt and 14.2% at ss misses the specification's 10% (column_mismatch), because every bit's CO falls slower than it rises, and its slower edge takes 2.20 times the kit column's at tt against the stretch goal of 1.0 (column_vs_kit), against 2.06 with the slices routed at their own widths (CI run of 64e5f86). Both stand on the pending list for the sizing loop and the carry study. The settling at ss, 3.42 ns with 25% margin, still rounds up to column8's step_ns of 4.5 ns. A plain ngspice deck in tests/test_column_hand.py agrees with the bench's carry rise and fall and the kit column's at tt within 2 ps, and with its settling within 5 ps. It reads the bench's figures from the sign-off run instead of running the bench again.

## Carry of carry_direct_x1

The carry_cell bench (Benches, in the reference manual) measures carry_direct_x1 between a driver and a load carry_direct_x1 on the extracted netlists. The figures are from the CI run of f9ce5aa, and the CI run of 10ee376 printed the same (build/signoff/fastcarry/spec/carry_cell/CORNER/command.log). Pattern P is (A, B, CI), entered from its complement, and its delay runs from the common 50% crossing of the three inputs to CO's.

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | Spread | CI to CO rise | CI to CO fall | Skew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 109.5 | 114.9 | 210.3 | 201.5 | 233.3 | 178.0 | 109.7 | 104.0 | 82.0% | 154.4 | 190.3 | -20.8% |
| ss, 1.08 V, 125 C | 174.2 | 187.3 | 336.8 | 327.4 | 373.9 | 289.8 | 177.7 | 163.3 | 83.0% | 253.5 | 303.9 | -18.1% |

Delays are in ps. The mismatch is the magnitude of the skew, 20.8% at tt and 18.1% at ss. Both the spread (at most 15%) and the mismatch (at most 10%) miss the specification at both corners and stand on the pending list. The four patterns that wait on the input inverters (AN or BN) are the slowest, and CO falls through the three-high pmos stacks, so both figures are left to the sizing loop. Every pattern aligned in two or three passes.

The hand check (tests/test_carry_hand.py) simulates the same extracted netlists in a plain ngspice deck and must agree with the bench's CI to CO rise and fall at tt within 2 ps.

## Routed block

block/adder_rows registers its inputs and outputs in sg13g2_dfrbp_1 and places four stages of carry_direct_x1, aoi21_x1 and oai21_x1 between them (Routed block, in the reference manual). OpenROAD-flow-scripts routes it on the ihp-sg13g2 platform with our LEF, Liberty and GDS. In the CI run of 10ee376 signoff's routed check found it clean in the kit's DRC and LVS (856 devices match), and the flow's final timing at a 3.0 ns clock left a worst setup slack of 1.099 ns and hold slack of 0.416 ns at the slow corner, and 1.819 and 0.302 ns at tt (build/block/logs/ihp-sg13g2/adder_rows/base/slack.log).

## CI time

.ci/run prints the time on every line of `make test`, from which these stages are taken. 1f1f2c3 is the reference named by the plan's budgets. Every run below is on a clean clone. The first three ran on one host: 9cf1ed3 on 8 cores alone on an otherwise idle machine, and 1f1f2c3 and f313b99 side by side under `taskset -c 2,3` and `taskset -c 0,1` (`WORKERS` is then 2), the rest of the machine idle. The next two ran side by side on another host in the same way, 1f1f2c3 under `taskset -c 2,3` and e6da112 under `taskset -c 0,1`, while cores 4 to 7 ran the characterisation pair below. The last two ran the same way on the host of 2026-12-24, 1f1f2c3 under `taskset -c 2,3` and 8467ffb under `taskset -c 0,1`, while cores 4 to 7 ran timing pairs of the drawing for their first 20 minutes. f313b99 adds to 9cf1ed3 the loop's report, its tests and documents, and no change to a drawn cell, a bench or a check. 1f1f2c3 runs pytest before the sign-off run and the later commits after it, so the rows are stages, not lines of the log in one order.

| Stage | 9cf1ed3, 8 cores | 1f1f2c3, 2 cores | f313b99, 2 cores | 1f1f2c3, 2 cores, second host | e6da112, 2 cores, second host | 1f1f2c3, 2 cores, 2026-12-24 | 8467ffb, 2 cores, 2026-12-24 |
|---|---|---|---|---|---|---|---|
| packages and venv | 39 s | 36 s | 41 s | 22 s | 30 s | 30 s | 33 s |
| cells (draw and views) | 92 s | 153 s | 91 s | 136 s | 74 s | 176 s | 109 s |
| extraction and characterisation | 412 s | 1501 s | 1373 s | 1182 s | 1228 s | 1118 s | 1143 s |
| routed block | 99 s | 99 s | 104 s | 80 s | 90 s | 88 s | 86 s |
| blocks at 4.80 um, drawn and checked | 38 s | 61 s | 59 s | 83 s | 48 s | 92 s | 44 s |
| corner sizings and the gat_a case, routed and checked | 153 s | none | 223 s | none | 311 s | none | 292 s |
| reach cases, stretched and checked | 64 s | none | 136 s | none | 122 s | none | 115 s |
| signoff run | 835 s | 893 s | 948 s | 947 s | 940 s | 990 s | 939 s |
| pytest | 322 s | 453 s | 537 s | 409 s | 460 s | 378 s | 578 s |
| whole run | 34 min 11 s | 53 min 16 s | 58 min 32 s | 47 min 40 s | 55 min 4 s | 47 min 53 s | 55 min 39 s |

pytest passed 962 tests in the 8-core run, 965 in the 2-core run of f313b99, 986 in that of e6da112 and 1017 in that of 8467ffb, and 555 with one expected failure in each run of 1f1f2c3. Every run ended SIGNOFF OPEN. signoff's faults check caught all four planted faults in the runs of 9cf1ed3, f313b99, e6da112 and 8467ffb, and both of the two that 1f1f2c3 plants in its runs beside e6da112 and 8467ffb.

The plan's budget is set on the slower host, where 1f1f2c3 took 50 min 36 s on 2 cores. f313b99, which added the reach cases (136 s on 2 cores), the gat_a case and the skeleton and reach tests, took 1.099 times as long as 1f1f2c3 beside it, or 55 min 37 s on that host. e6da112 took 1.155 times as long as 1f1f2c3 beside it, or 58 min 27 s on the slower host, past the 54 minutes and inside the 60, and it stands on the pending list (`fastcarry-plan:ci_time_goal`). 8467ffb took 1.162 times as long as 1f1f2c3 beside it, or 58 min 48 s on the slower host.

e6da112 chooses the characteriser's side states for each table at the four corners of the grid (Characterisation, in the reference manual). It runs 148 sweeps of 49 points where a428c56 ran 132, and its corner runs have four points instead of two. Characterising the six cells took 2371 core-seconds against 2083 for a428c56 (median of two paired runs of each on four workers pinned to cores 4 to 7, from the same extracted netlists), 288 core-seconds more. The plain-deck test of the CI to CO tables at ss takes 30 core-seconds (median of three runs on one core). The change adds about 320 core-seconds, or about 160 s of a 2-core run, and it was not paid back in the same change. The largest stage is still extraction and characterisation, and the three corner sizings that cannot be drawn still spend most of their stage in joinings that fail. Hosts differ by up to a factor of two: on 8 cores 9cf1ed3 took 34 min 11 s, the previous landing's host took 33 min 17 s for 0bc316a, and an earlier session's final run took 18 min 37 s.

8467ffb counts the M1.e run over the whole stretch of one neighbour (design review N8). The check itself took 0.03 s in its four calls while the three row cells were drawn (cProfile, one run). aoi21_x1 now routes at its second net order, and drawing it took 3.5 core-seconds against 2.6 for 706be13 (median of seven paired runs on one core, with the machine loaded by another build). The new tests add about 1 core-second. Beside 706be13 on cores 0 and 1, the whole pytest stage took 474 s and 928 core-seconds against 504 s and 983 (one paired run each, on the builds of the two commits), so its 578 s in the 2-core run above is that host's spread, not the change. The change adds about 2 core-seconds in all, which was not paid back.
