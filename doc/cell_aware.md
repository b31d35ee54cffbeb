# Defect detection matrix

We build the per-library half of cell-aware test ("Cell-aware test", section "The template", lines L3 to L6) from the kit CDL and SPICE netlists. `bidex matrix CELL` prints the switch-level table, the rows resolved by ngspice at each short resistance, the merged rows, the pin faults that cover them and the class of every defect.

The code of this half lives in `bidex/cellaware/`. It builds on `bidex/base/` and takes the arcs, runs and sequential cells of `bidex/timing/` for the defect timing and the matrix over sequences. It imports nothing from `bidex/flow/`.

## Defects and labels

The defect universe has one open and one stuck-on defect per transistor and one short per pair of non-input nets, VDD with VSS excepted. Each entry is first labelled at switch level as good, Z or C. An entry that is none of these (a clean wrong value, or X where a short closes a loop through a later stage) is a miss of the switch claim and is reported.

## Resolution in ngspice

Every C and X entry goes to ngspice. One deck per defect holds a copy of the defective cell for each such pattern and for each of two starting states, because ngspice reads a `.nodeset` once when it loads the circuit and `alter` cannot change it. One starting state sets every internal net and the output to the good values of the pattern, the other to their complements. One operating point per resistance solves all copies.

| model in the deck | open | stuck-on | short |
|---|---|---|---|
| netlist change | drain in series with 1 GOhm | gate tied to the rail that turns it on | resistor of the stated value |

An entry reads 0 below VDD/2 and 1 at or above it. It is marginal when the output or any net that drives a gate lies within 0.1 VDD of VDD/2, and state-dependent when the two starting states read differently. A state-dependent entry counts with the Z entries as needing a pattern pair, never as a detection. The good cell is run over all patterns first and must give the Liberty function.

## Coverage and classes

Pin stuck-at faults come from the function string of the shipped Liberty, two per pin. A pin fault covers a defect when its row is not empty and lies inside the defect's row. Defects with equal rows are merged at each resistance, then classed as covered, uncovered, needing a pair or never wrong.

`--model linear` replaces ngspice with the toy model of "Example: one short, three behaviours", with R_n = 1, R_p = 2 and the threshold at one half, solved by nodal analysis.

## Pattern pairs

A defect whose static row is empty but which floats the output (Z) or depends on its state somewhere needs a pattern pair, as in "Cell-aware test" ("Static and two-cycle faults"). `bidex/cellaware/pairs.py` settles those defects by transients.

- The candidate pairs (p1, p2) of a defect are those where p2 is a Z or state-dependent entry and p1 a clean read of the complement of the good value at p2, so that a floating output would hold the wrong value.
- One deck per (defect, resistance) holds a copy of the defective cell for each candidate, each with its own PWL sources (`spice/pattern_pairs.sp`). Every input switches from p1 to p2 at 1 ns over the full ramp of the grid's second slew (0.0966 ns), and the output and every gate net are read the capture time after that. Opens and stuck-on devices run once and stand for every resistance.
- The capture time is `--capture` (10 ns by default, at most 1 us) and the matrix's first line prints it beside the resistances. The 1 GOhm open and the junction leakage discharge a floating output over microseconds, so 10 ns reads the held value, while charge sharing with the internal nets that p2 switches shows in the transient.
- A pair entry reads as a static entry does, with the same marginal band. The pair row is the set of candidates whose output at p2 is wrong.
- A deck whose result holds a different number of copies than its candidate list has stops the command, and so does a candidate that is not two different patterns of the cell.

A transition fault on an input (slow to rise, slow to fall) holds the pin at its p1 level during p2. Its pair set is every (p1, p2) in which the pin makes that transition and the output at p2 then differs from the good value. Each defect that needs a pair falls in one of three classes:

| class after pairs | rule |
|---|---|
| pair covered | the pair row is not empty and a transition fault's non-empty pair set lies inside it |
| pair target | the pair row is not empty and no transition fault covers it, a two-cycle cell-aware target |
| never wrong | no pair detects it (IDDQ only, or a delay defect) |

