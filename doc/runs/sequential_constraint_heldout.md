# Held-out constraint points of the sequential cells

Copied from the held-out reports of `bidex --jobs 6 library` of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2 and sg13g2_dlhq_1 with `--constraints whole`, run at commit 1aebb6a at typ, fast and slow on a machine of 8 cores on 2026-12-23. The slow report was written again from the cache at 6fc43b1 with the change that gives a miss of a zero hold in ps (`doc/sequential.md`).

## typ

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 24 | -4.10 % (-2.44 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.98 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 35 | +9.72 % (-1.71 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 64 | -3.75 % (-1.46 ps) | constrained slew 0.04971 ns, related slew 1.8852 ns | 2.00 ps | pass | 8 | 0.26748, 0.88968, 1.8852, 0.14304, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082, 0.04971 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 48 | -5.26 % (-1.95 ps) | constrained slew 0.45414 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 24 | -3.26 % (-2.20 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.37 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 20 | -4.24 % (+2.44 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.88 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 7 | +4.31 % (+5.13 ps) | constrained slew 0.065265 ns | 5.95 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 6 | +2.39 % (+3.17 ps) | constrained slew 0.04971 ns | 6.63 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 5 | +4.35 % (+7.32 ps) | constrained slew 0.08082 ns | 8.42 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 35 | +4.55 % (+5.37 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 5.91 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304, 1.8852 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 35 | +9.72 % (-1.71 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 42 | -4.79 % (+9.03 ps) | constrained slew 0.88968 ns, related slew 0.20526 ns | 9.42 ps | pass | 7 | 0.26748, 0.14304, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 36 | +6.48 % (-1.71 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 24 | -2.70 % (-0.98 ps) | constrained slew 0.14304 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 20 | -4.17 % (+2.44 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.93 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 6 | +4.84 % (+9.03 ps) | constrained slew 0.11193 ns | 9.33 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 6 | +2.62 % (+3.42 ps) | constrained slew 0.04971 ns | 6.51 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 5 | +4.34 % (+7.32 ps) | constrained slew 0.08082 ns | 8.44 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 24 | -4.84 % (-2.93 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.03 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 35 | -6.03 % (-1.71 ps) | constrained slew 0.39192 ns, related slew 1.5741 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 49 | +4.44 % (-1.95 ps) | constrained slew 0.04971 ns, related slew 0.04971 ns | 2.20 ps | pass | 8 | 0.26748, 1.8852, 0.14304, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 42 | +66.67 % (+1.95 ps) | constrained slew 0.39192 ns, related slew 1.07634 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 24 | -2.90 % (-1.95 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.37 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 20 | -4.46 % (+2.44 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.73 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 7 | +4.26 % (+4.64 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 6 | +1.99 % (+2.69 ps) | constrained slew 0.04971 ns | 6.75 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 6 | +3.50 % (+6.84 ps) | constrained slew 0.11193 ns | 9.77 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 24 | -4.84 % (-2.93 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.03 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 35 | +8.75 % (-1.71 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 49 | -4.05 % (-1.46 ps) | constrained slew 0.04971 ns, related slew 1.8852 ns | 2.00 ps | pass | 7 | 0.26748, 1.8852, 0.14304, 0.08082 | 0.88968, 0.26748, 0.14304, 0.08082 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 42 | +8.00 % (-1.95 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 24 | -2.90 % (-1.95 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 3.37 ps | pass | 4 | 0.26748 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 20 | -4.46 % (+2.44 ps) | constrained slew 0.14304 ns, related slew 1.07634 ns | 2.73 ps | pass | 3 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 8 | +2.72 % (+2.69 ps) | constrained slew 0.0574875 ns | 4.94 ps | pass | 6 | 0.26748, 0.14304, 0.08082, 0.04971, 0.065265 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 6 | +2.36 % (+3.17 ps) | constrained slew 0.04971 ns | 6.73 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 6 | +3.76 % (+7.32 ps) | constrained slew 0.11193 ns | 9.74 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 20 | -4.77 % (-6.10 ps) | constrained slew 0.14304 ns, related slew 0.39192 ns | 6.40 ps | pass | 4 | 0.26748 | 0.88968, 0.26748 |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 49 | -50.00 % (-1.46 ps) | constrained slew 0.08082 ns, related slew 0.20526 ns | 2.00 ps | pass | 4 | 0.88968, 0.26748, 1.8852, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 25 | -4.92 % (+3.17 ps) | constrained slew 0.08082 ns, related slew 1.07634 ns | 3.22 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 49 | -5.00 % (+1.71 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 2.00 ps | pass | 4 | 0.88968, 0.26748, 1.8852, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 7 | +2.14 % (+1.71 ps) | constrained slew 0.034155 ns | 3.99 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |

## fast

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 30 | +4.36 % (+3.66 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.20 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 48 | +4.33 % (+3.17 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.66 ps | pass | 5 | 0.26748, 0.14304, 0.88968 | 0.88968, 0.26748, 0.70302, 0.14304, 1.8852 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 28 | +3.21 % (-1.22 ps) | constrained slew 0.08082 ns, related slew 0.14304 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 48 | -4.00 % (-1.95 ps) | constrained slew 0.3297 ns, related slew 1.8852 ns | 2.44 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 40 | +4.78 % (+4.15 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.35 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 30 | +4.39 % (-3.17 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.61 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 3 | +4.65 % (+20.75 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 7 | +2.92 % (+3.17 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 6 | +3.35 % (+3.42 ps) | constrained slew 0.04971 ns | 5.09 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 30 | -2.56 % (-0.98 ps) | constrained slew 0.08082 ns, related slew 0.70302 ns | 2.00 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 48 | +4.33 % (+3.17 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.66 ps | pass | 5 | 0.26748, 0.14304, 0.88968 | 0.88968, 0.26748, 0.70302, 0.14304, 1.8852 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 28 | -5.77 % (+1.46 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 36 | +75.00 % (+1.46 ps) | constrained slew 0.08082 ns, related slew 0.20526 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 40 | +4.26 % (+3.66 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.30 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.70302, 0.14304 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 30 | +4.33 % (-3.17 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.66 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 8 | +2.91 % (+2.93 ps) | constrained slew 0.0574875 ns | 5.03 ps | pass | 6 | 0.26748, 0.14304, 0.08082, 0.04971, 0.065265 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 7 | +2.24 % (+2.44 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 6 | +3.34 % (+3.42 ps) | constrained slew 0.04971 ns | 5.12 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 36 | +4.60 % (+3.91 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.25 ps | pass | 4 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 48 | +15.91 % (-1.71 ps) | constrained slew 0.39192 ns, related slew 2.1963 ns | 2.00 ps | pass | 5 | 0.26748, 0.14304, 0.88968 | 0.88968, 0.26748, 0.70302, 0.14304, 1.8852 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 28 | -3.57 % (+0.98 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 56 | -7.14 % (+1.46 ps) | constrained slew 0.70302 ns, related slew 1.5741 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.14304, 1.8852 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 35 | +5.00 % (+4.39 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.39 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 1.8852, 0.14304 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 30 | +3.77 % (-2.69 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.56 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 3 | +2.74 % (+12.21 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 7 | +3.37 % (+3.66 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 3 | +4.87 % (+21.73 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 30 | +4.31 % (+3.66 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.25 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 48 | +4.45 % (+3.17 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.56 ps | pass | 5 | 0.26748, 0.14304, 0.88968 | 0.88968, 0.26748, 0.70302, 0.14304, 1.8852 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 28 | -6.03 % (+1.71 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.00 ps | pass | 3 | 0.26748, 0.88968, 1.8852, 0.14304 | 0.26748 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 48 | -5.30 % (-1.71 ps) | constrained slew 0.45414 ns, related slew 1.8852 ns | 2.00 ps | pass | 4 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 42 | +4.17 % (+3.66 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 4.39 ps | pass | 4 | 0.26748, 0.88968, 0.14304 | 0.88968, 0.26748, 1.8852, 0.14304 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 30 | +3.77 % (-2.69 ps) | constrained slew 0.08082 ns, related slew 0.08082 ns | 3.56 ps | pass | 4 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 3 | +2.79 % (+12.45 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 7 | +3.14 % (+3.42 ps) | constrained slew 0.065265 ns | 5.44 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 3 | +4.82 % (+21.48 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 9 | +4.06 % (+6.35 ps) | constrained slew 0.88968 ns, related slew 0.26748 ns | 7.81 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 80 | +12.50 % (-1.46 ps) | constrained slew 0.04971 ns, related slew 0.23637 ns | 2.00 ps | pass | 5 | 0.88968, 0.26748, 1.8852, 0.14304, 0.08082 | 0.26748, 0.88968, 1.8852, 0.14304, 0.20526, 0.39192, 0.08082 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 30 | +4.93 % (-3.66 ps) | constrained slew 0.11193 ns, related slew 0.14304 ns | 3.71 ps | pass | 5 | 0.26748, 0.14304, 0.08082 | 0.88968, 0.26748 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 77 | +10.94 % (+1.71 ps) | constrained slew 0.04971 ns, related slew 0.23637 ns | 2.00 ps | pass | 6 | 0.88968, 0.26748, 0.14304, 0.08082 | 0.26748, 0.88968, 1.8852, 0.14304, 0.20526, 0.39192, 0.70302, 0.08082 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 3 | +2.19 % (+9.77 ps) | constrained slew 0.26748 ns | 22.29 ps | pass | 1 | none | none |

## slow

| cell | table | edge | held-out points | worst error | at | bound | result | checks | constrained slews added (ns) | related slews added (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (setup) | rise | 12 | -3.79 % (-4.15 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.47 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | setup_rising (setup) | fall | 12 | -2.55 % (+1.22 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 2.39 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 210 | -700.00 % (-13.67 ps) | constrained slew 0.034155 ns, related slew 0.034155 ns | 2.00 ps | miss | 8 | 0.26748, 0.14304, 0.39192, 0.20526, 0.08082, 0.88968, 1.8852, 0.04971, 0.11193, 0.17415, 0.065265, 0.096375 | 0.88968, 0.26748, 0.39192, 0.14304, 0.08082, 1.8852, 0.20526, 0.3297, 0.11193, 0.04971, 0.17415 |
| sg13g2_dfrbp_1 | hold_rising (hold) | fall | 182 | -525.00 % (-5.13 ps) | constrained slew 0.034155 ns, related slew 0.034155 ns | 2.00 ps | miss | 8 | 0.26748, 0.88968, 0.14304, 0.39192, 0.08082, 0.20526, 0.70302, 0.04971, 0.11193, 0.17415, 1.8852 | 0.88968, 0.26748, 0.14304, 0.08082, 0.20526, 1.8852, 0.04971, 0.11193, 0.17415, 0.70302 |
| sg13g2_dfrbp_1 | recovery_rising (recovery) | rise | 12 | -2.95 % (-3.66 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.20 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_1 | removal_rising (removal) | rise | 9 | +4.86 % (-10.25 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.55 ps | pass | 1 | none | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_high) | rise | 7 | +3.76 % (+6.84 ps) | constrained slew 0.04971 ns | 9.10 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.11193 | none |
| sg13g2_dfrbp_1 | min_pulse_width (pulse_low) | fall | 6 | +2.52 % (+5.62 ps) | constrained slew 0.11193 ns | 11.16 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.43 % (+0.98 ps) | constrained slew 0.08082 ns | 11.42 ps | pass | 4 | 0.26748, 0.14304, 0.20526 | none |
| sg13g2_dfrbp_2 | setup_rising (setup) | rise | 12 | -4.20 % (-4.64 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.52 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | setup_rising (setup) | fall | 12 | +3.77 % (+2.69 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.56 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | hold_rising (hold) | rise | 255 | -350.00 % (-6.84 ps) | constrained slew 0.0263775 ns, related slew 0.034155 ns | 2.00 ps | miss | 8 | 0.26748, 0.88968, 1.8852, 0.14304, 0.39192, 0.70302, 1.5741, 2.1963, 0.08082, 0.04971, 0.11193, 0.065265, 0.096375, 0.034155 | 0.88968, 0.26748, 0.39192, 0.14304, 0.08082, 1.8852, 0.11193, 0.04971, 0.20526, 0.065265, 0.096375, 0.17415 |
| sg13g2_dfrbp_2 | hold_rising (hold) | fall | 169 | +inf % (-5.62 ps) | constrained slew 0.034155 ns, related slew 0.034155 ns | 2.00 ps | miss | 8 | 0.26748, 0.88968, 0.39192, 0.14304, 0.70302, 0.08082, 0.20526, 0.04971, 0.11193, 1.8852 | 0.88968, 0.26748, 0.14304, 1.8852, 0.08082, 0.20526, 0.04971, 0.11193, 0.39192, 0.70302 |
| sg13g2_dfrbp_2 | recovery_rising (recovery) | rise | 12 | -2.56 % (-3.17 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.20 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbp_2 | removal_rising (removal) | rise | 9 | +4.82 % (-10.25 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.64 ps | pass | 1 | none | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_high) | rise | 6 | +2.72 % (+6.35 ps) | constrained slew 0.04971 ns | 11.69 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | min_pulse_width (pulse_low) | fall | 6 | +3.11 % (+6.84 ps) | constrained slew 0.11193 ns | 10.99 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
| sg13g2_dfrbp_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.32 % (+0.73 ps) | constrained slew 0.08082 ns | 11.50 ps | pass | 4 | 0.26748, 0.14304, 0.20526 | none |
| sg13g2_dfrbpq_1 | setup_rising (setup) | rise | 12 | -3.98 % (-4.39 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.52 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | setup_rising (setup) | fall | 12 | +3.93 % (+2.69 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.42 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | rise | 154 | +16.00 % (-3.91 ps) | constrained slew 0.065265 ns, related slew 0.096375 ns | 2.00 ps | miss | 8 | 0.26748, 0.14304, 0.39192, 0.20526, 0.08082, 0.11193, 0.17415, 0.04971 | 0.88968, 0.26748, 0.39192, 0.14304, 1.8852, 0.08082, 0.20526, 0.11193, 0.04971, 0.17415, 0.23637 |
| sg13g2_dfrbpq_1 | hold_rising (hold) | fall | 120 | -6.12 % (+28.56 ps) | constrained slew 2.1963 ns, related slew 0.034155 ns | 23.34 ps | miss | 8 | 0.26748, 0.88968, 0.14304, 0.39192, 0.08082, 0.70302, 0.04971, 0.11193, 1.8852 | 0.88968, 0.26748, 0.14304, 0.08082, 1.8852, 0.04971, 0.11193 |
| sg13g2_dfrbpq_1 | recovery_rising (recovery) | rise | 12 | -2.17 % (-2.69 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.20 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_1 | removal_rising (removal) | rise | 9 | +4.81 % (-10.01 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.40 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_high) | rise | 7 | +4.71 % (+8.79 ps) | constrained slew 0.11193 ns | 9.33 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (pulse_low) | fall | 5 | +4.39 % (+9.77 ps) | constrained slew 0.08082 ns | 11.13 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_1 | min_pulse_width (clear_pulse) | fall | 6 | +0.43 % (+0.98 ps) | constrained slew 0.08082 ns | 11.25 ps | pass | 4 | 0.26748, 0.14304, 0.20526 | none |
| sg13g2_dfrbpq_2 | setup_rising (setup) | rise | 12 | -4.42 % (-4.88 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 5.52 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | setup_rising (setup) | fall | 12 | +3.21 % (+2.20 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 3.42 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | rise | 120 | +39.29 % (-5.37 ps) | constrained slew 0.034155 ns, related slew 0.04971 ns | 2.00 ps | miss | 8 | 0.26748, 0.14304, 0.39192, 0.20526, 0.08082, 0.11193, 0.04971 | 0.88968, 0.26748, 1.8852, 0.39192, 0.14304, 0.08082, 0.20526, 0.11193, 0.17415 |
| sg13g2_dfrbpq_2 | hold_rising (hold) | fall | 132 | -6.04 % (+28.56 ps) | constrained slew 2.1963 ns, related slew 0.034155 ns | 23.63 ps | miss | 8 | 0.26748, 0.88968, 0.14304, 0.39192, 0.08082, 0.20526, 0.04971, 0.11193, 1.8852 | 0.88968, 0.26748, 0.14304, 0.08082, 0.20526, 0.04971, 0.11193, 0.17415 |
| sg13g2_dfrbpq_2 | recovery_rising (recovery) | rise | 12 | -2.56 % (-3.17 ps) | constrained slew 0.26748 ns, related slew 1.8852 ns | 6.20 ps | pass | 2 | none | 0.26748 |
| sg13g2_dfrbpq_2 | removal_rising (removal) | rise | 9 | +4.81 % (-10.01 ps) | constrained slew 0.26748 ns, related slew 0.26748 ns | 10.40 ps | pass | 1 | none | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_high) | rise | 8 | +3.87 % (+6.35 ps) | constrained slew 0.096375 ns | 8.20 ps | pass | 5 | 0.26748, 0.14304, 0.08082, 0.04971, 0.11193 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (pulse_low) | fall | 5 | +4.52 % (+10.01 ps) | constrained slew 0.08082 ns | 11.08 ps | pass | 3 | 0.26748, 0.14304 | none |
| sg13g2_dfrbpq_2 | min_pulse_width (clear_pulse) | fall | 6 | +0.43 % (+0.98 ps) | constrained slew 0.08082 ns | 11.23 ps | pass | 4 | 0.26748, 0.14304, 0.20526 | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | rise | 9 | -4.32 % (-10.25 ps) | constrained slew 0.26748 ns, related slew 0.88968 ns | 11.87 ps | pass | 1 | none | none |
| sg13g2_dlhq_1 | setup_falling (latch_setup) | fall | 56 | -4.89 % (-2.20 ps) | constrained slew 0.39192 ns, related slew 0.45414 ns | 2.25 ps | pass | 5 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304, 0.39192 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | rise | 30 | +1.71 % (-1.22 ps) | constrained slew 0.08082 ns, related slew 1.8852 ns | 3.56 ps | pass | 5 | 0.26748, 0.14304 | 0.88968, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | hold_falling (latch_hold) | fall | 49 | -4.35 % (-1.95 ps) | constrained slew 0.08082 ns, related slew 0.39192 ns | 2.25 ps | pass | 5 | 0.88968, 1.8852, 0.26748, 0.14304 | 0.88968, 1.8852, 0.26748, 0.14304 |
| sg13g2_dlhq_1 | min_pulse_width (pulse_high) | rise | 6 | +3.05 % (+3.91 ps) | constrained slew 0.04971 ns | 6.41 ps | pass | 4 | 0.26748, 0.14304, 0.08082 | none |
