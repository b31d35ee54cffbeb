Design review findings
======================

This table follows the findings of the plan's design review (R1 to R10), the cases of the second review of the plan (S1 to S4), what the project found while building (P1 to P3), the findings of a review of the landed eight-cell library (L1 to L7), the review of the plan's next release (N1 to N5), a code read at the second review (Q1 to Q5), the repair that followed the release run of the corners (Q6 to Q17), the review of the other sequential cells and their cost (M2 and M6 so far), and the review of the settled constraint searches and real opens (U1, U2, U3 and U5 so far), the repair of the settled start (U6), the repair of the pin capacitance (U7) the repair of the energy of edges that switch two outputs (U8), the repair of the pulse widths across their ramp-time kink (U9) the fanout of four that the matched pin capacitance did not serve (U10) and the repair of two-axis constraint tables between their midpoints (U11). For each we give the failing case, how the build answers it, and the tests or runs that exercise the fix. Where a part is not built, the row says so and names its row in ``signoff/pending``, which is not coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - The shipped 7x7 grid cannot hold 5 % between points (sg13g2_inv_1 cell_rise at 2.5074 ns, 0.0122 pF).
     - Each cell starts from its shipped load index plus 0.003, 0.006 and 0.012 pF scaled by its last load. The held-out check adds the midpoint of every interval where a conditional arc misses and reruns the new points, for at most four rounds.
     - ``tests/test_kit.py`` (refined index and the rule just past its limit), ``tests/test_heldout.py`` (held-out cells over every interval), ``tests/test_refinement.py`` (a miss adds the midpoint and reruns, and the fourth miss leaves the cell out)
   * - R2
     - high
     - The receiving inverter's input is larger than the first grid load, so playback at 1 fF cannot be done.
     - The chain's external capacitor is the grid load less the receiver's measured input charge over swing. Playback runs at the kit's load indices 1, 3 and 5 with slew indices 1, 3 and 5, and the report names every load column of the written index at or below the receiver's input as not played back, with the reason.
     - ``tests/test_playback.py`` (external capacitor from the receiver's charge, played indices 1, 3 and 5, the note on the columns not played computed from the data, a load just past the receiver's input), fault ``xnor2_waveform_swap``
   * - R3
     - high
     - Defective outputs that settle short of the rail stop the 0.98 rule, and shorts good only at 10 kOhm are never timed.
     - Defective runs are measured at the 50 % crossing only, with the settled level reported, and a defect is timed at each resistance where its static row is correct.
     - ``tests/test_defect_timing.py`` (the stuck-on A1 PMOS timed with Y settling at 0.474 V and its delay against a deck written in the test, the net1-net2 short timed at 10 kOhm and not at 1 kOhm, a run that has not crossed 50 % by its stop given as not crossed, and a failed ngspice run stopping, as in Q12)
   * - R4
     - high
     - The AOI22 case used the page's bit order, which differs from the kit cell's.
     - Patterns are written in the CDL input order (A1 A2 B1 B2), so the page's inputs map to (A1, A2, B2, B1). The AOI22 case asserts row and class at 1 kOhm and 500 Ohm and the toy counts exactly at R_s = 0.5.
     - ``tests/test_matrix.py`` (AOI22 case), ``tests/test_linear.py`` (toy counts), faults ``subset_reversed`` and ``c_entries_good``
   * - R5
     - high
     - An entry-wise maximum pairs the delay of one side state with the slew of another.
     - The unconditional arc copies the whole record (delay, slew, waveform, energy) of the slowest side state at each point and edge.
     - ``tests/test_ecsm.py`` (unequal side states in both orders), signoff ``arcs``
   * - R6
     - high
     - Splitting an ng=8 device into eight instances moves the good buf_8 by 3 % to 6 %.
     - A finger open is the same device line with ng − 1 and w, ad, as, pd and ps scaled by (ng − 1)/ng, timed against the unchanged kit cell. The eight fingers of one device share one netlist and one deck.
     - ``tests/test_resolve.py`` (the scaled line), ``tests/test_defect_timing.py`` (one open XN1 finger moves the fall slew past the 10 % margin, and a margin just above and below the shift flips the finding), ``tests/test_qa.py`` (the weak-drive section of sg13g2_buf_8)
   * - R7
     - high
     - One DC point misreads bistable and marginal two-stage entries.
     - X entries go to ngspice like C entries. Each entry is solved from the good and the complemented starting state and marked state-dependent when they read differently. The marginal band applies to the output and every gate-driving net.
     - ``tests/test_resolve.py`` (the bistable mux2 entry and the buf_8 entry marginal by net1). The claim over the five other cells is not built, under the pending row ``plan:switch_claim``.
   * - R8
     - high
     - The cache key missed nested model files and the OSDI files.
     - The key holds the ngspice version, the resolved PDK path and the SHA-256 of every file ngspice opens, followed recursively.
     - ``tests/test_pool.py`` (a changed sg13g2_moslv_parm.lib in a copied kit misses the cache)
   * - R9
     - medium
     - A 10 ps step is 1.2 % off at the smallest point.
     - The step is set from the grid slew alone and checked by a convergence deck in every cell's run (see P1).
     - ``tests/test_ecsm.py`` (bound just inside and just past), ``tests/test_second_simulation.py`` (the step rule)
   * - R10
     - low
     - The plan counted about 150 defects.
     - The universe gives 222 defects and 16 finger opens.
     - ``tests/test_defects.py``
   * - S1
     - high
     - A non-unate pin's unconditional arc takes records of states of opposite sense whose slews are far apart, so refinement cannot end.
     - The case holds for the plan. A non-unate pin gets one unconditional arc of each sense, each from the states of its own sense. All four such arcs of sg13g2_xnor2_1 and both of sg13g2_mux2_1 S pass the held-out check.
     - ``tests/test_ecsm.py`` (one unconditional arc of each sense for sg13g2_xnor2_1, three states each for sg13g2_a22oi_1), signoff ``arcs``
   * - S2
     - medium
     - A pairing that only makes every interval appear can skip the slow-slew, light-load corner.
     - The held-out cells pair every load interval with the first and the last slew interval, and every slew interval with the first and the last load interval (26 cells on the starting grid).
     - ``tests/test_heldout.py``
   * - S3
     - medium
     - Internal energy taken from the supply charge alone counts the load twice.
     - Internal energy is the supply energy less the leakage of the start and end states, less the load's CV² where the output rises.
     - ``tests/test_second_simulation.py`` (energy of both edges against a deck that integrates both supplies, leakage and pin charge each against a separate deck)
   * - S4
     - high
     - ngspice reads ``.nodeset`` at load, so one swept deck cannot give each pattern its own starting states.
     - The case holds for the plan. Each pattern and starting state has its own copy of the defective cell, with its inputs tied to the rails and its own ``.nodeset`` lines, and one operating point per resistance solves them all.
     - ``tests/test_resolve.py`` (the mux2 entry at A0=1, A1=0, S=0 reads 1.2 V from one start and 0.21 V from the other)
   * - P1
     - medium
     - The plan's step of slew / 10 misses the 0.5 % convergence bound on output slew at the smallest grid point of sg13g2_inv_1.
     - The step is slew / 20, at most 2 ps. Only the 0.0186 ns row runs at a finer step, so the cost is small.
     - ``tests/test_second_simulation.py`` (slew / 10 fails the bound there, the rule passes)
   * - P2
     - high
     - In sg13g2_a22oi_1 two side states of B1 and of B2 have fall delays within 0.3 % of each other but fall slews about 22 % apart. Taking the strictly slowest state flips the unconditional record between them, and the held-out check missed after four rounds of refinement.
     - States within the convergence bound of the slowest are taken as tied, because ngspice cannot tell them apart, and a tie goes to the state that is slowest over most of the table.
     - ``tests/test_ecsm.py`` (near tie in both orders, a state just past the bound), near ties in the held-out report
   * - P3
     - medium
     - The unate pins A0 and A1 of sg13g2_mux2_1 have two side states each whose fall delays cross by more than the tie bound while their fall slews differ, so the unconditional record changes state inside an interval. No added point can mend that.
     - An unconditional arc that misses the held-out check is left out of the library and listed by name with its error. Only conditional misses add grid points. The conditional arcs of both pins are written and pass.
     - ``tests/test_pending.py`` (a left-out arc against its pending row, an error one step off in either direction). The two arcs stand in ``signoff/pending`` as ``arc:sg13g2_mux2_1/typ/A0-X/unconditional`` and ``A1-X``.
   * - L1
     - medium
     - sg13g2_mux2_1 S and sg13g2_xnor2_1 A and B carried two ``internal_power`` groups with the same related_pin and no ``when``, and OpenSTA took one of them without a warning.
     - Each arc with a ``when`` has its own group, and each related pin one group without ``when`` that holds the mean energy of the pin's side states.
     - ``tests/test_liberty.py`` (one group per related pin and ``when``, the default as the mean of unequal states, in both orders)
   * - L2
     - high
     - Internal energy split per edge by the VDD charge alone came out negative on falling outputs (2,109 values).
     - Each edge takes VDD times the mean of the VDD and VSS charges, each less its own leakage, less C·VDD·ΔV/2. The sum over a rise and a fall is unchanged.
     - ``tests/test_second_simulation.py`` (sg13g2_inv_1 at three points against a deck integrating both supplies, and ``internal_energy`` by hand against a factor of 2 and swapped terms)
   * - L3
     - medium
     - At 0.18 to 0.3 pF the rise energy was up to 1.9 % low, because the run stops short of VDD while the full C·VDD² was taken off.
     - The load term uses the swing that the output covered in the run.
     - ``tests/test_second_simulation.py`` (the 0.3 pF point, and a hand case 0.25 mV short of VDD)
   * - L4
     - medium
     - Toggles of sg13g2_mux2_1 S with A0 = A1 switch the select inverter but not X, and their energy was lost.
     - Input toggles that switch an internal net of the good cell while the output stays still are found at switch level and run in their own decks. The input pin gets an ``internal_power`` group per such side state.
     - ``tests/test_second_simulation.py`` (S rising and falling with A0 = A1 = 1 against a second deck), ``tests/test_liberty.py`` (the group on the input pin), signoff ``arcs`` (energy of S)
   * - L5
     - low
     - The written pin capacitance integrates the input charge over the whole run, which includes charge that flows after the ramp.
     - The whole-run figure is written (U10). The held-out report gives the matched and the ramp-window figures and the kit's beside it for every pin.
     - the held-out report of every ``bidex library`` run
   * - L6
     - medium
     - ``bidex library`` left out arcs and cells with one line on stderr, and the pending rows for them were typed in separately.
     - The left-out list, with each error, is written into the held-out report and ``bidex_typ.leftout.json``. ``bidex pending`` fails when a left-out item has no pending row stating its error, or a pending row names an arc or cell that the library holds, and CI runs it.
     - ``tests/test_pending.py`` (both directions, an error one step off in either direction)
   * - L7
     - medium
     - The result reader took ``nan`` and ``inf`` as numbers, so a NaN level passed the settling and leakage checks.
     - Any value that is not finite stops the deck with its name.
     - ``tests/test_ecsm.py`` (``nan``, ``inf``, ``-inf``), ``tests/test_pool.py`` (a deck whose result holds ``nan`` fails with its name)
   * - N1
     - high
     - A CI sample with a flip-flop at three corners needs about 100 min on 2 cores against the 60 min limit.
     - CI builds and signs off a fixed typical sample (``cells_ci.txt``, the cells of the locked ``signoff/bidex_ci.limits.toml``) with every planted fault, and ``make release`` builds every cell of ``cells.txt`` against ``signoff/bidex.toml``. sg13g2_dfrbp_1 is in the sample with its arcs whole and its constraint and pulse-width tables at the first and last index point of each axis (``--constraints corners``), and the release run builds them whole. After the typical sample, CI builds sg13g2_inv_1 and sg13g2_nand2_1 at fast and slow and signs them off with ``signoff/bidex_ci_corners.toml``, and the release run builds every cell at the three corners.
     - ``tests/test_ci_sample.py`` (the sample against the locked list, the same faults in both configurations), and the 2-core CI time below
   * - N2
     - medium
     - Minimum pulse width found by bisection writes runt pulses at slow slews.
     - The pulse-width bracket runs from the ramp time (slew / 0.6) to the ramp time plus 2 ns. A pulse that passes at the ramp time is written at the ramp time, and a pulse that fails at its widest stops the cell.
     - ``tests/test_constraints.py`` (the width at 2.5074 ns is the ramp time, a pulse failing at both ends), and the CI library run, whose sg13g2_dfrbp_1 pulse widths at 2.5074 ns are 4.179 ns
   * - N3
     - medium
     - One delay-pushout rule cannot judge removal, nor a latch's falling constraints.
     - Each constraint kind has its rule. Setup, recovery, hold and the pulse widths need an edge that reaches Q within 10 % of its delay at the bracket's safe end. Removal needs Q to hold, settling at its value and never moving more than 10 % of the swing toward the other rail. The latch sg13g2_dlhq_1 gets ``setup_falling`` and ``hold_falling`` to GATE, with the hold rule while it is closed.
     - ``tests/test_constraints.py`` (each rule just inside and just past its bound, a removal point where Q must stay low and one where it may not, the signs of recovery and hold against the edges the deck writes, a latch hold point just inside and just past the rule in both directions, the signs of the latch's setup and hold)
   * - N4
     - medium
     - A library written only when every cell passes would drop a whole corner for one cell.
     - A cell that misses at one corner is left out of that corner's library and listed with its error. A whole corner is left out, with no library written and any older one removed, only when sg13g2_inv_1 is left out there or the median error of its written combinational delays and slews against the kit's file of that corner is past 10 %. Its left-out list then holds ``bidex*:liberty:CORNER/present`` with that figure, and ``bidex pending`` fails until the pending list states it. ``doc/corners.md`` describes the corners.
     - ``tests/test_corners.py`` (sg13g2_nand2_1 missing at slow and written at fast, sg13g2_inv_1 missing at fast, a kit median at 10 % and just past it, a row for a corner that was written)
   * - N5
     - medium
     - The CI sample lacked sg13g2_buf_8, its own load index and its finger opens, and the plan gave sg13g2_a22oi_1 nine conditional arcs.
     - sg13g2_buf_8 is in the CI sample, whose signoff run reads its own load index up to 2.4 pF, and CI's ``bidex qa`` times its finger opens.
     - ``tests/test_ci_sample.py``, ``tests/test_ecsm.py`` (12 conditional arcs of sg13g2_a22oi_1), and the 2-core CI time below
   * - Q1
     - high
     - ``bidex pending`` took a left-out error of ``2.2 %`` as stated by a row that says ``-12.2 %``, and ``5 %`` by one that says ``15 %``, because it looked for a substring.
     - The error and every figure of the row are read as whole numbers with their units and compared as numbers. An error that is not one figure stops the check, and a mismatch names the row's line.
     - ``tests/test_pending.py`` (both substring cases in both orders, a changed sign, an error that is not one figure)
   * - Q2
     - medium
     - A library whose sg13g2_nand2_1 has no ``area`` stopped ``bidex map`` with a traceback, and Yosys's chip area left the cell out without saying so.
     - ``bidex map`` refuses a library with a cell that has no finite area, naming the cell, before Yosys runs, and a statistics line without an area fails naming its cell.
     - ``tests/test_mapping.py`` (a missing, a quoted and a NaN area, and a statistics line with ``-`` for the area)
   * - Q3
     - medium
     - ``--r-short 12345.67`` wrote ``12.3457k`` in the UDFM file and the re-simulation ran at 12,345.7 Ohm. The matrix decks wrote the resistance with six digits too.
     - Every deck writes a resistance as the shortest decimal that reads back as the same value. A value that needs more than 15 significant digits, which ngspice does not read exactly, is refused when it is given. UDFM fault names are exact, and the re-simulation takes the resistance from the matrix, matching the name against the matrix's own values.
     - ``tests/test_qa.py`` (12,345.67, 1,234,567 and 1e9 Ohm named and run exactly, a value that cannot be written, a fault at a resistance the matrix does not hold)
   * - Q4
     - medium
     - ``bidex bench`` reported that every deck of the second attempt came from the cache without checking it.
     - The cached attempt fails the benchmark when any deck ran or none came from the cache.
     - ``tests/test_bench.py`` (one deck run, every deck run, none cached)
   * - Q5
     - medium
     - ``bidex qa`` read ``build/ecsm/typ/*.json`` whatever run wrote them.
     - Each cell model records the kit, the kit's folder, the corner, the cell list and the command of the run that wrote it. ``bidex qa`` refuses, before any deck runs, models that differ in any of these or do not say, naming the ``bidex library`` command that writes the right ones.
     - ``tests/test_qa.py`` (each field changed in turn, a model without the record, models of a shorter cell list)
   * - Q6
     - medium
     - The locked release configuration holds the fast and slow corners and every sequential cell of the kit, while ``signoff/bidex.toml`` still carried its own copies of the two corners and their goals, and the unbuilt cells stood under one row ``plan:sequential_cells``.
     - The lock is copied unchanged and the project's file keeps only its constraint goals and faults. Each locked cell that ``cells.txt`` does not build stands in ``signoff/pending`` under the key signoff prints for it, one row per cell for every corner, so the release sign-off ends in SIGNOFF OPEN and ``make release`` stops there.
     - ``tests/test_ci_sample.py`` (every unbuilt locked cell has its row, a built cell has none, a row for a cell the lock does not hold)
   * - Q7
     - medium
     - A cell list that names sg13g2_dfrbp_1 twice gave the library two ``cell (sg13g2_dfrbp_1)`` groups.
     - ``read_cell_list`` stops at the second mention with a KitError that names the list, the line and the cell, and the line of its first mention. Comments and blank lines are skipped before the check, so a name that is commented out does not count.
     - ``tests/test_kit.py`` (sg13g2_dfrbp_1 listed again after a comment line, sg13g2_dfrbp_1 and sg13g2_dfrbp_2 each once with the first commented out a second time)
   * - Q8
     - medium
     - A shipped header without ``time_unit`` wrote ``time_unit : "None"``, and one whose ``operating_conditions`` had no ``voltage`` ended in a TypeError.
     - The header reader takes every unit, threshold, nominal and operating-conditions key through one check, which names the file and every missing key in a single LibertyError. A value that must be a number and is not stops the same way with the value it found.
     - ``tests/test_kit.py`` (each of the six unit keys and the three operating-conditions keys of the kit's typical file dropped in turn, the keys checked held to those of the kit's header, two units missing at once, a voltage of ``1.2V``)
   * - Q9
     - medium
     - Nothing held the corner table to the shipped file, so a typ file at another supply or temperature would have been written and compared as typ.
     - The header reader compares ``nom_voltage``, ``nom_temperature`` and the operating conditions' ``voltage`` and ``temperature`` with the corner's supply and temperature. A difference stops with a LibertyError that names the file, the key, the file's value and the corner's. The kit reads the header whenever it first parses a corner's file, so every command that reads a shipped cell or its header goes through the check.
     - ``tests/test_kit.py`` (the kit's three files pass, and a copy of each file with one nominal and one operating-conditions key set in turn to another corner's value stops, both from ``Kit.header`` and from ``Kit.cell``, the six cases covering all four keys with every value read from the kit's files)
   * - Q10
     - high
     - sg13g2_dllr_1 (``enable : "!GATE_N"``) was accepted and would have been written with ``setup_falling``, ``hold_falling`` and a rising pulse width, where the kit has ``setup_rising``, ``hold_rising``, a falling pulse width and recovery and removal. The latch sg13g2_dlhr_1 would have lost its recovery and removal tables in the same way. The clock gates sg13g2_lgcp_1 and sg13g2_slgcp_1 fell to the combinational reader, which stopped on a missing function of GCLK.
     - Until the latches with reset are built, the state group reader refuses an active-low clock or enable, a ``statetable``, ``clear_preset_var1`` or ``clear_preset_var2``, a ``next_state`` or ``data_in`` of several pins, and a clear or preset on a latch. The LibertyError names the cell, the file and every such construct. ``is_sequential`` raises it too, so ``bidex library``, ``bidex matrix``, ``bidex qa`` and the timed paths stop on it before any deck runs, and ``Kit.cell`` refuses a statetable for the commands that read a cell directly. An active-low clear stays accepted, and sg13g2_dfrbp_1 and sg13g2_dlhq_1 are read as before.
     - ``tests/test_sequential.py`` (sg13g2_dllr_1, sg13g2_dlhr_1, sg13g2_sdfrbp_1, sg13g2_sdfbbp_1, sg13g2_lgcp_1 and sg13g2_slgcp_1 from the kit, both clock gates through ``Kit.cell``, ``bidex library``, ``bidex matrix`` and ``bidex defects`` on sg13g2_lgcp_1, a copy of sg13g2_dfrbp_1 clocked on ``!CLK``, each construct in a state group of its own, an inverted data pin with an active-low clear still read)
   * - Q11
     - medium
     - When every state's delay at a point was negative, ``slowest_run`` stopped with ``min() arg is an empty sequence``, because its tie band ``largest * (1 - TIE_BOUND)`` lay above the largest delay. ``near_ties`` divided by the signed delay and would have reported no shortfall.
     - The tie band reaches ``abs(largest) * TIE_BOUND`` below the largest delay, and ``near_ties`` gives the shortfall as a share of the largest delay's magnitude. For a largest delay at or above zero the band is the one used before, so the records of the cells built so far do not change.
     - ``tests/test_ecsm.py`` (two negative delays in both orders under both ranks, two inside the tie band going by the rank, one just past the band, a near tie of negative delays with its shortfall)
   * - Q12
     - high
     - At fast the 1 kOhm short from net1 to net3 of sg13g2_a22oi_1 reads 0110 as 1 at 0.695 V, inside the marginal band, so its row is correct and it is timed. Its timed output had not crossed 50 % by the run's stop, and ``bidex qa`` stopped, so the release run never reached its verdict.
     - Each defective run also measures the farthest level its output reaches. A run that stays short of 50 % is kept without a delay, as not crossed by its window from the input crossing, with its level. It counts as a shift past any margin, and the delay-defect table gives it with the voltage and marginal flag of the defect's static entry at the pattern the run ends in. A good run short of 50 %, a run past 50 % without its crossing, and a failed ngspice run still stop the command.
     - ``tests/test_defect_timing.py`` (the case ``tests/cases/a22oi_short_net1_net3_fast.toml`` run at fast, a reach just either side of 50 %, a not-crossed run against a finite shift in both orders, a good run short of 50 %, a crossing missing or left over, a failed ngspice run)
   * - Q13
     - medium
     - ``bidex qa --corner typ,fast,slow`` wrote no findings until every corner had finished, so the stop at fast left typ unwritten too.
     - Each corner's findings and summary are written as soon as it finishes, saying that the classes are compared across corners once all have finished. The files are written again with that comparison at the end.
     - ``tests/test_corners.py`` (a stop at fast leaves typ written with the note and nothing at fast or slow)
   * - Q14
     - medium
     - ``bidex library`` wrote ``bidex_CORNER.leftout.json`` before the library, and a run that failed after it left the older ``bidex_CORNER.lib``, so ``bidex pending`` agreed with a library that did not hold the cell.
     - A run removes the corner's library, held-out report and left-out list when it starts, and writes all three together once every text is made.
     - ``tests/test_refinement.py`` (a run whose held-out report fails leaves none of the three files)
   * - Q15
     - medium
     - ``bidex pending`` passed a cell of the run's list that was neither in the library nor left out.
     - Such a cell is a disagreement naming the cell and the corner.
     - ``tests/test_pending.py`` (a listed cell missing from both)
   * - Q16
     - low
     - The findings named ``build/matrix/CELL.udfm`` without the corner's folder.
     - The findings name ``build/matrix/CORNER/CELL.udfm``.
     - ``tests/test_qa.py`` (each findings file names its own UDFM file)
   * - Q17
     - low
     - ``bidex pending`` decided twice whether a corner was left out whole, in ``pending_problems`` and in ``pending_command``.
     - ``pending_command`` decides it once and passes no library for such a corner, and ``pending_problems`` reads that.
     - ``tests/test_corners.py`` and ``tests/test_pending.py`` (a corner left out whole, a row for a corner that was written)
   * - M2
     - high
     - A constraint search narrowed to ten transients leaves no run at +2 ns, where the reach rule takes its reference delay. For sg13g2_dfrbp_1 at slow the delay is 278.70 ps there and 287.77 ps at +250 ps, so the narrowed bracket's top as reference writes a setup 10.7 ps short.
     - Every search runs its anchor end first, the bracket's safe end at +2 ns for the reach rule, and takes the reference delay, the pause time and the settling time there. Only then does it run the pair around the prediction, and where the pair holds no sign change the aligned sub-bracket's end and the whole bracket's end.
     - ``tests/test_constraints.py`` (the safe end runs first and a safe end that fails stops the search, a pair that misses widens to the sub-bracket and then the whole bracket)
   * - M6
     - low
     - The plan's cost of the fourteen sequential cells could not be reproduced; counting the side-state searches gives about 104,000 s of constraint decks alone.
     - The plan gives 60,000 s to 100,000 s at one corner, and each issue states the ngspice time it measured per cell.
     - ``doc/sequential.md`` (section "Cost"), with the times of the release run of the three new flip-flops
   * - U1
     - high
     - Every pulse-width table from 0.08082 ns of slew up writes the ramp time, where both ends of the bracket pass, so "a bracket whose ends agree stops the cell" would stop every flop. A ``.nodeset`` state that the operating point does not hold also makes both ends pass and writes the ramp time silently.
     - A pulse width that passes at its ramp time is written there with no root search. Every constraint deck starts from the ``.nodeset`` of its loaded state with the old data in place, no input moves before the event, and the read stops the cell when the watched output does not start within 10 % of its starting rail at every step.
     - ``tests/test_constraints.py`` (a pulse that passes at its ramp time, with and without a prediction; a start just inside and just past the 10 % band; a deck run in ngspice from the other stored value's ``.nodeset``, which fails; every deck's inputs at their start levels with no edge before 0.1 ns)
   * - U2
     - high
     - The reach reading at the pause time drops the rule's second half: an output past 50 % at the pause that then falls back passes.
     - The reading is the smaller of the pause margin and the late margin, 10 % of the swing less the output's distance from its target at the window's end. Both are continuous, and the written end must also meet the whole rule. The clock gate's form, with GCLK's drop over the high phase, comes with the clock gates.
     - ``tests/test_constraints.py`` (an output past 50 % at the pause and back at 0.3 V by the end reads negative and fails; the written end's whole rule just missed, which fails)
   * - U3
     - high
     - The pause time was defined from the related edge, which for the latch's ``setup_falling`` puts the reference before the edge, and ``non_seq_setup_rising`` and ``non_seq_hold_rising`` need edges of their own.
     - One table in ``doc/sequential.md`` gives each kind its timing edge, rule and watched output, for the kinds built now and those of the scan flops, the set-reset flop, the latches with reset and the clock gates.
     - ``tests/test_constraints.py`` (each built kind's timing edge and rule against the table, and the deck's related edge for each timing edge)
   * - U5
     - medium
     - The root stopped on a width and had no count limit, and the anchor and the confirm cost two transients a point whatever the root does.
     - The root stops at a 0.1 ps bracket and after 24 root steps stops the cell with its table, point and bracket. The pair around the prediction is the first bracket. While the bracket is wider than 25 ps the root bisects, because under the plan's rules alone the first points of recovery and removal of sg13g2_dfrbp_1 at typ took more than 24 root steps from the whole bracket. The transients a point and the check's ngspice time, before and after, are measured on sg13g2_dfrbp_1 at typ and slow in ``doc/sequential.md``.
     - ``tests/test_constraints.py`` (a bracket just inside and just past 0.1 ps, the Illinois steps on a smooth reading with unequal slopes in both orders, the halving of an end kept twice, the bisection rules, the 24-step limit just past, a whole bracket whose ends agree, a reading that is not a number), ``tests/test_settled_simulation.py`` (five typical points of sg13g2_dfrbp_1 and the slow hold at 0.034155 ns against settled plain searches)
   * - U6
     - high
     - A settled start wrote holds and removals up to 2.7 allowances optimistic where the data changed just before.
     - Every point is searched again, loaded through the pins 2 ns after the last change, and the larger value is written.
     - ``tests/test_settled_simulation.py``
   * - U7
     - high
     - Whole-run charge wrote 3.749 fF on sg13g2_inv_1 A, and light paths timed up to 16 % slow.
     - Undone by U10. The capacitor ladder's figures stand in the held-out report.
     - ``tests/test_paths.py``, ``tests/test_pin_load.py``
   * - U8
     - high
     - Q's and Q_N's groups of sg13g2_dfrbp_1 each held a capturing edge's whole energy, so their sum was 97 % high.
     - Each group gives up half of the edge run with both outputs unloaded.
     - ``tests/test_settled_simulation.py``, ``tests/test_clocked.py``
   * - U9
     - high
     - sg13g2_dlhq_1 GATE pulse at fast wrote 150.3 ps at 0.08 ns against 133.3 ps, its midpoint check passing.
     - An interval leaving its ramp time is also checked, and refined, where the width meets the ramp time.
     - ``tests/test_pulse_width.py``, ``tests/test_constraint_check.py``
   * - U10
     - high
     - sg13g2_nand2_1 into four sg13g2_inv_1 timed up to 14.9 % fast, because open receivers under a slow edge draw their whole Miller charge.
     - The whole-run charge over swing is written again. Light chains hold a 20 % class bound, since the kit's own library misses them too.
     - ``tests/test_paths.py``, ``doc/runs/pin_capacitance_scan.md``
   * - U11
     - high
     - The sg13g2_dfrbp_2 hold table wrote -38.51 ps at (0.0311, 0.0684) ns against -35.32 ps, and its midpoint passed.
     - Points past half their pair's least bound are followed toward their own side, down to sixteenths, and a miss splits its axis.
     - ``tests/test_hold_table.py``, ``tests/test_constraint_check.py``


CI time on two cores
--------------------

N1 and N5 are covered by the CI sample and its measured time. ``.ci/run`` on a clean clone of commit 5d54369, pinned to two cores with ``taskset -c 6,7``, with CI=true and an empty HOME, passed on 2026-12-22 in 688 s: about 24 s of set-up, 95 s of tests, 505 s for the library of ``cells_ci.txt``, 15 s for its matrices and findings, and 49 s for ``signoff run signoff/bidex_ci.toml``, which gave SIGNOFF PASS. With the defect timing, the timed paths and the mapping added, ``.ci/run`` on a clean clone of commit 6773fef, run the same way, passed in 1,325 s: about 23 s of set-up, 197 s of tests, 589 s for the sample library, 457 s for ``bidex qa`` of the sample (matrices, UDFM re-simulation, defect timing and the comparison with the shipped tables), 3 s for the timed paths, about 3 s for the mapping and 52 s for signoff, which gave SIGNOFF PASS. A release run used the other six cores at the same time. With sg13g2_dfrbp_1 in the sample, ``.ci/run`` on a clean clone of commit b1fc886, run the same way, passed in 2,298 s: about 21 s of set-up, 174 s of tests, 1,647 s for the sample library with the flop's arcs, leakage, hidden edges and 30 constraint searches, 382 s for ``bidex qa``, 4 s for the timed paths and 65 s for signoff, which gave SIGNOFF PASS. The release run of the same commit used the other six cores at the same time. With the register path and the mapped counter added, ``.ci/run`` on a clean clone of commit fd7c6c9, run the same way, passed in 2,288 s: about 26 s of set-up, 183 s of tests, 1,591 s for the sample library, 407 s for ``bidex qa``, 7 s for the three timed paths and about 5 s for the two mappings and ``bidex pending``, and 69 s for signoff, which gave SIGNOFF PASS. Only a few runs served from the cache used other cores, during its set-up. With the repair of Q6 to Q17 and the package in folders, ``.ci/run`` on a clean clone of commit 58e48a6, run the same way while a release run used the other six cores, passed in 2,949 s: 363 s of tests, 1,643 s for the sample library, 691 s for ``bidex qa``, 6 s for the timed paths, 94 s for signoff (SIGNOFF PASS), 90 s for the libraries of the corner sample, 30 s for its findings and 2 s for its signoff (SIGNOFF PASS).
