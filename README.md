# rift-check

rift-check is a set of layout checks for SiGe current-mode logic (CML and E2CL)
cells on IHP SG13G2. The kit's DRC and LVS decks do not see what breaks these
circuits: a current switch whose halves differ, a thin strip that carries a tail
current, a bias line that touches or crowds a supply rail, or an HBT without a
substrate tap ring. rift-check adds four decks for these faults, written in
Python on klayout.db, and proves them on a small cell library of its own.

The cells follow the E2CL style of Rein and Möller (Design Considerations for
Very-High-Speed Si-Bipolar IC's Operating up to 50 Gb/s, sections III-A and IV)
re-sized for the npn13G2 HBT. They ship as LEF blocks with SPICE, Verilog and,
once characterised, Liberty.

## Status

| Part | State |
|---|---|
| Row template (rules/template.toml, site rift_cml in lef/rift_site.lef, template check) | built |
| Wide-line spacing check of the kit's M1.e, M1.f, Mn.e and Mn.f on cells, junctions and rift_tx | built |
| Device generators (layout/) | built |
| rift_cmlbuf (schematic, layout, LEF, Verilog, Liberty at typ and slow, datasheet), a row cell | built |
| rift_bias (schematic, layout, LEF), a row cell | built |
| Routed block rift_tx with rift_cmlbuf and rift_bias, and its supply check | built; the cells still to come are pending |
| VEE drop of rift_tx from each bias reference to its tails | measured between landings only, and rift_tx as built misses the locked row |
| rift_latch and the release 2 cells | not built |
| `rift-check` command, deck (a) symmetry, deck (b) current and deck (d) tap ring, on cells and the routed block, decks (a) and (d) also on rows | built |
| Block wiring over one half of a pair (SYM.e) | reported, its limit not built |
| Deck (c) bias isolation | not built |
| Benches for bias, swing, slice, V_CE, current density and headroom | built |
| Sizing study (j_CK) | built |
| Characteriser for combinational cells, Liberty writer, Verilog generator | built |
| Characterisation of sequential cells, Monte Carlo | not built |

Every item that is not built or not met has a row in `signoff/pending`, and CI
prints that list last.

## Commands

Both commands set up everything they need on a fresh machine, including the
Python environment.

| Command | Does |
|---|---|
| `make` | builds every cell's GDS and LEF, extracts its netlist with `signoff extract`, runs its operating points for deck (b), characterises the logic cells into Liberty and Verilog, runs rift-check on every cell, places, routes and checks the block rift_tx, runs rift-check on it, and runs the wide-line spacing check |
| `make block` | places and routes rift_tx with OpenROAD and writes its GDS (doc/block.rst) |
| `make supply`, `make drop` | the block's metal-only supply check and its VEE drop at the em corner |
| `make spacing` | the wide-line spacing check on each row cell, every junction of two row cells and rift_tx (doc/template.rst) |
| `make picture` | renders doc/images/rift_tx.png from the block's GDS |
| `make test` | runs the unit tests and the deck cases |
| `make signoff` | builds, then runs `signoff run signoff/rift.toml` |
| `make bench` | times deck (b) against the kit's DRC on every cell, then decks (a) and (d) against it on rows of 1, 4, 16 and 64 rift_cmlbuf, each pair in the same run |
| `make views` | copies the rebuilt LEF, Liberty and Verilog over the committed files in lef/, lib/ and verilog/ after a deliberate change |

The build writes only under build/, which is never committed.

`bin/rift-check GDS --cell CELL --op RAW ...` checks one cell from the
command line, where the raw files are the cell's operating points that
`make operating` writes to build/operating/CELL/. A row or block is checked
the same way with its declaration, which names the declaration that every
instance of each cell takes (rules/blocks/rift_tx.toml). It exits with 0 on
a clean layout, 1 on a violation and 2 when it cannot run, and its manual is
rift-check decks in doc/.

## Tools

The project needs these tools on the machine: KLayout, ngspice, Magic, Netgen,
OpenROAD with the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3.12, uv (installed with pip into that Python when missing) and `signoff`. The kit is
IHP SG13G2 under `$PDK_ROOT`, and `make` stops with one line when either
variable does not point at the kit or the platform. `bin/python312` finds
Python 3.12 as `python3.12` on PATH or as any 3.12 under pyenv, also with
PYENV_ROOT unset, and accepts an interpreter only when it reports 3.12
itself; without one, `make` stops with one line before it builds anything.

`signoff` is the project's sign-off. `signoff run signoff/rift.toml` judges the
built cells against the kit's DRC and LVS, the extracted netlists, the LEF,
the Verilog models and the Liberty files, which it simulates again at typ and
slow, and runs the project's own benches (doc/benches.rst) on the extracted
netlists at the five corners of the plan. Only a run whose last line
is `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

The Python environment (.venv, made with uv on Python 3.12) holds gdsfactory
9.51, ihp-gdsfactory 2.0.1, klayout, numpy, scipy, spicelib and pytest.
ihp-gdsfactory is installed with `--no-deps`, since its declared dependencies
would also pull in gdsfactoryplus, and the packages that its import needs
(gplugins with sax, pdk-schema and scikit-rf) are installed by name before it.
Every package named by the plan is served by the registry, and none is
replaced.

## Known issues

The kit's KLayout DRC deck, which `signoff` runs, does not report the
wide-line spacing rules M1.e, M1.f, Mn.e and Mn.f between two lines that
are both wider than the rule's width. A `SIGNOFF PASS` therefore does not
cover that case. The project's own check stands in for it, and `make` fails
when it finds one (doc/template.rst, Wide-line spacing check).

## Devices

| Device | Source | Reason |
|---|---|---|
| rppd, rsil | ihp-gdsfactory 2.0.1 PCells | they pass the kit's DRC as drawn |
| npn13G2 | drawn in klayout.db | the ihp-gdsfactory device puts Metal1 and Metal2 off the 5 nm grid and breaks nSDB.b from Nx = 2 |
| contacted tap ring | drawn in klayout.db | the HBT's own substrate tie carries no contacts, and ihp-gdsfactory's default ptap1 breaks M1.d |

The drawn npn13G2 reproduces the kit's pre-defined transistor layout (SG13G2
Layout Rules, section 6.1) layer by layer, and a unit test compares it with the
kit's own KLayout PCell at Nx = 1 to 4.

## Layout of the repository

| Folder | Contents |
|---|---|
| rift_check/ | the rift-check command: device recognition, schematic mapping, decks and report |
| bin/ | `rift-check`, which runs the command in the project's environment |
| rules/ | template numbers, deck limits, per-cell declarations (rules/cells/) and block declarations (rules/blocks/) |
| layout/ | device generators, template frame, the template check, the wide-line spacing check, the LEF writer and the row builder |
| cells/CELL/ | layout generator, schematic and functional Verilog of each cell |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views, compared with the rebuilt ones by `signoff` |
| benches/ | ngspice testbenches and the stress bench, run by `signoff` at every corner, and the speed benchmarks of `make bench` |
| char/ | the characteriser, the Liberty and Verilog writers (doc/characterisation.rst), the operating points of deck (b) (`python -m char.operating`) and the sizing study (`python -m char.jck`) |
| block/ | the block rift_tx: its Verilog netlist and the SPICE schematic written from it, placement and OpenROAD flow, the GDS writer, the supply check and the VEE drop |
| signoff/ | sign-off configuration and the pending list |
| doc/ | design manual, cell pages and datasheets, bench, deck and characterisation manuals, sizing study and the design review table |
| tests/ | unit tests; own cases in tests/cases/, files from elsewhere in tests/fixtures/, planted faults in tests/faults/ |
