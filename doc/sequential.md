# Sequential cells

We characterise a sequential cell from the same kit SPICE netlist and models as a combinational one. Its state group, pin functions and arcs are read from the shipped cell, so any cell that the kit describes with an `ff` or `latch` group takes the same path. sg13g2_dfrbp_1 is in the CI sample and the release. The flip-flops sg13g2_dfrbp_2, sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 and the latch sg13g2_dlhq_1 are in the release only. The two dfrbpq cells have Q alone, and the drive-2 cells differ from the drive-1 cells only in their output stages and grids, so they need no new construct.

## Cell model

`bidex/timing/sequential.py` reads the `ff` or `latch` group of the shipped cell: its two state variables, `clocked_on` and `next_state` (or `enable` and `data_in`), and `clear` and `preset` where present. Each of these must be a single pin or its inverse. A group that lacks one of them, names two variables wrongly, or names a pin that is not an input stops the cell with the cell's name and the Liberty file. Each output's function must be one of the state variables, and a flip-flop's clock pin must carry `clock : true`.

A cell with such a group is never read as combinational: `Kit.cell` refuses it, and `bidex library` and `bidex ecsm` send it to `bidex/timing/clocked.py`.

Some of the kit's cells hold constructs that the tool does not handle yet, and they are refused by name before any deck runs, with the construct they hold:

- an active-low clock or enable (`enable : "!GATE_N"` of sg13g2_dllr_1 and sg13g2_dllrq_1), whose edges, constraint types and pulse width differ from those we write;
- a `next_state` or `data_in` of several pins (the scan flops);
- `clear_preset_var1` or `clear_preset_var2` (sg13g2_sdfbbp_1);
- a clear or preset on a latch (sg13g2_dlhr_1 and the other latches with reset), whose recovery and removal are not searched;
- a `statetable` (the clock gates sg13g2_lgcp_1 and sg13g2_slgcp_1, which have no `ff` or `latch` group), refused by `Kit.cell` as well.

An active-low clear such as `clear : "!RESET_B"` is handled. Each refused cell stands in `signoff/pending` until it is built.

## Output arcs

The output arcs are those of the shipped cell, with its timing types and senses. For sg13g2_dfrbp_1 these are:

| output | related pin | timing type | sense | output edges |
|---|---|---|---|---|
| Q | CLK | `rising_edge` | non_unate | rise, fall |
| Q | RESET_B | `clear` | positive_unate | fall |
| Q_N | CLK | `rising_edge` | non_unate | rise, fall |
| Q_N | RESET_B | `preset` | negative_unate | rise |

The latch sg13g2_dlhq_1 has GATE to Q (`rising_edge`, non_unate) and D to Q (`combinational`, positive_unate). The data reach Q only while the latch is open, so the D arc is run with GATE high and written with `when : "GATE"` and its `sdf_cond`, and no arc without `when` is written for it.

A clear or preset has no `when`, so its record must be that of the slowest state of the other inputs. We run it under each level of the clock and the data, and the written arc copies at each point the whole record of the slowest state, with the tie rule of the unconditional combinational arcs. The first CI sign-off showed why: with the clock high and the data low, RESET_B to Q at 1.885 ns and 0.24 pF is 9.5 % slower than with the clock low and the data high.

Each run starts in the state just before its related edge: the opposite value stored, the data already at the value to be captured and the clock at rest. A clear arc starts from a stored 1. The state comes from the loading transient that the leakage runs use (see below), whose end voltages are given to the deck as a `.nodeset`, so the operating point before the transient is that state. The related pin's edge follows at once, 0.1 ns in. Each deck holds one arc and one output edge, because the start state and with it the `.nodeset` differ between the edges. Only the measured output is loaded.

- The output at the start of the window must lie within 10 % of the swing of its starting rail, or the read stops the cell, because the operating point did not hold the state that the `.nodeset` gave.
- The run pauses (`stop when`) once the output is within 2 % of its new rail. It then runs on for half the time from the input's 50 % point to that pause, and at least 0.3 ns, and the delay, slew and energy windows end there. An output that never comes within 2 % runs to a bound of 20 ns plus 60 ns per pF after its ramp and is refused by the read.
- Before this change, each run loaded its state with a clock pulse at 0.2 ns and waited 1.5 ns plus 12 ns per pF before the edge, and slow runs got four times the settling time. That wait took 47 % of the arc decks' simulated time.

The runs, the ECSM record, the held-out check with its refinement and playback follow the combinational cells (`doc/timing_model.md`). Each clear or preset state refines the grid as a conditional arc does, and the written record is checked at the held-out points against the slowest direct run. Playback covers the clock arcs. A clear or preset record names no state, so it is not played, as the unconditional arcs of combinational cells are not. Energy is integrated from the start of the event window. The leakage subtracted after the edge is that of the end state from the leakage runs, because the supply current at the stop time of a heavily loaded run still carries the output's tail.

ngspice stopped some sg13g2_dfrbp_1 runs with 'timestep too small' where a source corner or the stop time fell on a whole or half multiple of the largest time step. The same runs pass with the step 1.5 % shorter, so every sequential run uses the grid rule's step less 1.5 %. A run paused by `stop when` prints a `doAnalyses` line after the line that names the met condition, and the pool does not count that line as a failure.

## Constraints

Each constraint point is searched from two starts, the settled state before the event and the state loaded through the pins a short time before it. Each start is one deck, so the models load once per point and start, and the deck runs the steps of a root search in the control language's loop, to 0.1 ps. The written value is the larger of the two, which is the more constraining for every kind.

| table | constrained pin | related pin | rule | bracket |
|---|---|---|---|---|
| `setup_rising`, rise and fall | D | CLK | reach | -2 ns to 2 ns |
| `hold_rising`, rise and fall | D | CLK | reach | -2 ns to 2 ns |
| `recovery_rising`, rise | RESET_B | CLK | reach | -2 ns to 2 ns |
| `removal_rising`, rise | RESET_B | CLK | hold | -2 ns to 2 ns |
| `min_pulse_width` of CLK high (rise) and low (fall) | CLK | CLK | reach | ramp time to ramp time plus 2 ns |
| `min_pulse_width` of RESET_B low (fall), with CLK low and with CLK high | RESET_B | RESET_B | reach | ramp time to ramp time plus 2 ns |
| `setup_falling`, rise and fall (latch) | D | GATE | reach | -2 ns to 2 ns |
| `hold_falling`, rise and fall (latch) | D | GATE | hold | -2 ns to 2 ns |
| `min_pulse_width` of GATE high (latch) | GATE | GATE | reach | ramp time to ramp time plus 2 ns |

- The offset is taken between the 50 % crossings. A positive setup or recovery means the constrained pin moves that long before the clock edge, and a positive hold or removal means it moves that long after.
- Under the reach rule the output must cross 50 % toward its new value by the pause time and end within 10 % of the rail. The pause time is the timing edge's 50 % crossing plus 1.1 times the delay at the bracket's safe end.
- Under the hold rule the output must never move more than 10 % of the swing toward the other rail. Removal is judged this way, because its passing outcome is a clock edge that Q ignores.
- A hold point stores the value opposite to the old data, so the old data must still be captured.
- The latch closes on the falling GATE. Its setup times Q from the data edge, and its hold needs Q to keep the old data once the latch is closed.
- The pulse width of RESET_B is searched with CLK at rest and with CLK held high, and the written table is the wider of the two at each slew, with no tie rule. With CLK high the pulse must also clear the closed master. The release run of 84e9d7d searched CLK low alone, and its sign-off found the 0.0186 ns point of sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 too narrow at every corner (at typ, 82.76 ps written for sg13g2_dfrbpq_1 where ngspice still fails at 89.04 ps from CLK=1, D=1, Q=1).

