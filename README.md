# critra

critra draws matched RF layout primitives for the IHP SG13G2 PDK. Each primitive is one Python object holding one parameter set, and both its GDS and its SPICE subcircuit are written from that set, so the layout and the netlist always describe the same device. The first block built from these primitives is a 5.8 GHz neutralised, pseudo-differential LNA. The layouts are drawn with `klayout.db`, and every layer number and rule value is read from the kit.

## Setting up

On a fresh clone two commands are needed, and each can be the first one run:

```
make cells
make test
```

`make cells` builds the venv under `build/venv` if it is missing, with critra and its pinned dependencies on Python 3.11, and then builds every parameter file in `cells/` into `build/cells/`, one GDS and one SPICE file per cell. `make test` runs pytest, builds the cells, netlists the committed LNA schematic and checks it device by device against the sizes file, extracts the LNA core's wiring (`make lna-views`), and then runs `signoff run` on each configuration in `CONFIGS` (`signoff/primitives.toml` and `signoff/lna.toml`), with its log in `build/NAME.signoff.log`.

Only a last line of `SIGNOFF PASS` from `signoff` means signed off, and `make test` demands it of the primitives. An open or partial verdict counts as a failure there, even though `signoff` itself exits with 0 for both. The LNA has no layout yet, so its rows can only be met on the schematic and its verdict can be no better than `SIGNOFF OPEN`. For the LNA `make test` therefore accepts `SIGNOFF OPEN` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. Everything that keeps it open is listed in `signoff/pending`.

The Python 3.11 used for the venv is `$PYTHON_EXE` if it is set and works, otherwise the first working `python3.11` or `python3` on PATH. Editing `pyproject.toml` or the Makefile reinstalls into the venv on the next run, and `make clean` leaves the venv in place.

The command line is then reached by activating the venv with `. build/venv/bin/activate`, or by calling `build/venv/bin/critra` directly.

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

CI runs `.ci/run`, which runs `make test` on a fresh clone with an empty HOME and prints the pending list at the end.

## Drawing one cell

The `critra cell` command draws one primitive from options given on the command line and writes `NAME.gds` and `NAME.spice`. For example, a common-centroid pair of two 16-finger devices (2 um fingers, L = 0.13 um) in ABBA order, with two dummy fingers at each end and a ptap ring, is drawn with

```
critra cell diffpair --dev sg13_lv_nmos --w 2 --l 0.13 --nf 16 --pattern ABBA --dummies 2 --ring ptap
```

The files are written to the current folder unless `-o DIR` is given, and the command prints the paths it wrote. An output folder that cannot be made or written, or a file where the folder should be, is refused with one line and exit code 2. When one view cannot be written, the others of that cell are removed, so no GDS is left without its netlist. Unless `--name` is given, the cell name is made from the parameters, so this run writes `pair_nmos_w2_l0p13_nf16_ABBA_d2_ptap.gds` and the matching `.spice`. `critra build FILE... -o DIR` does the same for parameter files such as those in `cells/`.

Every transistor, pair and replica is drawn with its bulk tie, and `--ring` adds a guard ring (ptap, ntap or none, the default). A ring of the devices' own bulk kind is the bulk tie itself. Otherwise a tie strip below the devices is the bulk tie, p devices share one NWell over the devices and the strip, and an ntap ring around n devices carries its NWell on the ring band alone. Dummies are tied to the bulk net. The bulk and ring nets are ports:

| device | `--ring ptap` | `--ring ntap` | no ring |
|---|---|---|---|
| `sg13_lv_nmos` | ring is the bulk tie (VSS) | ptap strip (VSS) inside an NWell ring (VDD) | ptap strip (VSS) |
| `sg13_lv_pmos` | well and ntap strip (VDD) inside a substrate ring (VSS) | ring and its NWell are the bulk tie (VDD) | well and ntap strip (VDD) |

Each of these forms has a cell file in `cells/` that `signoff` judges. Sizes that would break one of the kit's rules across a whole cell are refused with the rule named: a finger too tall for its tie strip to hold within LU.a or LU.b (a p pair on a strip takes at most 16.24 um), a row whose middle lies more than 20 um from its ring, and a drain strap or ring wider than the 30 um that Slt.c allows without slits. `critra cell viastack` and a bare `critra cell guardring --box ...` are refused, because a cell without a device cannot pass the lvs step of `signoff` ("the schematic holds no device").

## Spiral inductors

`critra cell spiral` draws a symmetric spiral on TopMetal2 with TopMetal1 underpasses, octagonal or square, with a centre tap (`--centertap`, the kit device `inductor3`) or without one (the kit device `inductor`). The centre-tapped example is

```
critra cell spiral --turns 2.5 --width 8 --space 3 --od 180 --metal TopMetal2 --centertap -o DIR
```

