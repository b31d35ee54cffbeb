# Timing model

We characterise every cell from the kit SPICE netlist (`sg13g2_stdcell.spice`, with diffusion areas), the models of `cornerMOSlv.lib` section `mos_tt`, at 1.2 V and 25 C. This is the netlist that signoff simulates, so a table that follows ngspice also follows signoff.

The code of this half lives in `bidex/timing/` and builds only on `bidex/base/`, which holds the kit, the decks, the ngspice pool and the switch network of the good cell.

## Grid and thresholds

The units, thresholds and the starting grid come from the shipped typical Liberty. Only axis points are read from it, never a table's values.

| item | value |
|---|---|
| delay thresholds | 50 % in, 50 % out |
| slew thresholds | 20 % to 80 %, derate 1 |
| starting slews | the shipped 7 points, 0.0186 to 2.5074 ns |
| starting loads | the cell's shipped index plus 0.003, 0.006 and 0.012 pF, scaled by its last load over 0.3 pF |

The held-out check then adds interval midpoints where a conditional arc misses, so each cell carries its own index, written in every table.

## Arcs

For each input pin and each side state under which the pin changes the output, we run one conditional arc with `when` and `sdf_cond`. Each pin also gets an unconditional arc, which copies at each grid point and output edge the whole record of the slowest side state: delay, slew, waveform and energy. States whose delays lie within 0.5 % of the slowest are tied, and a tie goes to the state that is slowest over most of the table. Without this rule the record of sg13g2_a22oi_1 B1 and B2 flips between two states of almost equal delay whose slews differ by about 22 %.

A pin with a single side state (sg13g2_nand2_1) gets both its conditional arc and the unconditional copy. sg13g2_inv_1 has only the unconditional arc.

## Runs

One deck per conditional arc loads the models once and runs one transient per grid point and input edge.

- The input is a straight ramp whose 20 % to 80 % time is the grid slew, so the full ramp lasts slew / 0.6. Side inputs are held at the rails.
- The maximum time step is slew / 20, at most 2 ps. At the smallest grid point slew / 10 leaves the output slew 1.5 % away from a run at a step ten times finer.
- A probe deck per arc runs the fastest slew at the heaviest load with a 100 ns window, and gives the settling time from which each point's fixed stop time is set. A run whose output does not reach 98 % of the swing before its stop is an error.
- Each cell's first arc is run again at its smallest and largest point with a step ten times finer. Delay and slew must agree within 0.5 %.

Each run records the input's 50 % crossing and the times at which the output has covered 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95 and 0.98 of its swing, so that the times rise along the record for both edges. For a falling output, 0.02 of the swing is 0.98 VDD. Delay and slew are read from that record, so NLDM and ECSM cannot disagree.

## Power and capacitance

Each run integrates the charge that the VDD source delivers and the charge that the VSS source takes in. An edge's internal energy is VDD times the mean of the two, each less the leakage of the start state up to the input crossing and of the end state after it, less C·VDD·ΔV/2, where ΔV is the swing that the output actually covered in the run.

- Taking the mean of both sources splits the short-circuit and internal charge evenly between the rising and the falling output. With the VDD charge alone, the rising edge carried all of it and the falling edge came out negative. The sum over a rise and a fall is the same under both rules.
- The output of a heavily loaded run stops a fraction of a millivolt short of the rail, so the load term uses the swing covered, not VDD.
- Each arc with a `when` gets its own `internal_power` group. Each related pin also gets one group without `when`, which holds the mean energy of all the pin's side states at each point and output edge. A tool that ignores `when`, or meets a state no group names, then charges the energy of a toggle in an unknown state.

Some input toggles switch an internal net while the output stays still. We find them at switch level: a side state under which the pin leaves the output unchanged while some internal net of the good cell takes both rail values. In the first-release cells this happens only on sg13g2_mux2_1 S with A0 = A1, where the select inverter switches. Each such side state gets its own deck over the starting slews, with the output loaded by the first grid load, and the input pin gets an `internal_power` group with that `when` and one-axis tables (template `bidex_passive_N`). A run in which the output moves more than 10 % of the swing stops the cell, because the toggle would then not be hidden.

Leakage is a DC run per input state. It counts the power of every source, the inputs held high included, because gate leakage flows through them.

Pin capacitance is the input source's charge over swing in the characterisation runs. Each run integrates the current of the input source over the whole run, and the written rise and fall figure of a pin is the median over the runs of its arcs at every grid point, sorted by the input's edge. A sequential cell's pins take the same figure from their hidden-edge runs, the median over the hidden edges and the grid slews.