`bidex library --constraints whole` runs every point of the shipped 4x4 index and then the held-out check below. `--constraints corners` runs the first and last index point of each axis instead, and the check then starts from 2x2 tables.

### Timing edge, rule and watched output of each kind

Each kind of constraint is timed from one edge. The reach rule takes its reference delay and its pause time from that edge. The table holds the kinds built now and those of the scan flops, the set-reset flop, the latches with reset and the clock gates, which are not built yet and stand in `signoff/pending`.

| kind | cells | timing edge | rule | watched output |
|---|---|---|---|---|
| `setup_rising` | flip-flops | the clock edge | reach | Q |
| `hold_rising` | flip-flops | the clock edge | reach, the old data captured | Q |
| `recovery_rising` | flip-flops | the clock edge | reach | Q |
| `removal_rising` | flip-flops | the clock edge | hold | Q |
| `min_pulse_width`, clock high | flip-flops, latches | the first clock edge | reach | Q |
| `min_pulse_width`, clock low | flip-flops | the second clock edge | reach | Q |
| `min_pulse_width`, RESET_B low | flip-flops | the asserting RESET_B edge | reach | Q |
| `setup_falling` | latches | the D edge | reach | Q |
| `hold_falling` | latches | the closing GATE edge | hold | Q |
| `setup_rising` and `hold_rising` of SCD and SCE | scan flops (not built) | the clock edge | reach | Q |
| `setup_rising` of D | latches with GATE_N (not built) | the D edge | reach | Q |
| `hold_rising` of D | latches with GATE_N (not built) | the closing GATE_N edge | hold | Q |
| `recovery_rising` or `recovery_falling` of RESET_B | latches with reset (not built) | the RESET_B edge | reach, and Q still holds the data after the latch closes | Q |
| `removal` of RESET_B | latches with reset (not built) | the closing enable edge | hold | Q |
| `recovery_rising` and `removal_rising` of SET_B | sg13g2_sdfbbp_1 (not built) | the clock edge | reach and hold | Q |
| `non_seq_setup_rising` of SET_B to RESET_B | sg13g2_sdfbbp_1 (not built) | the released SET_B edge | reach | Q |
| `non_seq_hold_rising` of SET_B to RESET_B | sg13g2_sdfbbp_1 (not built) | the released RESET_B edge | hold | Q |
| enable setup and disable hold of GATE and SCE | clock gates (not built) | the clock edge | reach, and GCLK does not drop more than 10 % of the swing over the high phase | GCLK |
| disable setup and enable hold of GATE and SCE | clock gates (not built) | the clock edge | hold over the whole high phase of CLK | GCLK |

A latch's setup and recovery are timed from the constrained edge, because timed from the closing enable their reference would lie before the edge itself. `tests/test_constraints.py` holds each built kind's timing edge in the code to this table.

### Start state

Both starts hold the old data in place before the event, and no input moves in the 2 ns before it except the event's own edges, so that setup and hold stay apart.

- The settled start holds every input at its start level from time zero, and a `.nodeset` holds the stored value. Its node voltages come from the loading transient of that state, the one the leakage runs use, and the operating point settles them fully.
- The loaded start is the state as a synchronous design leaves it, whose data changed a few cycles before the edge. A loading deck starts from the operating point of the loading state below, stores its value with a clock pulse at 0.2 ns and 0.6 ns with 0.0186 ns edges, moves D or RESET_B to its start level at 0.8 ns, and runs 2 ns further. The search deck starts from the loading deck's end voltages by `.ic`, and its event starts at 0.1 ns as from the settled start. One loading deck serves every point with the same start state.
- The watched output must start within 10 % of the swing of its starting rail at every step, or the read stops the cell, because the start did not hold the state. A loading deck whose outputs do not show the stored value stops the cell too.
- The output is watched from the event's start at 0.1 ns.

| kind | value stored by the load pulse | last change, 2 ns before the event |
|---|---|---|
| setup | the old data | none, the load pulse is the last input edge |
| hold | the stored value, opposite to the old data | D to the old data |
| recovery and removal | 1, from D | RESET_B asserted |
| clock high pulse of a flip-flop | 0 | D to 1 |
| clock low pulse | 0, with the clock left high | D to 1 |
| RESET_B pulse, with CLK low or high | 1 | none |
| latch setup and hold | the opposite of the old data, through the opening GATE, which stays open | D to the old data |
| GATE high pulse | 0 | D to 1 |

A node of the flip-flop settles over microseconds, so a constraint depends on how long the old data has been at D. The settled start alone was optimistic for the holds and removals. At typ the rising hold of sg13g2_dfrbp_1 at (0.0186, 0.0186) ns is -45.810 ps from the settled start and -42.480 ps from the loaded one, and a plain deck that loads the flop through its pins with the old data 3 ns before the clock edge, waiting 20 us first, puts the boundary within 0.1 ps of the loaded one (section "Values against settled and loaded plain decks"). The loaded start also governs most setups, the clock pulses and the latch's holds, and the settled one most recoveries, RESET_B pulses and the latch's setups, by a few picoseconds either way. The run line of each cell model counts the values that came from the loaded start and gives the largest difference.

### Steps of a search

A search runs in this order:

| phase | offset | what it gives |
|---|---|---|
| anchor | the safe end, +2 ns, for the reach rule; the failing end, -2 ns, for the hold rule | the reference delay and pause time of the reach rule, and the settling time of every later step |
| pair | the predicted value plus 10 ps, then less 10 ps | the bracket of the root where the top passes and the bottom fails |
| sub-bracket end | the end of the aligned sub-bracket beyond the pair, where the pair holds no sign change | a narrower bracket than the whole |
| whole-bracket end | the other end of the whole bracket, at a point with no prediction or where the sub-bracket still holds no sign change | the whole bracket |
| root | the Illinois form of regula falsi on the reading, or the bracket's midpoint | a bracket 0.1 ps wide, at most 24 steps |