The static class "needs a pair" stays in the matrix and the summary, and the pair class refines it. Rows are merged on the static row, the floating entries and the pair row together.

`tests/cases/nand2_open_pair.toml` holds the NAND2 exercise. With the PMOS gated by A open (`open MP0`), only 11 drives Y low before 01, so the pair row is {(11, 01)}. The slow-to-fall fault of A has the pair set {(10, 01), (11, 01)}, which is not inside that row, so the open is a pair target.

With `--model linear` a pair is read without a transient: gate nets and an output that float at p2 keep their p1 values, and the rest is solved at p2 as before.

## Cell-aware fault model

`bidex matrix` also writes `build/matrix/CORNER/CELL.udfm` in the user-defined fault model style that ATPG tools read. Each uncovered row at each resistance becomes one `Fault`, named by the defects merged into it and the resistance, and each pattern of the row becomes one `Test` whose `Conditions` set the inputs and whose `StaticFault` gives the faulty output value. Each pair target becomes a `Fault` of two-cycle tests, one per pair of its row: each input's condition holds its p1 and p2 bits (`"A" : 10;`), the output is observed at p2, and the file's properties give the capture time.

`bidex qa` reads every exported file back and runs each test again for each defect that the fault stands for. The second run is a plain operating point of the defective cell with the inputs at the stated values, with no `.nodeset`, in a deck of its own (`spice/udfm_check.sp`). An uncovered row holds no state-dependent entry, so both starting states of the matrix deck agree and a plain operating point must find the same value. A two-cycle test runs in a deck of its own with a single copy of the cell (`spice/pair_check.sp`), read at the capture time. A fault that mixes tests of one and two cycles is refused, and a test whose output reads otherwise fails the command.

## Findings

`bidex qa CELLS.txt --ref shipped [--delay-margin 10%]` runs the matrix and the defect timing of every listed cell and writes `build/qa/CORNER/CELL.md` and `build/qa/CORNER/summary.md` at each corner it is given. It compares the cell models of the library run, so `bidex library` must have run on the same cells first. Each findings file names its run and gives the resistances and the margin at the top, then every section of the plan in this order, even when a section is empty.

| section | holds |
|---|---|
| cell-aware targets | uncovered rows per resistance with their patterns and faulty outputs, and the re-simulation of the static tests of the UDFM file |
| two-cycle targets | per resistance the count of each pair class, the pair targets with their pairs and faulty outputs at p2, and the re-simulation of the two-cycle tests |
| delay defects | defects with a correct static row whose delay moves past the margin, with the arc, point, resistance, good and defective delay (or the window of a run that has not crossed 50 %), shift, settled level and the static entry of the pattern the run ends in |
| weak drive | finger opens of the output devices, with their delay and slew shift |
| arcs against the shipped tables | every arc's delay and slew at the kit's own points against the shipped tables, the arcs outside the 25 % plain-netlist bound with their worst entry, arcs found on one side only, and a histogram of all errors as text and as `build/qa/CORNER/CELL_hist.png` |
| classes across corners | each defect and resistance whose class differs between the corners of the run, with the class at each |
| switch-level claim | every entry that is neither good, Z nor C, with its defect and pattern |

## Defect timing

A defect whose static row is correct can still slow the cell, and cell-aware test alone does not see it. `bidex qa` times every defect at each resistance where its class is "never wrong", and every finger open of sg13g2_buf_8, through the cell's conditional arcs at three screening points, the kit index pairs (1, 1), (3, 3) and (5, 5), both output edges.

