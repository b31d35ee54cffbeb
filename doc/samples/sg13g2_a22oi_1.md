# Findings for sg13g2_a22oi_1

Written by `bidex qa cells.txt --ref shipped --delay-margin 10% --jobs 8` at commit 2d9722a, on a machine of 8 cores, 2026-12-22.

Resistances: 1 kOhm, 10 kOhm. Delay margin: 10 %. Patterns are written in the order A1 A2 B1 B2.

## Cell-aware targets

Uncovered rows at 1 kOhm, patterns as A1 A2 B1 B2:

| defects | row | faulty output |
|---|---|---|
| short net1-net2 | {0101, 1010} | 0101: Y=0, 1010: Y=0 |
| short net1-net3 | {0011, 0110, 1010} | 0011: Y=1, 0110: Y=0, 1010: Y=0 |
| short net3-VDD | {1100} | 1100: Y=1 |

No row is uncovered at 10 kOhm.

`build/matrix/sg13g2_a22oi_1.udfm` exports these rows. Each of its 6 tests, one per defect and pattern, was run again as a plain operating point with no starting state, and 6 read the stated output.

## Delay defects

18 defects with a correct static row, each at every resistance where its row is correct, were timed on 12 conditional arcs at the kit index pairs (1, 1), (3, 3) and (5, 5), both output edges, and measured at the 50 % crossing. 18 move a delay by more than 10 %; each needs a two-pattern test. The largest shift of each is given with the level the output settles at.

| defect | resistance | arc | slew (ns) | load (pF) | output edge | good delay (ps) | defective delay (ps) | shift | settled level (V) |
|---|---|---|---|---|---|---|---|---|---|
| on MP1 |  | B2_when_nA1.nA2.B1 | 0.0966 | 0.0234 | fall | 155.69 | 466.79 | +199.8 % | 0.512 |
| on MP3 |  | B2_when_nA1.nA2.B1 | 0.0966 | 0.0234 | fall | 155.69 | 462.44 | +197.0 % | 0.512 |
| on MP2 |  | A1_when_A2.nB1.nB2 | 0.3294 | 0.0648 | fall | 436.61 | 1184.48 | +171.3 % | 0.475 |
| on MP0 |  | A2_when_A1.nB1.nB2 | 0.3294 | 0.0648 | fall | 433.36 | 1176.70 | +171.5 % | 0.475 |
| short Y-net1 | 10k | B2_when_nA1.A2.B1 | 1.263 | 0.18 | fall | 1263.27 | 262.76 | -79.2 % | 0.000 |
| short Y-net2 | 10k | B2_when_nA1.A2.B1 | 1.263 | 0.18 | fall | 1263.27 | 219.01 | -82.7 % | 0.000 |
| short Y-net3 | 10k | B2_when_nA1.nA2.B1 | 1.263 | 0.18 | rise | 1286.66 | 443.99 | -65.5 % | 1.200 |
| short Y-VDD | 10k | B2_when_nA1.A2.B1 | 1.263 | 0.18 | rise | 1530.26 | 327.06 | -78.6 % | 1.200 |
| short Y-VSS | 10k | B2_when_nA1.A2.B1 | 1.263 | 0.18 | fall | 1263.27 | 104.83 | -91.7 % | 0.000 |
| short net1-net2 | 10k | B1_when_nA1.A2.B2 | 1.263 | 0.18 | fall | 1226.73 | 825.33 | -32.7 % | 0.000 |
| short net1-net3 | 10k | A2_when_A1.B1.nB2 | 1.263 | 0.18 | rise | 1494.73 | 2503.73 | +67.5 % | 1.018 |
| short net1-VDD | 10k | A1_when_A2.nB1.B2 | 1.263 | 0.18 | rise | 1495.90 | 676.07 | -54.8 % | 1.200 |
| short net1-VSS | 10k | A2_when_A1.nB1.B2 | 1.263 | 0.18 | fall | 1244.62 | 739.39 | -40.6 % | 0.000 |
| short net2-net3 | 10k | A1_when_A2.nB1.B2 | 1.263 | 0.18 | rise | 1495.90 | 2497.16 | +66.9 % | 1.018 |
| short net2-VDD | 10k | B2_when_A1.nA2.B1 | 0.0966 | 0.0234 | rise | 209.07 | 97.51 | -53.4 % | 1.200 |
| short net2-VSS | 10k | B1_when_A1.nA2.B2 | 1.263 | 0.18 | fall | 1229.03 | 714.74 | -41.8 % | 0.000 |
| short net3-VDD | 10k | A1_when_A2.nB1.nB2 | 1.263 | 0.18 | rise | 1302.38 | 822.84 | -36.8 % | 1.200 |
| short net3-VSS | 10k | A2_when_A1.nB1.B2 | 1.263 | 0.18 | rise | 1506.15 | 2669.91 | +77.3 % | 0.999 |

## Weak drive

No finger open of sg13g2_a22oi_1 is timed; the plan times them for sg13g2_buf_8.

## Arcs against the shipped tables

1960 entries of 10 arcs (cell_rise, rise_transition, cell_fall, fall_transition) were compared at the points of the kit's own index, the error being (bidex - kit) / kit. Their median absolute error is 2.77 %.

2 arcs lie outside the 25 % bound for plain netlists, each shown by its worst entry:

| arc | table | slew (ns) | load (pF) | bidex (ns) | kit (ns) | error |
|---|---|---|---|---|---|---|
| A1 (unconditional) | cell_rise | 2.5074 | 0.001 | 0.2631 | 0.1943 | +35.39 % |
| A2 (unconditional) | rise_transition | 0.0186 | 0.001 | 0.05374 | 0.04151 | +29.46 % |

These arcs are on one side only and were not compared:

- A1_when_A2.nB1.nB2, bidex only
- A1_when_A2.nB1.B2, bidex only
- A2_when_A1.nB1.nB2, bidex only
- A2_when_A1.nB1.B2, bidex only
- B1_when_nA1.nA2.B2, bidex only
- B2_when_nA1.nA2.B1, bidex only

Errors per 2.5 % bin; bins without an entry are left out.

| error from | error to | entries |
|---|---|---|
| -15 % | -12.5 % | 29 |
| -12.5 % | -10 % | 32 |
| -10 % | -7.5 % | 151 |
| -7.5 % | -5 % | 250 |
| -5 % | -2.5 % | 337 |
| -2.5 % | 0 % | 654 |
| 0 % | 2.5 % | 285 |
| 2.5 % | 5 % | 72 |
| 5 % | 7.5 % | 54 |
| 7.5 % | 10 % | 57 |
| 10 % | 12.5 % | 12 |
| 12.5 % | 15 % | 7 |
| 15 % | 17.5 % | 5 |
| 17.5 % | 20 % | 4 |
| 20 % | 22.5 % | 4 |
| 25 % | 27.5 % | 2 |
| 27.5 % | 30 % | 2 |
| 30 % | 32.5 % | 2 |
| 35 % | 37.5 % | 1 |
| total | | 1960 |

![Errors against the shipped tables](sg13g2_a22oi_1_hist.png)

## Switch-level claim

Every switch-level entry of the cell is good, Z or C.