- Each step reads a continuous margin, which is not negative where the step passes. Under the reach rule it is the smaller of the output's distance past 50 % toward its new rail at the pause time and 10 % of the swing less its distance from the target at the window's end. Under the hold rule it is 10 % of the swing less the output's largest excursion toward the other rail over the window, its end included.
- The root step interpolates linearly between the readings at the bracket's ends and halves the reading kept at an end that has stayed for two steps, the Illinois form. It bisects instead where the bracket has not halved in two steps, as the plan has it, and in two cases of ours. While the bracket is wider than 25 ps it bisects, because a reading far from the boundary is flat at both ends and regula falsi gains nothing there; under the plan's rules alone the first points of recovery and removal of sg13g2_dfrbp_1 at typ took more than 24 root steps from the whole bracket. After a step whose reading lies within 1 % of the reading at the end it replaced, it bisects too, because such a flat reading marks a jump, as where a hold-rule output flips, and regula falsi then crawled toward the other end 0.05 ps a step (a held-out removal point of sg13g2_dfrbpq_2 at typ, 16 root steps without closing). The 25 ps lies a quarter above the pair's own width, because ngspice and Python can round that width apart by one bit.
- The plan bisects where the interpolated offset lies within 1 % of an end. We move such a step to half the stop width, 0.05 ps, inside the end instead, because the interpolation is most often right there: the root then lies within the stop width of the end, and the step closes the bracket.
- The search stops when the bracket is 0.1 ps wide, and the written value is its passing end, which has run to its end and must meet the whole rule. After 24 root steps the cell stops with its table, point and bracket.
- A whole bracket whose ends agree stops the cell with its name, table and point. A pulse width that passes at its ramp time is written at the ramp time with no root search, because a narrower pulse never reaches the rail.
- The anchor runs 1.5 ns past the later of the two edges. Every later step runs past the later edge for twice the anchor's time from its last input edge to the point where the output came within 10 % of the rail it moved to, at least 0.1 ns and never longer than the anchor.
- A step of the reach rule pauses one time step past its pause time. If the output is not past 50 % then, the step fails there with that reading. Otherwise it resumes to its end. The breakpoint holds one condition, because with a time and a voltage condition together ngspice dropped the time term once an earlier run had passed that time.
- A step of the hold rule runs to its end. With a breakpoint on the output's crossing of 50 % toward the other rail, ngspice paused the step after a stopped one at its first time point (removal of sg13g2_dfrbp_1 at typ, at half the step), so the hold rule has no early stop.
- A deck that ngspice stops with a timestep too small runs once more with its step 1.5 % shorter, and a second stop stops the cell. It happened at a run's end after 19 runs of one deck, a held-out removal point of sg13g2_dfrbpq_2 at typ, while the same offset run alone passed. The cell model's run line counts the decks run again.
- The largest time step is 4.925 ps. The first point of each table and start runs the whole bracket, then again at half the step from the pair around its value, and the two must agree within 0.5 ps. A table whose points disagree starts again at the half step, with the half-step value as its first value, at most three times, and then the cell stops with both values.
- Every other point waits for the points behind it in its table, from the same start, and predicts its value from them, by bilinear extrapolation from the three points behind inside the table and linear extrapolation along an edge. Its sub-bracket is the deepest interval of the whole bracket's bisection, at most six halvings in, that holds the prediction with 10 ps on each side.
- The safe end at +2 ns always runs first, because the reach rule measures its reference there (review item M2).
- The deck prints every step with its reading. `bidex/timing/constraints.py` works each reading out again from the printed voltages, judges each verdict by its reading, replays the path from the readings and fails when any offset, phase, settling time or step count differs.

### Held-out points and refinement

Every constraint table is checked between its points, as the arcs are (`doc/timing_model.md`). The written table is interpolated bilinearly, or linearly for a pulse width, at the midpoint of every interval pair of its two axes, the last interval of each axis included. Each of these held-out points is searched by the same deck and rule as the index points, at its table's step, starting from the pair around the interpolated value.

- A point misses when the interpolated value lies more than 5 % or 2 ps, whichever is larger, from the direct search. A constraint near zero is therefore held to 2 ps.
- A midpoint within its bound but past half of the least bound at its interval pair's corners does not pass its interval pair alone. Where the error bends one way along an axis, linear interpolation errs at most twice as much anywhere in the interval as at its midpoint, but a table that bends most near one end of the interval errs most away from the midpoint. The points halfway from the midpoint to the interval's sides are therefore searched and compared as well, two along each axis, or two for a pulse width.
- The least bound is taken because the 5 % bound shrinks with the constraint toward one side of the pair. Where the corners differ in sign it is the 2 ps floor.
- A quarter point that also lies within its bound but past half of the least bound is followed toward the side of the interval it lies on, by the point halfway to that side, and so on down to the sixteenth point next to the side. A table that bends hardest near one end can pass at its quarter point and miss nearer the end. The span between a quarter point and the midpoint is not searched, because both of its ends are, so each axis of an interval pair has at most six such points.
- A miss at any of these points adds the midpoint of the axis that the point lies along. A midpoint that misses gets no quarter points, because its interval pair is refined anyway.
- A table that misses gains the midpoint of each missing interval as a whole row or column of searched points, with its own template. The kit's index points are kept.
- The row or column goes to the axis across which the searched values bend most, taken as h²/8 times the larger second derivative of the two point triples that hold the interval, each twice its second divided difference, at both ends of the other axis's interval. Where the two bends are equal, or an axis has only two points, both axes are split.
- The check runs again on the new grid, for at most eight checks in all. Held-out points of intervals that did not change keep their searched values.
- A pulse width is the cell's own need at the smallest slews and the ramp time from some slew up, because the search starts at the ramp time and writes it where that pulse already works. Linear interpolation across that kink runs above the ramp time over the whole interval, most of all near the kink, where the midpoint may lie within the bound. An interval whose lower end lies above its ramp time and whose upper end sits at it is therefore also checked at the slew where the width meets the ramp time. That slew comes from the width at the lower end, carried on along the interval below where both ends of that one lie above their ramp times, and held level otherwise.
- A miss in such an interval adds the meeting point, which has been searched already, rather than the midpoint. The next check finds the meeting again from the new point, so the added points close in on the kink.
- The clear pulse table is the wider of its two clock states at each slew, so its held-out value is the wider of the two direct searches.
- A held-out search whose bracket ends agree stops the cell, as an index point does.
- A table that still misses after the eighth check leaves its cell out of the library. The cell's left-out entry and `signoff/pending` row name the table, its worst error, the point and the checks run.

The held-out report (`build/lib/CORNER/bidex_CORNER.heldout.md`) has a section "Held-out constraint points" with each table's held-out point count, worst error, its point and bound, the result, the checks run and the slews added to each axis. The comparison with the kit's tables uses the kit's index points alone, because added rows and columns have no kit value.

`--held-out corners` checks only the four corner interval pairs of each table, and the first and last interval of a pulse width with their meeting points, on the grid as it is refined, each with its quarter points and the points that follow them where its midpoint calls for them. CI uses it, with every index point. In the CI run of a clean clone of 03cd7d3 on two cores, beside the release runs below, the constraint decks of sg13g2_dfrbp_1 were 394 from the settled start with 2,340 s of ngspice and 306 from the loaded start with 1,629 s, and every table passed.

### Held-out check of every sequential cell

The typical and fast runs of `bidex library cells.txt --constraints whole --held-out all` at commit 81e9cdc, with the held-out check that this section states, and the slow run of commit 9253984, which checked the midpoints alone, gave the following for the five sequential cells. The slow library has not been written again since. The typical library took 24,525 decks, where the run of commit 169e664, with quarter points that only a midpoint past half its own bound called for, took 12,571. Four runs in turn ran them into one build folder, on six and then eight workers beside a CI run and the fast build, each taking the decks of the runs before it from the cache, with 61,881 s of ngspice in the last three, whose logs were kept. The first stopped within the combinational cells, and the second, of 2,398 decks, still followed both halves of each quarter point (commit 7b8af5a), and its decks serve the later rule only where it asks for the same points. Against commit 169e664 the held-out points of the five cells rose from 517, 508, 477, 494 and 282 to 1,001, 928, 950, 1,050 and 589, and the lines added from 64, 60, 59, 58 and 36 to 78, 69, 78, 81 and 55. The latch hold of sg13g2_dlhq_1 for a rising D passed at its eighth check, the last one allowed. The fast library took 22,107 decks, 3,825 of them from the cache of an interrupted run and 18,282 run on eight workers in 4,363 s, with 34,080 s of ngspice. At fast the rising-clock hold of sg13g2_dfrbp_1 for a falling D still misses after its eighth check, by +2.46 ps against 2.00 ps at (0.08082, 0.034155) ns, so the cell is left out of the fast library and stands in `signoff/pending`. The constraint sections of their held-out reports are committed as `doc/runs/sequential_constraint_heldout.md`. The worst is the held-out point furthest past, or least inside, its bound over the cell's tables. The lines added count the rows and columns of all its tables. The last two columns count the index, held-out and added values that came from the loaded start, and give the largest amount by which the loaded start lay above the settled one.

