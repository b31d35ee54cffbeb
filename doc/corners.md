# Corners

We characterise every cell at three corners of the kit, each on its own. A corner names the model section, the supply and the temperature of every deck, and the shipped Liberty file whose header, grid and functions the run takes over.

| corner | models section | VDD | temperature | shipped file |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | sg13g2_stdcell_typ_1p20V_25C.lib |
| fast | mos_ff | 1.32 V | -40 C | sg13g2_stdcell_fast_1p32V_m40C.lib |
| slow | mos_ss | 1.08 V | 125 C | sg13g2_stdcell_slow_1p08V_125C.lib |

Every command that runs decks takes `--corner`, and a name the kit does not have stops the command with the list of the three before any deck runs. `bidex qa` takes a list (`--corner typ,fast,slow`).

The first read of a corner's shipped file holds its `nom_voltage`, `nom_temperature` and the `voltage` and `temperature` of its operating conditions to the table above. A file that disagrees stops the run with the file, the key and both values, because the decks take the corner's supply and temperature and the comparison with that file's tables would go wrong without a word. A header that lacks a unit, threshold, nominal or operating-conditions key stops the same way, naming the file and every missing key.

## Characterisation per corner

- `bidex library cells.txt --corner fast` reads the header, the templates and each cell's index from the fast file, refines the grid and runs the held-out check and playback at fast, and writes `build/lib/fast/bidex_fast.lib` with its own held-out report and left-out list. Nothing is shared between corners, so an index that one file changes is read from that file alone.
- The largest time step of a run is the input slew over the corner's divisor, at most 2 ps. Each command that runs timing decks at a corner first takes the divisor from that corner's own runs (`bidex/timing/steps.py`): sg13g2_inv_1's first arc at the smallest grid point of the corner's file is run at slew / 20, 40, 80 and 160 in turn against a run ten times finer, and the first divisor whose delay and slew agree within the 0.5 % convergence bound at both output edges is the corner's. No divisor left stops the command with each one's worst miss. The rule gives 20 at typ and slow and 40 at fast, where slew / 20 leaves the fall slew 0.72 % from the finer run, so a new corner needs no constant of its own.
- A sequential arc run ends a stated share of its own response time after its output comes within 2 % of the rail (`doc/sequential.md`), so no corner needs its own settling time. The slow corner's former factor of four on the settling time is gone.
- Sequential cells take the same path, with their constraint tables at each corner.

## Left-out cells and corners

A cell that misses its held-out check or playback at one corner is left out of that corner's library only and listed with its error under `bidex*:liberty:CELL/CORNER/present`. The other cells are written. A cell that the CI sample does not build at that corner is listed under `bidex:liberty:CELL/CORNER/present` instead, because the CI sign-off reads every `bidex*` row and fails one whose cell it does not build. `bidex pending` accepts either name for a left-out cell.

A whole corner is left out only in two cases, and then no library of that corner is written and any older one is removed:

| case | why |
|---|---|
| sg13g2_inv_1 is left out at that corner | Yosys needs the inverter to map, and playback uses it as the receiver |
| the median error of the written combinational delays and slews against the kit's tables of that corner is past 10 % | the plan's bound for the kit median |

The left-out list then holds `bidex*:liberty:CORNER/present` with the inverter's error or the median, and `bidex pending --corner CORNER` fails until `signoff/pending` carries that row with the same figure. A row for a corner whose library this run wrote fails the same check. The paths and the mapping of a corner left out are passed over in the release run.

## Defect matrices per corner

The strength ratio of the two paths that a short connects moves with the corner, so the matrix is resolved at each corner (`bidex matrix CELL --corner slow`), the pattern pairs and the matrices over sequences included. Matrices go to `build/matrix/CORNER/` and findings to `build/qa/CORNER/`. The UDFM file of each corner names the library `bidex_CORNER`.

When `bidex qa` runs more than one corner, each findings file ends with a section "Classes across corners". It lists every defect and resistance whose class differs between the corners of that run, with the class at each corner, and the summary of each corner counts them per cell. Only matrices built in the same run are compared, so a matrix left from an older run never enters the comparison. Each corner's findings are written as soon as that corner has finished, with a note that the comparison follows, and written again with it once every corner has finished. A run that stops at one corner therefore leaves the corners before it written.

## CI and release

| run | corners | cells | sign-off |
|---|---|---|---|
| CI, after the typical sample | fast and slow | `cells_ci_corners.txt`: sg13g2_inv_1 and sg13g2_nand2_1 | `signoff/bidex_ci_corners.toml` with the locked `bidex_ci_corners.limits.toml` |
| release | typ, fast and slow | every cell of `cells.txt` | `signoff/bidex.toml`, which adds fast and slow to the locked typical corner |

CI builds the two libraries, checks each against `signoff/pending`, runs `bidex qa` at both corners and signs them off. The planted faults run once, under `signoff/bidex_ci.toml`, because none of them depends on the corner. The release run builds every cell at the three corners, runs `bidex qa --corner typ,fast,slow`, and times the paths, maps the designs and checks the pending list at each corner. The locked `bidex.limits.toml` takes the fast and slow corners over at the review after they pass.

## Proof

- `tests/test_corners.py` holds the N4 cases of the review: sg13g2_nand2_1 missing at slow is left out of the slow library alone and the pending check names it, and sg13g2_inv_1 missing at fast leaves the whole fast corner out. A kit median just past 10 % leaves the corner out, and one at 10 % does not.
- The same module copies the kit, changes the fast file's template index and the index of one cell, and finds each read at fast and not at typ or slow.
- One entry of the sg13g2_nand2_1 matrix at slow, the short from Y to VDD at 10 kOhm with both inputs high, is checked by a plain deck that sets `mos_ss`, 1.08 V and 125 C itself. The typical supply, the typical models, 25 C and the fast models each move that entry by more than 20 mV, so a swapped corner fails the test.
- signoff runs the arcs at every corner itself; we do not repeat that run.
