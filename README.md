# bislice

bislice generates pitch-matched current-mode logic (CML) slices for the IHP
SG13G2 kit and tiles them into a multi-lane interface macro. The macro carries
four 3-bit ADC lanes and a clock lane from one CMOS domain to another, each bit
through a CMOS-to-CML converter, three CML buffers and a CML-to-CMOS
converter. The plan is the project's architecture document, "bislice architecture",
after the thesis "Electronic Components for Optical Data Communication up to 50 Gbit/s"
(sections 3.3 and 4.5 to 4.7).

Every slice is drawn from source by a Python generator on one template,
`template/sg13g2.toml`. Its schematic is written from the circuit description
in `bislice/circuits.py`, never read back from the layout, and its LEF
abstract is written from the layout.

## Use

On a fresh machine of this project's kind, two commands do all the set-up:

    make          # venv, then every cell's GDS, CDL and LEF under build/, copied to cells/
    make test     # characterisation, the block flow, unit tests on every core, both sign-off runs, datasheets

`make cells` builds under `build/` only, and again only when a generator
source is newer than its last build. The other build steps write under
`build/` too:

| target | what it writes |
|---|---|
| `make extract` | `build/extracted/CELL.spice`, by `signoff extract`, the netlists that the characterisation, the hand calculations and the sign-off simulate |
| `make kpex` | `build/kpex/CELL.spice`, a second extraction of the buffer, the converters and the latch by klayout-pex |
| `make lib` | `build/lib/bislice_tt_1p20V_25C.lib` and `bislice_ss_1p08V_125C.lib`, from our own ngspice runs by `python -m bislice.library` (`doc/characterisation.rst`, and `doc/latch.rst` for the latch and divider) |
| `make verilog` | `build/verilog/CELL.v`, models whose delays come from the Liberty |
| `make crosscheck` | `build/crosscheck/CELL.csv`, the converters' benches run on both extractions, and the kit's sg13g2_buf_1 on the same loads |
| `make div2-rate` | `build/div2_rate/report.json`, the divider's highest toggle rate at tt and ss on the extracted netlists |
| `make datasheets` | `build/datasheet/CELL.rst` and its plots, from the Liberty, our own rate, transfer and cross-check runs and the last whole sign-off run |
| `make block` | `build/block/`, the ORFS block flow that places and routes the data lane between two register stages of kit flip-flops (`doc/block.rst`) |
| `make block-checks` | `build/block/checks.txt`, our own checks of the routed block: Metal2 track step, pins on tracks, global route overflow and pin access |
| `make block-signoff` | `signoff run signoff/bislice_block.toml`, the block's sign-off, after the library's |
| `make splice SPLICED=CELL` | `build/splice/`, the cell characterised alone (at the corners in `SPLICE_CORNERS`, both by default), spliced into `build/lib/` in place of its clean group, and the models written again. It is the build of a planted characteriser fault, which signoff runs in a copy of the project |

`make layout-views` copies CDL and LEF into `cells/CELL/`, and `make views`
also copies the Liberty into `lib/`, the models into `cells/CELL/` and the
datasheets into `doc/datasheet/`. The datasheets need a whole sign-off run
first, so run `make test` before `make views`, and commit the views with the
change that made them. The sign-off's rebuilt check compares the committed
CDL, LEF, Liberty and models with the ones just built. The datasheets are not
compared, since they are built after the sign-off run.

Each step of `make` prints its wall time and its CPU time as `step NAME:`
lines, and `doc/ci_budget.rst` keeps the measured figures. pytest runs one
worker on each core that the run may use, as `nproc` counts them, and
`make unit JOBS=N` sets another number.

## Cells

| cell | function | size |
|---|---|---|
| bislice_cmlbuf_1 | CML buffer | 8.16 x 7.56 um |
| bislice_cmos2cml_1 | CMOS to CML converter | 13.44 x 7.56 um |
| bislice_cml2cmos_1 | CML to CMOS converter with a restoring inverter pair | 12.0 x 7.56 um |
| bislice_bias | replica bias of a lane, lane-height | 36.96 x 22.68 um |
| bislice_tap | tap and end slice of a lane, lane-height | 1.92 x 22.68 um |
| bislice_fill | filler with rails, taps and wells | 0.96 x 7.56 um |
| bislice_lane3 | one data lane: bias and tap slices and three bit rows, tiled | 88.8 x 22.68 um |
| bislice_cmlclk_1 | CML clock buffer of two cores, outputs VDD / 7 low for clock inputs | 16.32 x 7.56 um |
| bislice_cmllatch_1 | CML D-latch, transparent while CKP is high | 12.48 x 7.56 um |
| bislice_cmldiv2_1 | divide-by-2, toggling on the rising edge of CKP | 28.8 x 7.56 um |

DRC, LVS, extraction, LEF, originality and rebuilt pass for all ten, and
logic, Liberty and arcs for the seven with logic, the latch's set-up and hold
included (`doc/latch.rst`). The bias slice, tap and
filler have no logic, and their bench rows stand in for logic and arcs. Each
cell has a datasheet in `doc/datasheet/`, and `doc/spec.rst` gives the bench
rows and which of them are still open. The lane is built by the tiler,
`bislice/tiler.py`, from the slices and the template alone, and signoff checks
the slices' junctions in it (`doc/lane.rst`). The lane is placed and routed
as a hard macro in a block of kit flip-flops, which passes its own sign-off
(`doc/block.rst`). Every other cell of the plan is
listed in `signoff/pending` until it is built.

