# cuecells

cuecells is a Python layout-primitive library for the IHP SG13G2 process and the supply
regulator of a passive RFID tag that we build with it. The regulator is a low-dropout series
regulator fed from two rectifier taps (0.5 V and 1.5 V): an all-MOS subthreshold reference, a
class-AB inverter-input error amplifier with adaptive bias, an `sg13_hv_pmos` pass device and a
MOS divider with a 4-bit trim. A 16x16 SRAM for tag state follows.

The first cell is the reference (`cells/reference/`). Its design notes are in
`doc/reference.rst`, and the findings of the plan's review with the test or run that covers each
are in `doc/design_review.rst`.

## Set-up on a fresh machine

    make          # sizing, netlists, layouts, then the sign-off
    make test     # the unit tests

Both install the Python packages they need into `.venv` from `pyproject.toml`. Other targets are
`sizing`, `netlists`, `layout`, `signoff`, `pending` (prints the open rows) and `crossings` (the
corner crossings that CI does not run). `JOBS=N` sets how many ngspice and fit processes the
sizing runs at once.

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
