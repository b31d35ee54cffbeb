# Findings for sg13g2_buf_8

Written by `bidex qa cells.txt --ref shipped --delay-margin 10% --jobs 8` at commit 2d9722a, on a machine of 8 cores, 2026-12-22.

Resistances: 1 kOhm, 10 kOhm. Delay margin: 10 %. Patterns are written in the order A.

## Cell-aware targets

No row is uncovered at 1 kOhm.

No row is uncovered at 10 kOhm.

`build/matrix/sg13g2_buf_8.udfm` exports these rows. Each of its 0 tests, one per defect and pattern, was run again as a plain operating point with no starting state, and 0 read the stated output.

## Delay defects

11 defects with a correct static row, each at every resistance where its row is correct, were timed on 1 conditional arc at the kit index pairs (1, 1), (3, 3) and (5, 5), both output edges, and measured at the 50 % crossing. 9 move a delay by more than 10 %; each needs a two-pattern test. The largest shift of each is given with the level the output settles at.

| defect | resistance | arc | slew (ns) | load (pF) | output edge | good delay (ps) | defective delay (ps) | shift | settled level (V) |
|---|---|---|---|---|---|---|---|---|---|
| on MP1 |  | A | 1.263 | 1.44 | rise | 778.08 | 259.32 | -66.7 % | 1.200 |
| on MP0 |  | A | 1.263 | 1.44 | rise | 778.08 | 2476.99 | +218.3 % | 1.199 |
| short X-net1 | 1k | A | 0.0966 | 0.1872 | rise | 148.25 | 88.32 | -40.4 % | 0.872 |
| short X-net1 | 10k | A | 1.263 | 1.44 | fall | 680.12 | 552.09 | -18.8 % | 0.015 |
| short X-VDD | 1k | A | 1.263 | 1.44 | rise | 778.08 | 473.69 | -39.1 % | 1.200 |
| short X-VSS | 1k | A | 1.263 | 1.44 | fall | 680.12 | 398.57 | -41.4 % | 0.000 |
| short net1-VDD | 1k | A | 1.263 | 1.44 | rise | 778.08 | 3882.22 | +399.0 % | 1.133 |
| short net1-VDD | 10k | A | 1.263 | 1.44 | fall | 680.12 | 529.12 | -22.2 % | 0.000 |
| short net1-VSS | 10k | A | 1.263 | 1.44 | fall | 680.12 | 891.28 | +31.0 % | 0.000 |

## Weak drive

Each open finger of an output device leaves the device as one line with a finger fewer. The fingers of one device give the same netlist, so each device is timed once for all its fingers. The largest delay and slew shift of each are given; past the 10 % margin, the finger open is a weak-drive finding.

| fingers | quantity | arc | slew (ns) | load (pF) | output edge | good (ps) | defective (ps) | shift | finding |
|---|---|---|---|---|---|---|---|---|---|
| MN1, 8 fingers | delay | A | 1.263 | 1.44 | fall | 680.12 | 730.96 | +7.5 % | within the margin |
| MN1, 8 fingers | slew | A | 1.263 | 1.44 | fall | 547.16 | 623.00 | +13.9 % | weak drive |
| MP1, 8 fingers | delay | A | 1.263 | 1.44 | rise | 778.08 | 841.56 | +8.2 % | within the margin |
| MP1, 8 fingers | slew | A | 1.263 | 1.44 | rise | 729.04 | 831.49 | +14.1 % | weak drive |

## Arcs against the shipped tables

196 entries of 1 arc (cell_rise, rise_transition, cell_fall, fall_transition) were compared at the points of the kit's own index, the error being (bidex - kit) / kit. Their median absolute error is 5.20 %.

1 arc lies outside the 25 % bound for plain netlists, each shown by its worst entry:

| arc | table | slew (ns) | load (pF) | bidex (ns) | kit (ns) | error |
|---|---|---|---|---|---|---|
| A (unconditional) | fall_transition | 0.0966 | 0.001 | 0.01383 | 0.01899 | -27.15 % |

Every arc has its counterpart on the other side.

Errors per 2.5 % bin; bins without an entry are left out.

| error from | error to | entries |
|---|---|---|
| -27.5 % | -25 % | 2 |
| -22.5 % | -20 % | 5 |
| -20 % | -17.5 % | 3 |
| -17.5 % | -15 % | 4 |
| -15 % | -12.5 % | 5 |
| -12.5 % | -10 % | 12 |
| -10 % | -7.5 % | 31 |
| -7.5 % | -5 % | 42 |
| -5 % | -2.5 % | 63 |
| -2.5 % | 0 % | 29 |
| total | | 196 |

![Errors against the shipped tables](sg13g2_buf_8_hist.png)

## Switch-level claim

2 entries are neither good, Z nor C. Each went to ngspice like a C entry.

| defect | pattern | switch label |
|---|---|---|
| short X-net1 | 0 | X |
| short X-net1 | 1 | X |