| cell | corner | tables that pass | held-out points | lines added | most checks | worst table | worst error | bound | at (ns) | values from the loaded start | largest loaded minus settled |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | typ | 9 of 9 | 1001 | 78 | 7 | setup_rising (setup) fall | +1.94 ps | 2.00 ps | 0.1411, 0.70302 | 2429 of 2685 | 20.0 ps |
| sg13g2_dfrbp_2 | typ | 9 of 9 | 928 | 69 | 7 | setup_rising (setup) fall | +1.86 ps | 2.00 ps | 0.13526, 0.70302 | 2083 of 2325 | 20.0 ps |
| sg13g2_dfrbpq_1 | typ | 9 of 9 | 950 | 78 | 7 | setup_rising (setup) fall | +1.94 ps | 2.00 ps | 0.1411, 0.70302 | 2359 of 2608 | 17.8 ps |
| sg13g2_dfrbpq_2 | typ | 9 of 9 | 1050 | 81 | 7 | setup_rising (setup) fall | +1.93 ps | 2.00 ps | 0.1411, 0.70302 | 2533 of 2781 | 17.7 ps |
| sg13g2_dlhq_1 | typ | 5 of 5 | 589 | 55 | 8 | hold_falling (latch_hold) fall | +1.74 ps | 2.00 ps | 0.39192, 0.50858 | 883 of 1601 | 10.6 ps |
| sg13g2_dfrbp_1 | fast | 8 of 9 | 832 | 75 | 8 | hold_rising (hold) fall | +2.46 ps | 2.00 ps | 0.08082, 0.034155 | 1908 of 2315 | 10.4 ps |
| sg13g2_dfrbp_2 | fast | 9 of 9 | 843 | 77 | 7 | setup_rising (setup) fall | -1.97 ps | 2.00 ps | 0.70302, 2.488 | 1989 of 2367 | 10.6 ps |
| sg13g2_dfrbpq_1 | fast | 9 of 9 | 848 | 70 | 7 | setup_rising (setup) fall | -1.96 ps | 2.00 ps | 0.70302, 2.488 | 1780 of 2193 | 9.3 ps |
| sg13g2_dfrbpq_2 | fast | 9 of 9 | 823 | 77 | 7 | setup_rising (setup) fall | -1.95 ps | 2.00 ps | 0.70302, 2.488 | 1948 of 2349 | 9.0 ps |
| sg13g2_dlhq_1 | fast | 5 of 5 | 497 | 56 | 7 | hold_falling (latch_hold) fall | +1.37 ps | 2.00 ps | 0.04971, 0.26359 | 707 of 1566 | 6.2 ps |
| sg13g2_dfrbp_1 | slow | 9 of 9 | 123 | 18 | 6 | removal_rising (removal) rise | -10.23 ps | 10.36 ps | 0.26748, 0.26748 | 284 of 362 | 33.4 ps |
| sg13g2_dfrbp_2 | slow | 9 of 9 | 128 | 19 | 6 | removal_rising (removal) rise | -10.38 ps | 10.46 ps | 0.26748, 0.26748 | 296 of 374 | 32.7 ps |
| sg13g2_dfrbpq_1 | slow | 9 of 9 | 129 | 19 | 6 | removal_rising (removal) rise | -9.88 ps | 10.21 ps | 0.26748, 0.26748 | 299 of 377 | 30.5 ps |
| sg13g2_dfrbpq_2 | slow | 9 of 9 | 139 | 21 | 6 | removal_rising (removal) rise | -9.85 ps | 10.19 ps | 0.26748, 0.26748 | 325 of 403 | 30.5 ps |
| sg13g2_dlhq_1 | slow | 5 of 5 | 145 | 23 | 5 | hold_falling (latch_hold) fall | -2.10 ps | 2.19 ps | 0.08082, 0.39192 | 214 of 401 | 12.6 ps |

The runs of commit 03cd7d3, each into an empty build folder, gave the ngspice time of the constraint decks by start, at the kit's index points with the half-step runs and at the held-out and added points. A loaded start costs what a settled one does, and the loading decks take seconds. The pulse-width searches that the meeting points changed since are a small part of these times.

| cell | corner | loading decks (s) | index, settled (s) | index, loaded (s) | check, settled (s) | check, loaded (s) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | typ | 6 | 804 | 796 | 2,973 | 2,800 |
| sg13g2_dfrbp_2 | typ | 5 | 813 | 797 | 2,615 | 2,553 |
| sg13g2_dfrbpq_1 | typ | 4 | 789 | 723 | 2,296 | 2,126 |
| sg13g2_dfrbpq_2 | typ | 6 | 726 | 719 | 2,187 | 2,067 |
| sg13g2_dlhq_1 | typ | 3 | 296 | 290 | 1,043 | 1,035 |
| sg13g2_dfrbp_1 | fast | 6 | 755 | 731 | 2,441 | 2,406 |
| sg13g2_dfrbp_2 | fast | 4 | 754 | 733 | 2,394 | 2,363 |
| sg13g2_dfrbpq_1 | fast | 6 | 760 | 705 | 2,289 | 2,247 |
| sg13g2_dfrbpq_2 | fast | 5 | 689 | 681 | 2,707 | 2,660 |
| sg13g2_dlhq_1 | fast | 2 | 281 | 276 | 1,467 | 1,449 |
| sg13g2_dfrbp_1 | slow | 6 | 951 | 934 | 1,414 | 1,284 |
| sg13g2_dfrbp_2 | slow | 8 | 843 | 830 | 1,424 | 1,264 |
| sg13g2_dfrbpq_1 | slow | 4 | 780 | 807 | 1,272 | 1,166 |
| sg13g2_dfrbpq_2 | slow | 4 | 691 | 746 | 1,443 | 1,323 |
| sg13g2_dlhq_1 | slow | 1 | 311 | 326 | 1,279 | 1,252 |

- Every table passes at typ and slow, and at fast every table but the one hold of sg13g2_dfrbp_1 above, which leaves that cell out of the fast library.
- At typ a direct search at six points of the first interval pair of every two-axis table, and at the same shares of 0.0186 ns to 0.14304 ns on both axes, written by `doc/runs/constraint_probe.py` at commit 90fef20 into `doc/runs/constraint_probe_typ.md`, finds all 306 points within the bound. The worst lies at 0.91 of its bound, in the removal of sg13g2_dfrbp_1. The second set holds the points of the probe of the tables of commit 169e664, which found 3 of 112 past the bound. Two of those three were searched again and lie at 0.26 and 0.20 of their bound. The fast and slow tables were not probed.
- The 13 pulse-width tables of each corner hold 74 held-out points, 22 added rows and at most three checks. Their worst held-out point lies at 0.63 of its bound at typ (pulse_low of sg13g2_dfrbp_2 at 0.0816 ns), 0.52 at fast and 0.59 at slow.
- Most values come from the loaded start, which lies up to 20 ps above the settled start at typ, 11 ps at fast and 33 ps at slow where it governs.
- At typ the rising hold of sg13g2_dfrbp_1 at (0.0186, 0.0186) ns is written as -42.5 ps, as the loaded plain deck gives (section "Values against settled and loaded plain decks"). The kit writes -56.2 ps there.
- At slow the same hold is -64.8 ps, where the settled start alone gives -71.9 ps and the kit -92.9 ps. The kit's holds lie on the settled side, and the loaded start moves the written holds further from them.

## Power, capacitance and leakage

The output arcs carry `internal_power` per related pin. Input pins carry the energy of edges that leave the stored value alone, as one-axis tables with `when`:

| pin | states |
|---|---|
| CLK | D equal to the stored value, RESET_B high, both stored values |
| D | CLK low and CLK high, RESET_B high, Q low |
| RESET_B | Q low, CLK low, D low |
| GATE (latch) | D equal to the stored value, both stored values |
| D (latch) | GATE low, Q low |

