# Defect detection matrix

We build the per-library half of cell-aware test ("Cell-aware test", section "The template", lines L3 to L6) from the kit CDL and SPICE netlists. `bidex matrix CELL` prints the switch-level table, the rows resolved by ngspice at each short resistance, the merged rows, the pin faults that cover them and the class of every defect.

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

## Cell-aware fault model

`bidex matrix` also writes `build/matrix/CELL.udfm` in the user-defined fault model style that ATPG tools read. Each uncovered row at each resistance becomes one `Fault`, named by the defects merged into it and the resistance, and each pattern of the row becomes one `Test` whose `Conditions` set the inputs and whose `StaticFault` gives the faulty output value.

`bidex qa` reads every exported file back and runs each test again for each defect that the fault stands for. The second run is a plain operating point of the defective cell with the inputs at the stated values, with no `.nodeset`, in a deck of its own (`spice/udfm_check.sp`). An uncovered row holds no state-dependent entry, so both starting states of the matrix deck agree and a plain operating point must find the same value. A test whose output reads otherwise fails the command.

## Findings

`bidex qa CELLS.txt --ref shipped [--delay-margin 10%]` runs the matrix and the defect timing of every listed cell and writes `build/qa/CELL.md` and `build/qa/summary.md`. It compares the cell models of the library run, so `bidex library` must have run on the same cells first. Each findings file names its run and gives the resistances and the margin at the top, then every section of the plan in this order, even when a section is empty.

| section | holds |
|---|---|
| cell-aware targets | uncovered rows per resistance with their patterns and faulty outputs, and the re-simulation of the UDFM file |
| delay defects | defects with a correct static row whose delay moves past the margin, with the arc, point, resistance, good and defective delay, shift and settled level |
| weak drive | finger opens of the output devices, with their delay and slew shift |
| arcs against the shipped tables | every arc's delay and slew at the kit's own points against the shipped tables, the arcs outside the 25 % plain-netlist bound with their worst entry, arcs found on one side only, and a histogram of all errors as text and as `build/qa/CELL_hist.png` |
| switch-level claim | every entry that is neither good, Z nor C, with its defect and pattern |

## Defect timing

A defect whose static row is correct can still slow the cell, and cell-aware test alone does not see it. `bidex qa` times every defect at each resistance where its class is "never wrong", and every finger open of sg13g2_buf_8, through the cell's conditional arcs at three screening points, the kit index pairs (1, 1), (3, 3) and (5, 5), both output edges.

- The deck (`spice/defect_arcs.sp`) holds the defective cell as a subcircuit and runs every arc, point and edge with `alter`, so the models load once per defect. The good cell runs through the same deck first.
- A defective output often settles short of the rail. With the A1 PMOS of sg13g2_a22oi_1 stuck on (`on MP0`), Y stops at 0.474 V after A2 rises with A1 = 1 and B1 = B2 = 0. Defective runs are therefore measured at the 50 % crossing only, and the level the output settles at is reported beside the delay.
- A good run stops 10 ns after its input ramp and must reach 98 % of the swing. A defective run stops four times the good run's 98 % time after the input crossing. A defective output that has not crossed 50 % by then is a static detection that the DC run missed, and the command stops naming the defect.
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
