# bidex

bidex characterises the sg13g2 combinational standard cells of the ihp-sg13g2 kit from their transistor netlists. With defects injected into the kit CDL it builds each cell's defect detection matrix, the per-library half of cell-aware test. Without defects it runs every timing arc over the Liberty grid in ngspice and writes NLDM tables with ECSM waveforms, leakage, internal power and pin capacitance, so that a defect that only slows a cell is measured with the same decks that make the timing model.

## Set-up and use

On a fresh machine two commands do all set-up:

| command | does |
|---|---|
| `make library` | makes the virtual environment and writes `build/lib/typ/bidex_typ.lib` from fresh ngspice runs |
| `make test` | makes the virtual environment and passes the test suite |

`make signoff` runs the project's sign-off on the library just built. `.ci/run` is what CI runs: set-up, the tests, a fresh library and the whole sign-off run.

The commands themselves are:

| command | writes |
|---|---|
| `bidex defects CELL --opens --shorts --r-short 1k,10k` | `build/defects/CELL.csv` |
| `bidex switch CELL` | `build/switch/CELL.txt` |
| `bidex matrix CELL [--r-short 1k,10k] [--model spice\|linear]` | `build/matrix/CELL.txt` and `CELL.json` |
| `bidex ecsm CELL --corner typ` | `build/ecsm/typ/CELL.lib` and `CELL.json` |
| `bidex library cells.txt --corner typ` | `build/lib/typ/bidex_typ.lib` |

Every command takes `--jobs N` (default: the number of cores). `cells.txt` lists the cells that the library holds now.

## Tools from the machine

| tool | used for |
|---|---|
| Python 3.11 | the package, in `.venv` |
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`) | reading the Liberty |
| Yosys | reading the Liberty and mapping |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| the kit | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |

Python packages come from PyPI: liberty-parser 0.0.29, numpy, matplotlib and pytest, the ones the plan names. Every one is served, so none is replaced.

## Layout

| path | holds |
|---|---|
| `bidex/` | the package, one module a step |
| `spice/` | deck templates |
| `signoff/` | `bidex.toml`, the locked `bidex.limits.toml` and `pending` |
| `tests/` | pytest modules, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design notes and `design_review.rst` |

`signoff/pending` lists every part of the plan that is not built yet, with its reason.