A clock edge that captures new data switches Q and Q_N of sg13g2_dfrbp_1 and sg13g2_dfrbp_2, and so does a clear. A power tool charges the group of each output that switches, so the two groups of such an edge must add up to the edge's energy. Each output's arc runs load that output alone, so each run holds the whole edge. We run every such edge once more at each slew with both outputs unloaded, and each group gives up half of that unloaded energy. A group thus holds half of the edge's own energy and all of the energy that its load adds. Where n outputs with arcs switch on one edge, each gives up (n - 1) / n of it. A merged clear or preset record copies the share of its slowest state. Where the merged record of the other output is left out of the library, the one written holds the whole edge again, because no other group without `when` is left to add its share.

| edge of sg13g2_dfrbp_1 at typ, 0.0966 ns, 0.0045 pF on Q and Q_N | Q's group | Q_N's group | sum | settled plain deck |
|---|---|---|---|---|
| CLK rising, Q rises | 13.882 fJ | 13.797 fJ | 27.679 fJ | 28.230 fJ |
| RESET_B falling, CLK=0, D=0 | 10.121 fJ | 9.892 fJ | 20.013 fJ | 20.121 fJ |

These come from the run of `tests/test_settled_simulation.py` at commit 40ef6a3, which holds each sum to its plain deck within 5 %. The single-output cells sg13g2_dfrbpq_1, sg13g2_dfrbpq_2 and sg13g2_dlhq_1 share no edge.

Pin capacitance is the input source's charge over swing, over the whole run, in the hidden-edge runs (`doc/timing_model.md`). The written figure is the median over the pin's hidden edges and the grid slews. A pin-load deck per hidden edge loads the state as the hidden-edge deck does and drives the toggled pin through the kit's sg13g2_inv_1 at the first three slews, its source turned over. The capacitor that gives the driver the delay to the pin there, and the charge over the ramp alone, stand beside the written figure in the held-out report. No output moves in these states, so a sequential pin is not matched at the output as a combinational pin is.

Leakage is given for every input state with each stored value that a clear or an open latch allows, 12 states for sg13g2_dfrbp_1 and 6 for sg13g2_dlhq_1. A transient per state finds its node voltages. One operating point then solves all states together, each state in its own copy of the cell with its own supply and a `.nodeset` from the transient. The transient alone read 5 nA to 20 nA where the operating point reads 0.4 nA to 0.5 nA, because a stack node left floating by the loading pulse leaks away over microseconds.

## Register path

`sta/register_path.v` runs from sg13g2_dfrbp_1 through sg13g2_inv_1 and sg13g2_nand2_1 to the D pin of a second sg13g2_dfrbp_1, both clocked from one port with their resets tied high. `bidex paths` recognises a chain with flip-flops and checks its shape: two flip-flops on one clock port, the launching one fed from the data port, and the stages between them as a combinational chain. OpenSTA (`sta/register_path.tcl`) times it with an ideal 10 ns clock whose transition is the grid slew, and reports the arrival at the capturing D pin for each value the launching flip-flop takes, with the setup check beside it. ngspice runs the same subcircuits: the launching flip-flop stores the opposite value with a fast pulse, and the arrival runs from the clock's 50 % crossing to the D pin's. The 10 % bound for whole paths applies. The path runs in CI with the sample library and in the release run.

## Mapping a sequential design

`bidex map` maps `synth/counter.v`, a 4-bit counter with a synchronous load and an active-low asynchronous reset, beside the comparator. Yosys maps its registers with `dfflibmap` and its logic with `abc`, and a library without a cell that has an `ff` group is refused before Yosys runs. The mapped netlist, each cell read from the Liberty with its `ff` group, is proved equal to the RTL from a zero start by temporal induction (`synth/prove_sequential.tcl`, at most 12 steps, with `async2sync` so that the reset is sampled). The report gives the depth at which induction closed. A base case with a model fails with its values, and induction that does not close within the limit is undecided and fails.

## Defect matrix over sequences

`bidex/cellaware/sequences.py` builds the cell-aware half of a sequential cell. The defect list comes from the CDL as for a combinational cell: opens, stuck-on devices and shorts between non-input nets at each stated resistance. `bidex matrix CELL` and `bidex qa` take this path for any cell with an `ff` or `latch` group.

A sequence is a starting state and the levels of the inputs other than the clock, written `s/bits` in the CDL order of those inputs (`1/01` is Q = 1 loaded, then D = 0 and RESET_B = 1 for sg13g2_dfrbp_1). Every pair is a sequence, so the flip-flop has 8 and the latch 4. Each sequence is a row of 1 ns frames driven with edges of the kit's smallest slew:

| cell | frames |
|---|---|
| sg13g2_dfrbp_1 | clear, release, CLK high, CLK low (the loading is read here), inputs, CLK high, CLK low |
| sg13g2_dlhq_1 | GATE low, GATE high, GATE low (the loading is read here), inputs, GATE high, GATE low |

The clear comes first so that the flip-flop starts from a known state under every pin fault. Both states are then loaded through D and a clock pulse. The outputs are read at the end of the last frame, and each output of each copy is loaded with the first load of the cell's grid.

- One transient deck runs each (defect, resistance), with one copy of the cell and its own PWL sources per sequence. Opens and stuck-on devices run once and stand for every resistance. The good cell runs first, and it must load every starting state and give the outputs of its `ff` or `latch` group after every sequence, or the run stops.
- An entry is an output after a sequence. It reads 1 at or above VDD/2 and carries the marginal band of the combinational matrix over the output and every net that drives a gate.
- Every output is read again after a stated wait (`--read-wait`, default 5 ns) with the inputs idle. An entry whose value differs then is marked `w` in the matrix and listed in the findings, because an output that floats at a level set by coupling can give another read after a longer wait (Q of the open of MN16 reads 1.407 V and falls toward 1.355 V over 20 ns). The frame step holds through the wait, so a longer wait costs time in every deck. One deck of sg13g2_dfrbp_1 with the open of MN16 at typ took 1.88 s of CPU time without a wait, 2.51 s with 5 ns and 4.68 s with 20 ns (one run each, on a machine shared with a release run).
- The largest step is 19.7 ps, because the reads are levels a frame after the last edge. We reran both whole matrices of commit 1837c46 with the step halved to 9.85 ps: none of the 8,424 reads changed, the largest voltage moved by 47 mV (sg13g2_dfrbp_1) and 11 mV (sg13g2_dlhq_1), and the flip-flop's 405 decks took 1,536 s of ngspice time.

### Pin faults and classes

Pin stuck-at faults of every input and output, the clock included, are run through the same frames by the `ff` or `latch` group, with the pin held during the loading as well. Their rows are sets of (sequence, output) pairs, so the subset test compares like outputs. A state that no clear, preset or clock edge has set is unknown and is never a detection, which leaves GATE stuck at 0 of the latch with an empty row.

Pin transition faults (slow to rise, slow to fall) of every input and output run through the frames the same way. The frames fall into two cycles, the loading (read after its clock pulse) and the test (read after the last frame). A pin that must make the fault's transition keeps its old value to the end of the cycle in which the transition falls, so the clock edge and the read of that cycle see the old value, and the pin takes the new value from the next cycle on. In the frame program D changes only at the start of the test cycle, so the rows of sg13g2_dfrbp_1 are fixed:

| fault | row |
|---|---|
| D slow to fall | 1/01 on Q and Q_N |
| D slow to rise | 0/11 on Q and Q_N |
| Q slow to fall | 1/00, 1/01 and 1/10 on Q |
| Q_N slow to rise | 1/00, 1/01 and 1/10 on Q_N |