`--turns` counts the turns of one half, from LA to the centre tap, in steps of 0.5, so this spiral has five rings. The kit's LVS deck reports the ring count as `nr_r`. Width, space and the outer diameter (flat to flat) are in um. LA and LB leave the innermost ring on TopMetal1 under the winding, and LC leaves the outer ring on TopMetal2, all three on the lower edge of the IND marker. With an odd ring count the outer ring is joined on the top, so the tap comes back to the lower edge round a collar one space outside the winding. A ptap bar below the marker is the substrate tie (port SUB). The subcircuit is written in the kit's pin order with the values the kit's deck measures, for example `XL1 LA LC LB SUB inductor3 w=8u s=3u d=98u nr_r=5 shape=1`. The collar widens the outline from which the deck takes `d`, so `d` is here the inner diameter of 76 um plus a pitch on each side.

Geometry that cannot be drawn is refused, naming the parameter: a width or space under the kit's 2 um, a width above 25.5 um (Slt.c at the track corners), a metal other than TopMetal2, turns that are not a multiple of 0.5, an inner diameter at or below zero or too small for the crossings (the message gives the least outer diameter), a marker wider than GatPoly:nofill may be (GFil.i), and an od at which one of three corners of the winding would make the kit's LVS deck measure a space or width below the drawn one (the message gives the od that clears it; "Spiral inductors" in `doc/` has the corners). Where even the least outer diameter would make the marker too wide, the message says that no od draws these turns, width and space. A value of `inf` or `nan` is refused for every number, on the command line and in cell files.

From Python the same spiral is `critra.Spiral(turns=2.5, width=8, space=3, od=180, centertap=True)`, and its `to_spice()` gives the subcircuit above.

`models/inductors.lib` holds the `inductor` and `inductor3` subcircuits that sign-off and the benches include, in the kit's pin order. Each spiral is modelled from DC to 20 GHz as one section per half ring, coupled by their Greenhouse mutual inductances, each with an R-L ladder for the skin and proximity loss, its capacitance from a field solution of the winding's cross-section over the kit's layer stack, and its own branch through the substrate to the tie ("Spiral model from DC to 20 GHz", in `doc/`). The file holds one entry per geometry, picked by the `w`, `s`, `d`, `nr_r` and `shape` that the kit's deck reports, for every spiral cell in `cells/` and every spiral listed in `models/spirals.toml`. A geometry without an entry stops ngspice on the element `Dno_entry`. After adding a spiral, write the file again:

```
python3 -m critra.spiralmodel > models/inductors.lib
python3 -m critra.spiralmodel --report
```

The second command prints each spiral's resistance at DC, 1, 5.8 and 20 GHz at 27 C and -40 C, its L and Q at 5.8 GHz, its shunt capacitance and its first self-resonance. L, Q and the self-resonance are given for two drives, each labelled:

| drive | how it is driven | what it suits |
|---|---|---|
| single-ended | into LA, with LB on SUB | a spiral with one end at AC ground |
| differential | from LA to LB, with SUB the reference (Z11 + Z22 - Z12 - Z21 of the two-port) | a centre-tapped spiral across the two sides of a differential circuit, such as the LNA's source degeneration and drain tank |

The tap is left open in both. Driven across, the capacitance to the substrate at the two ends is in series through SUB, so the differential Q is higher and the self-resonance lies further up. For the centre-tapped example `python3 -m critra.spiralmodel --report` gives Q 7.4 single-ended and 11.2 differential at 5.8 GHz. At or above a drive's first self-resonance the reactance no longer describes an inductor, so no L or Q is printed for that drive, only that it is above its first self-resonance. The model's capacitance to the substrate is switched on by `cmodel=1` (the default, for schematics) and off by `cmodel=0`, which the own extraction writes, because it writes that capacitance itself.

`critra model SPIRAL.gds` reads every spiral in a GDS back and writes `SPIRAL.lib` beside it (or in `-o DIR`), the sectioned model of each as a subcircuit, and prints its first self-resonance, L and Q for both drives at `--frequency` (5.8 GHz unless given, and refused unless finite and above zero). When the GDS holds more than one spiral it also writes the coupling between every pair as K lines in `SPIRAL.couplings.spice`, for the benches only, because the kit's LVS netlist reader rejects K lines.

The LNA's four spirals are placed by `critra.floorplan`, mirror-symmetric about the LNA's axis with the gate spirals left and right of the core, Ls below it and Ld above it, inside one ptap ring. `floorplan.build(cells, folder, floorplan_path, include_path)` takes the four spirals' cell parameters, prints each pair's coupling, and writes the floorplan (`design/lna/floorplan.toml` once the sizing runs it) and an include of K lines that reach the spirals inside the benches' LNA instance `xdut`. The include is for benches only, for the same reason as above. `build` refuses a floorplan in which a gate spiral couples to Ls by more than k 0.01, and then writes nothing ("LNA spiral floorplan" in `doc/`).