- The whole run counts in full the Miller charge that flows after the input has crossed 50 %. A pin on a slow net of several pins draws that charge inside the driver's edge, so the figure suits a driver with a fanout. On sg13g2_inv_1 A at typ it is 1.28 and 1.33 times the kit's rise and fall figures.
- A pin that is a fast driver's only load draws most of that charge after the driver's output has crossed 50 %, so the figure is high for it and such a path is timed slow. These paths are held to the light class bound of the section on timed paths.
- A pin-load deck (`spice/pin_load.sp`) per conditional arc gives the capacitor that loads a driver as the pin does. It holds the arc's side state and drives the pin through the kit's sg13g2_inv_1 at each of the first three slews of the cell's grid, with the cell's output on each of the first three loads of its written index. The same source drives a ladder of 17 more sg13g2_inv_1 into capacitors of 0 fF to 16 fF in 1 fF steps.
- At the output, the capacitor is the one at which the ladder's driver delay plus the cell's own delay table at the ladder's transition and the run's load meets the arrival at the cell's output. At the pin, it is the one that gives the driver the delay to the pin. Both are the median over arcs, slews and loads, interpolated linearly between ladder steps. A sequential pin is matched at the pin in its hidden edges, where no output moves.
- The matched figures, the charge over the input ramp alone and the kit's figure stand beside the written one in the held-out report. They are not written. A matched figure outside the ladder, or a ladder along which the delay or the arrival does not rise, still stops the cell.

No constant pin capacitance serves both kinds of net. In ngspice (`doc/runs/pin_capacitance_scan.md`), three sg13g2_inv_1 with open outputs on the net of an sg13g2_nand2_1 give the arrival of three capacitors of 3.75 fF each, the whole-run charge over swing, within 1.1 %. The same report sets the rise capacitance of sg13g2_inv_1 A in copies of the typical library from 2.60 fF to 4.00 fF. The inverter into one open inverter at 0.0186 ns holds within 10 % only up to 3.20 fF, and sg13g2_nand2_1 into four inverters at 0.0186 ns only from 3.45 fF. We write the whole-run figure, so that the fanout of four and the long chains hold the path bound of 10 %. A CCS receiver model would carry the difference, but OpenSTA read a copy of the library with `receiver_capacitance` groups on sg13g2_inv_1 A and gave the same arrivals, so its default delay calculator does not use them.

## ECSM in the Liberty

Each `rise_transition` and `fall_transition` group holds one `ecsm_waveform (k)` group per grid point, k being the flattened index (slew index times the number of loads, plus the load index). Its `index_1` holds the fractions of the swing and its `values` the crossing times in ns from the input's 50 % crossing. OpenSTA reads these groups without a warning and does not use them.

## Held-out check

After every round of runs, each arc's tables are interpolated bilinearly at the midpoints of held-out cells and compared with direct runs there. Every load interval is paired with the first and the last slew interval, and every slew interval with the first and the last load interval. The bound is 5 % or 2 ps, whichever is larger. A miss of a conditional arc adds the midpoints of its slew and load intervals, and the new points are run, for at most four rounds. A cell whose conditional arcs still miss is left out of the library and reported by name. An unconditional arc that misses adds no points, because its record changes side state inside the interval and more points cannot mend that. It is left out of the library and reported by name with its error. `build/lib/typ/bidex_typ.heldout.md` gives the worst error of every arc, the points added, the arcs and cells left out with their errors, and the pin capacitance in both windows. `bidex pending` reads the same left-out list from `bidex_typ.leftout.json` and fails when a left-out arc or cell has no row in `signoff/pending` that states its error, when a row names an arc or cell that the library holds, or when a cell of the run's list is neither in the library nor left out.

A library run removes the corner's library, held-out report and left-out list when it starts, and writes the three together only once every text is made. A run that fails on the way therefore leaves none of them, and no older library can stand beside a newer left-out list.

## Playback

Each conditional arc's ECSM record, read back from the written Liberty, is played as a PWL into a receiving sg13g2_inv_1 at three kit points (load and slew indices 1, 3 and 5), against the transistor-level chain of the same cell driving the receiver and an external capacitor equal to the grid load less the receiver's input charge over swing. The receiver's output arrival must agree within 5 % or 2 ps. `build/playback/typ/report.md` lists every point. It also names, per cell, the load columns of the written index that lie at or below the receiver's input, because no chain can present them. With the refined load indices these are the first one to three columns, 0.001 pF to 0.003 pF.

## Timed paths

