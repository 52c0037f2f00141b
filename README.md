# cuecells

cuecells is a Python layout-primitive library for the IHP SG13G2 process and the supply
regulator of a passive RFID tag that we build with it. The regulator is a low-dropout series
regulator fed from two rectifier taps (0.5 V and 1.5 V): an all-MOS subthreshold reference, a
class-AB inverter-input error amplifier with adaptive bias, an `sg13_hv_pmos` pass device and a
MOS divider with a 4-bit trim. A 16x16 SRAM for tag state follows.

The cells built so far are the reference (`doc/reference.rst`) and the amplifier
(`doc/amplifier.rst`). The regulator is closed at schematic level, with its driver, a stand-in
divider and the compensation, and its loop is in `doc/loop.rst`. It has no layout yet.
The findings of the plan's review, each with the test or run that covers
it, are in `doc/design_review.rst`.

## Folders

| folder | holds |
|---|---|
| `cuecells/` | the library that every block uses: kit facts, the device table and the process corners (`kit.py`), the specification's corners, limits and targets (`spec.py`), the ngspice runner, the model sections of a bench and the readers of wrdata files and printed values (`spice.py`), device-law fits (`fit.py`), physical constants and the weak-inversion saturation rule (`physics.py`), the `sizes.toml` reader and writer (`sizes_file.py`), the sizing and netlist entries (`sizing.py`, `netlist.py`) and the layout library (`layout/`) |
| `cuecells/blocks/` | one package a block, with what they share: the lookup of a block's modules and files, and the crossings' command line and report |
| `cuecells/blocks/BLOCK/` | a block's design code: circuit, simulation, solve and crossings; the reference also holds the subthreshold laws that solve K and K' (`laws.py`) and the post step of its `reftemp` bench (`measure.py`), the amplifier the post step of its `amp` bench, and the regulator the `loop` bench (`loop.py`) with its margins and settling (`measure.py`) |
| `cells/BLOCK/` | a block's data and generated outputs: `sizes.toml` and the netlist `BLOCK.spice` |
| `benches/` | sign-off benches; `benches/studies/` holds the decks and scripts behind figures in `doc/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` our own inputs, `tests/faults/` the planted faults |
| `.ci/` | the CI script (`run`): sizing and netlists that must reproduce `cells/`, layouts, tests and the sign-off |
| `doc/` | design notes and the design review table |

## Set-up on a fresh machine

    make          # sizing, netlists, layouts, then the sign-off
    make test     # the unit tests

Both install the Python packages they need into `.venv` from `pyproject.toml`. Other targets are
`sizing`, `netlists`, `layout` (each over every block in `CELLS`, or one block as `sizing-BLOCK`,
`netlist-BLOCK`, `layout-BLOCK`), `extract` (the laid-out cells' extracted netlists in
`build/extracted`, which the `loop_extracted` bench reads), `signoff`, `pending` (prints the open rows) and `crossings` (the
corner crossings that CI does not run). `JOBS=N` sets how many ngspice and fit processes the
sizing runs at once. The entries behind them take the block's name:

    python -m cuecells.sizing BLOCK
    python -m cuecells.netlist BLOCK
    klayout -zz -rd cell=BLOCK -r cuecells/layout/build_cell.py

## Tools

| tool | used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | device models, PCells, DRC and LVS decks |
| ngspice | sizing sweeps and benches |
| KLayout (`klayout -zz -r`) | layout generators with the kit's SG13_dev PCells |
| Magic and Netgen | extraction and LVS inside the sign-off |
| `signoff` | the project's sign-off |
| Python 3.11 with numpy, scipy, pytest | sizing, measurements, tests |

## Sign-off

`signoff run signoff/regulator.toml` judges the design. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, each row with its reason.

The specification is locked. Copy it, without the pending list, with

    rsync -rl --exclude pending ../shared/lock/ .

`signoff/pending` starts from the locked list, and rows are dropped from it as they are met.