- The deck (`spice/defect_arcs.sp`) holds the defective cell as a subcircuit and runs every arc, point and edge with `alter`, so the models load once per defect. The good cell runs through the same deck first.
- A defective output often settles short of the rail. With the A1 PMOS of sg13g2_a22oi_1 stuck on (`on MP0`), Y stops at 0.474 V after A2 rises with A1 = 1 and B1 = B2 = 0. Defective runs are therefore measured at the 50 % crossing only, and the level the output settles at is reported beside the delay.
- A good run stops 10 ns after its input ramp and must reach 98 % of the swing. A defective run stops four times the good run's 98 % time after the input crossing.
- Each run also measures the farthest level its output reaches. A defective output that has not crossed 50 % by the stop is given as not crossed by that window, counted from the input crossing, with its level. Its delay is at least the window, so it counts as a shift past any margin, and it is never given a delay value. The table shows beside it the voltage and marginal flag of the defect's static entry at the pattern the run ends in, because such a run usually ends at an entry inside the marginal band. At fast, the 1 kOhm short from net1 to net3 of sg13g2_a22oi_1 reads 0110 at 0.695 V against the 0.66 V threshold, and its runs at (1.263 ns, 0.18 pF) ending there stay below 50 % (`tests/cases/a22oi_short_net1_net3_fast.toml`).
- A good run that stays short of 50 %, a run that passes 50 % without giving its crossing, and a failed ngspice run stop the command, naming the deck.
- A defect whose delay moves by more than the margin (`--delay-margin`, 10 % by default) at any arc, point or edge is a delay defect and needs a two-pattern test. A speed-up counts as well as a slow-down, because either breaks the timing the pattern was made for.
- A finger open keeps the device as one line with ng − 1 and w, ad, as, pd and ps scaled by (ng − 1)/ng. The eight fingers of one device give the same netlist, so each device is timed once. The output reaches the rail, so its slew is measured too, and a shift of delay or slew past the margin is a weak-drive finding.

The claim of "Why the matrix needs a circuit simulator" holds for single-stage static CMOS. In two-stage cells a short that joins a later stage to a gate net leaves entries at X. These entries go to ngspice like C entries and are listed as misses of the claim, never relabelled, and `signoff/pending` carries one row per cell that has them.

## Figures

The counts below come from `bidex --jobs 6 qa cells.txt` at commit 5d54369 on an 8-core machine on 2026-12-22, which took 23 s. CI runs the same command on its sample cells (`cells_ci.txt`), and `make release` on all eight.

| cell | resistance | covered | uncovered | needs a pair | never wrong | marginal entries | state-dependent entries |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 kOhm | 3 | 0 | 2 | 1 | 0 | 0 |
| sg13g2_inv_1 | 10 kOhm | 1 | 0 | 2 | 3 | 0 | 0 |
| sg13g2_nand2_1 | 1 kOhm | 6 | 0 | 4 | 3 | 1 | 0 |
| sg13g2_nand2_1 | 10 kOhm | 2 | 0 | 4 | 7 | 0 | 0 |
| sg13g2_a22oi_1 | 1 kOhm | 15 | 3 | 8 | 4 | 14 | 0 |
| sg13g2_a22oi_1 | 10 kOhm | 4 | 0 | 8 | 18 | 4 | 0 |
| sg13g2_a221oi_1 | 1 kOhm | 19 | 2 | 10 | 9 | 16 | 0 |
| sg13g2_a221oi_1 | 10 kOhm | 5 | 0 | 10 | 25 | 12 | 0 |
| sg13g2_mux2_1 | 1 kOhm | 25 | 8 | 13 | 13 | 8 | 1 |
| sg13g2_mux2_1 | 10 kOhm | 3 | 3 | 12 | 41 | 0 | 0 |
| sg13g2_xnor2_1 | 1 kOhm | 7 | 12 | 10 | 11 | 3 | 0 |
| sg13g2_xnor2_1 | 10 kOhm | 1 | 4 | 10 | 25 | 1 | 0 |
| sg13g2_nor3_2 | 1 kOhm | 7 | 0 | 6 | 8 | 3 | 0 |
| sg13g2_nor3_2 | 10 kOhm | 3 | 0 | 6 | 12 | 0 | 0 |
| sg13g2_buf_8 | 1 kOhm | 3 | 0 | 4 | 6 | 2 | 0 |
| sg13g2_buf_8 | 10 kOhm | 2 | 0 | 4 | 7 | 0 | 0 |

