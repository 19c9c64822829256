# fastcarrysizer

A cell library for the IHP SG13G2 kit (ihp-sg13g2) and the Python loop that sizes its ripple-carry adder slices. Every cell is drawn by the project's own generator from a topology netlist and a sizing, passes the kit's DRC and LVS, is extracted, and is measured beside the nearest cell of sg13g2_stdcell. The design is described in the reference manual under doc/ (reStructuredText).

The row cells aoi21_x1, oai21_x1 and carry_direct_x1 (module III of the full adder, CO = maj(A, B, CI)) are built, and the carry_cell bench measures carry_direct_x1 in a ripple chain. Everything else of the plan stands on the pending list, signoff/pending.

## Set-up

Two commands, from the project's root, as root on a fresh machine:

    bash setup/packages.sh
    make venv

The first installs the Debian packages the project uses (make, patch, rsync, git). The second makes the Python environment .venv on pyenv's Python 3.12.1 with uv: gdsfactory 9.51, gplugins 2.1, ihp-gdsfactory 2.0.1 (installed without its dependencies, after pdk-schema and scikit-rf), scipy, numpy, pytest and the project itself.

These tools come with the machine image and are used where they lie: `signoff`, KLayout, Magic, Netgen, ngspice 45, OpenROAD, Yosys and Icarus Verilog, with the kit under `$PDK_ROOT/ihp-sg13g2`.

## Main job

    make signoff

This builds the views of the row cells and runs `signoff run signoff/fastcarry.toml`. `signoff` is the project's sign-off tool, and the project needs it. The last line of its output is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands on signoff/pending. `make pending` prints that list.

## Tests

    make test

This runs the pytest tests, the whole sign-off run and prints the pending list. .ci/run runs the two set-up commands and then this one. The benches are run by signoff itself (`signoff sim signoff/fastcarry.toml carry_cell` runs one alone).

## Make targets

| Target | Makes |
|---|---|
| venv | .venv |
| cells | build/gds/CELL.gds and build/views/{cdl,lef,verilog} for every built cell |
| views | cells, then copies build/views over the committed cdl/, lef/ and verilog/ |
| signoff | cells, then `signoff run signoff/fastcarry.toml` |
| pytest | the tests under tests/ |
| test | pytest, signoff and the pending list |

The committed CDL, LEF and Verilog must equal the rebuilt ones (signoff's rebuilt check), so `make views` is run and its result committed after any change to a topology, a sizing, the template or the generator. The CDL is written from the topology and the sizing, never from the layout.

## Drawing

The generator draws with klayout.db (the KLayout module of the venv) and takes the layer numbers from the kit's own layer table (sg13g2.lyp) and every rule value from the kit's rule table (drc_rules in sg13g2_tech_default.json), both read at run time. ihp-gdsfactory is installed and imports, but the import takes about 27 s on this machine, so the generator does not import it for its layer map. Devices use the kit's device names sg13_lv_nmos and sg13_lv_pmos.

## Row cells

The areas and wiring capacitances are signoff's figures (signoff 1.6c) from the CI run of commit d57542a on a clean clone, 2026-12-20 (`bash .ci/run` with an empty HOME, build/signoff/fastcarry/report.json). The kit's areas are from its typical Liberty file.

| Cell | Size (um) | Area (um2) | Wiring (fF) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|
| aoi21_x1 | 2.40 x 3.78 | 9.072 | 1.94 | sg13g2_a21oi_1 | 9.072 |
| oai21_x1 | 2.40 x 3.78 | 9.072 | 2.00 | sg13g2_o21ai_1 | 9.072 |
| carry_direct_x1 | 6.72 x 3.78 | 25.402 | 8.55 | none (the kit-cell reference carry comes with the column bench) | |

Abutment: the same run judged every side-by-side pair of the built row cells, sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_dfrbp_1 and sg13g2_fill_1 in every flip, without sampling (the kit cells are the ones named by `abuts` in signoff/fastcarry.toml). Above and below, signoff places each cell against itself and a sample of the others.

## Carry of carry_direct_x1

The carry_cell bench (doc/benches.rst) measures carry_direct_x1 between a driver and a load carry_direct_x1 on the extracted netlists. The figures are from the same CI run of commit d57542a (build/signoff/fastcarry/spec/carry_cell/CORNER/command.log). Pattern P is (A, B, CI), entered from its complement, and its delay runs from the common 50% crossing of the three inputs to CO's.

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | Spread | CI to CO rise | CI to CO fall | Skew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 115.9 | 123.6 | 220.8 | 183.6 | 213.5 | 187.2 | 117.3 | 108.9 | 70.4% | 151.7 | 186.7 | -20.7% |
| ss, 1.08 V, 125 C | 184.7 | 201.2 | 354.0 | 298.0 | 341.6 | 304.7 | 190.2 | 171.5 | 71.4% | 248.7 | 298.0 | -18.1% |

Delays are in ps. The mismatch is the magnitude of the skew, 20.7% at tt and 18.1% at ss. Both the spread (at most 15%) and the mismatch (at most 10%) miss the specification at both corners and stand on the pending list. The four patterns that wait on the input inverters (AN or BN) are the slowest, and CO falls through the three-high pmos stacks, so both figures are left to the sizing loop. Every pattern aligned in two or three passes.

The hand check (tests/test_carry_hand.py) simulates the same extracted netlists in a plain ngspice deck and must agree with the bench's CI to CO rise and fall at tt within 2 ps.
