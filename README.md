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

The areas and wiring capacitances are signoff's figures (signoff 1.6c) from the CI run of commit cc96692 on a clean clone, 2026-12-19 (`bash .ci/run`, build/signoff/fastcarry/report.json). The kit's areas are from its typical Liberty file.

| Cell | Size (um) | Area (um2) | Wiring (fF) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|
| aoi21_x1 | 2.40 x 3.78 | 9.072 | 1.99 | sg13g2_a21oi_1 | 9.072 |
| oai21_x1 | 2.40 x 3.78 | 9.072 | 1.98 | sg13g2_o21ai_1 | 9.072 |

Abutment: the same run judged 42 side-by-side junctions in 7 rows, fewer than the 500 at which signoff samples pairs, so every pair of aoi21_x1, oai21_x1, sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_dfrbp_1 and sg13g2_fill_1 was judged in every flip (the kit cells are the ones named by `abuts` in signoff/fastcarry.toml). Above and below, signoff places each cell against itself and a sample of the others.