A defect that is never wrong over the frames is then held. Each starting state is loaded as in the frames and held with the clock idle at 0 and at 1 for the stated time (`--retention`, default 10 us), and the outputs are read at a hundredth, a tenth and the whole of it. One deck per (defect, resistance) holds a copy of the cell for each state and phase. The loading and the first 2 ns of the hold run at the frame step, and the step then grows to a thousandth of the hold, because nothing switches then and a held node moves with the microsecond time constants of leakage and of the 1 GOhm opens. A source that drives nothing sets these steps with its corners, since ngspice lands a step on every corner. With the larger step from the start, three shorts of sg13g2_dfrbp_1 at 1 kOhm (Q to net8, net12 to net7 and net9 to clkpos) loaded the other state than a run at the frame step throughout, and their UDFM re-simulation read otherwise. The good cell must keep every state in both phases, or the run stops.

A deck that ngspice stops runs again one hold a deck. A hold that still stops, as in a short that closes a ring of inverters through an open latch (Q to net6 of sg13g2_dfrbp_1 at 10 kOhm with CLK held high, 'Timestep too small' at 204 ns and 22 ns in the release run of 551bfdf), is reported with ngspice's reason and never judged. A defect with such a hold and no lost state is classed hold stopped and not never wrong. Each such defect stands in `signoff/pending` under `hold:CELL/CORNER/DEFECT/R`, and `bidex qa` fails when a stopped hold has no row there, or when a row names a defect whose holds the run held and judged at that cell, corner and resistance. A hold with the clock at its active level also reads an open latch, or a flip-flop whose clock is high, which the frames never read, so a defect that is wrong only then loses its state at the first read.

Each defect falls in one class, tested in this order:

| class | rule |
|---|---|
| covered | a pin stuck-at fault's non-empty row lies inside the defect's row |
| transition covered | no stuck-at row does, but a pin transition fault's non-empty row does |
| loading broken | some starting state was not reached after the loading; the findings give the outputs read there |
| uncovered | the row is not empty and no pin fault covers it |
| retention | the row is empty, and an output reads other than the held state at some read within the hold; the findings give the hold, the output and the first wrong read |
| hold stopped | the row is empty, every hold that ran kept its state, and ngspice stopped some hold |
| never wrong | the row is empty and every held state is kept |

A covered row comes before a broken loading, because a pin fault's row is read over the same whole sequence with its own loading, so the stuck-at or transition test finds the defect whatever the loading did. The reached state is judged at the outputs, so a defect that holds Q_N at one rail and leaves Q right also misses a starting state. No entry over sequences needs a pattern pair, because each one is a transient with its own history.

Every pin stuck-at row holds both starting states of each sequence in it. A defect whose row depends on the starting state is therefore never covered by a stuck-at fault, which is the memory effect of a stuck-open: the open of MP1 of sg13g2_dfrbp_1 leaves Db floating when D falls with RESET_B high, so only a stored 1 is captured again in place of the 0. Its row is that of D slow to fall, so it is transition covered. `tests/cases/dfrbp_open_mp1.toml` gives that row and both classes with their reasoning, written before the matrix was run, and `tests/cases/dfrbp_open_mp11_hold.toml` gives a feedback open that keeps every held state, with the reason.

### Switch-level labels

The switch-level labels are evaluated frame by frame, and a net that reaches no rail keeps its value from the frame before. They are reported beside the entries and never decide one, because the claim of the combinational matrix does not hold for transmission gates and feedback. A power-up state that no clear sets is X, so many labels of the latch are X.

### Findings and the fault model

`bidex qa` writes `build/qa/CORNER/CELL.md` for each sequential cell, with its target rows, the rows covered by transition faults, the defects whose loading broke, the lost held states and the held reads inside the marginal band, the entries that change after the wait, and the switch-level counts. `build/matrix/CORNER/CELL.udfm` exports every uncovered row, every broken loading whose row is not empty and every lost held state. Each input gets a string of its level in each frame, and the outputs read wrong are the test's static fault. Every test gives its read time, 0.9 ns after the clock's last falling edge, in a `Read` group.

- A test whose wrong outputs are the same from both starting states gives the frames that only load the state in a `Load` group, apart from the test's own frames in `Conditions`. A scan load of the state can replace them.
- A test whose wrong outputs depend on the starting state, or whose loading broke, rests on what the loading left on the cell's nets. It is written as the combinational pair targets are, with both cycles in `Conditions` and the frames of each in a `Cycles` group.
- A lost held state gives its loading in `Load` and the levels and time of the hold in `Hold`.

Each test is run again in a deck of its own with a single copy of the cell, and `bidex qa` fails when one reads otherwise without a row on the pending list (see below). A lost hold is exported at the latest read at which every lost output reads wrong, most often the end of the hold. A read taken while an output still drifts through the threshold gave another value when the single copy ran with a finer step (the short from net8 to clkpos at slow, read at 100 ns), while a read at the end of the drift does not depend on the step.

A re-simulation that ngspice stops, or whose single copy reads otherwise, is listed in the findings with ngspice's reason or the voltage read. It stands in `signoff/pending` under `udfm:CELL/CORNER/DEFECT/R`, and `bidex qa` fails when such a run has no row, or when a row names a defect whose tests all agreed in the run, as for stopped holds. The tests of combinational cells still fail the command when one reads otherwise. sg13g2_dfrbp_2 with the 1 kOhm short from Q to net2 at fast needs such a row. Its single copy stops with 'Timestep too small' on q at 2.81 us in one lost-hold test, and in the test held 100 ns Q_N reads 0 where the file states 1, while the matrix's hold deck of the same defect took 1,126 s of ngspice to finish.

## Cost

The constraint searches and arc runs above replace a method that ran 14 transients a point, each 1.5 ns past its later edge at a step of 0.985 ps, and arc runs that loaded their state by a transient. `doc/benchmark.md` gives the library of sg13g2_dfrbp_1 at typ with every index point at 33 % of the former ngspice time, 1,346 s against 4,076 s. The constraint decks fell to 17 % and the arc decks to 65 %.

### Values against the former method

`bidex compare` set the cell models of the release run of 55a41df against those of the release run of d049a0c, the commit before the change, at every point both hold. Each row gives the worst difference of its kind, over the constraint tables in ps and over the arcs in percent of the former value.

| cell | corner | constraints | delays | slews | energy of the clock, data and per-state arcs | energy of the merged clear and preset records |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | typ | 0.98 ps | 1.22 % | 1.07 % | 1.41 % | 13.17 % |
| sg13g2_dfrbp_1 | fast | 0.98 ps | 0.90 % | 0.82 % | 0.70 % | 47.89 % |
| sg13g2_dfrbp_1 | slow | 0.98 ps | 1.35 % | 1.30 % | 11.64 % | both left out |
| sg13g2_dlhq_1 | typ | 0.98 ps | 2.77 % | 2.24 % | 1.71 % | none |
| sg13g2_dlhq_1 | fast | 0.98 ps | 2.46 % | 3.88 % | 5.19 % | none |
| sg13g2_dlhq_1 | slow | 0.98 ps | 2.81 % | 1.80 % | 11.44 % | none |

- Every constraint lies within one search step, 0.98 ps, of its former value, inside the 1 ps the change allowed. The comparison predates the clear pulse searched with CLK high as well, which widens that table by design, and the settled constraint searches, which moved the constraints themselves (below).
- Delays and slews move by more than the 0.5 % convergence bound. The largest are at the smallest slew and load, where the latch's GATE to Q rise is 2.8 % faster than before. The runs now start from the operating point of their state, where the former runs at the lightest load started 0.7 ns after the data moved and 0.9 ns after the loading pulse ended. The clear and preset delays of the flop are 2 ps to 7 ps later throughout, growing with the input slew.
- The energy of a merged clear or preset record copies the record of the slowest state. Where two states lie within the tie bound, a change of well under 1 % in their delays picks the other state, whose energy can differ by half.
- At slow and 0.3 pF the energy differs by 7 % to 12 %. The former window there ran 16.8 ns past the ramp, four times the typical settling time, and the new one ends half the response time after the output's 98 % point.

