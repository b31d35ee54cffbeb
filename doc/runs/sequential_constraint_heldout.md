# Held-out constraint points of the sequential cells

Copied from the held-out reports of `bidex library cells.txt --constraints whole --held-out all`, the rows of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2 and sg13g2_dlhq_1, on a machine of 8 cores. The typical and fast sections come from commit 81e9cdc on 2026-12-26, whose held-out check follows the quarter points toward the sides of their interval. The fast run line says "with local changes", which were the probe's report alone. The slow section comes from commit 9253984 on 2026-12-25, before the quarter points, and was not run again. The summary per cell is in `doc/sequential.md`.

## typ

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

## fast

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 143 | +24.04 % (+1.72 ps) | constrained slew 0.109986 ns, related slew 1.8852 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.45414, 0.08082, 0.11193 | 0.26748, 0.88968, 0.14304, 0.08082 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 205 | -5.32 % (-1.94 ps) | constrained slew 0.70302 ns, related slew 2.42963 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082, 0.11193 | 0.88968, 1.8852, 0.26748, 0.70302, 2.1963, 0.14304, 2.04075, 0.08082 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 67 | -5.40 % (+1.70 ps) | constrained slew 0.08082 ns, related slew 0.283035 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 173 | -7.54 % (+2.46 ps) | constrained slew 0.08082 ns, related slew 0.034155 ns | 2.00 ps | miss | 8 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.20526, 0.17415 | 0.88968, 0.26748, 1.8852, 0.14304, 0.08082, 0.04971, 0.11193 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 98 | -2.22 % (-0.58 ps) | constrained slew 0.20526 ns, related slew 2.1963 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 0.14304, 0.39192, 0.45414, 0.08082, 0.11193 | 0.26748, 0.88968, 1.8852, 0.39192, 0.14304, 0.08082 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 129 | -111.11 % (-1.42 ps) | constrained slew 0.0769313 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 0.14304, 1.07634, 0.20526, 0.08082, 0.04971 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 6 | +0.95 % (+0.71 ps) | constrained slew 0.0310457 ns | 3.72 ps | pass | 3 | 0.0434914, 0.0472213 | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 5 | +2.17 % (+1.96 ps) | constrained slew 0.0540874 ns | 4.52 ps | pass | 2 | 0.0527504 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.21 % (+0.19 ps) | constrained slew 0.0323876 ns | 4.41 ps | pass | 3 | 0.0461752, 0.0733178 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 143 | +10.69 % (+1.72 ps) | constrained slew 0.141096 ns, related slew 1.8852 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.45414, 0.08082, 0.11193 | 0.26748, 0.88968, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 163 | -5.72 % (-1.97 ps) | constrained slew 0.70302 ns, related slew 2.48796 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082, 0.11193 | 0.88968, 1.8852, 0.26748, 0.70302, 2.1963, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 98 | +4.81 % (-1.26 ps) | constrained slew 0.0205444 ns, related slew 0.04971 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.08082, 0.04971 | 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 189 | +18.15 % (+1.62 ps) | constrained slew 0.70302 ns, related slew 2.46851 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 0.14304, 0.39192, 0.20526, 0.08082 | 0.88968, 0.26748, 0.14304, 1.8852, 0.08082, 0.04971, 0.065265 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 89 | -2.23 % (-0.59 ps) | constrained slew 0.20526 ns, related slew 2.1963 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 0.14304, 0.39192, 0.45414, 0.08082 | 0.26748, 0.88968, 0.39192, 1.8852, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 144 | -89.88 % (-1.40 ps) | constrained slew 0.0730425 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 0.14304, 1.07634, 0.20526, 0.08082, 0.04971, 0.065265 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 6 | +0.83 % (+0.79 ps) | constrained slew 0.0371931 ns | 4.78 ps | pass | 3 | 0.0557863, 0.0603986 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 5 | +2.59 % (+2.31 ps) | constrained slew 0.0531381 ns | 4.45 ps | pass | 2 | 0.0514613 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.30 % (+0.27 ps) | constrained slew 0.0326317 ns | 4.45 ps | pass | 3 | 0.0466634, 0.0734393 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 134 | +11.64 % (+1.81 ps) | constrained slew 0.141096 ns, related slew 1.8852 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082, 0.11193 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 229 | -5.97 % (-1.96 ps) | constrained slew 0.70302 ns, related slew 2.48796 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 1.5741, 2.1963, 0.39192, 0.08082, 0.11193 | 0.88968, 1.8852, 0.26748, 0.70302, 2.1963, 0.14304, 2.04075, 0.08082 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 68 | -6.58 % (+1.56 ps) | constrained slew 0.08082 ns, related slew 0.500805 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 166 | -26.81 % (+1.72 ps) | constrained slew 0.08082 ns, related slew 0.150817 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.88968, 0.26748, 1.8852, 0.14304 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 106 | -2.23 % (-0.58 ps) | constrained slew 0.20526 ns, related slew 2.1963 ns | 2.00 ps | pass | 5 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082, 0.11193 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 128 | -14.49 % (-1.39 ps) | constrained slew 0.0516544 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 0.14304, 1.07634, 0.20526, 0.08082, 0.04971 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 6 | +0.79 % (+0.46 ps) | constrained slew 0.0259682 ns | 2.89 ps | pass | 3 | 0.0333364, 0.0375364 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 5 | +1.44 % (+1.31 ps) | constrained slew 0.0545135 ns | 4.55 ps | pass | 2 | 0.0535881 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.26 % (+0.22 ps) | constrained slew 0.0318877 ns | 4.31 ps | pass | 3 | 0.0451753, 0.0717957 | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 126 | +12.12 % (+1.81 ps) | constrained slew 0.139151 ns, related slew 1.8852 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082, 0.11193 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 221 | -5.96 % (-1.95 ps) | constrained slew 0.70302 ns, related slew 2.48796 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 1.5741, 2.1963, 0.39192, 0.08082, 0.11193 | 0.88968, 1.8852, 0.26748, 0.70302, 2.1963, 0.14304, 2.04075, 0.08082 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 86 | -7.60 % (-1.20 ps) | constrained slew 0.0827644 ns, related slew 1.8852 ns | 2.00 ps | pass | 6 | 0.26748, 0.88968, 1.8852, 0.14304, 0.08082, 0.11193 | 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 131 | -25.27 % (+1.70 ps) | constrained slew 0.08082 ns, related slew 0.150817 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.3297 | 0.88968, 0.26748, 1.8852, 0.14304 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 98 | -2.23 % (-0.58 ps) | constrained slew 0.20526 ns, related slew 2.1963 ns | 2.00 ps | pass | 5 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082, 0.11193 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.08082 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 144 | -15.12 % (-1.40 ps) | constrained slew 0.0535988 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 0.14304, 1.07634, 0.20526, 0.08082, 0.04971, 0.065265 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 6 | +0.83 % (+0.48 ps) | constrained slew 0.0260387 ns | 2.91 ps | pass | 3 | 0.0334774, 0.0379698 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 5 | +1.59 % (+1.44 ps) | constrained slew 0.0542889 ns | 4.53 ps | pass | 2 | 0.0532885 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.20 % (+0.17 ps) | constrained slew 0.0318524 ns | 4.30 ps | pass | 3 | 0.0451048, 0.0712931 | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 114 | +3.41 % (+1.98 ps) | constrained slew 0.0205444 ns, related slew 0.04971 ns | 2.90 ps | pass | 6 | 0.26748, 0.88968, 0.14304, 0.39192, 0.08082, 0.3297, 0.04971, 0.065265 | 0.26748, 0.88968, 1.8852, 0.14304, 0.08082 |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 152 | +8.70 % (-1.32 ps) | constrained slew 0.04971 ns, related slew 0.263591 ns | 2.00 ps | pass | 6 | 0.88968, 1.8852, 0.26748, 0.14304, 0.39192, 0.45414, 0.08082 | 0.26748, 0.88968, 1.8852, 0.14304, 0.20526, 0.39192, 0.70302, 1.07634, 0.08082 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 102 | +3.04 % (-1.61 ps) | constrained slew 0.0190861 ns, related slew 0.04971 ns | 2.65 ps | pass | 7 | 0.26748, 0.14304, 0.39192, 0.08082, 0.04971, 0.11193, 0.034155, 0.0263775 | 0.26748, 0.14304, 0.08082 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 123 | +6.77 % (+1.37 ps) | constrained slew 0.04971 ns, related slew 0.263591 ns | 2.00 ps | pass | 5 | 0.88968, 1.8852, 0.26748, 0.14304, 0.39192, 0.08082 | 0.26748, 0.88968, 1.8852, 0.14304, 0.20526, 0.39192, 1.07634, 0.08082 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 6 | +0.53 % (+0.27 ps) | constrained slew 0.024405 ns | 2.60 ps | pass | 3 | 0.0302101, 0.0332426 | none |

