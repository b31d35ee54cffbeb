Written by `bidex library cells.txt --corner typ --constraints whole --jobs 4` at commit fd7c6c9, on a machine of 8 cores, 2026-12-22.

## Held-out points

| cell | arc | held-out points | worst error | at | bound | result | near ties |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 34 | +5.51 % (+1.29 ps) | transition rise, 0.0381 ns, 0.00375 pF | 2.00 ps | pass |  |
| sg13g2_inv_1 | A (unconditional) | 34 | +5.51 % (+1.29 ps) | transition rise, 0.0381 ns, 0.00375 pF | 2.00 ps | pass |  |
| sg13g2_nand2_1 | A_when_B | 34 | +5.89 % (+1.36 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_nand2_1 | B_when_A | 34 | +5.62 % (+1.22 ps) | transition rise, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_nand2_1 | A (unconditional) | 34 | +5.89 % (+1.36 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_nand2_1 | B (unconditional) | 34 | +5.62 % (+1.22 ps) | transition rise, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | A1_when_A2.nB1.nB2 | 32 | +1.52 % (+0.55 ps) | transition rise, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | A1_when_A2.nB1.B2 | 32 | +1.45 % (+0.79 ps) | transition rise, 0.1353 ns, 0.0015 pF | 2.72 ps | pass |  |
| sg13g2_a22oi_1 | A1_when_A2.B1.nB2 | 32 | +1.38 % (+0.57 ps) | transition rise, 0.0771 ns, 0.0015 pF | 2.08 ps | pass |  |
| sg13g2_a22oi_1 | A2_when_A1.nB1.nB2 | 32 | +1.35 % (+0.57 ps) | transition rise, 0.0771 ns, 0.0015 pF | 2.11 ps | pass |  |
| sg13g2_a22oi_1 | A2_when_A1.nB1.B2 | 32 | +0.66 % (+0.34 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.58 ps | pass |  |
| sg13g2_a22oi_1 | A2_when_A1.B1.nB2 | 32 | +0.85 % (+0.34 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | B1_when_nA1.nA2.B2 | 32 | +2.97 % (+1.05 ps) | transition rise, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | B1_when_nA1.A2.B2 | 32 | +1.63 % (+0.42 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | B1_when_A1.nA2.B2 | 32 | +1.14 % (+0.42 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | B2_when_nA1.nA2.B1 | 32 | +4.90 % (+1.45 ps) | transition rise, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | B2_when_nA1.A2.B1 | 32 | +4.93 % (+1.29 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | B2_when_A1.nA2.B1 | 32 | +3.48 % (+1.27 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a22oi_1 | A1 (unconditional) | 32 | +1.22 % (+0.53 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.17 ps | pass |  |
| sg13g2_a22oi_1 | A2 (unconditional) | 32 | +0.80 % (+0.34 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.11 ps | pass |  |
| sg13g2_a22oi_1 | B1 (unconditional) | 32 | +1.14 % (+0.42 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass | 5 points, delay 0.270 % short of the slowest |
| sg13g2_a22oi_1 | B2 (unconditional) | 32 | +3.48 % (+1.27 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass | 4 points, delay 0.075 % short of the slowest |
| sg13g2_a221oi_1 | A1_when_A2.nB1.nB2.nC1 | 34 | +1.17 % (+0.57 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.42 ps | pass |  |
| sg13g2_a221oi_1 | A1_when_A2.nB1.B2.nC1 | 34 | +1.16 % (+0.54 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.33 ps | pass |  |
| sg13g2_a221oi_1 | A1_when_A2.B1.nB2.nC1 | 34 | +0.90 % (+0.54 ps) | transition fall, 0.0771 ns, 0.0015 pF | 3.00 ps | pass |  |
| sg13g2_a221oi_1 | A2_when_A1.nB1.nB2.nC1 | 34 | +1.36 % (+0.72 ps) | transition fall, 0.1353 ns, 0.0015 pF | 2.65 ps | pass |  |
| sg13g2_a221oi_1 | A2_when_A1.nB1.B2.nC1 | 34 | +0.76 % (+0.35 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.30 ps | pass |  |
| sg13g2_a221oi_1 | A2_when_A1.B1.nB2.nC1 | 34 | +1.19 % (+0.77 ps) | transition fall, 0.1353 ns, 0.0015 pF | 3.23 ps | pass |  |
| sg13g2_a221oi_1 | B1_when_nA1.nA2.B2.nC1 | 34 | +1.47 % (+0.52 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | B1_when_nA1.A2.B2.nC1 | 34 | +1.33 % (+0.51 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | B1_when_A1.nA2.B2.nC1 | 34 | +0.94 % (+0.44 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.35 ps | pass |  |
| sg13g2_a221oi_1 | B2_when_nA1.nA2.B1.nC1 | 34 | +0.96 % (+0.35 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | B2_when_nA1.A2.B1.nC1 | 34 | +0.98 % (+0.36 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | B2_when_A1.nA2.B1.nC1 | 34 | +0.71 % (+0.35 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.42 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_nA1.nA2.nB1.nB2 | 34 | +3.75 % (+1.45 ps) | transition rise, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_nA1.nA2.nB1.B2 | 34 | +5.72 % (+1.20 ps) | transition fall, 0.0381 ns, 0.00375 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_nA1.nA2.B1.nB2 | 34 | +6.97 % (+1.31 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_nA1.A2.nB1.nB2 | 34 | +5.66 % (+1.19 ps) | transition fall, 0.0381 ns, 0.00375 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_nA1.A2.nB1.B2 | 34 | +5.65 % (+1.18 ps) | transition fall, 0.0381 ns, 0.00375 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_nA1.A2.B1.nB2 | 34 | +6.84 % (+1.29 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_A1.nA2.nB1.nB2 | 34 | +6.88 % (+1.30 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_A1.nA2.nB1.B2 | 34 | +6.84 % (+1.29 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | C1_when_A1.nA2.B1.nB2 | 34 | +4.15 % (+1.20 ps) | transition fall, 0.0381 ns, 0.0025 pF | 2.00 ps | pass |  |
| sg13g2_a221oi_1 | A1 (unconditional) | 34 | +1.17 % (+0.57 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.42 ps | pass |  |
| sg13g2_a221oi_1 | A2 (unconditional) | 34 | +1.36 % (+0.72 ps) | transition fall, 0.1353 ns, 0.0015 pF | 2.65 ps | pass |  |
| sg13g2_a221oi_1 | B1 (unconditional) | 34 | +0.94 % (+0.44 ps) | transition fall, 0.0381 ns, 0.0015 pF | 2.35 ps | pass |  |
| sg13g2_a221oi_1 | B2 (unconditional) | 34 | +0.71 % (+0.35 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.42 ps | pass |  |
| sg13g2_a221oi_1 | C1 (unconditional) | 34 | +4.15 % (+1.20 ps) | transition fall, 0.0381 ns, 0.0025 pF | 2.00 ps | pass |  |
| sg13g2_mux2_1 | A0_when_nA1.nS | 26 | -1.54 % (-0.61 ps) | transition fall, 0.2517 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_mux2_1 | A0_when_A1.nS | 26 | -2.01 % (-0.94 ps) | transition rise, 0.4851 ns, 0.002 pF | 2.35 ps | pass |  |
| sg13g2_mux2_1 | A1_when_nA0.S | 26 | -1.55 % (-0.61 ps) | transition fall, 0.2517 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_mux2_1 | A1_when_A0.S | 26 | -2.00 % (-0.94 ps) | transition rise, 0.4851 ns, 0.002 pF | 2.34 ps | pass |  |
| sg13g2_mux2_1 | S_when_nA0.A1 | 26 | -1.65 % (-0.71 ps) | transition rise, 0.9519 ns, 0.002 pF | 2.15 ps | pass |  |
| sg13g2_mux2_1 | S_when_A0.nA1 | 26 | -0.56 % (-0.14 ps) | transition fall, 0.0576 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_mux2_1 | A0 (unconditional) | 26 | -12.22 % (-13.21 ps) | transition fall, 1.8852 ns, 0.009 pF | 5.41 ps | miss | 6 points, delay 0.478 % short of the slowest |
| sg13g2_mux2_1 | A1 (unconditional) | 26 | -12.21 % (-13.20 ps) | transition fall, 1.8852 ns, 0.009 pF | 5.41 ps | miss | 6 points, delay 0.491 % short of the slowest |
| sg13g2_mux2_1 | S (unconditional, positive_unate) | 26 | -1.65 % (-0.71 ps) | transition rise, 0.9519 ns, 0.002 pF | 2.15 ps | pass |  |
| sg13g2_mux2_1 | S (unconditional, negative_unate) | 26 | -0.56 % (-0.14 ps) | transition fall, 0.0576 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_xnor2_1 | A_when_nB | 30 | +0.98 % (+0.33 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_xnor2_1 | A_when_B | 30 | -1.29 % (-0.61 ps) | transition rise, 0.9519 ns, 0.0015 pF | 2.38 ps | pass |  |
| sg13g2_xnor2_1 | B_when_nA | 30 | +1.53 % (+0.41 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_xnor2_1 | B_when_A | 30 | -0.94 % (-0.37 ps) | transition rise, 0.4851 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_xnor2_1 | A (unconditional, positive_unate) | 30 | -1.29 % (-0.61 ps) | transition rise, 0.9519 ns, 0.0015 pF | 2.38 ps | pass |  |
| sg13g2_xnor2_1 | A (unconditional, negative_unate) | 30 | +0.98 % (+0.33 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_xnor2_1 | B (unconditional, positive_unate) | 30 | -0.94 % (-0.37 ps) | transition rise, 0.4851 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_xnor2_1 | B (unconditional, negative_unate) | 30 | +1.53 % (+0.41 ps) | transition fall, 0.0771 ns, 0.0015 pF | 2.00 ps | pass |  |
| sg13g2_nor3_2 | A_when_nB.nC | 34 | +5.42 % (+1.15 ps) | transition fall, 0.0381 ns, 0.00475 pF | 2.00 ps | pass |  |
| sg13g2_nor3_2 | B_when_nA.nC | 34 | +6.06 % (+1.13 ps) | transition fall, 0.0381 ns, 0.00475 pF | 2.00 ps | pass |  |
| sg13g2_nor3_2 | C_when_nA.nB | 34 | +6.17 % (+1.18 ps) | transition fall, 0.0381 ns, 0.0075 pF | 2.00 ps | pass |  |
| sg13g2_nor3_2 | A (unconditional) | 34 | +5.42 % (+1.15 ps) | transition fall, 0.0381 ns, 0.00475 pF | 2.00 ps | pass |  |
| sg13g2_nor3_2 | B (unconditional) | 34 | +6.06 % (+1.13 ps) | transition fall, 0.0381 ns, 0.00475 pF | 2.00 ps | pass |  |
| sg13g2_nor3_2 | C (unconditional) | 34 | +6.17 % (+1.18 ps) | transition fall, 0.0381 ns, 0.0075 pF | 2.00 ps | pass |  |
| sg13g2_buf_8 | A | 26 | -2.27 % (-0.81 ps) | transition rise, 0.4851 ns, 0.0125 pF | 2.00 ps | pass |  |
| sg13g2_buf_8 | A (unconditional) | 26 | -2.27 % (-0.81 ps) | transition rise, 0.4851 ns, 0.0125 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | CLK-Q.rising_edge | 26 | +0.62 % (+0.19 ps) | transition rise, 1.8852 ns, 0.0045 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK0.D0 | 26 | +0.32 % (+0.12 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK0.D1 | 26 | +0.32 % (+0.12 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK1.D0 | 26 | +0.23 % (+0.08 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK1.D1 | 26 | +0.23 % (+0.08 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear | 26 | +7.11 % (+1.24 ps) | transition fall, 0.2517 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | CLK-Q_N.rising_edge | 26 | -0.84 % (-0.31 ps) | transition fall, 0.2517 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK0.D0 | 26 | -0.73 % (-0.30 ps) | transition rise, 0.0576 ns, 0.002 pF | 2.05 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK0.D1 | 26 | -0.73 % (-0.30 ps) | transition rise, 0.0576 ns, 0.002 pF | 2.05 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK1.D0 | 26 | -0.64 % (-0.21 ps) | transition rise, 1.8852 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK1.D1 | 26 | -0.64 % (-0.21 ps) | transition rise, 1.8852 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset | 26 | -13.78 % (-5.66 ps) | transition rise, 0.0576 ns, 0.002 pF | 2.05 ps | miss |  |
| sg13g2_dlhq_1 | D-Q.combinational.GATE1 | 26 | +0.40 % (+0.11 ps) | transition rise, 1.8852 ns, 0.0045 pF | 2.00 ps | pass |  |
| sg13g2_dlhq_1 | GATE-Q.rising_edge | 26 | +0.43 % (+0.13 ps) | transition rise, 1.8852 ns, 0.0045 pF | 2.00 ps | pass |  |

## Points added

| cell | slews added (ns) | loads added (pF) |
|---|---|---|
| sg13g2_inv_1 | 0.0576 | 0.002, 0.0045, 0.009 |
| sg13g2_nand2_1 | 0.0576 | 0.002, 0.0045, 0.009 |
| sg13g2_a22oi_1 | 0.0576 | 0.002, 0.0045 |
| sg13g2_a221oi_1 | 0.0576 | 0.002, 0.0045, 0.009 |
| sg13g2_mux2_1 | none | none |
| sg13g2_xnor2_1 | 0.0576 | 0.002 |
| sg13g2_nor3_2 | 0.0576 | 0.0035, 0.009, 0.018 |
| sg13g2_buf_8 | none | none |
| sg13g2_dfrbp_1 | none | none |
| sg13g2_dlhq_1 | none | none |

## Left out of the library

| pending key | error | reason |
|---|---|---|
| arc:sg13g2_mux2_1/typ/A0-X/unconditional | -12.2 % | held-out -12.2 % (-13.2 ps, bound 5.4 ps) at transition fall at 1.8852 ns, 0.009 pF |
| arc:sg13g2_mux2_1/typ/A1-X/unconditional | -12.2 % | held-out -12.2 % (-13.2 ps, bound 5.4 ps) at transition fall at 1.8852 ns, 0.009 pF |
| arc:sg13g2_dfrbp_1/typ/RESET_B-Q_N/preset | -13.8 % | held-out -13.8 % (-5.7 ps, bound 2.1 ps) at transition rise at 0.0576 ns, 0.002 pF |

## Pin capacitance

| cell | pin | whole run rise (fF) | whole run fall (fF) | ramp rise (fF) | ramp fall (fF) | kit rise (fF) | kit fall (fF) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 3.749 | 3.749 | 3.601 | 3.451 | 2.919 | 2.816 |
| sg13g2_nand2_1 | A | 3.749 | 3.749 | 3.127 | 3.402 | 2.928 | 2.844 |
| sg13g2_nand2_1 | B | 3.693 | 3.618 | 3.364 | 3.253 | 3.096 | 2.860 |
| sg13g2_a22oi_1 | A1 | 3.598 | 3.673 | 2.933 | 3.202 | 3.081 | 3.127 |
| sg13g2_a22oi_1 | A2 | 3.542 | 3.550 | 3.258 | 3.176 | 3.147 | 3.044 |
| sg13g2_a22oi_1 | B1 | 3.694 | 3.623 | 3.329 | 2.826 | 3.175 | 2.901 |
| sg13g2_a22oi_1 | B2 | 3.749 | 3.749 | 3.059 | 2.889 | 3.079 | 2.952 |
| sg13g2_a221oi_1 | A1 | 3.577 | 3.664 | 2.901 | 3.197 | 2.941 | 2.992 |
| sg13g2_a221oi_1 | A2 | 3.522 | 3.542 | 3.225 | 3.192 | 3.051 | 2.954 |
| sg13g2_a221oi_1 | B1 | 3.597 | 3.673 | 2.969 | 3.029 | 2.916 | 2.933 |
| sg13g2_a221oi_1 | B2 | 3.542 | 3.550 | 3.277 | 3.021 | 3.085 | 2.956 |
| sg13g2_a221oi_1 | C1 | 3.749 | 3.749 | 3.464 | 2.707 | 2.933 | 2.778 |
| sg13g2_mux2_1 | A0 | 3.524 | 3.524 | 3.507 | 3.431 | 2.823 | 2.738 |
| sg13g2_mux2_1 | A1 | 3.524 | 3.524 | 3.507 | 3.431 | 2.927 | 2.842 |
| sg13g2_mux2_1 | S | 5.781 | 5.778 | 5.430 | 5.428 | 5.097 | 5.004 |
| sg13g2_xnor2_1 | A | 5.792 | 5.755 | 5.671 | 5.576 | 5.655 | 5.589 |
| sg13g2_xnor2_1 | B | 5.070 | 5.017 | 4.930 | 4.807 | 5.110 | 5.067 |
| sg13g2_nor3_2 | A | 6.427 | 6.585 | 5.927 | 5.869 | 5.694 | 5.825 |
| sg13g2_nor3_2 | B | 6.457 | 6.601 | 6.054 | 5.446 | 5.750 | 5.753 |
| sg13g2_nor3_2 | C | 6.719 | 6.720 | 6.429 | 4.836 | 5.743 | 5.401 |
| sg13g2_buf_8 | A | 9.690 | 9.690 | 9.674 | 9.661 | 8.709 | 8.423 |
| sg13g2_dfrbp_1 | CLK | 3.748 | 3.749 | 3.745 | 3.743 | 2.970 | 2.536 |
| sg13g2_dfrbp_1 | D | 1.720 | 1.720 | 1.679 | 1.685 | 1.417 | 1.682 |
| sg13g2_dfrbp_1 | RESET_B | 3.762 | 3.818 | 3.757 | 3.813 | 5.215 | 5.075 |
| sg13g2_dlhq_1 | D | 2.798 | 2.798 | 2.796 | 2.794 | 2.312 | 2.253 |
| sg13g2_dlhq_1 | GATE | 3.224 | 3.224 | 3.221 | 3.219 | 2.581 | 1.688 |

## Constraints against the kit

| cell | pin | timing type | edge | constrained slew (ns) | related slew (ns) | bidex (ns) | kit (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 0.0186 | 0.1211 | 0.1125 | +8.6 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 0.51636 | 0.0469 | 0.0402 | +6.7 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 1.263 | 0.0059 | 0.0016 | +4.3 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 2.5074 | -0.0361 | -0.0369 | +0.8 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 0.0186 | 0.2832 | 0.2718 | +11.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 0.51636 | 0.1943 | 0.1859 | +8.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 1.263 | 0.1465 | 0.1406 | +5.8 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 2.5074 | 0.1006 | 0.0984 | +2.2 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 0.0186 | 0.4209 | 0.3919 | +29.0 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 0.51636 | 0.3154 | 0.2999 | +15.5 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 1.263 | 0.2578 | 0.2482 | +9.6 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 2.5074 | 0.2070 | 0.1993 | +7.8 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 0.0186 | 0.5654 | 0.5146 | +50.9 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 0.51636 | 0.4453 | 0.4129 | +32.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 1.263 | 0.3789 | 0.3572 | +21.7 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 2.5074 | 0.3223 | 0.3070 | +15.3 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 0.0186 | 0.1201 | 0.1149 | +5.2 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 0.51636 | -0.0068 | -0.0122 | +5.4 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 1.263 | -0.0859 | -0.0910 | +5.1 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 2.5074 | -0.1670 | -0.1692 | +2.2 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 0.0186 | 0.2979 | 0.2943 | +3.6 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 0.51636 | 0.1729 | 0.1706 | +2.2 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 1.263 | 0.0908 | 0.0882 | +2.6 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 2.5074 | 0.0059 | 0.0076 | -1.8 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 0.0186 | 0.4531 | 0.4433 | +9.8 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 0.51636 | 0.3301 | 0.3261 | +3.9 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 1.263 | 0.2490 | 0.2456 | +3.5 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 2.5074 | 0.1641 | 0.1626 | +1.5 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 0.0186 | 0.6250 | 0.6063 | +18.7 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 0.51636 | 0.4980 | 0.4899 | +8.1 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 1.263 | 0.4219 | 0.4166 | +5.3 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 2.5074 | 0.3398 | 0.3365 | +3.4 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 0.0186 | -0.0342 | -0.0562 | +22.1 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 0.51636 | 0.0010 | -0.0027 | +3.7 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 1.263 | 0.0312 | 0.0267 | +4.5 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 2.5074 | 0.0664 | 0.0639 | +2.5 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 0.0186 | -0.1553 | -0.1894 | +34.2 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 0.51636 | -0.1289 | -0.1375 | +8.6 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 1.263 | -0.0996 | -0.1039 | +4.3 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 2.5074 | -0.0645 | -0.0654 | +0.9 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 0.0186 | -0.2178 | -0.2710 | +53.3 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 0.51636 | -0.2217 | -0.2317 | +10.1 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 1.263 | -0.1953 | -0.1997 | +4.4 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 2.5074 | -0.1611 | -0.1597 | -1.4 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 0.0186 | -0.2637 | -0.3392 | +75.5 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 0.51636 | -0.3105 | -0.3250 | +14.4 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 1.263 | -0.2930 | -0.2979 | +4.9 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 2.5074 | -0.2617 | -0.2568 | -4.9 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 0.0186 | -0.0176 | -0.0318 | +14.2 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 0.51636 | 0.0781 | 0.0696 | +8.5 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 1.263 | 0.1426 | 0.1347 | +7.8 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 2.5074 | 0.2129 | 0.2096 | +3.2 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 0.0186 | -0.1582 | -0.1894 | +31.2 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 0.51636 | -0.0781 | -0.0942 | +16.1 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 1.263 | -0.0156 | -0.0253 | +9.6 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 2.5074 | 0.0557 | 0.0501 | +5.6 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 0.0186 | -0.2363 | -0.3019 | +65.6 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 0.51636 | -0.1992 | -0.2265 | +27.3 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 1.263 | -0.1465 | -0.1619 | +15.4 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 2.5074 | -0.0801 | -0.0891 | +9.0 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 0.0186 | -0.3096 | -0.4147 | +105.1 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 0.51636 | -0.3252 | -0.3635 | +38.3 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 1.263 | -0.2900 | -0.3149 | +24.8 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 2.5074 | -0.2324 | -0.2420 | +9.6 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 0.0186 | 0.1299 | 0.1198 | +10.1 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 0.51636 | 0.0566 | 0.0502 | +6.5 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 1.263 | 0.0156 | 0.0119 | +3.8 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 2.5074 | -0.0264 | -0.0289 | +2.5 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 0.0186 | 0.2832 | 0.2718 | +11.4 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 0.51636 | 0.2002 | 0.1910 | +9.2 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 1.263 | 0.1562 | 0.1485 | +7.7 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 2.5074 | 0.1123 | 0.1094 | +2.9 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 0.0186 | 0.4297 | 0.4073 | +22.3 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 0.51636 | 0.3340 | 0.3157 | +18.3 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 1.263 | 0.2832 | 0.2698 | +13.4 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 2.5074 | 0.2354 | 0.2275 | +7.8 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 0.0186 | 0.6084 | 0.5658 | +42.6 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 0.51636 | 0.5020 | 0.4707 | +31.3 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 1.263 | 0.4443 | 0.4222 | +22.1 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 2.5074 | 0.3926 | 0.3748 | +17.7 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 0.0186 | -0.1016 | -0.1027 | +1.1 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 0.51636 | -0.0420 | -0.0402 | -1.8 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 1.263 | -0.0068 | -0.0041 | -2.7 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 2.5074 | 0.0312 | 0.0343 | -3.0 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 0.0186 | -0.2500 | -0.2518 | +1.8 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 0.51636 | -0.1816 | -0.1783 | -3.4 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 1.263 | -0.1455 | -0.1406 | -4.9 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 2.5074 | -0.1074 | -0.1011 | -6.3 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 0.0186 | -0.3818 | -0.3790 | -2.8 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 0.51636 | -0.3076 | -0.2999 | -7.7 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 1.263 | -0.2686 | -0.2590 | -9.5 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 2.5074 | -0.2285 | -0.2191 | -9.5 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 0.0186 | -0.5391 | -0.5281 | -11.0 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 0.51636 | -0.4639 | -0.4487 | -15.2 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 1.263 | -0.4229 | -0.4053 | -17.6 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 2.5074 | -0.3818 | -0.3630 | -18.8 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 0.0186 |  | 0.1091 | 0.1118 | -2.7 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 0.0186 |  | 0.1335 | 0.1311 | +2.5 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 0.0186 |  | 0.0964 | 0.1118 | -15.4 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 0.0186 | 0.0938 | 0.1027 | -8.9 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 0.51636 | 0.0986 | 0.0876 | +11.0 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 1.263 | 0.1553 | 0.1019 | +53.4 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 2.5074 | 0.2568 | 0.1384 | +118.4 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 0.0186 | 0.2070 | 0.2144 | -7.4 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 0.51636 | 0.1885 | 0.1910 | -2.5 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 1.263 | 0.2139 | 0.1931 | +20.8 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 2.5074 | 0.2676 | 0.2111 | +56.5 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 0.0186 | 0.2852 | 0.2916 | -6.5 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 0.51636 | 0.2539 | 0.2606 | -6.7 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 1.263 | 0.2637 | 0.2563 | +7.3 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 2.5074 | 0.2959 | 0.2614 | +34.5 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 0.0186 | 0.3711 | 0.3742 | -3.2 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 0.51636 | 0.3281 | 0.3360 | -7.9 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 1.263 | 0.3262 | 0.3262 | +0.0 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 2.5074 | 0.3418 | 0.3247 | +17.1 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 0.0186 | 0.0410 | 0.0465 | -5.4 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 0.51636 | -0.0742 | -0.0721 | -2.1 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 1.263 | -0.1416 | -0.1399 | -1.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 2.5074 | -0.2090 | -0.2150 | +6.1 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 0.0186 | 0.1475 | 0.1545 | -7.0 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 0.51636 | 0.0264 | 0.0331 | -6.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 1.263 | -0.0459 | -0.0403 | -5.6 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 2.5074 | -0.1191 | -0.1161 | -3.1 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 0.0186 | 0.2109 | 0.2196 | -8.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 0.51636 | 0.0840 | 0.0928 | -8.8 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 1.263 | 0.0078 | 0.0162 | -8.4 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 2.5074 | -0.0684 | -0.0634 | -4.9 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 0.0186 | 0.2715 | 0.2852 | -13.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 0.51636 | 0.1387 | 0.1490 | -10.4 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 1.263 | 0.0586 | 0.0691 | -10.5 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 2.5074 | -0.0225 | -0.0118 | -10.7 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 0.0186 | -0.0879 | -0.0954 | +7.5 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 0.51636 | -0.0547 | -0.0626 | +8.0 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 1.263 | -0.0342 | -0.0427 | +8.5 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 2.5074 | -0.0107 | -0.0197 | +9.0 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 0.0186 | -0.2021 | -0.2094 | +7.3 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 0.51636 | -0.1650 | -0.1732 | +8.1 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 1.263 | -0.1465 | -0.1538 | +7.3 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 2.5074 | -0.1230 | -0.1286 | +5.6 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 0.0186 | -0.2813 | -0.2865 | +5.2 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 0.51636 | -0.2383 | -0.2449 | +6.6 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 1.263 | -0.2188 | -0.2267 | +7.9 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 2.5074 | -0.1963 | -0.2021 | +5.8 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 0.0186 | -0.3672 | -0.3688 | +1.7 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 0.51636 | -0.3174 | -0.3222 | +4.8 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 1.263 | -0.2969 | -0.3007 | +3.9 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 2.5074 | -0.2744 | -0.2774 | +3.0 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 0.0186 | -0.0332 | -0.0367 | +3.5 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 0.51636 | 0.0820 | 0.0796 | +2.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 1.263 | 0.1533 | 0.1502 | +3.2 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 2.5074 | 0.2285 | 0.2285 | -0.0 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 0.0186 | -0.1416 | -0.1470 | +5.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 0.51636 | -0.0205 | -0.0255 | +5.0 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 1.263 | 0.0527 | 0.0482 | +4.6 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 2.5074 | 0.1289 | 0.1271 | +1.9 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 0.0186 | -0.2051 | -0.2119 | +6.8 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 0.51636 | -0.0791 | -0.0849 | +5.8 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 1.263 | -0.0029 | -0.0081 | +5.2 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 2.5074 | 0.0762 | 0.0719 | +4.3 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 0.0186 | -0.2656 | -0.2744 | +8.8 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 0.51636 | -0.1338 | -0.1435 | +9.8 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 1.263 | -0.0537 | -0.0606 | +6.9 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 2.5074 | 0.0273 | 0.0207 | +6.7 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 0.0186 |  | 0.0764 | 0.0798 | -3.4 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
