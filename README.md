# bidex

bidex characterises the sg13g2 combinational standard cells of the ihp-sg13g2 kit, and now the flip-flops sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 and the latch sg13g2_dlhq_1, from their transistor netlists. With defects injected into the kit CDL it builds each cell's defect detection matrix, the per-library half of cell-aware test. Without defects it runs every timing arc over the Liberty grid in ngspice and writes NLDM tables with ECSM waveforms, leakage, internal power and pin capacitance, so that a defect that only slows a cell is measured with the same decks that make the timing model.

## Set-up and use

On a fresh machine two commands do all set-up:

| command | does |
|---|---|
| `make library` | makes the virtual environment and writes `build/lib/typ/bidex_typ.lib` from fresh ngspice runs of the cells in `cells.txt` |
| `make test` | makes the virtual environment and passes the test suite |

`make library CELLS=cells_ci.txt` builds the CI sample instead, and `make signoff` runs the project's sign-off on the library just built.

Two runs build a library afresh, check it with `bidex pending` and sign it off:

| run | cells at typ | constraint tables | sign-off | started by |
|---|---|---|---|---|
| CI sample | `cells_ci.txt`, the cells of the locked `signoff/bidex_ci.limits.toml`, at typ; the flip-flop's matrix over sequences at 1 kOhm only | every index point, with the held-out check at the corner interval pairs of each table (`HELD_OUT=corners`) | `signoff run signoff/bidex_ci.toml` | `.ci/run`, on every landing |
| CI corners | `cells_ci_corners.txt`, the cells of the locked `signoff/bidex_ci_corners.limits.toml`, at fast and slow | none in these cells | `signoff run signoff/bidex_ci_corners.toml` | `.ci/run`, after the typical sample |
| release | every cell of `cells.txt` at typ, fast and slow, every matrix at 1 kOhm and 10 kOhm | every index point, with the held-out check at every interval pair | `signoff run signoff/bidex.toml --release` | `make release`, before a release is cut |

The eight-cell library alone takes about 53 min of ngspice time and `bidex qa` about as much again (3,202 s and 3,190 s in `doc/benchmark.md`), so CI builds a fixed sample of six cells, the flip-flop sg13g2_dfrbp_1 among them with a subset of its held-out constraint points, to stay within its 60-minute limit on two cores. The flop's matrix over sequences at both resistances took CI to 2,753 s on two cores at commit 1837c46. With the pattern pairs and the corner sample added, the same CI took 3,323 s at commit 2c898ee, past 50 minutes, so CI builds that matrix at 1 kOhm only. Both configurations carry the same planted faults, and `tests/test_ci_sample.py` holds `cells_ci.txt` to the locked list and the two fault lists to each other.

CI runs the set-up, the tests, the sample library, its findings (`make qa CELLS=cells_ci.txt`) and its sign-off, then the corner sample's libraries, findings and sign-off, and prints the time of each step with the number of cores. It accepts SIGNOFF OPEN as well as SIGNOFF PASS, because every open item stands on the pending list. The corners are described in `doc/corners.md`. A release is cut only when the release run ends in SIGNOFF PASS and `signoff/pending` holds no row, and `make release` fails otherwise. The locked `signoff/bidex.limits.toml` holds the fast and slow corners and all sixteen sequential cells of the kit. Each locked cell that `cells.txt` does not build yet stands in `signoff/pending` under the key that signoff prints for it, so the release sign-off ends in SIGNOFF OPEN and `make release` stops at that verdict until those cells are built.

The commands themselves are:

