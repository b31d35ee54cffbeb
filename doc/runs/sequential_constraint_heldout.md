# Held-out constraint points of the sequential cells

Copied from the held-out reports of `bidex library` of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2 and sg13g2_dlhq_1 with `--constraints whole --held-out all` at typ, fast and slow, each run into an empty build folder from a copy of the sources of commit 03cd7d3, on a machine of 8 cores on 2026-12-24 and 2026-12-25. The summary per cell and the one line in which the copy differed are in `doc/sequential.md`.

## typ

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 30 | +38.23 % (+1.92 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 35 | +15.23 % (-1.83 ps) | constrained slew 0.39192 ns, related slew 2.1963 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 56 | -3.81 % (-1.45 ps) | constrained slew 0.04971 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 0.88968, 1.8852, 0.14304, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 64 | -183.62 % (+1.91 ps) | constrained slew 0.70302 ns, related slew 2.1963 ns | 2.00 ps | pass | 5 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.70302, 0.14304, 1.8852 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 24 | -3.29 % (-2.20 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.34 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 20 | -4.03 % (+2.24 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.79 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 7 | +4.66 % (+5.53 ps) | constrained slew 0.065265 ns | 5.93 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 6 | +2.38 % (+3.16 ps) | constrained slew 0.04971 ns | 6.65 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 5 | +3.76 % (+6.41 ps) | constrained slew 0.08082 ns | 8.52 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 30 | +30.59 % (+1.79 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 35 | +15.71 % (-1.82 ps) | constrained slew 0.39192 ns, related slew 2.1963 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 36 | +4.91 % (-2.55 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 2.59 ps | pass | 5 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 56 | -156.55 % (+1.91 ps) | constrained slew 0.70302 ns, related slew 2.1963 ns | 2.00 ps | pass | 5 | 0.26748, 0.88968, 0.14304, 0.39192 | 0.88968, 0.26748, 0.70302, 0.14304, 1.8852 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 24 | -3.35 % (-2.25 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.35 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 20 | +4.51 % (-5.26 ps) | constrained slew 0.14304 ns, related slew 0.14304 ns | 5.83 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 6 | +4.82 % (+8.99 ps) | constrained slew 0.11193 ns | 9.33 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 6 | +2.65 % (+3.44 ps) | constrained slew 0.04971 ns | 6.50 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 5 | +3.64 % (+6.23 ps) | constrained slew 0.08082 ns | 8.56 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 24 | -4.97 % (-2.99 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.01 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 35 | +13.44 % (-1.82 ps) | constrained slew 0.39192 ns, related slew 2.1963 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 42 | +4.11 % (-2.36 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 2.87 ps | pass | 5 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 42 | +78.10 % (+1.77 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 24 | -3.27 % (-2.20 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.36 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 20 | -4.26 % (+2.28 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.67 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 7 | +4.35 % (+4.73 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 6 | +2.16 % (+2.93 ps) | constrained slew 0.04971 ns | 6.77 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 5 | +4.34 % (+7.30 ps) | constrained slew 0.08082 ns | 8.41 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 24 | -4.97 % (-2.99 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.00 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 35 | +13.19 % (-1.83 ps) | constrained slew 0.39192 ns, related slew 2.1963 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 36 | +4.19 % (-2.44 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 2.91 ps | pass | 5 | 0.26748, 1.8852, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 42 | +82.89 % (+1.73 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 24 | -3.30 % (-2.22 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.36 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 20 | -4.28 % (+2.28 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.66 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 7 | +4.99 % (+5.43 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 6 | +2.24 % (+3.01 ps) | constrained slew 0.04971 ns | 6.73 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 5 | +4.49 % (+7.53 ps) | constrained slew 0.08082 ns | 8.39 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 9 | -4.90 % (-8.80 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 8.98 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 49 | -24.14 % (-1.48 ps) | constrained slew 0.08082 ns, related slew 0.20526 ns | 2.00 ps | pass | 4 | 0.88968, 0.26748, 1.8852, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 25 | -4.57 % (+2.99 ps) | constrained slew 0.08082 ns, related slew 1.07634 ns | 3.28 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 49 | +62.71 % (+1.82 ps) | constrained slew 0.08082 ns, related slew 0.20526 ns | 2.00 ps | pass | 4 | 0.88968, 0.26748, 1.8852, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 7 | +1.65 % (+1.32 ps) | constrained slew 0.034155 ns | 3.98 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |

## fast

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 30 | +4.41 % (+3.69 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.18 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 35 | -4.37 % (+1.84 ps) | constrained slew 0.20526 ns, related slew 1.8852 ns | 2.11 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 28 | -5.19 % (+1.37 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 48 | -6.86 % (-1.71 ps) | constrained slew 0.45414 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 40 | +4.54 % (+3.93 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.33 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 30 | +3.54 % (-2.55 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.60 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 3 | +4.65 % (+20.74 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 7 | +3.01 % (+3.28 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 6 | +2.93 % (+3.01 ps) | constrained slew 0.04971 ns | 5.14 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 30 | +4.20 % (+3.46 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.11 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 35 | -4.41 % (+1.85 ps) | constrained slew 0.20526 ns, related slew 1.8852 ns | 2.10 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 28 | -5.24 % (+1.35 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 36 | -34.96 % (+1.31 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 40 | +4.34 % (+3.70 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.26 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.70302, 1.8852, 0.14304 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 30 | +3.70 % (-2.69 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.64 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 8 | +3.22 % (+3.23 ps) | constrained slew 0.0574875 ns | 5.01 ps | pass | 6 | 0.26748, 0.14304, 0.08082, 0.04971, 0.065265 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 7 | +2.39 % (+2.60 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 6 | +2.95 % (+3.05 ps) | constrained slew 0.04971 ns | 5.16 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 36 | +4.79 % (+4.04 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.22 ps | pass | 4 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 35 | +4.61 % (+3.29 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.57 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 28 | -4.47 % (+1.27 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 48 | -6.33 % (-2.00 ps) | constrained slew 0.45414 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 42 | +4.89 % (+4.27 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.37 ps | pass | 5 | 0.88968, 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 30 | +3.56 % (-2.52 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.54 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 3 | +2.75 % (+12.28 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 7 | +3.33 % (+3.62 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 3 | +4.97 % (+22.15 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 36 | +4.66 % (+3.91 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.20 ps | pass | 4 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 35 | -4.50 % (+1.95 ps) | constrained slew 0.20526 ns, related slew 1.8852 ns | 2.16 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 28 | -4.61 % (+1.32 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 56 | +76.85 % (+1.19 ps) | constrained slew 0.08082 ns, related slew 0.20526 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.14304, 1.8852 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 40 | +4.77 % (+4.15 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.35 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 30 | +3.49 % (-2.46 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.53 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 3 | +2.78 % (+12.40 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 7 | +3.21 % (+3.50 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 3 | +4.95 % (+22.09 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 9 | +4.08 % (+6.47 ps) | constrained slew 0.88968 ns, related slew 0.26748 ns | 7.93 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 88 | +10.14 % (-1.16 ps) | constrained slew 0.04971 ns, related slew 0.23637 ns | 2.00 ps | pass | 6 | 0.88968, 0.26748, 0.14304, 0.08082, 1.8852 | 0.26748, 0.88968, 1.8852, 0.14304, 0.20526, 0.39192, 0.70302, 0.08082 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 30 | +4.41 % (-3.32 ps) | constrained slew 0.11193 ns, related slew 0.14304 ns | 3.76 ps | pass | 5 | 0.26748, 0.14304, 0.08082 | 0.88968, 0.26748 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 70 | -12.72 % (+1.71 ps) | constrained slew 1.8852 ns, related slew 1.07634 ns | 2.00 ps | pass | 5 | 0.88968, 0.26748, 0.14304, 0.08082 | 0.26748, 0.88968, 1.8852, 0.14304, 0.20526, 0.39192, 0.08082 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 3 | +2.17 % (+9.68 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |

## slow

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 12 | -3.83 % (-4.17 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.45 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 12 | +3.25 % (+2.31 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.55 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 25 | -5.62 % (-1.82 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 5 | 0.26748, 0.14304 | 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 36 | +8.34 % (+1.87 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 12 | -2.50 % (-3.08 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.16 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 9 | +4.94 % (-10.23 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.36 ps | pass | 1 | none | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 7 | +1.45 % (+2.54 ps) | constrained slew 0.04971 ns | 8.71 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.11193 | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 5 | +4.92 % (+10.79 ps) | constrained slew 0.08082 ns | 10.97 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 5 | +4.82 % (+16.93 ps) | constrained slew 0.20526 ns | 17.57 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 12 | -3.96 % (-4.34 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.48 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 12 | +3.24 % (+2.32 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.57 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 30 | -5.20 % (-1.79 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 36 | +8.54 % (+1.85 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 12 | -2.66 % (-3.29 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.20 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 9 | +4.96 % (-10.38 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.46 ps | pass | 1 | none | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 5 | +2.44 % (+5.60 ps) | constrained slew 0.08082 ns | 11.48 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 6 | +3.27 % (+7.18 ps) | constrained slew 0.11193 ns | 10.97 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 5 | +4.79 % (+16.85 ps) | constrained slew 0.20526 ns | 17.60 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 12 | -3.84 % (-4.20 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.48 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 12 | +3.30 % (+2.26 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.43 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 25 | -7.01 % (-1.93 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 2.00 ps | pass | 5 | 0.26748, 0.14304 | 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 42 | +8.66 % (+1.92 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 12 | -2.57 % (-3.18 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.19 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 9 | +4.84 % (-9.88 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.21 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 6 | +4.37 % (+8.15 ps) | constrained slew 0.11193 ns | 9.33 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 5 | +4.31 % (+9.60 ps) | constrained slew 0.08082 ns | 11.14 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.38 % (+0.87 ps) | constrained slew 0.08082 ns | 11.44 ps | pass | 4 | 0.26748, 0.14304, 0.20526 | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 12 | -3.88 % (-4.25 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.47 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 12 | +3.30 % (+2.24 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.40 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 35 | -3.33 % (+2.36 ps) | constrained slew 0.39192 ns, related slew 2.1963 ns | 3.54 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304, 1.8852 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 42 | +8.87 % (+1.91 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 6 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 12 | -2.60 % (-3.22 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.18 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 9 | +4.83 % (-9.85 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.19 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 6 | +4.90 % (+9.14 ps) | constrained slew 0.11193 ns | 9.33 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 5 | +4.55 % (+10.08 ps) | constrained slew 0.08082 ns | 11.08 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.39 % (+0.89 ps) | constrained slew 0.08082 ns | 11.41 ps | pass | 4 | 0.26748, 0.14304, 0.20526 | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 9 | -4.54 % (-11.19 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 12.34 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 56 | -3.70 % (-1.87 ps) | constrained slew 0.39192 ns, related slew 0.45414 ns | 2.53 ps | pass | 5 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304, 0.39192 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 25 | +1.43 % (-1.04 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 3.65 ps | pass | 5 | 0.26748, 0.14304 | 0.26748, 0.14304 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 49 | -4.78 % (-2.10 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.19 ps | pass | 5 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 6 | +3.06 % (+3.90 ps) | constrained slew 0.04971 ns | 6.37 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
