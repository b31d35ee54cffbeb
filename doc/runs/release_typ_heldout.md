Written by `bidex library cells.txt --corner typ --constraints whole --jobs 8` at commit 81e9cdc, on a machine of 8 cores, 2026-12-26.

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
| sg13g2_dfrbp_1 | CLK-Q.rising_edge | 26 | +0.64 % (+0.19 ps) | transition rise, 1.8852 ns, 0.0045 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK0.D0 | 26 | +0.34 % (+0.13 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK0.D1 | 26 | +0.34 % (+0.13 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK1.D0 | 26 | +0.25 % (+0.09 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear.CLK1.D1 | 26 | +0.25 % (+0.09 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q.clear | 26 | +7.07 % (+1.23 ps) | transition fall, 0.2517 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | CLK-Q_N.rising_edge | 26 | -0.85 % (-0.31 ps) | transition fall, 0.2517 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK0.D0 | 26 | -0.72 % (-0.30 ps) | transition rise, 0.0576 ns, 0.002 pF | 2.05 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK0.D1 | 26 | -0.73 % (-0.30 ps) | transition rise, 0.1353 ns, 0.002 pF | 2.05 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK1.D0 | 26 | -0.66 % (-0.21 ps) | transition rise, 1.8852 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset.CLK1.D1 | 26 | -0.66 % (-0.21 ps) | transition rise, 1.8852 ns, 0.002 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_1 | RESET_B-Q_N.preset | 26 | +10.36 % (+3.04 ps) | transition rise, 0.2517 ns, 0.002 pF | 2.00 ps | miss |  |
| sg13g2_dfrbp_2 | CLK-Q.rising_edge | 26 | +0.42 % (+0.14 ps) | transition rise, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q.clear.CLK0.D0 | 26 | -0.58 % (-0.13 ps) | transition fall, 0.1353 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q.clear.CLK0.D1 | 26 | -0.62 % (-0.14 ps) | transition fall, 0.1353 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q.clear.CLK1.D0 | 26 | -0.57 % (-0.11 ps) | transition fall, 0.4851 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q.clear.CLK1.D1 | 26 | -0.57 % (-0.11 ps) | transition fall, 0.4851 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q.clear | 26 | +7.03 % (+1.42 ps) | transition fall, 0.4851 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | CLK-Q_N.rising_edge | 26 | -1.24 % (-0.47 ps) | transition fall, 0.2517 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q_N.preset.CLK0.D0 | 26 | -1.19 % (-0.51 ps) | transition rise, 0.1353 ns, 0.0035 pF | 2.14 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q_N.preset.CLK0.D1 | 26 | -1.21 % (-0.52 ps) | transition rise, 0.0576 ns, 0.0035 pF | 2.14 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q_N.preset.CLK1.D0 | 26 | -1.16 % (-0.37 ps) | transition rise, 1.8852 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q_N.preset.CLK1.D1 | 26 | -1.16 % (-0.37 ps) | transition rise, 1.8852 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbp_2 | RESET_B-Q_N.preset | 26 | +21.71 % (+6.37 ps) | transition rise, 0.2517 ns, 0.0035 pF | 2.00 ps | miss |  |
| sg13g2_dfrbpq_1 | CLK-Q.rising_edge | 26 | +0.43 % (+0.12 ps) | transition rise, 1.8852 ns, 0.0045 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_1 | RESET_B-Q.clear.CLK0.D0 | 26 | +0.24 % (+0.09 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_1 | RESET_B-Q.clear.CLK0.D1 | 26 | +0.24 % (+0.09 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_1 | RESET_B-Q.clear.CLK1.D0 | 26 | +0.17 % (+0.06 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_1 | RESET_B-Q.clear.CLK1.D1 | 26 | +0.17 % (+0.06 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_1 | RESET_B-Q.clear | 26 | +0.17 % (+0.06 ps) | transition fall, 1.8852 ns, 0.009 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_2 | CLK-Q.rising_edge | 26 | -0.68 % (-0.13 ps) | transition fall, 0.0576 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_2 | RESET_B-Q.clear.CLK0.D0 | 26 | -0.66 % (-0.13 ps) | transition fall, 0.0576 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_2 | RESET_B-Q.clear.CLK0.D1 | 26 | -0.69 % (-0.14 ps) | transition fall, 0.0576 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_2 | RESET_B-Q.clear.CLK1.D0 | 26 | -0.67 % (-0.13 ps) | transition fall, 1.8852 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_2 | RESET_B-Q.clear.CLK1.D1 | 26 | -0.67 % (-0.13 ps) | transition fall, 1.8852 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dfrbpq_2 | RESET_B-Q.clear | 26 | -0.67 % (-0.13 ps) | transition fall, 1.8852 ns, 0.0035 pF | 2.00 ps | pass |  |
| sg13g2_dlhq_1 | D-Q.combinational.GATE1 | 26 | +0.37 % (+0.11 ps) | transition rise, 1.8852 ns, 0.0045 pF | 2.00 ps | pass |  |
| sg13g2_dlhq_1 | GATE-Q.rising_edge | 26 | +0.41 % (+0.12 ps) | transition rise, 1.8852 ns, 0.0045 pF | 2.00 ps | pass |  |

## Held-out constraint points

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 64 | +16.29 % (+0.74 ps) | constrained slew 0.04971 ns, related slew 1.5741 ns | 2.00 ps | pass | 5 | 0.26748, 0.88968, 0.14304, 0.39192, 0.08082 | 0.26748, 0.88968, 0.14304, 1.8852, 0.08082 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 309 | +9.57 % (+1.94 ps) | constrained slew 0.141096 ns, related slew 0.70302 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 0.14304, 0.39192, 0.70302, 0.08082, 0.11193 | 0.88968, 1.8852, 0.26748, 1.07634, 1.5741, 2.1963, 0.14304, 1.41855, 1.16967, 2.35185, 0.39192 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 155 | -6.18 % (-1.62 ps) | constrained slew 0.0827644 ns, related slew 1.8852 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.08082, 0.20526, 0.11193 | 0.26748, 0.88968, 0.14304, 0.08082 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 252 | -4.32 % (-1.59 ps) | constrained slew 0.0769313 ns, related slew 0.39192 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 1.8852, 2.1963, 0.14304, 0.39192, 0.3297, 0.08082, 0.70302 | 0.88968, 0.26748, 0.70302, 1.07634, 1.16967, 0.14304, 1.8852, 1.5741, 2.1963, 0.08082, 1.41855 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 98 | -4.35 % (-2.57 ps) | constrained slew 0.14304 ns, related slew 1.23967 ns | 2.96 ps | pass | 3 | 0.26748, 0.88968, 0.39192 | 0.26748, 0.88968, 0.14304 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 106 | +6.61 % (-1.89 ps) | constrained slew 0.146929 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 0.14304, 0.20526 | 0.26748, 0.88968, 1.07634, 0.14304 |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 6 | +1.70 % (+1.91 ps) | constrained slew 0.0420525 ns | 5.60 ps | pass | 3 | 0.065505, 0.0720843 | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 5 | +2.33 % (+3.10 ps) | constrained slew 0.0495098 ns | 6.65 ps | pass | 2 | 0.0804196 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.16 % (+0.22 ps) | constrained slew 0.0438765 ns | 6.87 ps | pass | 3 | 0.069153, 0.12612 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 64 | +13.49 % (+0.71 ps) | constrained slew 0.04971 ns, related slew 1.5741 ns | 2.00 ps | pass | 5 | 0.26748, 0.88968, 0.14304, 0.39192, 0.08082 | 0.26748, 0.88968, 0.14304, 1.8852, 0.08082 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 237 | +10.27 % (+1.86 ps) | constrained slew 0.135263 ns, related slew 0.70302 ns | 2.00 ps | pass | 5 | 0.26748, 0.88968, 1.07634, 0.14304, 0.39192, 0.70302 | 0.88968, 1.8852, 0.26748, 1.07634, 1.5741, 2.1963, 0.14304, 1.41855, 2.35185, 0.39192 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 199 | -8.14 % (-1.62 ps) | constrained slew 0.104152 ns, related slew 1.8852 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 0.14304, 0.20526, 0.08082, 0.11193 | 0.26748, 0.88968, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 223 | -15.52 % (-1.70 ps) | constrained slew 0.139151 ns, related slew 0.39192 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 0.70302, 0.14304, 0.39192, 0.08082 | 0.88968, 0.26748, 0.70302, 1.07634, 1.16967, 1.8852, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 82 | -4.51 % (-2.69 ps) | constrained slew 0.14304 ns, related slew 1.23967 ns | 2.99 ps | pass | 4 | 0.26748, 0.88968, 0.39192 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 106 | +6.04 % (-1.82 ps) | constrained slew 0.146929 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 0.14304, 0.20526 | 0.26748, 0.88968, 1.07634, 0.14304 |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 6 | +1.41 % (+2.07 ps) | constrained slew 0.0520701 ns | 7.31 ps | pass | 3 | 0.0855402, 0.0931967 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 5 | +3.15 % (+4.31 ps) | constrained slew 0.0815995 ns | 6.84 ps | pass | 2 | 0.0782958 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.18 % (+0.24 ps) | constrained slew 0.0442174 ns | 6.93 ps | pass | 3 | 0.0698348, 0.126665 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 81 | +15.81 % (+0.76 ps) | constrained slew 0.04971 ns, related slew 1.5741 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.39192, 0.14304, 0.08082 | 0.26748, 0.88968, 0.14304, 1.07634, 1.8852, 0.08082 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 310 | +10.36 % (+1.94 ps) | constrained slew 0.141096 ns, related slew 0.70302 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 0.14304, 0.39192, 0.70302, 0.08082, 0.11193 | 0.88968, 1.8852, 0.26748, 1.07634, 1.5741, 2.1963, 0.14304, 1.41855, 1.16967, 2.35185, 0.39192 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 124 | -7.02 % (-1.61 ps) | constrained slew 0.0847087 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 1.8852, 0.14304, 0.20526, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 213 | -4.25 % (-1.55 ps) | constrained slew 0.0769313 ns, related slew 0.39192 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 1.07634, 0.3297, 0.98301, 0.08082, 0.70302 | 0.88968, 0.26748, 1.07634, 0.70302, 0.14304, 1.8852, 1.5741, 2.1963, 0.08082 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 91 | -4.39 % (-2.62 ps) | constrained slew 0.14304 ns, related slew 1.23967 ns | 2.98 ps | pass | 3 | 0.26748, 0.88968, 0.39192 | 0.26748, 0.88968, 0.14304 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 114 | +7.20 % (-1.89 ps) | constrained slew 0.146929 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 0.14304, 0.20526 | 0.26748, 0.88968, 1.07634, 0.14304 |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 6 | +2.09 % (+2.06 ps) | constrained slew 0.058826 ns | 4.91 ps | pass | 3 | 0.0489213, 0.0567269 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 5 | +2.31 % (+3.12 ps) | constrained slew 0.0504079 ns | 6.77 ps | pass | 2 | 0.0822159 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.12 % (+0.17 ps) | constrained slew 0.0431004 ns | 6.71 ps | pass | 3 | 0.0676008, 0.123461 | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 90 | +16.61 % (+0.78 ps) | constrained slew 0.04971 ns, related slew 1.5741 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.39192, 0.14304, 0.08082, 0.20526 | 0.26748, 0.88968, 0.14304, 1.07634, 1.8852, 0.08082 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 324 | +10.53 % (+1.93 ps) | constrained slew 0.141096 ns, related slew 0.70302 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.07634, 0.14304, 0.39192, 0.70302, 0.08082, 0.11193 | 0.88968, 1.8852, 0.26748, 1.07634, 1.5741, 2.1963, 0.14304, 1.41855, 1.16967, 2.35185, 0.39192 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 201 | -6.57 % (-1.67 ps) | constrained slew 0.0769313 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 1.8852, 0.14304, 0.39192, 0.3297, 0.20526, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 214 | -4.20 % (-1.51 ps) | constrained slew 0.0769313 ns, related slew 0.39192 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 1.07634, 0.3297, 0.98301, 0.08082, 0.70302 | 0.88968, 0.26748, 1.07634, 0.70302, 0.14304, 1.8852, 1.5741, 2.1963, 0.08082 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 91 | -4.37 % (-2.60 ps) | constrained slew 0.14304 ns, related slew 1.23967 ns | 2.98 ps | pass | 3 | 0.26748, 0.88968, 0.39192 | 0.26748, 0.88968, 0.14304 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 113 | +6.99 % (-1.82 ps) | constrained slew 0.146929 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 0.14304, 0.20526 | 0.26748, 0.88968, 1.07634, 0.14304 |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 6 | +1.67 % (+1.45 ps) | constrained slew 0.0341245 ns | 4.34 ps | pass | 3 | 0.0496489, 0.0579381 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 5 | +2.35 % (+3.16 ps) | constrained slew 0.0501699 ns | 6.73 ps | pass | 2 | 0.0817397 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.16 % (+0.22 ps) | constrained slew 0.0430112 ns | 6.69 ps | pass | 3 | 0.0674225, 0.122883 | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 63 | +1.86 % (+1.87 ps) | constrained slew 0.04971 ns, related slew 0.04971 ns | 5.02 ps | pass | 6 | 0.26748, 0.88968, 0.14304, 1.07634, 0.39192, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 182 | +20.86 % (-1.68 ps) | constrained slew 0.39192 ns, related slew 0.714686 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 1.5741, 0.08082 | 0.26748, 0.88968, 1.8852, 0.39192, 2.1963, 0.14304, 0.08082, 0.20526, 0.70302 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 159 | +1.04 % (-0.42 ps) | constrained slew 0.0458213 ns, related slew 1.5741 ns | 2.00 ps | pass | 8 | 0.26748, 0.14304, 0.39192, 0.08082, 0.20526, 0.17415, 0.04971, 0.034155, 0.0419325 | 0.88968, 0.26748, 1.07634, 1.8852, 0.14304, 0.08082 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 179 | -22.22 % (+1.74 ps) | constrained slew 0.39192 ns, related slew 0.508583 ns | 2.00 ps | pass | 6 | 0.88968, 1.8852, 0.26748, 1.5741, 0.14304, 0.08082 | 0.88968, 1.8852, 0.26748, 0.14304, 0.08082, 0.20526, 0.39192 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 6 | +1.25 % (+0.99 ps) | constrained slew 0.0320191 ns | 3.94 ps | pass | 3 | 0.0454381, 0.0515549 | none |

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
| sg13g2_dfrbp_2 | none | none |
| sg13g2_dfrbpq_1 | none | none |
| sg13g2_dfrbpq_2 | none | none |
| sg13g2_dlhq_1 | none | none |

## Left out of the library

| pending key | error | reason |
|---|---|---|
| arc:sg13g2_mux2_1/typ/A0-X/unconditional | -12.2 % | held-out -12.2 % (-13.2 ps, bound 5.4 ps) at transition fall at 1.8852 ns, 0.009 pF |
| arc:sg13g2_mux2_1/typ/A1-X/unconditional | -12.2 % | held-out -12.2 % (-13.2 ps, bound 5.4 ps) at transition fall at 1.8852 ns, 0.009 pF |
| arc:sg13g2_dfrbp_1/typ/RESET_B-Q_N/preset | +10.4 % | held-out +10.4 % (+3.0 ps, bound 2.0 ps) at transition rise at 0.2517 ns, 0.002 pF |
| arc:sg13g2_dfrbp_2/typ/RESET_B-Q_N/preset | +21.7 % | held-out +21.7 % (+6.4 ps, bound 2.0 ps) at transition rise at 0.2517 ns, 0.0035 pF |

## Pin capacitance

This section alone comes from `bidex library cells.txt --corner typ --constraints corners --jobs 4` at commit 3fecd23, on a machine of 8 cores, 2026-12-31. Pin capacitance does not depend on the constraint tables, which that run searched at the first and last index points only.

The written capacitance is the input source's charge over swing over the whole characterisation run, the median over the pin's arcs and grid points. Beside it stand the capacitor that loads an sg13g2_inv_1 driver as the pin does, matched at the cell's output and at the pin along a ladder of capacitors, the charge over the input ramp alone, and the kit's figure (doc/timing_model.md). A sequential cell's pins are matched at the pin, in states where no output moves, so both matched columns agree. Each entry is rise / fall.

| cell | pin | written, whole run (fF) | matched at the output (fF) | matched at the pin (fF) | ramp (fF) | kit (fF) |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 3.749 / 3.749 | 2.978 / 2.758 | 2.671 / 2.592 | 3.601 / 3.451 | 2.919 / 2.816 |
| sg13g2_nand2_1 | A | 3.749 / 3.749 | 2.834 / 2.739 | 2.652 / 2.540 | 3.127 / 3.402 | 2.928 / 2.844 |
| sg13g2_nand2_1 | B | 3.693 / 3.618 | 3.026 / 2.737 | 2.645 / 2.605 | 3.364 / 3.253 | 3.096 / 2.860 |
| sg13g2_a22oi_1 | A1 | 3.598 / 3.673 | 2.882 / 2.740 | 2.685 / 2.570 | 2.933 / 3.202 | 3.081 / 3.127 |
| sg13g2_a22oi_1 | A2 | 3.542 / 3.550 | 3.064 / 2.778 | 2.660 / 2.608 | 3.258 / 3.176 | 3.147 / 3.044 |
| sg13g2_a22oi_1 | B1 | 3.694 / 3.623 | 3.027 / 2.548 | 2.587 / 2.560 | 3.329 / 2.826 | 3.175 / 2.901 |
| sg13g2_a22oi_1 | B2 | 3.749 / 3.749 | 2.837 / 2.524 | 2.571 / 2.503 | 3.059 / 2.889 | 3.079 / 2.952 |
| sg13g2_a221oi_1 | A1 | 3.577 / 3.664 | 2.900 / 2.696 | 2.698 / 2.572 | 2.901 / 3.197 | 2.941 / 2.992 |
| sg13g2_a221oi_1 | A2 | 3.522 / 3.542 | 3.067 / 2.751 | 2.663 / 2.610 | 3.225 / 3.192 | 3.051 / 2.954 |
| sg13g2_a221oi_1 | B1 | 3.597 / 3.673 | 2.865 / 2.553 | 2.612 / 2.501 | 2.969 / 3.029 | 2.916 / 2.933 |
| sg13g2_a221oi_1 | B2 | 3.542 / 3.550 | 3.053 / 2.598 | 2.598 / 2.532 | 3.277 / 3.021 | 3.085 / 2.956 |
| sg13g2_a221oi_1 | C1 | 3.749 / 3.749 | 2.981 / 2.455 | 2.544 / 2.535 | 3.464 / 2.707 | 2.933 / 2.778 |
| sg13g2_mux2_1 | A0 | 3.524 / 3.524 | 2.777 / 2.342 | 2.382 / 2.359 | 3.507 / 3.431 | 2.823 / 2.738 |
| sg13g2_mux2_1 | A1 | 3.524 / 3.524 | 2.773 / 2.345 | 2.383 / 2.359 | 3.507 / 3.431 | 2.927 / 2.842 |
| sg13g2_mux2_1 | S | 5.781 / 5.778 | 5.378 / 4.881 | 4.454 / 4.363 | 5.430 / 5.428 | 5.097 / 5.004 |
| sg13g2_xnor2_1 | A | 5.792 / 5.755 | 5.348 / 5.013 | 4.819 / 4.730 | 5.671 / 5.576 | 5.655 / 5.589 |
| sg13g2_xnor2_1 | B | 5.070 / 5.017 | 4.859 / 4.897 | 4.256 / 4.341 | 4.930 / 4.807 | 5.110 / 5.067 |
| sg13g2_nor3_2 | A | 6.427 / 6.585 | 5.415 / 5.049 | 4.914 / 4.617 | 5.927 / 5.869 | 5.694 / 5.825 |
| sg13g2_nor3_2 | B | 6.457 / 6.601 | 5.393 / 4.673 | 4.746 / 4.480 | 6.054 / 5.446 | 5.750 / 5.753 |
| sg13g2_nor3_2 | C | 6.719 / 6.720 | 5.364 / 4.404 | 4.584 / 4.537 | 6.429 / 4.836 | 5.743 / 5.401 |
| sg13g2_buf_8 | A | 9.690 / 9.690 | 8.965 / 7.910 | 7.139 / 6.854 | 9.674 / 9.661 | 8.709 / 8.423 |
| sg13g2_dfrbp_1 | CLK | 3.748 / 3.749 | 2.691 / 2.607 | 2.691 / 2.607 | 3.745 / 3.743 | 2.970 / 2.536 |
| sg13g2_dfrbp_1 | D | 1.720 / 1.720 | 1.158 / 1.207 | 1.158 / 1.207 | 1.679 / 1.685 | 1.417 / 1.682 |
| sg13g2_dfrbp_1 | RESET_B | 3.762 / 3.818 | 3.532 / 3.843 | 3.532 / 3.843 | 3.757 / 3.813 | 5.215 / 5.075 |
| sg13g2_dfrbp_2 | CLK | 3.748 / 3.749 | 2.691 / 2.607 | 2.691 / 2.607 | 3.745 / 3.743 | 2.980 / 2.545 |
| sg13g2_dfrbp_2 | D | 1.720 / 1.720 | 1.158 / 1.207 | 1.158 / 1.207 | 1.679 / 1.685 | 1.420 / 1.686 |
| sg13g2_dfrbp_2 | RESET_B | 3.762 / 3.818 | 3.532 / 3.843 | 3.532 / 3.843 | 3.757 / 3.813 | 5.266 / 5.125 |
| sg13g2_dfrbpq_1 | CLK | 3.748 / 3.749 | 2.691 / 2.607 | 2.691 / 2.607 | 3.745 / 3.743 | 2.969 / 2.537 |
| sg13g2_dfrbpq_1 | D | 1.720 / 1.720 | 1.158 / 1.207 | 1.158 / 1.207 | 1.679 / 1.685 | 1.410 / 1.430 |
| sg13g2_dfrbpq_1 | RESET_B | 3.762 / 3.818 | 3.532 / 3.843 | 3.532 / 3.843 | 3.757 / 3.813 | 5.097 / 5.079 |
| sg13g2_dfrbpq_2 | CLK | 3.748 / 3.749 | 2.691 / 2.607 | 2.691 / 2.607 | 3.745 / 3.743 | 2.979 / 2.546 |
| sg13g2_dfrbpq_2 | D | 1.720 / 1.720 | 1.158 / 1.207 | 1.158 / 1.207 | 1.679 / 1.685 | 1.413 / 1.433 |
| sg13g2_dfrbpq_2 | RESET_B | 3.762 / 3.818 | 3.532 / 3.843 | 3.532 / 3.843 | 3.757 / 3.813 | 5.141 / 5.122 |
| sg13g2_dlhq_1 | D | 2.798 / 2.798 | 1.980 / 1.924 | 1.980 / 1.924 | 2.796 / 2.794 | 2.312 / 2.253 |
| sg13g2_dlhq_1 | GATE | 3.224 / 3.224 | 2.241 / 2.293 | 2.241 / 2.293 | 3.221 / 3.219 | 2.581 / 1.688 |

## Constraints against the kit

| cell | pin | timing type | edge | constrained slew (ns) | related slew (ns) | bidex (ns) | kit (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 0.0186 | 0.1207 | 0.1125 | +8.2 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 0.51636 | 0.0466 | 0.0402 | +6.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 1.263 | 0.0055 | 0.0016 | +4.0 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.0186 | 2.5074 | -0.0366 | -0.0369 | +0.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 0.0186 | 0.2824 | 0.2718 | +10.6 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 0.51636 | 0.1936 | 0.1859 | +7.7 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 1.263 | 0.1459 | 0.1406 | +5.3 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 0.51636 | 2.5074 | 0.1005 | 0.0984 | +2.1 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 0.0186 | 0.4205 | 0.3919 | +28.6 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 0.51636 | 0.3149 | 0.2999 | +14.9 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 1.263 | 0.2577 | 0.2482 | +9.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 1.263 | 2.5074 | 0.2066 | 0.1993 | +7.3 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 0.0186 | 0.5649 | 0.5146 | +50.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 0.51636 | 0.4450 | 0.4129 | +32.1 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 1.263 | 0.3787 | 0.3572 | +21.4 |
| sg13g2_dfrbp_1 | D | setup_rising | rise | 2.5074 | 2.5074 | 0.3216 | 0.3070 | +14.6 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 0.0186 | 0.1194 | 0.1149 | +4.5 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 0.51636 | -0.0072 | -0.0122 | +5.1 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 1.263 | -0.0867 | -0.0910 | +4.3 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.0186 | 2.5074 | -0.1675 | -0.1692 | +1.6 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 0.0186 | 0.2979 | 0.2943 | +3.6 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 0.51636 | 0.1728 | 0.1706 | +2.2 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 1.263 | 0.0901 | 0.0882 | +1.9 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 0.51636 | 2.5074 | 0.0059 | 0.0076 | -1.7 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 0.0186 | 0.4526 | 0.4433 | +9.3 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 0.51636 | 0.3294 | 0.3261 | +3.3 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 1.263 | 0.2486 | 0.2456 | +3.1 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 1.263 | 2.5074 | 0.1642 | 0.1626 | +1.6 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 0.0186 | 0.6250 | 0.6063 | +18.7 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 0.51636 | 0.4976 | 0.4899 | +7.7 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 1.263 | 0.4213 | 0.4166 | +4.7 |
| sg13g2_dfrbp_1 | D | setup_rising | fall | 2.5074 | 2.5074 | 0.3398 | 0.3365 | +3.3 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 0.0186 | -0.0425 | -0.0562 | +13.7 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 0.51636 | 0.0002 | -0.0027 | +3.0 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 1.263 | 0.0305 | 0.0267 | +3.8 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.0186 | 2.5074 | 0.0654 | 0.0639 | +1.5 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 0.0186 | -0.1541 | -0.1894 | +35.4 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 0.51636 | -0.1299 | -0.1375 | +7.6 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 1.263 | -0.1003 | -0.1039 | +3.6 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 0.51636 | 2.5074 | -0.0655 | -0.0654 | -0.1 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 0.0186 | -0.2150 | -0.2710 | +56.1 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 0.51636 | -0.2231 | -0.2317 | +8.6 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 1.263 | -0.1961 | -0.1997 | +3.6 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 1.263 | 2.5074 | -0.1619 | -0.1597 | -2.1 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 0.0186 | -0.2644 | -0.3392 | +74.8 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 0.51636 | -0.3118 | -0.3250 | +13.2 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 1.263 | -0.2942 | -0.2979 | +3.7 |
| sg13g2_dfrbp_1 | D | hold_rising | rise | 2.5074 | 2.5074 | -0.2627 | -0.2568 | -5.9 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 0.0186 | -0.0210 | -0.0318 | +10.8 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 0.51636 | 0.0773 | 0.0696 | +7.7 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 1.263 | 0.1423 | 0.1347 | +7.6 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.0186 | 2.5074 | 0.2123 | 0.2096 | +2.7 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 0.0186 | -0.1582 | -0.1894 | +31.2 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 0.51636 | -0.0788 | -0.0942 | +15.5 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 1.263 | -0.0162 | -0.0253 | +9.0 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 0.51636 | 2.5074 | 0.0545 | 0.0501 | +4.5 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 0.0186 | -0.2363 | -0.3019 | +65.6 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 0.51636 | -0.2002 | -0.2265 | +26.3 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 1.263 | -0.1477 | -0.1619 | +14.2 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 1.263 | 2.5074 | -0.0813 | -0.0891 | +7.8 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 0.0186 | -0.3113 | -0.4147 | +103.4 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 0.51636 | -0.3268 | -0.3635 | +36.6 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 1.263 | -0.2912 | -0.3149 | +23.7 |
| sg13g2_dfrbp_1 | D | hold_rising | fall | 2.5074 | 2.5074 | -0.2334 | -0.2420 | +8.6 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 0.0186 | 0.1295 | 0.1198 | +9.7 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 0.51636 | 0.0558 | 0.0502 | +5.6 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 1.263 | 0.0149 | 0.0119 | +3.0 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.0186 | 2.5074 | -0.0274 | -0.0289 | +1.5 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 0.0186 | 0.2832 | 0.2718 | +11.4 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 0.51636 | 0.1996 | 0.1910 | +8.7 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 1.263 | 0.1553 | 0.1485 | +6.7 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 0.51636 | 2.5074 | 0.1117 | 0.1094 | +2.4 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 0.0186 | 0.4292 | 0.4073 | +21.8 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 0.51636 | 0.3333 | 0.3157 | +17.7 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 1.263 | 0.2824 | 0.2698 | +12.5 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 1.263 | 2.5074 | 0.2347 | 0.2275 | +7.2 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 0.0186 | 0.6080 | 0.5658 | +42.1 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 0.51636 | 0.5016 | 0.4707 | +31.0 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 1.263 | 0.4443 | 0.4222 | +22.1 |
| sg13g2_dfrbp_1 | RESET_B | recovery_rising | rise | 2.5074 | 2.5074 | 0.3920 | 0.3748 | +17.2 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 0.0186 | -0.0995 | -0.1027 | +3.2 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 0.51636 | -0.0408 | -0.0402 | -0.6 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 1.263 | -0.0057 | -0.0041 | -1.5 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.0186 | 2.5074 | 0.0324 | 0.0343 | -1.8 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 0.0186 | -0.2473 | -0.2518 | +4.6 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 0.51636 | -0.1803 | -0.1783 | -2.1 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 1.263 | -0.1438 | -0.1406 | -3.1 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 0.51636 | 2.5074 | -0.1052 | -0.1011 | -4.1 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 0.0186 | -0.3803 | -0.3790 | -1.3 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 0.51636 | -0.3071 | -0.2999 | -7.2 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 1.263 | -0.2675 | -0.2590 | -8.5 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 1.263 | 2.5074 | -0.2275 | -0.2191 | -8.5 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 0.0186 | -0.5375 | -0.5281 | -9.4 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 0.51636 | -0.4632 | -0.4487 | -14.6 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 1.263 | -0.4225 | -0.4053 | -17.2 |
| sg13g2_dfrbp_1 | RESET_B | removal_rising | rise | 2.5074 | 2.5074 | -0.3818 | -0.3630 | -18.8 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 0.0186 |  | 0.1092 | 0.1118 | -2.7 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | rise | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 0.0186 |  | 0.1340 | 0.1311 | +3.0 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_1 | CLK | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 0.0186 |  | 0.1153 | 0.1118 | +3.4 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_1 | RESET_B | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.0186 | 0.0186 | 0.1170 | 0.1100 | +7.0 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.0186 | 0.51636 | 0.0460 | 0.0402 | +5.8 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.0186 | 1.263 | 0.0060 | 0.0041 | +1.9 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.0186 | 2.5074 | -0.0357 | -0.0369 | +1.3 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.51636 | 0.0186 | 0.2784 | 0.2718 | +6.6 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.51636 | 0.51636 | 0.1927 | 0.1859 | +6.8 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.51636 | 1.263 | 0.1463 | 0.1433 | +3.0 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 0.51636 | 2.5074 | 0.1014 | 0.0984 | +3.1 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 1.263 | 0.0186 | 0.4150 | 0.3919 | +23.1 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 1.263 | 0.51636 | 0.3135 | 0.2999 | +13.6 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 1.263 | 1.263 | 0.2580 | 0.2482 | +9.7 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 1.263 | 2.5074 | 0.2077 | 0.1993 | +8.4 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 2.5074 | 0.0186 | 0.5573 | 0.5119 | +45.4 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 2.5074 | 0.51636 | 0.4430 | 0.4129 | +30.1 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 2.5074 | 1.263 | 0.3789 | 0.3601 | +18.8 |
| sg13g2_dfrbp_2 | D | setup_rising | rise | 2.5074 | 2.5074 | 0.3229 | 0.3070 | +15.9 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.0186 | 0.0186 | 0.1194 | 0.1149 | +4.5 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.0186 | 0.51636 | -0.0069 | -0.0122 | +5.4 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.0186 | 1.263 | -0.0865 | -0.0910 | +4.5 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.0186 | 2.5074 | -0.1672 | -0.1665 | -0.8 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.51636 | 0.0186 | 0.2980 | 0.2943 | +3.7 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.51636 | 0.51636 | 0.1733 | 0.1706 | +2.7 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.51636 | 1.263 | 0.0904 | 0.0882 | +2.2 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 0.51636 | 2.5074 | 0.0064 | 0.0076 | -1.2 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 1.263 | 0.0186 | 0.4528 | 0.4433 | +9.4 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 1.263 | 0.51636 | 0.3301 | 0.3261 | +4.0 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 1.263 | 1.263 | 0.2492 | 0.2456 | +3.7 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 1.263 | 2.5074 | 0.1650 | 0.1626 | +2.4 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 2.5074 | 0.0186 | 0.6253 | 0.6090 | +16.3 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 2.5074 | 0.51636 | 0.4984 | 0.4927 | +5.7 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 2.5074 | 1.263 | 0.4221 | 0.4166 | +5.6 |
| sg13g2_dfrbp_2 | D | setup_rising | fall | 2.5074 | 2.5074 | 0.3409 | 0.3394 | +1.4 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.0186 | 0.0186 | -0.0421 | -0.0562 | +14.1 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.0186 | 0.51636 | 0.0015 | -0.0027 | +4.3 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.0186 | 1.263 | 0.0316 | 0.0293 | +2.4 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.0186 | 2.5074 | 0.0666 | 0.0666 | -0.0 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.51636 | 0.0186 | -0.1533 | -0.1869 | +33.7 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.51636 | 0.51636 | -0.1282 | -0.1375 | +9.3 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.51636 | 1.263 | -0.0990 | -0.1013 | +2.3 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 0.51636 | 2.5074 | -0.0641 | -0.0626 | -1.4 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 1.263 | 0.0186 | -0.2140 | -0.2659 | +51.9 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 1.263 | 0.51636 | -0.2208 | -0.2317 | +11.0 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 1.263 | 1.263 | -0.1945 | -0.1970 | +2.5 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 1.263 | 2.5074 | -0.1601 | -0.1569 | -3.2 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 2.5074 | 0.0186 | -0.2630 | -0.3365 | +73.4 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 2.5074 | 0.51636 | -0.3082 | -0.3222 | +14.0 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 2.5074 | 1.263 | -0.2922 | -0.2923 | +0.1 |
| sg13g2_dfrbp_2 | D | hold_rising | rise | 2.5074 | 2.5074 | -0.2606 | -0.2538 | -6.8 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.0186 | 0.0186 | -0.0231 | -0.0318 | +8.7 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.0186 | 0.51636 | 0.0766 | 0.0696 | +7.0 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.0186 | 1.263 | 0.1419 | 0.1373 | +4.6 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.0186 | 2.5074 | 0.2120 | 0.2096 | +2.3 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.51636 | 0.0186 | -0.1652 | -0.1919 | +26.8 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.51636 | 0.51636 | -0.0799 | -0.0942 | +14.3 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.51636 | 1.263 | -0.0167 | -0.0226 | +6.0 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 0.51636 | 2.5074 | 0.0543 | 0.0528 | +1.5 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 1.263 | 0.0186 | -0.2494 | -0.3045 | +55.0 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 1.263 | 0.51636 | -0.2019 | -0.2265 | +24.6 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 1.263 | 1.263 | -0.1480 | -0.1592 | +11.2 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 1.263 | 2.5074 | -0.0810 | -0.0863 | +5.3 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 2.5074 | 0.0186 | -0.3304 | -0.4201 | +89.7 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 2.5074 | 0.51636 | -0.3291 | -0.3635 | +34.4 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 2.5074 | 1.263 | -0.2909 | -0.3092 | +18.3 |
| sg13g2_dfrbp_2 | D | hold_rising | fall | 2.5074 | 2.5074 | -0.2322 | -0.2391 | +6.9 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.0186 | 0.0186 | 0.1258 | 0.1174 | +8.5 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.0186 | 0.51636 | 0.0553 | 0.0477 | +7.6 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.0186 | 1.263 | 0.0153 | 0.0119 | +3.4 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.0186 | 2.5074 | -0.0264 | -0.0289 | +2.4 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.51636 | 0.0186 | 0.2794 | 0.2718 | +7.6 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.51636 | 0.51636 | 0.1989 | 0.1910 | +7.9 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.51636 | 1.263 | 0.1557 | 0.1511 | +4.5 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 0.51636 | 2.5074 | 0.1127 | 0.1094 | +3.3 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 1.263 | 0.0186 | 0.4252 | 0.4048 | +20.4 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 1.263 | 0.51636 | 0.3324 | 0.3157 | +16.8 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 1.263 | 1.263 | 0.2826 | 0.2725 | +10.1 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 1.263 | 2.5074 | 0.2357 | 0.2275 | +8.2 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 2.5074 | 0.0186 | 0.6038 | 0.5658 | +37.9 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 2.5074 | 0.51636 | 0.5011 | 0.4707 | +30.5 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 2.5074 | 1.263 | 0.4446 | 0.4222 | +22.3 |
| sg13g2_dfrbp_2 | RESET_B | recovery_rising | rise | 2.5074 | 2.5074 | 0.3930 | 0.3748 | +18.2 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.0186 | 0.0186 | -0.1007 | -0.1027 | +2.0 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.0186 | 0.51636 | -0.0421 | -0.0402 | -1.9 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.0186 | 1.263 | -0.0071 | -0.0041 | -3.0 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.0186 | 2.5074 | 0.0310 | 0.0343 | -3.3 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.51636 | 0.0186 | -0.2490 | -0.2518 | +2.8 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.51636 | 0.51636 | -0.1820 | -0.1808 | -1.2 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.51636 | 1.263 | -0.1454 | -0.1433 | -2.2 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 0.51636 | 2.5074 | -0.1068 | -0.1039 | -3.0 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 1.263 | 0.0186 | -0.3828 | -0.3816 | -1.2 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 1.263 | 0.51636 | -0.3092 | -0.3025 | -6.7 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 1.263 | 1.263 | -0.2696 | -0.2617 | -7.8 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 1.263 | 2.5074 | -0.2294 | -0.2191 | -10.4 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 2.5074 | 0.0186 | -0.5410 | -0.5308 | -10.3 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 2.5074 | 0.51636 | -0.4663 | -0.4514 | -14.9 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 2.5074 | 1.263 | -0.4252 | -0.4081 | -17.1 |
| sg13g2_dfrbp_2 | RESET_B | removal_rising | rise | 2.5074 | 2.5074 | -0.3842 | -0.3660 | -18.2 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | rise | 0.0186 |  | 0.1426 | 0.1375 | +5.1 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | rise | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | rise | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | rise | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | fall | 0.0186 |  | 0.1305 | 0.1311 | -0.6 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_2 | CLK | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbp_2 | RESET_B | min_pulse_width | fall | 0.0186 |  | 0.1164 | 0.1151 | +1.3 |
| sg13g2_dfrbp_2 | RESET_B | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbp_2 | RESET_B | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbp_2 | RESET_B | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.0186 | 0.0186 | 0.1239 | 0.1125 | +11.4 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.0186 | 0.51636 | 0.0471 | 0.0402 | +7.0 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.0186 | 1.263 | 0.0060 | 0.0016 | +4.4 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.0186 | 2.5074 | -0.0369 | -0.0369 | +0.1 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.51636 | 0.0186 | 0.2856 | 0.2743 | +11.3 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.51636 | 0.51636 | 0.1944 | 0.1859 | +8.5 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.51636 | 1.263 | 0.1469 | 0.1406 | +6.3 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 0.51636 | 2.5074 | 0.1004 | 0.0984 | +2.1 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 1.263 | 0.0186 | 0.4239 | 0.3945 | +29.5 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 1.263 | 0.51636 | 0.3161 | 0.2999 | +16.1 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 1.263 | 1.263 | 0.2595 | 0.2482 | +11.2 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 1.263 | 2.5074 | 0.2072 | 0.1993 | +7.9 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 2.5074 | 0.0186 | 0.5691 | 0.5173 | +51.8 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 2.5074 | 0.51636 | 0.4463 | 0.4129 | +33.3 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 2.5074 | 1.263 | 0.3816 | 0.3601 | +21.6 |
| sg13g2_dfrbpq_1 | D | setup_rising | rise | 2.5074 | 2.5074 | 0.3230 | 0.3070 | +16.1 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.0186 | 0.0186 | 0.1178 | 0.1125 | +5.3 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.0186 | 0.51636 | -0.0087 | -0.0147 | +6.0 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.0186 | 1.263 | -0.0881 | -0.0910 | +2.9 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.0186 | 2.5074 | -0.1690 | -0.1692 | +0.2 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.51636 | 0.0186 | 0.2961 | 0.2918 | +4.3 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.51636 | 0.51636 | 0.1710 | 0.1681 | +2.9 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.51636 | 1.263 | 0.0884 | 0.0882 | +0.2 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 0.51636 | 2.5074 | 0.0042 | 0.0049 | -0.7 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 1.263 | 0.0186 | 0.4497 | 0.4408 | +8.9 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 1.263 | 0.51636 | 0.3272 | 0.3235 | +3.7 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 1.263 | 1.263 | 0.2463 | 0.2429 | +3.5 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 1.263 | 2.5074 | 0.1619 | 0.1597 | +2.1 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 2.5074 | 0.0186 | 0.6197 | 0.6036 | +16.1 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 2.5074 | 0.51636 | 0.4950 | 0.4899 | +5.1 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 2.5074 | 1.263 | 0.4186 | 0.4137 | +4.9 |
| sg13g2_dfrbpq_1 | D | setup_rising | fall | 2.5074 | 2.5074 | 0.3369 | 0.3335 | +3.4 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.0186 | 0.0186 | -0.0463 | -0.0587 | +12.4 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.0186 | 0.51636 | -0.0030 | -0.0052 | +2.3 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.0186 | 1.263 | 0.0279 | 0.0267 | +1.1 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.0186 | 2.5074 | 0.0629 | 0.0612 | +1.6 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.51636 | 0.0186 | -0.1654 | -0.1944 | +29.0 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.51636 | 0.51636 | -0.1343 | -0.1401 | +5.7 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.51636 | 1.263 | -0.1036 | -0.1066 | +3.0 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 0.51636 | 2.5074 | -0.0685 | -0.0681 | -0.3 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 1.263 | 0.0186 | -0.2312 | -0.2788 | +47.6 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 1.263 | 0.51636 | -0.2294 | -0.2370 | +7.6 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 1.263 | 1.263 | -0.2003 | -0.1997 | -0.7 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 1.263 | 2.5074 | -0.1655 | -0.1597 | -5.8 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 2.5074 | 0.0186 | -0.2862 | -0.3554 | +69.2 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 2.5074 | 0.51636 | -0.3215 | -0.3305 | +8.9 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 2.5074 | 1.263 | -0.2997 | -0.3007 | +1.0 |
| sg13g2_dfrbpq_1 | D | hold_rising | rise | 2.5074 | 2.5074 | -0.2672 | -0.2597 | -7.5 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.0186 | 0.0186 | -0.0202 | -0.0342 | +14.0 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.0186 | 0.51636 | 0.0771 | 0.0696 | +7.4 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.0186 | 1.263 | 0.1441 | 0.1347 | +9.4 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.0186 | 2.5074 | 0.2168 | 0.2123 | +4.4 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.51636 | 0.0186 | -0.1544 | -0.1919 | +37.5 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.51636 | 0.51636 | -0.0789 | -0.0942 | +15.4 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.51636 | 1.263 | -0.0134 | -0.0253 | +11.8 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 0.51636 | 2.5074 | 0.0609 | 0.0556 | +5.3 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 1.263 | 0.0186 | -0.2299 | -0.3019 | +72.0 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 1.263 | 0.51636 | -0.2002 | -0.2265 | +26.3 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 1.263 | 1.263 | -0.1438 | -0.1619 | +18.1 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 1.263 | 2.5074 | -0.0736 | -0.0835 | +9.8 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 2.5074 | 0.0186 | -0.3024 | -0.4174 | +115.0 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 2.5074 | 0.51636 | -0.3267 | -0.3662 | +39.5 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 2.5074 | 1.263 | -0.2867 | -0.3120 | +25.4 |
| sg13g2_dfrbpq_1 | D | hold_rising | fall | 2.5074 | 2.5074 | -0.2262 | -0.2361 | +10.0 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.0186 | 0.0186 | 0.1326 | 0.1198 | +12.8 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.0186 | 0.51636 | 0.0563 | 0.0502 | +6.1 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.0186 | 1.263 | 0.0152 | 0.0119 | +3.3 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.0186 | 2.5074 | -0.0276 | -0.0289 | +1.3 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.51636 | 0.0186 | 0.2860 | 0.2743 | +11.7 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.51636 | 0.51636 | 0.2003 | 0.1910 | +9.3 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.51636 | 1.263 | 0.1561 | 0.1485 | +7.6 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 0.51636 | 2.5074 | 0.1116 | 0.1094 | +2.3 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 1.263 | 0.0186 | 0.4307 | 0.4073 | +23.3 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 1.263 | 0.51636 | 0.3333 | 0.3157 | +17.6 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 1.263 | 1.263 | 0.2837 | 0.2698 | +13.9 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 1.263 | 2.5074 | 0.2354 | 0.2275 | +7.9 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 2.5074 | 0.0186 | 0.6067 | 0.5658 | +40.9 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 2.5074 | 0.51636 | 0.4999 | 0.4707 | +29.3 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 2.5074 | 1.263 | 0.4459 | 0.4222 | +23.7 |
| sg13g2_dfrbpq_1 | RESET_B | recovery_rising | rise | 2.5074 | 2.5074 | 0.3944 | 0.3748 | +19.5 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.0186 | 0.0186 | -0.0975 | -0.1003 | +2.7 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.0186 | 0.51636 | -0.0386 | -0.0377 | -1.0 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.0186 | 1.263 | -0.0034 | -0.0016 | -1.8 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.0186 | 2.5074 | 0.0347 | 0.0369 | -2.2 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.51636 | 0.0186 | -0.2445 | -0.2493 | +4.9 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.51636 | 0.51636 | -0.1778 | -0.1783 | +0.4 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.51636 | 1.263 | -0.1412 | -0.1406 | -0.6 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 0.51636 | 2.5074 | -0.1028 | -0.1011 | -1.7 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 1.263 | 0.0186 | -0.3763 | -0.3739 | -2.4 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 1.263 | 0.51636 | -0.3038 | -0.2973 | -6.5 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 1.263 | 1.263 | -0.2643 | -0.2563 | -8.0 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 1.263 | 2.5074 | -0.2245 | -0.2162 | -8.3 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 2.5074 | 0.0186 | -0.5318 | -0.5227 | -9.1 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 2.5074 | 0.51636 | -0.4586 | -0.4459 | -12.6 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 2.5074 | 1.263 | -0.4183 | -0.4053 | -13.1 |
| sg13g2_dfrbpq_1 | RESET_B | removal_rising | rise | 2.5074 | 2.5074 | -0.3782 | -0.3630 | -15.1 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | rise | 0.0186 |  | 0.0815 | 0.0926 | -11.1 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | rise | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | rise | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | rise | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | fall | 0.0186 |  | 0.1370 | 0.1311 | +6.0 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbpq_1 | CLK | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbpq_1 | RESET_B | min_pulse_width | fall | 0.0186 |  | 0.1127 | 0.1118 | +0.8 |
| sg13g2_dfrbpq_1 | RESET_B | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbpq_1 | RESET_B | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbpq_1 | RESET_B | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.0186 | 0.0186 | 0.1231 | 0.1125 | +10.6 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.0186 | 0.51636 | 0.0469 | 0.0402 | +6.8 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.0186 | 1.263 | 0.0060 | 0.0016 | +4.4 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.0186 | 2.5074 | -0.0369 | -0.0396 | +2.7 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.51636 | 0.0186 | 0.2848 | 0.2718 | +13.0 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.51636 | 0.51636 | 0.1941 | 0.1859 | +8.2 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.51636 | 1.263 | 0.1468 | 0.1406 | +6.2 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 0.51636 | 2.5074 | 0.1004 | 0.0984 | +2.0 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 1.263 | 0.0186 | 0.4227 | 0.3919 | +30.8 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 1.263 | 0.51636 | 0.3157 | 0.2999 | +15.8 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 1.263 | 1.263 | 0.2594 | 0.2482 | +11.2 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 1.263 | 2.5074 | 0.2071 | 0.1993 | +7.8 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 2.5074 | 0.0186 | 0.5671 | 0.5173 | +49.8 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 2.5074 | 0.51636 | 0.4457 | 0.4129 | +32.7 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 2.5074 | 1.263 | 0.3816 | 0.3601 | +21.5 |
| sg13g2_dfrbpq_2 | D | setup_rising | rise | 2.5074 | 2.5074 | 0.3230 | 0.3070 | +16.0 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.0186 | 0.0186 | 0.1172 | 0.1125 | +4.7 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.0186 | 0.51636 | -0.0091 | -0.0147 | +5.6 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.0186 | 1.263 | -0.0884 | -0.0910 | +2.6 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.0186 | 2.5074 | -0.1692 | -0.1692 | -0.0 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.51636 | 0.0186 | 0.2954 | 0.2918 | +3.7 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.51636 | 0.51636 | 0.1706 | 0.1681 | +2.5 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.51636 | 1.263 | 0.0880 | 0.0856 | +2.5 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 0.51636 | 2.5074 | 0.0039 | 0.0049 | -1.0 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 1.263 | 0.0186 | 0.4487 | 0.4408 | +7.9 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 1.263 | 0.51636 | 0.3268 | 0.3235 | +3.3 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 1.263 | 1.263 | 0.2460 | 0.2429 | +3.1 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 1.263 | 2.5074 | 0.1616 | 0.1597 | +1.8 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 2.5074 | 0.0186 | 0.6179 | 0.6009 | +17.0 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 2.5074 | 0.51636 | 0.4945 | 0.4872 | +7.4 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 2.5074 | 1.263 | 0.4182 | 0.4137 | +4.5 |
| sg13g2_dfrbpq_2 | D | setup_rising | fall | 2.5074 | 2.5074 | 0.3366 | 0.3335 | +3.0 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.0186 | 0.0186 | -0.0475 | -0.0611 | +13.7 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.0186 | 0.51636 | -0.0035 | -0.0077 | +4.3 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.0186 | 1.263 | 0.0275 | 0.0267 | +0.8 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.0186 | 2.5074 | 0.0626 | 0.0612 | +1.4 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.51636 | 0.0186 | -0.1688 | -0.1969 | +28.1 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.51636 | 0.51636 | -0.1350 | -0.1426 | +7.6 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.51636 | 1.263 | -0.1040 | -0.1066 | +2.6 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 0.51636 | 2.5074 | -0.0687 | -0.0681 | -0.6 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 1.263 | 0.0186 | -0.2366 | -0.2839 | +47.3 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 1.263 | 0.51636 | -0.2304 | -0.2396 | +9.2 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 1.263 | 1.263 | -0.2009 | -0.2024 | +1.5 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 1.263 | 2.5074 | -0.1658 | -0.1626 | -3.3 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 2.5074 | 0.0186 | -0.2934 | -0.3608 | +67.4 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 2.5074 | 0.51636 | -0.3230 | -0.3305 | +7.5 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 2.5074 | 1.263 | -0.3005 | -0.3036 | +3.1 |
| sg13g2_dfrbpq_2 | D | hold_rising | rise | 2.5074 | 2.5074 | -0.2676 | -0.2597 | -7.9 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.0186 | 0.0186 | -0.0209 | -0.0342 | +13.3 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.0186 | 0.51636 | 0.0767 | 0.0696 | +7.1 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.0186 | 1.263 | 0.1440 | 0.1347 | +9.3 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.0186 | 2.5074 | 0.2169 | 0.2123 | +4.6 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.51636 | 0.0186 | -0.1566 | -0.1944 | +37.8 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.51636 | 0.51636 | -0.0794 | -0.0942 | +14.8 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.51636 | 1.263 | -0.0135 | -0.0253 | +11.7 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 0.51636 | 2.5074 | 0.0610 | 0.0556 | +5.5 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 1.263 | 0.0186 | -0.2336 | -0.3070 | +73.4 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 1.263 | 0.51636 | -0.2010 | -0.2291 | +28.1 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 1.263 | 1.263 | -0.1440 | -0.1619 | +17.9 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 1.263 | 2.5074 | -0.0733 | -0.0835 | +10.1 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 2.5074 | 0.0186 | -0.3079 | -0.4228 | +114.9 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 2.5074 | 0.51636 | -0.3279 | -0.3662 | +38.3 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 2.5074 | 1.263 | -0.2868 | -0.3120 | +25.2 |
| sg13g2_dfrbpq_2 | D | hold_rising | fall | 2.5074 | 2.5074 | -0.2258 | -0.2361 | +10.3 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.0186 | 0.0186 | 0.1318 | 0.1198 | +12.0 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.0186 | 0.51636 | 0.0561 | 0.0477 | +8.5 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.0186 | 1.263 | 0.0151 | 0.0119 | +3.3 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.0186 | 2.5074 | -0.0278 | -0.0289 | +1.1 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.51636 | 0.0186 | 0.2852 | 0.2718 | +13.4 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.51636 | 0.51636 | 0.2000 | 0.1910 | +9.0 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.51636 | 1.263 | 0.1560 | 0.1485 | +7.5 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 0.51636 | 2.5074 | 0.1115 | 0.1094 | +2.1 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 1.263 | 0.0186 | 0.4291 | 0.4073 | +21.8 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 1.263 | 0.51636 | 0.3328 | 0.3157 | +17.2 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 1.263 | 1.263 | 0.2836 | 0.2725 | +11.1 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 1.263 | 2.5074 | 0.2353 | 0.2275 | +7.8 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 2.5074 | 0.0186 | 0.6042 | 0.5631 | +41.0 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 2.5074 | 0.51636 | 0.4991 | 0.4707 | +28.4 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 2.5074 | 1.263 | 0.4456 | 0.4222 | +23.4 |
| sg13g2_dfrbpq_2 | RESET_B | recovery_rising | rise | 2.5074 | 2.5074 | 0.3943 | 0.3748 | +19.5 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.0186 | 0.0186 | -0.0972 | -0.1003 | +3.0 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.0186 | 0.51636 | -0.0384 | -0.0377 | -0.7 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.0186 | 1.263 | -0.0031 | -0.0016 | -1.5 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.0186 | 2.5074 | 0.0350 | 0.0369 | -2.0 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.51636 | 0.0186 | -0.2441 | -0.2468 | +2.7 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.51636 | 0.51636 | -0.1776 | -0.1783 | +0.7 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.51636 | 1.263 | -0.1409 | -0.1406 | -0.2 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 0.51636 | 2.5074 | -0.1025 | -0.0984 | -4.1 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 1.263 | 0.0186 | -0.3758 | -0.3739 | -1.9 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 1.263 | 0.51636 | -0.3034 | -0.2973 | -6.1 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 1.263 | 1.263 | -0.2640 | -0.2563 | -7.6 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 1.263 | 2.5074 | -0.2242 | -0.2162 | -8.0 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 2.5074 | 0.0186 | -0.5310 | -0.5200 | -11.1 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 2.5074 | 0.51636 | -0.4580 | -0.4459 | -12.0 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 2.5074 | 1.263 | -0.4178 | -0.4024 | -15.4 |
| sg13g2_dfrbpq_2 | RESET_B | removal_rising | rise | 2.5074 | 2.5074 | -0.3777 | -0.3601 | -17.6 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | rise | 0.0186 |  | 0.0827 | 0.0894 | -6.7 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | rise | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | rise | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | rise | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | fall | 0.0186 |  | 0.1362 | 0.1311 | +5.2 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbpq_2 | CLK | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dfrbpq_2 | RESET_B | min_pulse_width | fall | 0.0186 |  | 0.1124 | 0.1086 | +3.7 |
| sg13g2_dfrbpq_2 | RESET_B | min_pulse_width | fall | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dfrbpq_2 | RESET_B | min_pulse_width | fall | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dfrbpq_2 | RESET_B | min_pulse_width | fall | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 0.0186 | 0.0959 | 0.1027 | -6.8 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 0.51636 | 0.1033 | 0.0876 | +15.7 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 1.263 | 0.1636 | 0.1019 | +61.7 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.0186 | 2.5074 | 0.2696 | 0.1384 | +131.1 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 0.0186 | 0.2102 | 0.2144 | -4.2 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 0.51636 | 0.1940 | 0.1910 | +3.0 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 1.263 | 0.2220 | 0.1931 | +28.9 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 0.51636 | 2.5074 | 0.2783 | 0.2111 | +67.2 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 0.0186 | 0.2899 | 0.2916 | -1.7 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 0.51636 | 0.2594 | 0.2606 | -1.2 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 1.263 | 0.2722 | 0.2563 | +15.8 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 1.263 | 2.5074 | 0.3070 | 0.2614 | +45.6 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 0.0186 | 0.3769 | 0.3742 | +2.6 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 0.51636 | 0.3344 | 0.3360 | -1.5 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 1.263 | 0.3345 | 0.3262 | +8.4 |
| sg13g2_dlhq_1 | D | setup_falling | rise | 2.5074 | 2.5074 | 0.3534 | 0.3247 | +28.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 0.0186 | 0.0443 | 0.0465 | -2.2 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 0.51636 | -0.0711 | -0.0721 | +1.0 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 1.263 | -0.1391 | -0.1399 | +0.8 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.0186 | 2.5074 | -0.2068 | -0.2150 | +8.2 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 0.0186 | 0.1519 | 0.1545 | -2.6 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 0.51636 | 0.0305 | 0.0331 | -2.6 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 1.263 | -0.0420 | -0.0403 | -1.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 0.51636 | 2.5074 | -0.1162 | -0.1161 | -0.2 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 0.0186 | 0.2174 | 0.2196 | -2.2 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 0.51636 | 0.0900 | 0.0928 | -2.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 1.263 | 0.0135 | 0.0162 | -2.6 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 1.263 | 2.5074 | -0.0642 | -0.0634 | -0.7 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 0.0186 | 0.2793 | 0.2852 | -5.9 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 0.51636 | 0.1460 | 0.1490 | -3.0 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 1.263 | 0.0655 | 0.0691 | -3.6 |
| sg13g2_dlhq_1 | D | setup_falling | fall | 2.5074 | 2.5074 | -0.0159 | -0.0118 | -4.1 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 0.0186 | -0.0884 | -0.0954 | +7.0 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 0.51636 | -0.0557 | -0.0626 | +6.9 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 1.263 | -0.0351 | -0.0427 | +7.6 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.0186 | 2.5074 | -0.0119 | -0.0197 | +7.8 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 0.0186 | -0.2029 | -0.2094 | +6.5 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 0.51636 | -0.1664 | -0.1732 | +6.8 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 1.263 | -0.1473 | -0.1538 | +6.5 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 0.51636 | 2.5074 | -0.1242 | -0.1286 | +4.4 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 0.0186 | -0.2819 | -0.2865 | +4.5 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 0.51636 | -0.2390 | -0.2449 | +5.8 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 1.263 | -0.2199 | -0.2267 | +6.7 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 1.263 | 2.5074 | -0.1975 | -0.2021 | +4.6 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 0.0186 | -0.3678 | -0.3688 | +1.0 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 0.51636 | -0.3183 | -0.3222 | +3.9 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 1.263 | -0.2977 | -0.3007 | +3.1 |
| sg13g2_dlhq_1 | D | hold_falling | rise | 2.5074 | 2.5074 | -0.2755 | -0.2774 | +1.9 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 0.0186 | -0.0339 | -0.0367 | +2.8 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 0.51636 | 0.0810 | 0.0796 | +1.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 1.263 | 0.1525 | 0.1502 | +2.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.0186 | 2.5074 | 0.2280 | 0.2285 | -0.5 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 0.0186 | -0.1422 | -0.1470 | +4.8 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 0.51636 | -0.0218 | -0.0255 | +3.7 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 1.263 | 0.0518 | 0.0482 | +3.6 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 0.51636 | 2.5074 | 0.1284 | 0.1271 | +1.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 0.0186 | -0.2064 | -0.2119 | +5.5 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 0.51636 | -0.0805 | -0.0849 | +4.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 1.263 | -0.0037 | -0.0081 | +4.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 1.263 | 2.5074 | 0.0749 | 0.0719 | +3.0 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 0.0186 | -0.2666 | -0.2744 | +7.8 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 0.51636 | -0.1352 | -0.1435 | +8.4 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 1.263 | -0.0550 | -0.0606 | +5.7 |
| sg13g2_dlhq_1 | D | hold_falling | fall | 2.5074 | 2.5074 | 0.0269 | 0.0207 | +6.2 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 0.0186 |  | 0.0757 | 0.0798 | -4.1 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 0.51636 |  | 0.8606 | 0.8521 | +8.5 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 1.263 |  | 2.1050 | 2.0850 | +20.0 |
| sg13g2_dlhq_1 | GATE | min_pulse_width | rise | 2.5074 |  | 4.1790 | 4.1382 | +40.8 |