A cell that holds a spiral cannot be extracted by Magic, so `critra cell spiral` and `critra build` also write `NAME.ext.spice`, the project's own extraction, and `signoff/primitives.toml` names it as the cell's `extracted`.

## Checking a stored cell

`critra check CELL.gds PARAMS.toml` reads a stored GDS back against a cell file, such as one in `cells/`, and exits with 2 on the first difference, which it prints. The GDS's top cell must hold exactly what the cell file draws, so a second spiral placed over the first or a stray shape beside the cell fails, while an empty second top cell is passed over. This also catches a GDS that was edited after it was written and one whose instance properties were stripped. For example

```
critra check build/cells/diffpair.gds cells/diffpair.toml
```

## The LNA schematic

The LNA's schematic `design/lna/lna.sch` is drawn in xschem from the kit's symbols. It is written by `design/lna/schematic.py` from the sizes file and is never edited by hand. Every device that the cell's netlist writer (`critra.lna.netlist`) puts out is placed in rows by function (core, spirals and centre taps, match, bypass, bias), with its nets joined by labels, and the fingers of M1, the replicas and the mirror each become one instance array such as `M1a[19:0]`. The kit's nmos symbol writes no `rfmode` or `pre_layout` and its spiral symbols append `m=`, so those instances carry a `format` of their own.

One command writes the schematic, netlists it into `build/lna/` and checks the netlist:

```
PDK=ihp-sg13g2 build/venv/bin/python design/lna/schematic.py --netlist build/lna
```

xschem runs with the kit's xschemrc and `--tcl "set top_is_subckt 1"`, which writes the top as `.subckt lna inp inn outp outn VDD VSS`. A `netlist_options` instance in the schematic cannot do this in xschem 3.4.7. The netlist is then compared with the writer's text device by device, with names in any case and numbers in any SPICE form (`2.5u` equals `2.5e-6`), and the first difference fails with the device named. An error line in xschem's log fails too, because an error in the kit's xschemrc still leaves a netlist and an exit code of 0. `--check` netlists and checks the schematic as it stands without writing it, and `--sizes FILE` reads another sizes file.

A sizes file without the `[lna]` table (spirals, capacitors and resistors) is refused with "no lna entry".

## LNA sizing and benches

`design/lna/size.py` sizes the LNA and writes `design/lna/sizes.toml`, which is generated and never edited by hand:

```
PDK=ihp-sg13g2 build/venv/bin/python design/lna/size.py --write
```

It starts from the bias. `design/lna/bias_study.py` gives the current per side that the cell's reference sets at each locked corner, and the script checks that the supply current at `fast_hot` keeps 10 % of the power limit in hand. It then sweeps the width of M1 from 40 to 120 um per side. At each width it reads the core's small-signal figures at that current, starts the three spirals and the two series capacitors from design equations, and tunes them in ngspice on the whole cell at tt and `slow_hot`, with the spiral models of `models/inductors.lib` and the extracted core's wiring scaled to the width. The table it prints gives S21, S11 and NF at both corners. The width with the most gain at `slow_hot` that meets S11 and NF is then tuned again at all four corners with the cell's own reference, the core's wiring extracted at that width (`design/lna/wiring.py`) and the couplings of the spiral floorplan. `--write` writes the sizes, the LNA's spirals into `models/spirals.toml` and `models/inductors.lib`, the floorplan `design/lna/floorplan.toml` and the couplings include `design/lna/couplings.spice`. The whole run takes about 20 minutes on three cores. After it, the schematic is written again with `design/lna/schematic.py --netlist build/lna`.

The scripts under `design/lna/` run ngspice through `critra.ngspice`. It reads the locked corners from `signoff/lna.limits.toml`, writes a corner's model sections (typ where the corner names no res or cap section), and runs each deck in its own folder with the kit's `.spiceinit`, `PDK=ihp-sg13g2` and one thread. A run fails on a non-zero exit, on a time-out and on any line that holds the word error, wherever it stands in the line. A printed line `name = value` is a figure, and a name printed twice keeps its last value. A value that is a word (`gain = abc`) is passed over, but one that starts like a number and does not read as a finite number (`gain = 1.5.2`, `gain = nan`) fails the run.

The LNA's benches are ngspice decks, or for noise a command that writes its own decks, and `signoff/lna.toml` lists them:

| bench | deck | prints |
|---|---|---|
| op | `design/lna/op.sp` | `power_mw` (supply current times VDD, bias included) and `supply_ma` |
| sp | `design/lna/sp.sp`, with `python3 -m critra.rf sp` after it | `s11_max_db`, `s12_max_db` and `s22_max_db` (worst over 5.6 to 6.0 GHz), `sdd21_db` at 5.8 GHz and `imbalance_db` |
| wide | `design/lna/wide.sp`, with `python3 -m critra.rf wide` after it | `k_min` and `mu_min` of the differential mode and `kcc_min` (the lesser of common-mode K and mu), each the least over 0.5 to 20 GHz and over two supply runs, with its frequency and each run's least |
| noise | `python3 -m critra.noise bench`, a command bench that writes its own decks | `nf_max_db` (worst over the band, source at 290 K) and `nf_max_ghz` from .noise, `nf_sp_max_db` and `nf_methods_dev_db` from .sp with noise, and `nfmin_db` and `side_ma` of one side's M1 alone |

The sp bench runs four 50 ohm ports and `critra.rf` converts its S-parameters to mixed mode with scikit-rf. A figure in dB never goes below -100 dB, so a shorted or open output prints a finite number. The sp bench includes the extracted core's wiring (`build/lna/core_wiring.spice`, written by `make lna-views`) and the spiral couplings, which the op bench does not need at DC. Neither include is ever part of the schematic netlist, because the kit's LVS reader rejects coupling lines and the extraction brings its own wiring.

The noise bench writes `noise.csv` into each run folder, and `python3 -m critra.noise plot --output build/lna/noise.png RUNDIR...` plots NF against frequency from those files ("LNA on the schematic", section "Noise").

The wide bench runs the same four ports from 0.5 to 20 GHz in 25 MHz steps, once with an ideal supply (`wide_ideal.data`) and once with VDD through a 1 nH lead outside the cell (`wide_lead.data`). K is Rollett's and mu is Edwards and Sinsky's, taken on the port-1 side. Both are printed with six decimals, because mu sits only about 1e-4 above 1 at 0.5 GHz, where the ports are nearly lossless behind the DC blocks. Where S12 S21 is exactly zero, a two-port reads +1e6 if both reflections are below 1 and -1e6 otherwise, so a unilateral case never prints an infinite number and never passes while unstable. The post refuses two files that do not cover 0.5 to 20 GHz, step more than 25 MHz or differ in their frequencies, and then prints nothing. It also writes `wide.csv` (frequency, K, mu, Kc and muc of both runs) into the run folder, and all four corners are plotted on one set of axes with

```
python3 -m critra.rf stability --output build/lna/stability.png build/signoff/lna.sim.wide/spec/wide/*/
```

`make lna` netlists the schematic, extracts the core's wiring, prints the op and sp figures at tt on the schematic, and writes `build/lna/lna.s4p` and a plot `build/lna/lna.png` (Sdd11 on a Smith chart, Sdd21 and Sdd12 against frequency). `make lna-signoff` runs `signoff run signoff/lna.toml`. The datasheet figures at every corner are in "LNA on the schematic" (`doc/lna.rst`).

## Folders

| folder | contents |
|---|---|
| `critra/` | the package: primitives, bulk ties and rings, spirals and their models, read-back, own checks, the own extraction of spiral cells, the hand estimates of cn_ratio and W_opt, the LNA's gate bias, the ngspice runner of the design scripts, and the command line |
| `cells/` | one parameter file for each signed-off primitive instance |
| `models/` | `inductors.lib`, the spiral subcircuits for ngspice, written by `python -m critra.spiralmodel`, and `spirals.toml`, the spirals it holds besides the cells |
| `design/lna/` | the LNA sizes (`sizes.toml`) and their generator `size.py`, the bias study `bias_study.py`, the floorplan (`floorplan.toml`) and the couplings include (`couplings.spice`) that the sizing writes, the schematic `lna.sch` and its writer `schematic.py`, the benches `op.sp`, `sp.sp` and `wide.sp`, the damping study `damping_study.py` (stability against Rcs, Rcd and the supply bypass), the NFmin study `nfmin_study.py` (one side's M1 alone at a set current in the kit's forms), the core testbench `core.sp`, the replica study `cn_study.py`, the gate impedance of M1 in the kit's three transistor forms (`forms.py`) and `wiring.py`, which writes the extracted core's wiring as an include for the schematic's benches ("Transistor forms and the core's wiring", in `doc/`) |
| `signoff/` | sign-off configurations, copies of the locked limits and the pending list |
| `tests/` | pytest modules, one for each primitive |
| `tests/cases/` | test inputs written by the project |
| `tests/faults/` | the planted-fault patches |
| `doc/` | reports, and the start of the LNA's datasheet ("LNA on the schematic") |
| `tools/` | scripts run by hand and not in CI, such as the random spiral draw `random_spirals.py` |
| `build/` | everything generated, never committed |

Parts that are not built or not passing yet are listed in `signoff/pending`, one row each with the reason.