Two fixed chains of library cells, `sta/chain_sample.v` of the CI sample's cells and `sta/chain_release.v` of sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_nor3_2 and sg13g2_inv_1, use every first-release cell between them. Side pins are tied to constants so that each stage passes the edge, and the select pin of sg13g2_mux2_1 and the xnor2 stage time non-unate arcs through their `when` conditions.

`bidex paths LIB --chains ...` times each chain in OpenSTA (`sta/paths.tcl`) with an input transition of 0.0966 ns and 0.0234 pF on the output, with no wires, and runs the same chain of kit subcircuits in ngspice (`spice/chain.sp`) with a straight input ramp of the same 20 % to 80 % time. Each path's arrival must agree within 10 % for a rising and a falling input. OpenSTA links with `-no_black_boxes`, so a chain with a cell missing from the library fails at link time with the cell named, and any warning of OpenSTA fails the check. CI times `chain_sample.v` against its sample library, and the release run times both chains.

The chains start at 0.0966 ns and end on 0.0234 pF, which hides the error of a light stage, whose only load is the next pin. `tests/test_paths.py` therefore times chains of `tests/cases/` at typ against ngspice as well, on a library of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor3_2 written by `bidex library`.

- Light chains have no load on the port, and each stage drives one input pin alone, the last one that of a receiver whose output is left open. They are `inverter_into_inverter.v`, `two_inverters_into_inverter.v`, `nand2_into_inverter.v` and `inverter_into_nand2.v`, each at input transitions of 0.0186 ns and 0.1 ns. sg13g2_nand2_1 is timed through A with B high.
- Fanout chains have one driver into four sg13g2_inv_1, only one of which drives the port's 0.0234 pF. The driver is sg13g2_inv_1, sg13g2_nand2_1 A, sg13g2_nor3_2 B with A and C low, or sg13g2_inv_1 followed by sg13g2_nor3_2 B, at 0.0186 ns and 0.0966 ns. They are held to the path bound of 10 %.

Light chains are one class of paths with a bound of 20 %, twice the path bound. `light_path` in `bidex/flow/paths.py` gives a chain this class from its netlist and its port load, never by name. The reason is measured on the kit's own typical Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`), which OpenSTA times on the same chains against the same ngspice runs. It misses the path bound on the light chains at 0.0186 ns and meets it through the fanout of four, so a wider bound has a reason on the first class only. `tests/test_paths.py` holds both findings, so the class bound loses its reason, and the test fails, if the kit's tables ever meet the light chains.

| chains | input transition (ns) | kit's typical library | worst |
|---|---|---|---|
| light | 0.0186 | +6.9 % to +19.9 %, 6 of 8 past 10 % | sg13g2_inv_1 into sg13g2_nand2_1, rising input |
| light | 0.1 | -3.3 % to +2.3 % | sg13g2_nand2_1 into sg13g2_inv_1, falling input |
| fanout of four | 0.0186 and 0.0966 | -5.5 % to +6.1 % | sg13g2_nor3_2 into four, rising input at 0.0966 ns |

These figures were printed by `pytest -s tests/test_paths.py -k kit_library`, which reads the kit's Liberty where the kit lies and copies nothing of it.

## Mapping in Yosys

`bidex map LIB` maps `synth/comparator.v`, a 4-bit comparator with equal, greater-than and parity outputs, with `synth` and `abc -liberty LIB` (`synth/map.tcl`). The mapped netlist must hold library cells only, and `synth/prove.tcl` proves it equal to the RTL with a miter and `sat -verify -prove`, each cell read from the same Liberty as its function. A proof that does not end in success fails the check. Yosys runs with `TMPDIR=/tmp`, because its ABC hangs where TMPDIR is long and TERM is unset.

## Figures

These come from the release run `make release` at commit f1f44ca on an 8-core machine on 2026-12-22. It took 504 s in all, of which `bidex library cells.txt` took 455 s with 3,367 s of ngspice time on 8 workers. Its playback report is committed as `doc/runs/release_typ_playback.md` and names the run in its first line.

| cell | worst held-out error of a written arc | slews added | loads added |
|---|---|---|---|
| sg13g2_inv_1 | +5.51 % (+1.29 ps) | 1 | 3 |
| sg13g2_nand2_1 | +5.89 % (+1.36 ps) | 1 | 3 |
| sg13g2_a22oi_1 | +4.90 % (+1.45 ps) | 1 | 2 |
| sg13g2_a221oi_1 | +3.75 % (+1.45 ps) | 1 | 3 |
| sg13g2_mux2_1 | -1.54 % (-0.61 ps) | 0 | 0 |
| sg13g2_xnor2_1 | +1.53 % (+0.41 ps) | 1 | 1 |
| sg13g2_nor3_2 | +6.17 % (+1.18 ps) | 1 | 3 |
| sg13g2_buf_8 | -2.27 % (-0.81 ps) | 0 | 0 |