The former method was the wrong reference for these differences. Its runs began before the loaded state had settled, so its values carry that start error. The values are held instead to second simulations that neither method wrote.

### Values against settled and loaded plain decks

`tests/test_settled_simulation.py` writes plain decks of its own. Each loads its state by pulses in a first deck and waits there 20 us, with a step of a four-thousandth of the wait, until every node has settled. A second deck starts from the first deck's end voltages by `.ic` and runs the event with a 1 ps step. The constraint points are bisected to 0.1 ps inside 5 ps either side of the project's value, so a value further off fails at the bracket. The project's side of each constraint point is the search that the held-out check runs, from a pair around a prediction.

The settled plain decks run the event right after the wait and are held to the project's settled start.

| quantity | cell and corner | point | project | settled plain deck | bound |
|---|---|---|---|---|---|
| GATE to Q rise delay | sg13g2_dlhq_1, slow | 0.0186 ns, 0.001 pF | 220.686 ps | 220.686 ps | 0.5 % |
| energy of the clear of Q with Q_N unloaded, CLK=0 and D=0 | sg13g2_dfrbp_1, slow | 2.5074 ns, 0.3 pF | 0.016786 pJ | 0.016794 pJ | 2 % |
| `hold_rising` rise | sg13g2_dfrbp_1, slow | 0.034155 ns, 0.034155 ns | -73.639 ps | -73.561 ps | 1 ps |
| `setup_rising` rise | sg13g2_dfrbp_1, typ | 0.26748 ns, 1.8852 ns | 64.346 ps | 64.424 ps | 1 ps |
| `hold_rising` rise | sg13g2_dfrbp_1, typ | 1.8852 ns, 0.26748 ns | -283.225 ps | -282.600 ps | 1 ps |
| `recovery_rising` rise | sg13g2_dfrbp_1, typ | 0.88968 ns, 0.88968 ns | 244.487 ps | 244.565 ps | 1 ps |
| `removal_rising` rise | sg13g2_dfrbp_1, typ | 1.8852 ns, 0.88968 ns | -367.749 ps | -367.827 ps | 1 ps |
| `min_pulse_width`, CLK high | sg13g2_dfrbp_1, typ | 0.04971 ns | 113.159 ps | 112.925 ps | 1 ps |

The loaded plain decks store Q = 1 after the wait with a clock pulse at 0.3 ns and 0.7 ns, then move D to the old data, or assert RESET_B, 3 ns before the clock edge, and run the event. They are held to the project's loaded start within 1 ps, and the written value, the larger of the two starts, to the allowance of the held-out check, 5 % or 2 ps.

| quantity | cell and corner | point | settled start | loaded start, written | loaded plain deck | allowance |
|---|---|---|---|---|---|---|
| `hold_rising` rise | sg13g2_dfrbp_1, typ | 0.0186 ns, 0.0186 ns | -45.810 ps | -42.480 ps | -42.480 ps | 2.12 ps |
| `removal_rising` rise | sg13g2_dfrbp_1, typ | 0.118 ns, 0.168 ns | -105.923 ps | -103.811 ps | -103.811 ps | 5.19 ps |

These figures were printed by `pytest -s tests/test_settled_simulation.py` at commit 03cd7d3. The plain bisection closes on the 0.08 ps grid of its 10 ps bracket, so an agreement of 0.00 ps means within 0.08 ps.

- At 25 C a stack node of the flop was still 50 mV from its end after a 2 us wait, and the typical hold at (1.8852, 0.26748) ns lay 2 ps off. After 20 us, 200 us and 2 ms the plain search agreed within 0.5 ps, so the plain decks wait 20 us at every corner.
- The typical hold at (1.8852, 0.26748) ns is the largest difference, 0.6 ps. The project's step of 4.925 ps accounts for 0.3 ps of it: the same search at 2.4625 ps, 1.23125 ps and 0.615625 ps gave -282.97, -282.93 and -282.91 ps.
- Against the loaded plain deck, the settled start alone misses the hold at (0.0186, 0.0186) ns by 3.33 ps, past its allowance of 2.12 ps.

### Time per cell

The release run of 55a41df on six workers, with other work on the machine, took this ngspice time for the libraries of the new flip-flops. The matrices over sequences at both resistances, with their holds, took the time of `bidex matrix` on four workers given in the last column.

| cell | corner | constraint decks (s) | arc decks (s) | hidden edges, states, leakage and playback (s) | library (s) | matrix over sequences (s) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | typ | 541 | 556 | 50 | 1,147 | see below |
| sg13g2_dfrbp_1 | fast | 453 | 530 | 143 | 1,126 | see below |
| sg13g2_dfrbp_1 | slow | 615 | 668 | 133 | 1,416 | see below |
| sg13g2_dfrbp_2 | typ | 651 | 551 | 58 | 1,260 | 1,897 |
| sg13g2_dfrbp_2 | fast | 471 | 533 | 159 | 1,163 | 3,045 |
| sg13g2_dfrbp_2 | slow | 603 | 690 | 145 | 1,438 | 1,802 |
| sg13g2_dfrbpq_1 | typ | 564 | 239 | 20 | 823 | 1,578 |
| sg13g2_dfrbpq_1 | fast | 433 | 238 | 117 | 788 | 1,596 |
| sg13g2_dfrbpq_1 | slow | 600 | 292 | 111 | 1,003 | 1,623 |
| sg13g2_dfrbpq_2 | typ | 523 | 242 | 23 | 788 | 1,588 |
| sg13g2_dfrbpq_2 | fast | 438 | 240 | 120 | 798 | 3,532 |
| sg13g2_dfrbpq_2 | slow | 492 | 296 | 112 | 900 | 1,993 |
| sg13g2_dlhq_1 | typ | 154 | 93 | 7 | 254 | see below |
| sg13g2_dlhq_1 | fast | 141 | 91 | 37 | 269 | see below |
| sg13g2_dlhq_1 | slow | 162 | 114 | 37 | 313 | see below |

At typ the hidden-edge decks and the loading transients came from the cache of an earlier attempt of the same run and are not counted, about 90 s a flip-flop. The fast matrices of sg13g2_dfrbp_2 and sg13g2_dfrbpq_2 each hold one hold deck, of the 1 kOhm short from Q to net2, that took 1,126 s and 1,643 s of ngspice alone. These are the measured times per cell that review item M6 asks of each issue.

## Figures

The release run of commit d036afe (`make release` on eight cores) wrote every point of the 4x4 tables of both cells. Its sign-off (`signoff run signoff/bidex.toml --release`) gave:

| figure | value |
|---|---|
| liberty items | 34 of 34 passed |
| arc items | 721 of 721 passed |
| kit median of delays and slews | 3.79 % |
| kit median of the constraints | 4.48 % |

`release_typ_mapping.md` in `doc/runs/` was written again from the cache at commit fd7c6c9 and gives the mapped comparator and counter. `release_typ_paths.md` was written again from the cache at commit 6eda900, with `bidex library cells.txt --corner typ --constraints whole` and `bidex paths` on its library, and `release_typ_heldout.md` by `bidex library cells.txt --corner typ --constraints whole --held-out all` at commit 81e9cdc. The held-out report gives each written constraint of the five sequential cells beside the kit's, and the paths report the timed paths with the register path and its setup check.