## slow

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 12 | -3.83 % (-4.17 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.45 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 12 | +3.25 % (+2.31 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.55 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 25 | -5.62 % (-1.82 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 5 | 0.26748, 0.14304 | 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 36 | +8.34 % (+1.87 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 12 | -2.50 % (-3.08 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.16 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 9 | +4.94 % (-10.23 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.36 ps | pass | 1 | none | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 6 | +2.80 % (+4.93 ps) | constrained slew 0.0609591 ns | 8.81 ps | pass | 3 | 0.103318, 0.115633 | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 5 | +2.71 % (+5.95 ps) | constrained slew 0.0758615 ns | 10.96 ps | pass | 2 | 0.133123 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.19 % (+0.40 ps) | constrained slew 0.0619046 ns | 10.74 ps | pass | 3 | 0.105209, 0.21231 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 12 | -3.96 % (-4.34 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.48 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 12 | +3.24 % (+2.32 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.57 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 30 | -5.20 % (-1.79 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 36 | +8.54 % (+1.85 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 12 | -2.66 % (-3.29 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.20 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 9 | +4.96 % (-10.38 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.46 ps | pass | 1 | none | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 6 | +2.15 % (+4.91 ps) | constrained slew 0.0766289 ns | 11.44 ps | pass | 3 | 0.134658, 0.147096 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 5 | +2.94 % (+6.67 ps) | constrained slew 0.13504 ns | 11.33 ps | pass | 2 | 0.1298 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.23 % (+0.51 ps) | constrained slew 0.0624338 ns | 10.84 ps | pass | 3 | 0.106268, 0.213292 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 12 | -3.84 % (-4.20 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.48 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 12 | +3.30 % (+2.26 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.43 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 25 | -7.01 % (-1.93 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 5 | 0.26748, 0.14304 | 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 42 | +8.66 % (+1.92 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 12 | -2.57 % (-3.18 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.19 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 9 | +4.84 % (-9.88 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.21 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 6 | +2.76 % (+3.72 ps) | constrained slew 0.0478489 ns | 6.74 ps | pass | 3 | 0.0770978, 0.0923051 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 5 | +2.68 % (+5.98 ps) | constrained slew 0.0772088 ns | 11.14 ps | pass | 2 | 0.135818 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.20 % (+0.41 ps) | constrained slew 0.0607063 ns | 10.50 ps | pass | 3 | 0.102813, 0.208433 | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 12 | -3.88 % (-4.25 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.47 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 12 | +3.30 % (+2.24 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.40 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 35 | -3.33 % (+2.36 ps) | constrained slew 0.39192 ns, related slew 2.1963 ns | 3.54 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304, 1.8852 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 42 | +8.87 % (+1.91 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 12 | -2.60 % (-3.22 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.18 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 9 | +4.83 % (-9.85 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.19 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 6 | +2.79 % (+3.84 ps) | constrained slew 0.0487784 ns | 6.89 ps | pass | 3 | 0.0789569, 0.0941974 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 5 | +2.68 % (+5.94 ps) | constrained slew 0.0767799 ns | 11.08 ps | pass | 2 | 0.13496 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.21 % (+0.44 ps) | constrained slew 0.0605873 ns | 10.47 ps | pass | 3 | 0.102575, 0.207393 | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 9 | -4.54 % (-11.19 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 12.34 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 56 | -3.70 % (-1.87 ps) | constrained slew 0.39192 ns, related slew 0.45414 ns | 2.53 ps | pass | 5 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304, 0.39192 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 25 | +1.43 % (-1.04 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 3.65 ps | pass | 5 | 0.26748, 0.14304 | 0.26748, 0.14304 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 49 | -4.78 % (-2.10 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.19 ps | pass | 5 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 6 | +2.33 % (+2.94 ps) | constrained slew 0.0456669 ns | 6.31 ps | pass | 3 | 0.0727338, 0.0841911 | none |