The lane's pins, for a block that places it as a hard macro:

| port | direction | place |
|---|---|---|
| D[2:0] | in | Metal2 stubs on the left edge, each centred on a Metal2 pin track |
| Q[2:0] | out | Metal2 stubs on the right edge, each centred on a Metal2 pin track |
| VDD, VSS | supply | Metal5 straps over the rails, 1.2 um wide |

Signal ports of the one-row slices:

| cell | port | direction | track |
|---|---|---|---|
| bislice_cmlbuf_1 | INP, INN | in | Metal2 stubs on the left edge |
| bislice_cmlbuf_1 | OUTP, OUTN | out | Metal2 stubs on the right edge, on the same tracks as INP and INN |
| bislice_cmos2cml_1 | A | in | Metal2 stub on the left edge, on the A track |
| bislice_cmos2cml_1 | OUTP, OUTN | out | as the buffer's |
| bislice_cml2cmos_1 | INP, INN | in | as the buffer's |
| bislice_cml2cmos_1 | Y | out | Metal2 stub on the right edge, on the Y track |
| bislice_cmlclk_1 | INP, INN, OUTP, OUTN | in, out | as the buffer's |
| bislice_cmllatch_1 | DP, DN | in | Metal2 stubs on the left edge, on the DP and DN tracks |
| bislice_cmllatch_1 | CKP, CKN | in | Metal2 stubs on the left edge, on the buffer's output tracks |
| bislice_cmllatch_1 | QP, QN | out | Metal2 stubs on the right edge, on the buffer's input tracks |
| bislice_cmldiv2_1 | CKP, CKN | in | as the latch's |
| bislice_cmldiv2_1 | QP, QN | out | as the latch's; their phase after power-up is undefined |

Every CML slice takes VBN on its Metal3 track across the slice, and the
latch and divider take VBNL on theirs. A divider abuts a cmlclk on its left
and a cmlbuf on its right. Every slice
has Metal1 VDD and VSS rails centred on its top and bottom edges, with via
stacks to Metal5 pads for the tiler's straps. The A and Y tracks lie at the
height of the template's `head_feed` track, so the tiler's Metal3 feed from a
D pin lands on A with one via.

The slices abut in the orders of a lane's row. A converter must not stand to
the right of a buffer, since its A stub then comes within 0.145 um of the
buffer's tail strap on Metal2. The tiler refuses that order, and
`doc/cmos2cml.rst` gives the details.

Ports of the lane-height slices, whose three rows alternate R0, MX and R0 as a
lane's rows do:

| cell | port | direction | track |
|---|---|---|---|
| bislice_bias | VBN, VBNL | bias out | the Metal3 VBN and VBNL tracks of all three rows |
| bislice_bias, bislice_tap | VDD, VSS | supply | Metal1 rails on the four row edges, joined inside by Metal4 straps, with via stacks to Metal5 pads |

The bias and tap slices keep Metal3 off the template's `head_feed` track in every
row, so the tiler runs each D pin's feed across the lane head there. The
bias slice's design and sizing are in `doc/bias.rst`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction, LEF, originality, logic, Liberty, arcs, specification, faults) |
| Python 3.12, uv | the venv with gdsfactory, ihp-gdsfactory 2.0.1 and the packages it imports, klayout and pytest; every package that the plan names is served, so none is replaced |
| ngspice 45 with the kit's models | characterisation, hand-calculation tests, benches and datasheet runs |
| klayout-pex 0.6.12 (in the venv) and KLayout | the second extraction of the buffer and the converters |
| Icarus Verilog 13, Verilator 5 | the transport test of the Verilog models |
| OpenSTA (sta) | the power test of the Liberty; signoff also reads the Liberty with it and with Yosys |
| Magic, Netgen, KLayout | run by signoff |
| OpenROAD and OpenROAD-flow-scripts (FLOW_HOME, /opt/orfs/flow) | the block flow, and the database reader of our block checks |
| the IHP SG13G2 kit under PDK_ROOT | devices, rules and models |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/bislice.toml`,
and from `signoff run signoff/bislice_block.toml` for the block, is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, and no release is cut while that list holds
a row.

## Layout of the repository

| path | content |
|---|---|
| template/sg13g2.toml | slice height, grids, rails, wells, tracks, the head feed track, straps and rail vias |
| bislice/ | template loader, slice frame, generators, tiler, schematic and LEF writers, characteriser, Liberty, model and datasheet generators, rate ladder, lane benches, klayout-pex run |
| cells/CELL/ | committed CDL, LEF and Verilog model of each cell |
| lib/ | committed Liberty at tt and ss |
| signoff/ | sign-off configurations of the library and the block, the specification's limits and the pending list |
| flow/block/, designs/ | the block's ORFS design (RTL, SDC, config.mk, tracks, power grid, bench) and its design description |
| runs/signoff.csv | the block's recorded sign-off figures, which its record check compares |
| benches/ | sign-off benches, plain ngspice decks run by `signoff run` at each corner |
| doc/ | specification, design review, sizing notes, the design notes of the bias slice, the converters, the data lane, the latch and divider and the characterisation, and the datasheets in doc/datasheet |
| sim/ | schematic-level sizing runs of the buffer and the bias slice, and the second review's cases |
| tests/ | unit tests; inputs written here are in tests/cases, files from elsewhere in tests/fixtures |