| command | writes |
|---|---|
| `bidex defects CELL --opens --shorts --r-short 1k,10k` | `build/defects/CELL.csv` |
| `bidex switch CELL` | `build/switch/CELL.txt` |
| `bidex matrix CELL [--r-short 1k,10k] [--model spice\|linear] [--capture 10ns] [--corner typ] [--retention 10us] [--read-wait 5ns]` | `build/matrix/CORNER/CELL.txt` and `CELL.json`, and `CELL.udfm` with the SPICE model; a sequential cell gets its matrix over sequences, with its held states and the reads after the wait (`doc/sequential.md`) |
| `bidex ecsm CELL --corner typ [--constraints whole\|corners] [--held-out all\|corners]` | `build/ecsm/typ/CELL.lib` and `CELL.json` |
| `bidex library cells.txt --corner typ [--constraints whole\|corners] [--held-out all\|corners]` | `build/lib/CORNER/bidex_CORNER.lib` with its held-out report and left-out list; a cell with an `ff` or `latch` group in the shipped Liberty is characterised as a sequential cell (`doc/sequential.md`) |
| `bidex qa CELLS.txt --ref shipped [--delay-margin 10%] [--capture 10ns] [--corner typ,fast,slow] [--sequence-r-short 1k] [--retention 10us] [--read-wait 5ns] [--pending signoff/pending]` | `build/qa/CORNER/CELL.md`, `CELL_hist.png` and `summary.md` at each corner, with the matrices and UDFM files of every cell; it needs the cell models of a `bidex library` run on the same cells at each corner |
| `bidex paths LIB --corner typ --chains sta/chain_sample.v [sta/chain_release.v] [sta/register_path.v]` | `build/paths/CORNER/report.md`, each chain's arrival in OpenSTA against ngspice, within 10 %; a chain between two flip-flops is timed from the clock edge, with OpenSTA's setup check beside it |
| `bidex map LIB --corner typ` | `build/synth/CORNER/DESIGN/DESIGN_mapped.v` and `build/synth/CORNER/report.md`: the comparator and the counter of `synth/` mapped onto the library with `dfflibmap` and `abc`, the comparator proved equal to its RTL by SAT and the counter by temporal induction, whose depth the report gives |
| `bidex compare OLD NEW --cells CELL,CELL [--corner typ,fast,slow]` | a table on standard output of the worst difference between the cell models (`build/ecsm/CORNER/CELL.json`) of two runs, per arc group and quantity in percent and per constraint table in ps |
| `bidex bench cells.txt` | `doc/benchmark.md`, the times of `bidex library` and `bidex qa` afresh and from the cache; `make bench` runs it, alone on the machine |
| `bidex pending [--corner typ] [--pending signoff/pending]` | no file, only a check of the left-out arcs, cells and corner of the library just built against `signoff/pending` |

Every command takes `--jobs N` (default: the number of cores). `cells.txt` lists the cells that the library holds now, `cells_ci.txt` the CI sample and `cells_ci_corners.txt` its cells at fast and slow.

## Tools from the machine

| tool | used for |
|---|---|
| Python 3.11 | the package, in `.venv` |
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`) | the timed paths (`bidex paths`) |
| Yosys | mapping the comparator and proving it equal (`bidex map`) |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| the kit | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |

Python packages come from PyPI: liberty-parser 0.0.29, numpy, matplotlib and pytest, the ones the plan names. Every one is served, so none is replaced.

## Layout

| path | holds |
|---|---|
| `bidex/base/` | the kit, netlists, cell functions, deck helpers, the ngspice pool and the good cell's switch network, which both halves share |
| `bidex/timing/` | the timing half, from arcs and runs to the held-out check, playback and the Liberty writer |
| `bidex/cellaware/` | the cell-aware half, with defects, the switch table, resolution in ngspice, pattern pairs, matrices, UDFM files and defect timing |
| `bidex/flow/` | the timed paths and the mapping onto a written library |
| `bidex/` | the command line and the commands `qa`, `pending` and `bench`, above both halves |
| `spice/` | deck templates |
| `sta/` | the OpenSTA script and the two timed chains |
| `synth/` | the comparator and the Yosys scripts for mapping and proof |
| `signoff/` | `bidex.toml`, `bidex_ci.toml` and `bidex_ci_corners.toml`, the locked `bidex.limits.toml`, `bidex_ci.limits.toml` and `bidex_ci_corners.limits.toml`, and `pending` |
| `tests/` | pytest modules, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design notes, `design_review.rst`, `benchmark.md`, reports of named runs in `runs/` and findings samples in `samples/` |

Imports run one way. The base sits below the timing half, the timing half below the cell-aware half and the flow, and the commands sit on top. The cell-aware half and the flow do not import each other. `tests/test_structure.py` fails on an import against this order and on any import circle.

`signoff/pending` lists every part of the plan that is not built yet, with its reason.