Errors above 5 % are within the 2 ps floor. All 300 playback points passed, the worst being sg13g2_inv_1 falling at (0.0966 ns, 0.0234 pF), +1.85 % against a 7.84 ps bound. The unconditional arcs of sg13g2_mux2_1 A0 and A1 missed by 12.2 % and are left out, as `signoff/pending` says. In the same run `signoff run signoff/bidex.toml --release` gave SIGNOFF PASS with the arcs (618 items), liberty (28), logic, reference and faults checks passed, and a kit median error of 3.98 %.

### Pin capacitance and timed paths

These come from the typical library of commit 3fecd23, written by `bidex library cells.txt --corner typ --constraints corners --held-out corners`, and from `bidex paths` on it with the three chains of `sta/` (`doc/runs/release_typ_paths.md`). Pin capacitance and the arcs that the chains time do not depend on the constraint tables, which that run searched at the first and last index points only. Its pin capacitance section stands in `doc/runs/release_typ_heldout.md`. The fast and slow libraries were not written again with this pin capacitance, so the chains were timed at typ alone.

| cell | pin (typ) | written, whole run (fF) | matched at the output (fF) | matched at the pin (fF) | kit (fF) |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 3.749 / 3.749 | 2.978 / 2.758 | 2.671 / 2.592 | 2.919 / 2.816 |
| sg13g2_nand2_1 | A | 3.749 / 3.749 | 2.834 / 2.739 | 2.652 / 2.540 | 2.928 / 2.844 |
| sg13g2_nor3_2 | B | 6.457 / 6.601 | 5.393 / 4.673 | 4.746 / 4.480 | 5.750 / 5.753 |
| sg13g2_buf_8 | A | 9.690 / 9.690 | 8.965 / 7.910 | 7.139 / 6.854 | 8.709 / 8.423 |
| sg13g2_dfrbp_1 | CLK | 3.748 / 3.749 | 2.691 / 2.607 | 2.691 / 2.607 | 2.970 / 2.536 |

Each entry is rise / fall.

| chain | rising input | falling input |
|---|---|---|
| chain_sample | +3.74 % | +2.81 % |
| chain_release | -0.48 % | -0.59 % |
| register_path | +1.19 % | +1.90 % |

The chains of `tests/test_paths.py` on the library of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor3_2 that the test writes were printed by `pytest -s tests/test_paths.py -k "light_stages or four_inverters"` on the code of commit 3fecd23. Light chains lie within their class bound and fanout chains within the path bound.

| chain | input transition (ns) | rising input | falling input |
|---|---|---|---|
| inverter_into_inverter | 0.0186 | +15.12 % | +16.37 % |
| inverter_into_inverter | 0.1 | +10.95 % | +11.10 % |
| two_inverters_into_inverter | 0.0186 | +11.57 % | +7.85 % |
| two_inverters_into_inverter | 0.1 | +11.96 % | +10.17 % |
| nand2_into_inverter | 0.0186 | +14.81 % | +14.12 % |
| nand2_into_inverter | 0.1 | +9.45 % | +9.24 % |
| inverter_into_nand2 | 0.0186 | +16.85 % | +16.29 % |
| inverter_into_nand2 | 0.1 | +11.58 % | +11.36 % |
| nand2_into_four_inverters | 0.0186 | -2.73 % | -6.24 % |
| nand2_into_four_inverters | 0.0966 | -2.07 % | -4.12 % |
| inverter_into_four_inverters | 0.0186 | -1.55 % | -6.08 % |
| inverter_into_four_inverters | 0.0966 | +0.25 % | -3.78 % |
| nor3_into_four_inverters | 0.0186 | -0.92 % | -5.11 % |
| nor3_into_four_inverters | 0.0966 | +1.47 % | -4.63 % |
| inverter_nor3_into_four_inverters | 0.0186 | -3.41 % | -1.81 % |
| inverter_nor3_into_four_inverters | 0.0966 | -1.65 % | +0.74 % |

`bidex map` on the release library of commit f1f44ca mapped the comparator onto 37 cells (3 sg13g2_a22oi_1, 11 sg13g2_inv_1, 14 sg13g2_nand2_1, 2 sg13g2_nor3_2 and 7 sg13g2_xnor2_1) and proved it equal to the RTL.