- Over the 108 points of sg13g2_dfrbp_1, our constraints differ from the kit's by a median of 7.8 ps. The largest differences are at the slowest data slew with the fastest clock, where our hold is 103 ps (fall) and 75 ps (rise) later than the kit's and our setup 50 ps longer.
- Over the 68 points of sg13g2_dlhq_1 the median difference is 4.4 ps. The largest is the rising setup with the fastest data and the slowest GATE, 131 ps longer than the kit's.
- The pulse widths at 2.5074 ns are our ramp time, 4.179 ns, where the kit writes 4.138 ns.

### Defect matrices over sequences

The counts come from `make release` at commit 5427387, whose matrices over sequences were served from the cache of the same decks run at 551bfdf and d158878 on six workers. Each row gives the defects per class at one resistance and corner.

| cell | corner | resistance | covered | transition covered | loading broken | uncovered | retention | hold stopped | never wrong |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | typ | 1 kOhm | 126 | 24 | 0 | 1 | 15 | 0 | 72 |
| sg13g2_dfrbp_1 | typ | 10 kOhm | 47 | 16 | 1 | 1 | 4 | 1 | 168 |
| sg13g2_dfrbp_1 | fast | 1 kOhm | 132 | 15 | 0 | 1 | 9 | 0 | 81 |
| sg13g2_dfrbp_1 | fast | 10 kOhm | 38 | 12 | 0 | 0 | 5 | 0 | 183 |
| sg13g2_dfrbp_1 | slow | 1 kOhm | 121 | 24 | 0 | 1 | 25 | 1 | 66 |
| sg13g2_dfrbp_1 | slow | 10 kOhm | 61 | 24 | 1 | 0 | 31 | 1 | 120 |
| sg13g2_dlhq_1 | typ | 1 kOhm | 44 | 13 | 2 | 0 | 4 | 0 | 38 |
| sg13g2_dlhq_1 | typ | 10 kOhm | 15 | 8 | 0 | 0 | 2 | 0 | 76 |
| sg13g2_dlhq_1 | fast | 1 kOhm | 45 | 12 | 1 | 0 | 1 | 0 | 42 |
| sg13g2_dlhq_1 | fast | 10 kOhm | 13 | 9 | 0 | 0 | 0 | 0 | 79 |
| sg13g2_dlhq_1 | slow | 1 kOhm | 44 | 11 | 1 | 0 | 9 | 0 | 36 |
| sg13g2_dlhq_1 | slow | 10 kOhm | 15 | 8 | 1 | 0 | 8 | 0 | 69 |

The three flip-flops added with the cost change have these counts. Their matrices were run by `bidex matrix CELL --corner CORNER` into the release build's cache at commit d049a0c, with the decks that `bidex qa` writes, and the release run of 84e9d7d took them from that cache and gave the same counts. At fast, 29 of the 32 re-simulated outputs of sg13g2_dfrbp_2 read the stated value, and the other three belong to the row `udfm:sg13g2_dfrbp_2/fast/short_Q-net2/1k`.

| cell | corner | resistance | covered | transition covered | loading broken | uncovered | retention | hold stopped | never wrong |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | typ | 1 kOhm | 124 | 24 | 1 | 1 | 15 | 0 | 73 |
| sg13g2_dfrbp_2 | typ | 10 kOhm | 47 | 17 | 0 | 1 | 6 | 0 | 167 |
| sg13g2_dfrbp_2 | fast | 1 kOhm | 131 | 16 | 0 | 1 | 10 | 0 | 80 |
| sg13g2_dfrbp_2 | fast | 10 kOhm | 40 | 12 | 0 | 0 | 5 | 0 | 181 |
| sg13g2_dfrbp_2 | slow | 1 kOhm | 123 | 24 | 0 | 0 | 24 | 0 | 67 |
| sg13g2_dfrbp_2 | slow | 10 kOhm | 60 | 27 | 1 | 2 | 29 | 1 | 118 |
| sg13g2_dfrbpq_1 | typ | 1 kOhm | 114 | 21 | 1 | 1 | 14 | 0 | 65 |
| sg13g2_dfrbpq_1 | typ | 10 kOhm | 45 | 12 | 0 | 1 | 5 | 0 | 153 |
| sg13g2_dfrbpq_1 | fast | 1 kOhm | 122 | 13 | 0 | 1 | 8 | 0 | 72 |
| sg13g2_dfrbpq_1 | fast | 10 kOhm | 37 | 10 | 0 | 0 | 1 | 0 | 168 |
| sg13g2_dfrbpq_1 | slow | 1 kOhm | 106 | 21 | 0 | 1 | 26 | 1 | 61 |
| sg13g2_dfrbpq_1 | slow | 10 kOhm | 56 | 21 | 0 | 1 | 32 | 1 | 105 |
| sg13g2_dfrbpq_2 | typ | 1 kOhm | 115 | 21 | 0 | 2 | 13 | 0 | 65 |
| sg13g2_dfrbpq_2 | typ | 10 kOhm | 43 | 13 | 0 | 1 | 6 | 0 | 153 |
| sg13g2_dfrbpq_2 | fast | 1 kOhm | 121 | 13 | 0 | 1 | 9 | 1 | 71 |
| sg13g2_dfrbpq_2 | fast | 10 kOhm | 37 | 10 | 0 | 0 | 1 | 0 | 168 |
| sg13g2_dfrbpq_2 | slow | 1 kOhm | 107 | 20 | 0 | 0 | 27 | 1 | 61 |
| sg13g2_dfrbpq_2 | slow | 10 kOhm | 57 | 20 | 1 | 1 | 32 | 0 | 105 |

- At typ and 1 kOhm, 24 of the 25 defects of sg13g2_dfrbp_1 that no stuck-at fault covers hold the row of a pin transition fault, and so do all 13 of the latch. The one left uncovered is the short from Q to net10, row {1/11} on both outputs. Its right read at 0/11 is marginal, with Q at 0.862 V and net6 inside the band.
- The open of MP1 of sg13g2_dfrbp_1 reads wrong at 1/01 alone, on Q and Q_N, at both resistances, the row of D slow to fall, as `tests/cases/dfrbp_open_mp1.toml` states. The open of MP11 keeps every held state, as `tests/cases/dfrbp_open_mp11_hold.toml` states.
- The holds of a flip-flop with CLK high, and of the latch with GATE high, read the outputs with the slave or the latch open, which the frames never do. Of the 15 defects of sg13g2_dfrbp_1 in the retention class at typ and 1 kOhm, 6 lose a state only in those holds. Other lost states drift over the hold, as in the latch's short from GATE_B to net9 at typ and 1 kOhm, whose Q rises past the threshold only at the 10 us read.
- The feedback and transmission-gate opens keep every state for the whole 10 us. An open is a 1 GOhm resistor in series with the drain, so the feedback it sits in still passes about a nanoampere and holds its node against the picoamperes that the opposing off devices leak.
- The matrix over sequences of sg13g2_dfrbp_1 is 409 decks at each corner, at both resistances. They took 1,096 s of ngspice at typ (d158878), 1,046 s at fast and 1,109 s at slow (551bfdf). The holds of the defects never wrong over the frames added 228, 245 and 217 decks at typ, fast and slow, with 778 s, 814 s and 776 s of ngspice, the single-hold runs after a stopped deck included. The latch's 167 decks took 106 s to 140 s at each corner, and its 103 to 106 hold decks 177 s to 204 s.
- Every switch-level label that is good or wrong agrees with ngspice. The switch model starts every net at X, and the latch has no clear to set them, so most of the latch's labels are X.

## Not built yet

Each of these stands in `signoff/pending`:

- the kit's other 11 sequential cells, one row each under the key that signoff prints for a missing cell;
- the defect timing and the comparison with the shipped tables in `bidex qa`.
