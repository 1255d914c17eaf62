# outputtanksizer

outputtanksizer sizes gyrator-C active-inductor bandpass amplifiers on IHP SG13G2 and builds every view of their cells. The first block is the switched bandpass amplifier `bpamp`: a differential common-gate input, an R_L load and three switchable active-inductor cells of 1, 2 and 4 units, which place the centre frequency at n x 125 MHz for n = 1 to 7. The second block, `ai2t`, is a two-transistor active inductor that checks the tool's equations.

The tool uses the kit's `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim` devices at 1.2 V, ngspice 45 through spicelib, Jinja2 for the netlists and klayout.db with the kit's SG13_dev PCells for the layout.

## Set-up

On a machine with the tools below, two commands do all the set-up from a fresh clone:

```
make build    # installs the package, sweeps the gm/ID tables and builds every netlist and layout
make test     # installs, builds and runs the tests
```

`make install`, which both run first, makes a virtual environment `.venv` in the checkout from the `python3` on your PATH and installs the package and its Python dependencies there, KLayout's `klayout` module among them. Nothing is installed into the machine's own Python, so a distribution's Python that refuses such installs (PEP 668) serves as well. Debian and Ubuntu need their `python3-venv` package for it. Every Make target, `.ci/run` and the scripts in `signoff/*.toml` use `.venv/bin/python`. To call the commands below yourself, run `. .venv/bin/activate` first.

The main job writes `build/gmid/`, `build/netlist/`, `build/benches/` and `build/gds/`. The netlist of the chosen class-AB unit and the study's benches are rendered from `design/study.toml` and `design/study.json`. Nothing under build/ is committed. A first build sweeps the gm/ID tables in 30 ngspice runs, which took 113 s with the build held to 2 cores (run of 2026-12-22 in doc/gmid_tables.rst). Later builds skip the tables that are up to date.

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

## Commands

| command | what it does |
|---|---|
| `outputtanksizer tables` | sweeps the gm/ID tables of `sg13_lv_nmos` and `sg13_lv_pmos` at every section of cornerMOSlv at -40, 27 and 85 C into `build/gmid/`; `--plot` writes the design charts, `--accuracy N` compares the lookup with ngspice at N points |
| `outputtanksizer handcalc` | sizes the unit cells from ngspice operating points at tt and writes `design/units.json` |
| `outputtanksizer netlist` | renders the cell netlists and benches from `design/units.json` |
| `outputtanksizer layout` | draws the GDS of every cell |
| `outputtanksizer build` | both of the above |
| `outputtanksizer bench NAME` | runs one bench (`gm_unit`, `gm_offset` or `ai_tank`) on the schematic at every corner of the specification |
| `outputtanksizer study` | runs the large-signal study of the unit candidates of `design/study.toml` at tt, ss_hot and ff_cold into `build/study/`; `--choose NAME` records the chosen unit in `design/study.json` |
| `outputtanksizer post tank` | adds the 1 dB compression point to a study tank run under `signoff` (its `post` step) |
| `outputtanksizer steptime` | times transient steps on the extracted unit active-inductor cell (`signoff extract signoff/bpamp.toml ai_unit` first) |

`.venv/bin/python tests/layout/layout_check.py build/gds/*.gds` finds the guard rings, dummy fingers and port labels in the drawn cells.

## Documents

| document | contents |
|---|---|
| doc/gmid_tables.rst | the gm/ID tables, their lookup and its accuracy |
| doc/unit_cells.rst | the unit transconductor and active-inductor cell, with the hand calculation and the runs that check it |
| doc/large_signal_study.rst | the large-signal study that chose the class-AB unit, with its benches and figures |
| doc/design_review.rst | the findings of the plan's reviews, with the test or run that covers each one |
