# outputtanksizer

outputtanksizer sizes gyrator-C active-inductor bandpass amplifiers on IHP SG13G2 and builds every view of their cells. The first block is the switched bandpass amplifier `bpamp`: a differential common-gate input, an R_L load and three switchable active-inductor cells of 1, 2 and 4 units, which place the centre frequency at n x 125 MHz for n = 1 to 7. The second block, `ai2t`, is a two-transistor active inductor that checks the tool's equations.

The tool uses the kit's `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim` devices at 1.2 V, ngspice 45 through spicelib, Jinja2 for the netlists and klayout.db with the kit's SG13_dev PCells for the layout.

## Set-up

On a machine with the tools below, two commands do all the set-up from a fresh clone:

```
make build    # installs the package, sweeps the gm/ID tables, sizes bpamp for targets/bpamp.toml and builds every netlist and layout
make test     # installs, builds and runs the tests
```

`make install`, which both run first, makes a virtual environment `.venv` in the checkout from the `python3` on your PATH and installs the package and its Python dependencies there, KLayout's `klayout` module among them. Nothing is installed into the machine's own Python, so a distribution's Python that refuses such installs (PEP 668) serves as well. Debian and Ubuntu need their `python3-venv` package for it. Every Make target, `.ci/run` and the scripts in `signoff/*.toml` use `.venv/bin/python`. To call the commands below yourself, run `. .venv/bin/activate` first.

The main job sizes the amplifier for the default target table `targets/bpamp.toml` into `design/bpamp.json`, and writes `build/gmid/`, `build/netlist/`, `build/benches/` and `build/gds/`. The core, its unit and every bench are rendered from `design/bpamp.json`, whose unit follows the rules of the study's chosen candidate in `design/study.toml`. Nothing under build/ is committed. numpy's BLAS kernel, which it picks by the processor, does not change the sizing: on 2026-12-25 OpenBLAS's Haswell, Prescott and SkylakeX kernels each gave the committed `design/bpamp.json` byte for byte, and `tests/test_sizing.py` sizes it again under the first two and compares with the file that the build wrote. A first build sweeps the gm/ID tables in 30 ngspice runs, which took 113 s with the build held to 2 cores (run of 2026-12-22 in doc/gmid_tables.rst). Later builds skip the tables that are up to date.

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's `.spiceinit` and `PDK=ihp-sg13g2` |
| KLayout 0.30 (the Python module `klayout` from PyPI, in `.venv`) | layout generation with the SG13_dev PCells, the own layout check |
| Magic 8.3, Netgen, the kit's KLayout decks | extraction, LVS and DRC, run by `signoff` |
| `signoff` | the project's sign-off command |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`.

## Sign-off

The project needs the sign-off command `signoff`. The specification is in `signoff/bpamp.limits.toml` and `signoff/ai2t.limits.toml`, copied from the locked specification, and the project's part is in `signoff/bpamp.toml` and `signoff/ai2t.toml`:

```
make build
signoff run signoff/bpamp.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which names every row, cell, view and fault that is not built or not met yet, with its reason.

`bpamp` and `ai2t` are not laid out yet, so both configurations declare them with `layout = ""`. signoff then holds each schematic to the rows in the items ROW/schematic, and every row stays open until the layout exists.

## CI

`bash .ci/run` installs, builds and tests (`make test`), fails if the build or the tests changed a committed file, prints `signoff/pending` and runs `signoff run` on both blocks. On a clean clone with an empty HOME and CI=true it took 2529 s held to 2 cores (`taskset -c 0,1`) on commit d81de33 on 2026-12-25, with the rest of the machine idle. Installing, building and testing took 496 s of it and the spec group of `bpamp` 1994 s, most of it in the core's steady-state `tran` bench ("Amplifier core and its model", section "Compression on the schematic").

## Commands

| command | what it does |
|---|---|
| `outputtanksizer tables` | sweeps the gm/ID tables of `sg13_lv_nmos` and `sg13_lv_pmos` at every section of cornerMOSlv at -40, 27 and 85 C into `build/gmid/`; `--plot` writes the design charts, `--accuracy N` compares the lookup with ngspice at N points |
| `outputtanksizer size [TARGETS]` | sizes the amplifier core for a target table (default `targets/bpamp.toml`) with the choices of `design/sizing.toml`, and writes `design/bpamp.json` with every size and the model's figures per band, corner and view |
| `outputtanksizer parasitics fit` | extracts the unit drawn at the sizes of `design/unit_fit.toml` (`signoff extract`) and fits its parasitic model into `design/unit_parasitics.json`, which the sizing reads; `parasitics check` judges the fit on the size left out at tt, ss_hot and ff_cold, `parasitics sizes` prints every drawn size's schematic, extracted and fitted figures and `parasitics split` rebuilds the design's extracted unit step by step |
| `outputtanksizer core` | runs the core's `ac` bench (or `--bench predict`) on the schematic in every band at tt, ss_hot and ff_cold, and prints the model's figures beside ngspice's; `--bench tran` trims the unit current at band 4 and prints the gain, the steady-state 1 dB compression, the output's phase there and the current of each band (`--band N` for some); `--bench startup` trims the same way and prints how far the common modes and CMFB lines stand from the operating point after a power-up, a band change and a common-mode step, with `--units extracted` for the unit_ab of `signoff extract` and `--temp` for a crossing of the corners |
| `outputtanksizer steady` | runs the `tran` bench at one corner and band (`--corner`, `--band`, default tt and 7) and long runs of the same deck from t = 0 around its 1 dB point, and writes the record `tests/cases/tran_steady_CORNER_bBAND.json` with the bench's log that the tests compare |
| `outputtanksizer unitdf` | runs the `unit_df` bench, the unit's large-signal conductance with both node pairs driven as in the gyrator (`--band 1` or 7), at tt, ss_hot and ff_cold into `build/unitdf/` |
| `outputtanksizer compression` | runs the core's `tran` in band 7 (`--band 1`) at three corners and prints the compression model from the `unit_df` records before and after its calibration there |
| `outputtanksizer netlist` | renders the netlists of the core `bpamp`, its unit (`unit_ab`, `gm_ab`, `load_ab`), their benches and the study benches from `design/bpamp.json` |
| `outputtanksizer layout` | draws the GDS of `gm_ab`, `load_ab` and `unit_ab`, and the unit at the sizes of its parasitic fit (`unit_fit1` to `unit_fit9`) with their netlists |
| `outputtanksizer build` | both of the above |
| `outputtanksizer check GDS...` | finds in each GDS the contacted p+ guard ring of every drawn cell, an n+ ring around every n-well with PMOS devices, a dummy at both ends of every row of fingers and a label for every port of `build/netlist/CELL.spice`; `--netlists FOLDER` names another folder of netlists |
| `outputtanksizer bench NAME` | runs one bench (`gm_ab`, `gm_ab_offset` or `unit_tank`) on the schematic at every corner of the specification |
| `outputtanksizer study` | runs the large-signal study of the unit candidates of `design/study.toml` at tt, ss_hot and ff_cold into `build/study/`; `--choose NAME` records the chosen unit in `design/study.json`; `--tank-check` runs the design's unit in the study's tank bench at tt in band 7 and long runs of the same tank, prints both 1 dB points and writes the record `tests/cases/study_tank_check_tt_b7.json` |
| `outputtanksizer levers` | builds the band-7 compression levers of `design/levers.toml` as variants of the sized design and runs the core's `tran` bench on each at tt, ss_hot and ff_cold in bands 1 and 7, with the unit's loop ratio and, where the margin changes, the study kick, into `build/levers/`; `--unitdf` runs the `unit_df` bench on each lever's unit instead |
| `outputtanksizer post tank` | adds the 1 dB compression point to a study tank run under `signoff` (its `post` step); `post tran` does the same for the core's `tran` bench |
| `outputtanksizer steptime` | times transient steps on the extracted unit (`signoff extract signoff/bpamp.toml unit_ab` first) |

`outputtanksizer check build/gds/*.gds` checks every drawn cell. It prints a FAIL line for each fault, then a PASS or FAIL line for each file, or an ERROR line for a file that cannot be checked, such as a GDS that cannot be read or a cell without its netlist. The exit status is non-zero if any file failed or could not be checked. `python -m outputtanksizer.layout.check` takes the same arguments.

## Code

The package is layered. Each module imports only modules of a lower rank, at the top of its file or inside a function, so the package has no import circle. `tests/test_imports.py` reads this table, builds the import graph from the source and fails on a circle or on an import of the same or a higher rank. `layout` is a package of its own (`draw`, `rows`, `cells`, `build`, `check`), and `__main__` may import anything. A rank without a module is kept for a module of the plan that is not written yet.

| rank | module | role |
|---|---|---|
| 1 | `kit` | the IHP facts: model sections, corner mapping, the kit's .spiceinit and PDK variable |
| 2 | `targets` | the target table, the bands and the trim band |
| 3 | `passives` | drawn sizes of rppd and cap_cmim |
| 4 | `spice` | ngspice runs, one thread a run, one folder a worker |
| 5 | `netlist` | Jinja2 rendering of cells and benches |
| 6 | `gmid` | gm/ID sweeps and lookups |
| 7 | `layout` | PCell placement, rows with dummies, guard rings, the own layout check |
| 8 | `model` | the small-signal half-circuit model, the unit admittance type and the count of units a band |
| 9 | `unit_cell` | the unit's sizing rules, sizes and netlists, the sizing choices and the measurement of its admittances |
| 10 | `design_file` | reading and writing `design/bpamp.json`, and the unit of a design |
| 11 | `parasitics` | the parasitic fit and the predicted extracted unit |
| 12 | `waveforms` | measurements on waveforms: fundamental, compression point, tank steps, decay, describing-function G_m |
| 13 | `compression` | the large-signal compression model |
| 14 | `core` | the core's netlist and benches |
| 15 | `benches` | the unit benches |
| 16 | `describing` | the unit_df bench |
| 17 | `sizing` | the first sizing |
| 18 | `calibrate` | the trim searches on the core (not written yet) |
| 19 | `study` | the large-signal study of the unit candidates |
| 20 | `levers` | the lever variants of the design |
| 21 | `steptime` | the cost of a transient step |
| 22 | `handover` | the symbol, LEF, Verilog-A model and datasheet (not written yet) |
| 23 | `cli` | the command line, which also chains steps |

## Documents

| document | contents |
|---|---|
| doc/gmid_tables.rst | the gm/ID tables, their lookup and its accuracy |
| doc/unit_cells.rst | the chosen class-AB unit, its transconductor and load cell, their layout, their figures before and after extraction and the unit's parasitic model |
| doc/large_signal_study.rst | the large-signal study that chose the class-AB unit, with its benches and figures |
| doc/amplifier.rst | the amplifier core, its model and sizing, and the model's acceptance against ngspice |
| doc/design_review.rst | the findings of the plan's reviews, with the test or run that covers each one |