- The 222 defects of the plan are all there, each class row summing to the cell's count.
- The short from net1 to net2 of sg13g2_a22oi_1 reads 0.484 V at 0101 and 1010 with 1 kOhm, so it is uncovered with row {0101, 1010}, and 1.054 V with 10 kOhm, where it is never wrong.
- The one state-dependent entry is the short from X to Sb of sg13g2_mux2_1 at A0=1, A1=0, S=0 with 1 kOhm. It needs a pair and detects nothing.
- The UDFM files of the four cells with uncovered rows hold 39 tests, and all 39 read their stated output again in the re-simulation.
- The switch claim misses in 50 entries, all X: 40 in sg13g2_mux2_1, 8 in sg13g2_xnor2_1 and 2 in sg13g2_buf_8. The other five cells have none.

### Pattern pairs

`bidex qa cells.txt --jobs 6` at commit 773abeb on the same machine on 2026-12-23 split the defects that need a pair as follows. The counts are the same at 1 kOhm and 10 kOhm, except that sg13g2_mux2_1 has 13 such defects at 1 kOhm and 12 at 10 kOhm. The run took 133 s, with 1,573 decks run and 1,051 from the cache.

| cell | needs a pair | pair covered | pair target | never wrong |
|---|---|---|---|---|
| sg13g2_inv_1 | 2 | 2 | 0 | 0 |
| sg13g2_nand2_1 | 4 | 2 | 2 | 0 |
| sg13g2_a22oi_1 | 8 | 0 | 8 | 0 |
| sg13g2_a221oi_1 | 10 | 1 | 9 | 0 |
| sg13g2_mux2_1 | 13 (1 kOhm), 12 (10 kOhm) | 0 | 13, 12 | 0 |
| sg13g2_xnor2_1 | 10 | 0 | 10 | 0 |
| sg13g2_nor3_2 | 6 | 3 | 3 | 0 |
| sg13g2_buf_8 | 4 | 4 | 0 | 0 |

- Every candidate pair read the held wrong value at 10 ns, so each pair row is the whole candidate list and no defect that needs a pair is never wrong here.
- The UDFM files hold 1,528 two-cycle tests (4 of sg13g2_nand2_1, 384 of sg13g2_a22oi_1, 882 of sg13g2_a221oi_1, 212 of sg13g2_mux2_1, 40 of sg13g2_xnor2_1 and 6 of sg13g2_nor3_2), and each read its stated output again in a deck of its own.
- In sg13g2_a22oi_1 no open is pair covered. The open of MN1, for one, has the pair row of every p1 that drives Y to 1 before 0011, 0111 or 1011, while the slow-to-rise fault of B1 also holds (1100, 0011), whose p1 already leaves Y at 0.

### Toy counts

`bidex matrix sg13g2_a22oi_1 --model linear --r-short 0.5,1,2`, run at commit 329e9a7 on the same machine on the same day, gives the page's toy counts at R_s = 0.5 and differs from them at R_s = 1 and 2. `tests/test_linear.py` asserts the counts at R_s = 0.5 and prints the differences at the other two values without failing on them.

| R_s | covered | uncovered | needs a pair | never wrong |
|---|---|---|---|---|
| page | 14 | 4 | 8 | 4 |
| 0.5 | 14 | 4 | 8 | 4 |
| 1 | 13 | 3 | 8 | 6 |
| 2 | 6 | 4 | 8 | 12 |

At R_s = 0.5 the four uncovered defects are the shorts Y-net3, net1-net2, net1-net3 and net3-VDD. The page's copy lost its node names, so only net3-VDD, the node between the PMOS pairs, can be matched to the page by name.

The defects that change class against R_s = 0.5 are these.

| R_s | defect | class at 0.5 | class here |
|---|---|---|---|
| 1 | short net1-net3 | uncovered | never wrong |
| 1 | short net2-net3 | covered | never wrong |
| 2 | short Y-net3, net1-net2, net1-net3 and net3-VDD | uncovered | never wrong |
| 2 | short net1-VDD, net2-net3, net2-VDD and net3-VSS | covered | never wrong |
| 2 | short Y-net1, Y-net2, net1-VSS and net2-VSS | covered | uncovered |

With R_n = 1 and R_p = 2, a short of 1 or 2 puts 19 entries exactly on the threshold at each of these values. They read 1 by the model's rule, so these counts depend on where the threshold falls, which is why only R_s = 0.5 is asserted.
