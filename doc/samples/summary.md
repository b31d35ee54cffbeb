# Findings summary

Written by `bidex qa cells.txt --ref shipped --delay-margin 10% --jobs 8` at commit 2d9722a, on a machine of 8 cores, 2026-12-22.

Delay margin: 10 %.

| cell | resistance | covered | uncovered | needs a pair | never wrong | marginal | state-dependent | UDFM tests agreeing | claim misses | delay defects | weak drive | arcs outside 25 % of the kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 kOhm | 3 | 0 | 2 | 1 | 0 | 0 | 0 of 0 | 0 | 3 | 0 | 0 |
| sg13g2_inv_1 | 10 kOhm | 1 | 0 | 2 | 3 | 0 | 0 | 0 of 0 | 0 | 3 | 0 | 0 |
| sg13g2_nand2_1 | 1 kOhm | 6 | 0 | 4 | 3 | 1 | 0 | 0 of 0 | 0 | 8 | 0 | 0 |
| sg13g2_nand2_1 | 10 kOhm | 2 | 0 | 4 | 7 | 0 | 0 | 0 of 0 | 0 | 8 | 0 | 0 |
| sg13g2_a22oi_1 | 1 kOhm | 15 | 3 | 8 | 4 | 14 | 0 | 6 of 6 | 0 | 18 | 0 | 2 |
| sg13g2_a22oi_1 | 10 kOhm | 4 | 0 | 8 | 18 | 4 | 0 | 6 of 6 | 0 | 18 | 0 | 2 |
| sg13g2_a221oi_1 | 1 kOhm | 19 | 2 | 10 | 9 | 16 | 0 | 5 of 5 | 0 | 29 | 0 | 1 |
| sg13g2_a221oi_1 | 10 kOhm | 5 | 0 | 10 | 25 | 12 | 0 | 5 of 5 | 0 | 29 | 0 | 1 |
| sg13g2_mux2_1 | 1 kOhm | 25 | 8 | 13 | 13 | 8 | 1 | 12 of 12 | 40 | 48 | 0 | 0 |
| sg13g2_mux2_1 | 10 kOhm | 3 | 3 | 12 | 41 | 0 | 0 | 12 of 12 | 40 | 48 | 0 | 0 |
| sg13g2_xnor2_1 | 1 kOhm | 7 | 12 | 10 | 11 | 3 | 0 | 16 of 16 | 8 | 31 | 0 | 0 |
| sg13g2_xnor2_1 | 10 kOhm | 1 | 4 | 10 | 25 | 1 | 0 | 16 of 16 | 8 | 31 | 0 | 0 |
| sg13g2_nor3_2 | 1 kOhm | 7 | 0 | 6 | 8 | 3 | 0 | 0 of 0 | 0 | 17 | 0 | 1 |
| sg13g2_nor3_2 | 10 kOhm | 3 | 0 | 6 | 12 | 0 | 0 | 0 of 0 | 0 | 17 | 0 | 1 |
| sg13g2_buf_8 | 1 kOhm | 3 | 0 | 4 | 6 | 2 | 0 | 0 of 0 | 2 | 9 | 2 | 1 |
| sg13g2_buf_8 | 10 kOhm | 2 | 0 | 4 | 7 | 0 | 0 | 0 of 0 | 2 | 9 | 2 | 1 |
