# critra

critra draws matched RF layout primitives for the IHP SG13G2 PDK. Each primitive is one Python object holding one parameter set, and both its GDS and its SPICE subcircuit are written from that set, so the layout and the netlist always describe the same device. The first block built from these primitives is a 5.8 GHz neutralised, pseudo-differential LNA. The layouts are drawn with `klayout.db`, and every layer number and rule value is read from the kit.

## Setting up

```
make install
make cells
```

`make install` installs the pinned Python dependencies and critra itself into the interpreter named by `PYTHON` (default `python3`, Python 3.11). `make cells` builds every parameter file in `cells/` into `build/cells/`, one GDS and one SPICE file per cell.

The tests and the sign-off run with

```
make test
```

This runs pytest, builds the cells and then `signoff run signoff/primitives.toml`. Only a last line of `SIGNOFF PASS` from `signoff` means signed off, so the target fails on any other verdict. An open or partial verdict counts as a failure here, even though `signoff` itself exits with 0 for both.

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | DRC, LVS, extraction and specification checks of every cell |
| ngspice | benches and model tests |
| Magic | extraction inside `signoff` |
| KLayout | the kit's DRC and LVS decks |
| xschem | netlisting the LNA schematic with the kit's symbols |
| `$PDK_ROOT/ihp-sg13g2` | layers, rules, device models and the ngspice `.spiceinit` |

Every ngspice run needs `PDK=ihp-sg13g2` in its environment. The Makefile exports it, and the tests set it themselves.

CI runs `.ci/run`, which makes a venv under `build/venv`, runs `make install` and `make test` in it and prints the pending list at the end.

## Drawing one cell

The `critra cell` command draws one primitive from options given on the command line and writes `DIR/NAME.gds` and `DIR/NAME.spice`. For example, a common-centroid pair of two 16-finger devices (2 um fingers, L = 0.13 um) in ABBA order, with two dummy fingers at each end and a ptap ring, is drawn with

```
critra cell diffpair --dev sg13_lv_nmos --w 2 --l 0.13 --nf 16 --pattern ABBA --dummies 2 --ring ptap -o build/demo
```

Unless `--name` is given, the cell name is made from the parameters, so this run writes `build/demo/pair_nmos_w2_l0p13_nf16_ABBA_d2_ptap.gds` and the matching `.spice`. `critra build FILE... -o DIR` does the same for parameter files such as those in `cells/`.

## Folders

| folder | contents |
|---|---|
| `critra/` | the package: primitives, models, read-back, own checks, extraction, RF post-processing and the command line |
| `cells/` | one parameter file for each signed-off primitive instance |
| `design/lna/` | the LNA's sizes, schematic, layout script and benches |
| `models/` | the inductor model library for ngspice |
| `rules/` | own rule scripts (LU.b and wide-metal spacing) |
| `signoff/` | sign-off configurations, copies of the locked limits and the pending list |
| `tests/` | pytest modules, one for each primitive |
| `tests/cases/` | test inputs written by the project |
| `tests/fixtures/` | test inputs taken from elsewhere |
| `tests/faults/` | the planted-fault patches |
| `doc/` | datasheets, the design review table and short reports |
| `build/` | everything generated, never committed |

Parts that are not built or not passing yet are listed in `signoff/pending`, one row each with the reason.
