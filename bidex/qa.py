import sys
import time
from pathlib import Path

from bidex.base.errors import BidexError
from bidex.base.files import write_atomic
from bidex.base.kit import read_cell_list
from bidex.base.pool import Pool
from bidex.base.runs import run_line
from bidex.cellaware.defect_timing import FINGER_CELLS, dc_entry, past_margin, shifts, targets, time_targets
from bidex.cellaware.defects import defect_list, ohms
from bidex.cellaware.matrix import CLASSES, matrix_for, resistance_text, write_matrix
from bidex.cellaware.pairs import PAIR_CLASSES, capture_text
from bidex.cellaware.resolve import MARGIN
from bidex.cellaware.sequences import CLASSES as SEQUENCE_CLASSES, resimulate_sequences, retained_text, \
    retention_times, sequence_key, sequence_matrix_for, target_rows, time_text, write_sequence_matrix
from bidex.cellaware.switch import claim_misses
from bidex.cellaware.udfm import read_udfm, resimulate, resistance_name
from bidex.pending import hold_key, hold_problems, read_pending, resimulation_problems, udfm_key
from bidex.timing.library import written_by
from bidex.timing.model import read_model
from bidex.timing.sequential import is_sequential, sequential_cell
from bidex.timing.shipped import BOUND_PCT, arc_errors, outside_bound, section, unmatched_arcs, write_histogram_png
from bidex.timing.steps import step_rule

# SECTIONS

def udfm_file(cell, matrix):
    return f"build/matrix/{matrix.corner}/{cell.name}.udfm"


def targets_section(cell, matrix, checks):
    lines = ["## Cell-aware targets", ""]
    for resistance in matrix.resistances:
        rows = [row for row in matrix.rows[resistance] if row.cls == "uncovered"]
        shown = resistance_text(resistance, matrix.model)
        if not rows:
            lines += [f"No row is uncovered at {shown}.", ""]
            continue
        lines += [f"Uncovered rows at {shown}, patterns as {' '.join(cell.inputs)}:", "",
                  "| defects | row | faulty output |", "|---|---|---|"]
        for row in rows:
            faulty = ", ".join(f"{pattern}: {cell.output}={1 - matrix.good[pattern]}" for pattern in sorted(row.row))
            lines.append(f"| {' + '.join(row.defects)} | {{{', '.join(sorted(row.row))}}} | {faulty} |")
        lines.append("")
    checks = [check for check in checks if not check.pair]
    agreeing = sum(check.agrees for check in checks)
    if not checks:
        lines.append(f"`{udfm_file(cell, matrix)}` holds no static fault, because no row is uncovered.")
        return lines
    lines.append(f"`{udfm_file(cell, matrix)}` exports these rows. Each of its {len(checks)} tests, one per "
                 f"defect and pattern, was run again as a plain operating point with no starting state, and "
                 f"{agreeing} read the stated output.")
    for check in checks:
        if not check.agrees:
            lines.append(f"- {check.defect} at {check.pattern} ({check.fault}): {check.voltage:.3f} V reads "
                         f"{check.read}, where the file states {check.stated}")
    return lines


def pair_section(cell, matrix, checks):
    lines = ["## Two-cycle targets", ""]
    capture = capture_text(matrix.capture)
    for resistance in matrix.resistances:
        shown = resistance_text(resistance, matrix.model)
        counts = matrix.pair_counts(resistance)
        rows = [row for row in matrix.rows[resistance] if row.cls == "needs a pair"]
        lines.append(f"At {shown}, {sum(len(row.defects) for row in rows)} defects need a pattern pair: "
                     + ", ".join(f"{counts[name]} {name}" for name in PAIR_CLASSES) + ".")
        targets = [row for row in rows if row.pair_cls == "pair target"]
        if targets:
            lines += ["", f"Pair targets at {shown}, read {capture} after the p2 edge, pairs as (p1, p2):", "",
                      "| defects | pair row | faulty output at p2 |", "|---|---|---|"]
            for row in targets:
                pairs = ", ".join(f"({a}, {b})" for a, b in sorted(row.pair_row))
                faulty = ", ".join(f"({a}, {b}): {cell.output}={1 - matrix.good[b]}" for a, b in sorted(row.pair_row))
                lines.append(f"| {' + '.join(row.defects)} | {{{pairs}}} | {faulty} |")
        lines.append("")
    checks = [check for check in checks if check.pair]
    if not checks:
        lines.append(f"`{udfm_file(cell, matrix)}` holds no two-cycle fault, because no pair is a target.")
        return lines
    agreeing = sum(check.agrees for check in checks)
    lines.append(f"`{udfm_file(cell, matrix)}` exports the pair targets as two-cycle tests. Each of its "
                 f"{len(checks)} tests, one per defect and pair, was run again in a deck of its own with a single "
                 f"copy of the cell, and {agreeing} read the stated output at {capture}.")
    for check in checks:
        if not check.agrees:
            lines.append(f"- {check.defect} at {check.pattern} ({check.fault}): {check.voltage:.3f} V reads "
                         f"{check.read}, where the file states {check.stated}")
    return lines


def shift_text(shift):
    if shift.crossed:
        return f"{shift.defective_value * 1e3:.2f}", f"{shift.shift_pct:+.1f} %"
    return f"not crossed by {shift.defective.window * 1e3:.0f}", "past the window"


def marginal_text(entry):
    if entry.voltage is None:
        return f"{entry.label} at switch level, not simulated"
    if not entry.marginal:
        return f"{entry.voltage:.3f} V, not marginal"
    return f"{entry.voltage:.3f} V, marginal on {', '.join(entry.marginal)}"


def shift_row(cell, matrix, shift):
    point = shift.good
    resistance = "" if shift.target.resistance is None else ohms(shift.target.resistance)
    defective, moved = shift_text(shift)
    return (f"| {shift.target.label.split(' at ')[0]} | {resistance} | {point.arc} | {point.slew:g} | {point.load:g} | "
            f"{point.edge} | {shift.good_value * 1e3:.2f} | {defective} | {moved} | {shift.defective.level:.3f} | "
            f"{marginal_text(dc_entry(cell, matrix, shift))} |")


def delay_section(cell, matrix, timed, found, margin_pct):
    lines = ["## Delay defects", ""]
    plain = [(target, timings) for target, timings in timed if target.defect.kind != "finger_open"]
    arcs = len({timing.arc for _, timings in plain for timing in timings})
    flagged = past_margin([shift for shift in found if shift.target.defect.kind != "finger_open"], margin_pct)
    open_runs = [shift for shift in found if shift.target.defect.kind != "finger_open" and not shift.crossed]
    lines.append(f"{len(plain)} defects with a correct static row, each at every resistance where its row is "
                 f"correct, were timed on {arcs} conditional arc{'s' if arcs != 1 else ''} at the kit index pairs "
                 f"(1, 1), (3, 3) and (5, 5), "
                 f"both output edges, and measured at the 50 % crossing. {len(flagged)} move a delay by more than "
                 f"{margin_pct:g} %; each needs a two-pattern test. The largest shift of each is given with the "
                 "level the output settles at and the static entry of the pattern the run ends in.")
    lines += ["", f"{len(open_runs)} runs of {len({shift.target for shift in open_runs})} defects had not crossed "
              f"50 % by their stop. Such a run is given as not crossed by that time, counted from the input "
              f"crossing, with its level. Its delay is at least that window, and it counts as a shift past the "
              f"margin."]
    if flagged:
        lines += ["", "| defect | resistance | arc | slew (ns) | load (pF) | output edge | good delay (ps) | "
                  "defective delay (ps) | shift | settled level (V) | static entry |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        lines += [shift_row(cell, matrix, shift) for shift in flagged]
    return lines


def weak_drive_section(cell, timed, found, margin_pct):
    lines = ["## Weak drive", ""]
    fingers = [target for target, _ in timed if target.defect.kind == "finger_open"]
    if not fingers:
        return lines + [f"No finger open of {cell.name} is timed; the plan times them for {', '.join(FINGER_CELLS)}."]
    lines += [f"Each open finger of an output device leaves the device as one line with a finger fewer. The fingers "
              f"of one device give the same netlist, so each device is timed once for all its fingers. The largest "
              f"delay and slew shift of each are given; past the {margin_pct:g} % margin, the finger open is a "
              "weak-drive finding.", "",
              "| fingers | quantity | arc | slew (ns) | load (pF) | output edge | good (ps) | defective (ps) | shift | "
              "finding |", "|---|---|---|---|---|---|---|---|---|---|"]
    for target in fingers:
        for quantity in ("delay", "transition"):
            own = [shift for shift in found if shift.target == target and shift.quantity == quantity]
            worst = max(own, key=lambda shift: shift.size)
            point = worst.good
            verdict = "weak drive" if worst.size > margin_pct else "within the margin"
            defective, moved = shift_text(worst)
            lines.append(f"| {target.defect.device}, {len(target.names)} fingers | "
                         f"{'slew' if quantity == 'transition' else 'delay'} | "
                         f"{point.arc} | {point.slew:g} | {point.load:g} | {point.edge} | "
                         f"{worst.good_value * 1e3:.2f} | {defective} | {moved} | {verdict} |")
    return lines


def claim_section(cell, misses):
    lines = ["## Switch-level claim", ""]
    if not misses:
        return lines + ["Every switch-level entry of the cell is good, Z or C."]
    lines += [f"{len(misses)} entries are neither good, Z nor C. Each went to ngspice like a C entry.", "",
              "| defect | pattern | switch label |", "|---|---|---|"]
    lines += [f"| {name} | {pattern} | {label} |" for name, pattern, label in misses]
    return lines


def findings_text(cell, matrix, checks, misses, run, timing, margin_pct, shipped_lines, costs):
    good, timed, found = timing
    lines = [f"# Findings for {cell.name} at {matrix.corner}", "", run, "",
             f"Resistances: {', '.join(resistance_text(r, matrix.model) for r in matrix.resistances)}. "
             f"Delay margin: {margin_pct:g} %. Patterns are written in the order {' '.join(cell.inputs)}.", ""]
    lines += targets_section(cell, matrix, checks) + [""]
    lines += pair_section(cell, matrix, checks) + [""]
    lines += [f"The matrix, its pattern pairs included, took {cost_text(costs[0])}, and the re-simulation of its UDFM "
              f"file {cost_text(costs[1])}.", ""]
    lines += delay_section(cell, matrix, timed, found, margin_pct) + [""]
    lines += weak_drive_section(cell, timed, found, margin_pct) + [""]
    lines += shipped_lines + [""]
    lines += claim_section(cell, misses)
    return "\n".join(lines) + "\n"


# SEQUENTIAL CELLS

NOT_BUILT = ("The defect timing and the comparison with the shipped tables are not built for sequential cells; they "
             "stand under the pending row plan:sequential_qa.")


def sequence_targets_section(cell, matrix, checks):
    lines = ["## Cell-aware targets", ""]
    for resistance in matrix.resistances:
        rows = target_rows(matrix, resistance)
        shown = resistance_text(resistance, matrix.model)
        if not rows:
            lines += [f"No row over sequences is a target at {shown}.", ""]
            continue
        lines += [f"Rows that no pin stuck-at or transition fault covers at {shown}, and states lost in a hold:", "",
                  "| defects | class | row | faulty outputs |", "|---|---|---|---|"]
        for row in rows:
            faulty = ", ".join(f"{s}: {o}={1 - matrix.good[s][o]}" for s, o in sorted(row.row))
            pairs = ", ".join(f"{s}:{o}" for s, o in sorted(row.row))
            if row.cls == "retention":
                faulty = retained_text(row.retained)
            lines.append(f"| {' + '.join(row.defects)} | {row.cls} | {{{pairs}}} | {faulty} |")
        lines.append("")
    if not checks:
        lines.append(f"`{udfm_file(cell, matrix)}` holds no fault, because no row is a target.")
        return lines
    agreeing = sum(check.agrees for check in checks)
    stopped = [check for check in checks if check.stopped]
    lines.append(f"`{udfm_file(cell, matrix)}` exports these rows as tests of frames. A test whose row does not "
                 f"depend on the starting state marks the frames that only load it, which a scan load can replace. "
                 f"A test that rests on the starting state gives the loading as its first cycle, and a lost state is "
                 f"exported with its hold. Each of the {len(checks)} observed outputs, one per defect, test and "
                 f"output, was run again in a deck of its own with a single copy of the cell, and {agreeing} read the "
                 f"stated value. ngspice stopped {len(stopped)} of these runs. A run that stops or reads otherwise "
                 f"stands in `signoff/pending` under `udfm:CELL/CORNER/DEFECT/R`.")
    for check in checks:
        if check.stopped:
            lines.append(f"- {check.defect}, {check.frames}, {check.output}: ngspice stopped the run "
                         f"({check.stopped})")
        elif not check.agrees:
            lines.append(f"- {check.defect}, {check.frames}, {check.output}: {check.voltage:.3f} V reads "
                         f"{check.read}, where the file states {check.stated}")
    return lines


def loading_section(matrix):
    lines = ["## Loading broken", ""]
    found = [(resistance, row) for resistance in matrix.resistances for row in matrix.rows[resistance]
             if row.cls == "loading broken"]
    if not found:
        return lines + ["Every defect reaches every starting state."]
    lines += ["These defects miss a starting state, so the loading itself reads wrong. The outputs read after the "
              "loading are given per sequence, with the row read after the whole sequence.", "",
              "| defects | resistance | outputs after loading | row | covered by |", "|---|---|---|---|---|"]
    for resistance, row in found:
        reached = "; ".join(f"{s}: {text}" for s, text in sorted(row.unreached))
        pairs = ", ".join(f"{s}:{o}" for s, o in sorted(row.row))
        lines.append(f"| {' + '.join(row.defects)} | {resistance_text(resistance, matrix.model)} | {reached} | "
                     f"{{{pairs}}} | {', '.join(row.covering) or 'none'} |")
    return lines


def transition_section(matrix):
    lines = ["## Covered by transition faults", ""]
    found = [(resistance, row) for resistance in matrix.resistances for row in matrix.rows[resistance]
             if row.cls == "transition covered"]
    lines.append("A pin transition fault keeps its pin at the old value to the end of the cycle in which it must "
                 "change, so an ordinary transition test of that pin finds these defects.")
    if not found:
        return lines + ["", "No row is covered by a transition fault alone."]
    lines += ["", "| defects | resistance | row | covered by |", "|---|---|---|---|"]
    lines += [f"| {' + '.join(row.defects)} | {resistance_text(resistance, matrix.model)} | "
              f"{{{', '.join(f'{s}:{o}' for s, o in sorted(row.row))}}} | {', '.join(row.covering)} |"
              for resistance, row in found]
    return lines


def retention_section(cell, matrix, vdd):
    lines = ["## Retention", ""]
    held = {name for name, by_r in matrix.retention.items()}
    lines.append(f"Each defect that is never wrong over the frames, {len(held)} in all, was held for "
                 f"{time_text(matrix.hold_time)} in each starting state with {cell.clock} at 0 and at 1, and its "
                 f"outputs were read at {', '.join(time_text(at) for at in retention_times(matrix.hold_time))}.")
    found = [(resistance, row) for resistance in matrix.resistances for row in matrix.rows[resistance]
             if row.cls == "retention"]
    if found:
        lines += ["", "| defects | resistance | lost |", "|---|---|---|"]
        lines += [f"| {' + '.join(row.defects)} | {resistance_text(resistance, matrix.model)} | "
                  f"{retained_text(row.retained)} |" for resistance, row in found]
    else:
        lines += ["", "No defect loses a held state."]
    stopped = [(resistance, row) for resistance in matrix.resistances for row in matrix.rows[resistance]
               if row.stopped]
    lines += ["", f"{sum(len(row.defects) for _, row in stopped)} defects have a hold that ngspice stopped even when "
              f"run alone. Such a hold is not judged, so a defect whose other holds are kept is classed hold stopped "
              f"and not never wrong."]
    if stopped:
        lines += ["", "| defects | resistance | class | hold | ngspice |", "|---|---|---|---|---|"]
        lines += [f"| {' + '.join(row.defects)} | {resistance_text(resistance, matrix.model)} | {row.cls} | {hold} | "
                  f"{reason} |" for resistance, row in stopped for hold, reason in sorted(row.stopped)]
    marginal = [(name, resistance, hold, at, output, volt) for name, by_r in matrix.retention.items()
                for resistance, by_hold in by_r.items() for hold, reads in by_hold.items() for at, volts in reads
                for output, volt in volts.items() if abs(volt - vdd / 2) < MARGIN * vdd]
    lines += ["", f"{len(marginal)} held reads lie within {MARGIN * 100:g} % of the supply from the threshold, so "
              f"their value is marginal."]
    if marginal:
        lines += ["", "| defect | resistance | hold | read at | output | voltage (V) |", "|---|---|---|---|---|---|"]
        lines += [f"| {name} | {resistance_text(resistance, matrix.model)} | {hold} | {time_text(at)} | {output} | "
                  f"{volt:.3f} |" for name, resistance, hold, at, output, volt in marginal]
    return lines


def wait_section(matrix):
    lines = ["## Reads after the wait", ""]
    moved = [(resistance, *item) for resistance in matrix.resistances for item in matrix.moved(resistance)]
    lines.append(f"Every entry was read again {time_text(matrix.wait)} after the frames. {len(moved)} entries give "
                 f"another value then, so their read depends on the wait.")
    if moved:
        lines += ["", "| defect | resistance | sequence | output | at the read (V) | after the wait (V) |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {name} | {resistance_text(resistance, matrix.model)} | {text} | {output} | {entry.voltage:.3f} | "
                  f"{entry.waited:.3f} |" for resistance, name, text, output, entry in moved]
    return lines


def sequence_claim_section(matrix):
    lines = ["## Switch-level claim", ""]
    labels = dict.fromkeys(("good", "wrong", "C", "X"), 0)
    differ = []
    for name, by_r in matrix.entries.items():
        for resistance, by_sequence in by_r.items():
            for text, by_output in by_sequence.items():
                for output, entry in by_output.items():
                    labels[entry.label] += 1
                    wrong = entry.value != matrix.good[text][output]
                    if entry.label in ("good", "wrong") and (entry.label == "wrong") != wrong:
                        differ.append((name, resistance, text, output, entry.label, entry.value))
    total = sum(labels.values())
    lines.append(f"Every entry over sequences is read from ngspice. The switch-level labels, evaluated frame by frame "
                 f"with a net that reaches no rail keeping its value, are reported and not trusted, because the "
                 f"claim does not hold for transmission gates and feedback. Of {total} labels, "
                 + ", ".join(f"{count} are {label}" for label, count in labels.items())
                 + f"; {len(differ)} of the good and wrong labels disagree with ngspice.")
    if differ:
        lines += ["", "| defect | resistance | sequence | output | switch label | ngspice |", "|---|---|---|---|---|---|"]
        lines += [f"| {name} | {resistance_text(r, matrix.model)} | {s} | {o} | {label} | {value} |"
                  for name, r, s, o, label, value in differ]
    return lines


def pool_figures(pool):
    return pool.decks_run, pool.cache_hits, pool.ngspice_seconds


def spent(after, before):
    return tuple(a - b for a, b in zip(after, before))


def cost_text(cost):
    ran, cached, seconds = cost
    return f"{ran} decks run and {cached} from the cache, ngspice {seconds:.0f} s"


def sequence_findings_text(cell, matrix, checks, run, cost, vdd):
    lines = [f"# Findings for {cell.name} at {matrix.corner}", "", run, "",
             f"Resistances: {', '.join(resistance_text(r, matrix.model) for r in matrix.resistances)}. "
             f"Rows are over sequences; {sequence_key(cell)}. An entry names the sequence and the output read wrong. "
             f"The matrix took {cost_text(cost)}.", ""]
    lines += sequence_targets_section(cell, matrix, checks) + [""]
    lines += transition_section(matrix) + [""]
    lines += loading_section(matrix) + [""]
    lines += retention_section(cell, matrix, vdd) + [""]
    lines += wait_section(matrix) + [""]
    for title in ("Delay defects", "Weak drive", "Arcs against the shipped tables"):
        lines += [f"## {title}", "", NOT_BUILT, ""]
    lines += sequence_claim_section(matrix)
    return "\n".join(lines) + "\n"


def sequence_summary(results):
    if not results:
        return []
    lines = ["", "Sequential cells, rows over (sequence, output) pairs:", "",
             "| cell | resistance | " + " | ".join(SEQUENCE_CLASSES) + " | marginal | moved after the wait | "
             "UDFM outputs agreeing |",
             "|---|---|" + "---|" * len(SEQUENCE_CLASSES) + "---|---|---|"]
    for cell, matrix, checks, _ in results:
        agreeing = f"{sum(check.agrees for check in checks)} of {len(checks)}"
        for resistance in matrix.resistances:
            counts = matrix.counts(resistance)
            lines.append(f"| {cell.name} | {resistance_text(resistance, matrix.model)} | "
                         + " | ".join(str(counts[name]) for name in SEQUENCE_CLASSES)
                         + f" | {matrix.marks(resistance)} | {len(matrix.moved(resistance))} | {agreeing} |")
    lines.append("")
    lines += [f"The matrix of {cell.name} took {cost_text(cost)}." for cell, _, _, cost in results]
    return lines


def summary_text(results, run, margin_pct, sequential=(), moved=None, corners=(), corner="typ"):
    lines = [f"# Findings summary at {corner}", "", run, "", f"Delay margin: {margin_pct:g} %.", "",
             "| cell | resistance | " + " | ".join(CLASSES) + " | " + " | ".join(f"needs a pair: {name}" for name in PAIR_CLASSES) +
             " | marginal | state-dependent | UDFM tests agreeing | claim misses | delay defects | weak drive | "
             f"arcs outside {BOUND_PCT:g} % of the kit |",
             "|---|---|" + "---|" * (len(CLASSES) + len(PAIR_CLASSES)) + "---|---|---|---|---|---|---|"]
    for cell, matrix, checks, misses, timing, outside, _ in results:
        agreeing = f"{sum(check.agrees for check in checks)} of {len(checks)}"
        found = timing[2]
        delay = len(past_margin([s for s in found if s.target.defect.kind != "finger_open"], margin_pct))
        weak = len(past_margin([s for s in found if s.target.defect.kind == "finger_open"], margin_pct))
        for resistance in matrix.resistances:
            counts = matrix.counts(resistance)
            marginal, dependent = matrix.marks(resistance)
            pairs = matrix.pair_counts(resistance)
            lines.append(f"| {cell.name} | {resistance_text(resistance, matrix.model)} | "
                         + " | ".join(str(counts[name]) for name in CLASSES) + " | "
                         + " | ".join(str(pairs[name]) for name in PAIR_CLASSES)
                         + f" | {marginal} | {dependent} | {agreeing} | {len(misses)} | {delay} | {weak} | {outside} |")
    if results:
        lines.append("")
        lines += [f"The matrix of {cell.name}, its pattern pairs included, took {cost_text(costs[0])}, and the "
                  f"re-simulation of its UDFM file {cost_text(costs[1])}." for cell, *_, costs in results]
    lines += sequence_summary(sequential)
    if sequential:
        lines += ["", NOT_BUILT]
    if moved and len(corners) > 1:
        lines += ["", f"Classes that differ between {', '.join(corner.name for corner in corners)}, counted per defect "
                  "and resistance:", "", "| cell | classes that differ |", "|---|---|"]
        lines += [f"| {name} | {count} |" for name, count in moved.items()]
    return "\n".join(lines) + "\n"


# COMMAND

def model_mismatch(model, kit, corner, names):
    """What differs between the run that wrote a cell model and the one that reads it, or None."""
    stated = model.written_by
    if not stated:
        return "it does not say which run wrote it"
    wanted = written_by(kit, corner, names, "")
    for key, what in (("kit", "kit"), ("kit_root", "kit folder"), ("corner", "corner"), ("cells", "cell list")):
        if stated.get(key) != wanted[key]:
            return f"its {what} is {stated.get(key)}, not {wanted[key]}"
    if model.corner != corner:
        return f"its corner is {model.corner}, not {corner}"
    return None


def check_models(kit, corner, names, models, command):
    problems = []
    for name, path in models.items():
        if not path.is_file():
            problems.append(f"{path} is missing")
            continue
        mismatch = model_mismatch(read_model(path), kit, corner, names)
        if mismatch:
            problems.append(f"{path} was written by `{read_model(path).written_by.get('command', 'an unknown run')}` "
                            f"and {mismatch}")
    if problems:
        raise BidexError("the cell models do not fit this run: " + "; ".join(problems) + f". Run `{command}` first")


def corner_names(kit, text):
    names = [name.strip() for name in str(text).split(",")]
    for name in names:
        kit.corner(name)
    if len(set(names)) != len(names):
        raise BidexError(f"corners {text!r} name a corner twice")
    return names


def class_label(row):
    return f"needs a pair, {row.pair_cls}" if row.cls == "needs a pair" else row.cls


def class_moves(by_corner):
    """(defect, resistance, class at each corner) wherever the corners of one cell disagree."""
    corners = list(by_corner)
    first = by_corner[corners[0]]
    moves = []
    for resistance in first.resistances:
        classes = {}
        for corner, matrix in by_corner.items():
            if resistance not in matrix.resistances:
                raise BidexError(f"cell {matrix.cell}: the {corner} matrix has no rows at {resistance:g} Ohm")
            for row in matrix.rows[resistance]:
                for defect in row.defects:
                    classes.setdefault(defect, {})[corner] = class_label(row)
        for defect, found in classes.items():
            if set(found) != set(corners):
                raise BidexError(f"cell {first.cell}: {defect} is missing from the matrix at "
                                 f"{', '.join(sorted(set(corners) - set(found)))}")
            if len(set(found.values())) > 1:
                moves.append((defect, resistance, found))
    return moves


def corners_section(name, by_corner, waiting=()):
    lines = ["## Classes across corners", ""]
    corners = list(by_corner)
    if waiting:
        return lines + [f"This run builds the matrix at {', '.join(corners + list(waiting))}. The classes are "
                        f"compared once every corner has finished, and this file is then written again."]
    if len(corners) == 1:
        return lines + [f"This run built the matrix at {corners[0]} only, so no class is compared across corners."]
    moves = class_moves(by_corner)
    first = by_corner[corners[0]]
    count = sum(len(row.defects) for row in first.rows[first.resistances[0]]) * len(first.resistances)
    lines.append(f"The matrices of {', '.join(corners)} from this run were compared. {len(moves)} of {count} "
                 f"classes of {name}, one per defect and resistance, differ between corners.")
    if moves:
        lines += ["", "| defect | resistance | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
        lines += [f"| {defect} | {resistance_text(resistance, first.model)} | "
                  + " | ".join(found[corner] for corner in corners) + " |" for defect, resistance, found in moves]
    return lines


def qa_corner(kit, args, corner, listed, pool, run):
    """Matrices, findings text and UDFM checks of every listed cell at one corner."""
    clocked = [name for name in listed if is_sequential(kit, name, corner.name)]
    names = [name for name in listed if name not in clocked]
    folder = Path(args.build) / "qa" / corner.name
    matrices = Path(args.build) / "matrix" / corner.name
    margin = args.delay_margin
    results, sequential, texts = [], [], {}
    for name in names:
        cell = kit.cell(name, corner.name)
        before = pool_figures(pool)
        matrix = matrix_for(kit, cell, args.r_short, "spice", pool, corner.name, args.capture)
        write_matrix(cell, matrix, args.build)
        between = pool_figures(pool)
        faults = read_udfm(matrices / f"{cell.name}.udfm").get(cell.name, {})
        checks = resimulate(kit, cell, corner, faults, defect_list(cell, r_short=matrix.resistances),
                            matrix.resistances, pool, matrix.capture)
        costs = (spent(between, before), spent(pool_figures(pool), between))
        misses = claim_misses(cell, matrix.switch)
        good, timed = time_targets(kit, cell, corner, targets(cell, matrix), pool)
        timing = (good, timed, shifts(good, timed, ("delay", "transition")))

        # ARCS AGAINST THE SHIPPED TABLES
        model = read_model(Path(args.build) / "ecsm" / corner.name / f"{name}.json")
        errors = arc_errors(kit, model, corner.name)
        png = folder / f"{cell.name}_hist.png"
        write_histogram_png(errors, png)
        shipped_lines = section(errors, BOUND_PCT, png.name, unmatched_arcs(kit, model, corner.name))
        outside = len(outside_bound(errors, BOUND_PCT))

        texts[cell.name] = (matrix, findings_text(cell, matrix, checks, misses, run, timing, margin, shipped_lines,
                                                  costs))
        results.append((cell, matrix, checks, misses, timing, outside, costs))

    # SEQUENTIAL CELLS
    for name in clocked:
        cell = sequential_cell(kit, name, corner.name)
        before = pool_figures(pool)
        matrix = sequence_matrix_for(kit, cell, args.sequence_r_short or args.r_short, pool, corner.name,
                                     args.retention, args.read_wait)
        cost = spent(pool_figures(pool), before)
        write_sequence_matrix(cell, matrix, args.build, corner.vdd)
        faults = read_udfm(matrices / f"{cell.name}.udfm").get(cell.name, {})
        checks = resimulate_sequences(kit, cell, corner, faults, defect_list(cell, r_short=matrix.resistances),
                                      matrix.resistances, pool)
        texts[cell.name] = (matrix, sequence_findings_text(cell, matrix, checks, run, cost, corner.vdd))
        sequential.append((cell, matrix, checks, cost))
    return results, sequential, texts


def write_findings(build, run, margin, corners, done, corner, waiting=()):
    """The findings files and summary of one corner, with the classes compared across the corners given."""
    results, sequential, texts = done[corner.name]
    folder = Path(build) / "qa" / corner.name
    moved = {}
    for name, (matrix, text) in texts.items():
        by_corner = {other.name: done[other.name][2][name][0] for other in corners}
        if len(corners) > 1 and not waiting:
            moved[name] = len(class_moves(by_corner))
        write_atomic(folder / f"{name}.md", text + "\n" + "\n".join(corners_section(name, by_corner, waiting)) + "\n")
        print(f"bidex: {name}: findings written to {folder / (name + '.md')}", file=sys.stderr)
    write_atomic(folder / "summary.md", summary_text(results, run, margin, sequential, moved, corners, corner.name))


def qa_command(kit, args):
    listed = read_cell_list(args.cells)
    corners = [kit.corner(name) for name in corner_names(kit, args.corner)]
    margin = args.delay_margin
    sequence = ""
    if args.sequence_r_short:
        sequence = f" --sequence-r-short {','.join(resistance_name(value) for value in args.sequence_r_short)}"
    if args.retention is not None:
        sequence += f" --retention {time_text(args.retention).replace(' ', '')}"
    if args.read_wait is not None:
        sequence += f" --read-wait {time_text(args.read_wait).replace(' ', '')}"
    run = run_line(f"bidex qa {args.cells} --ref {args.ref} --delay-margin {margin:g}% --capture "
                   f"{capture_text(args.capture).replace(' ', '')} --corner {','.join(c.name for c in corners)}"
                   f"{sequence} --jobs {args.jobs}")
    # The arcs are compared from the cell models of the library run, so they are checked before any deck runs.
    for corner in corners:
        names = [name for name in listed if not is_sequential(kit, name, corner.name)]
        models = {name: Path(args.build) / "ecsm" / corner.name / f"{name}.json" for name in names}
        check_models(kit, corner.name, listed, models,
                     f"bidex --build {args.build} library {args.cells} --corner {corner.name}")
    pool = Pool(kit, args.build, args.jobs)
    corners = [step_rule(kit, corner.name, pool) for corner in corners]

    start = time.time()
    done = {}
    for index, corner in enumerate(corners):
        done[corner.name] = qa_corner(kit, args, corner, listed, pool, run)
        waiting = [other.name for other in corners[index + 1:]]
        if waiting:
            write_findings(args.build, run, margin, corners[:index + 1], done, corner, waiting)

    # FINDINGS WITH THE CLASSES ACROSS CORNERS
    for corner in corners:
        write_findings(args.build, run, margin, corners, done, corner)
    print(f"{Path(args.build) / 'qa'}: {len(listed)} cells at {len(corners)} corners in {time.time() - start:.0f} s; "
          f"{pool.summary()}", file=sys.stderr)

    # HOLDS THAT NGSPICE STOPPED
    stopped, built = set(), set()
    for corner in corners:
        for cell, matrix, _, _ in done[corner.name][1]:
            for resistance in matrix.resistances:
                built.add((cell.name, corner.name, resistance_name(resistance)))
                stopped.update(hold_key(cell.name, corner.name, defect, resistance_name(resistance))
                               for row in matrix.rows[resistance] if row.stopped for defect in row.defects)
    rows = read_pending(args.pending)
    listed_keys = {key for _, key, _ in rows}
    problems = hold_problems(stopped, built, rows)
    # A test over sequences that ngspice stops or that reads otherwise in its single copy stands on the pending
    # list by its defect, because a stiff short can end in another state there than in the matrix's deck.
    resimulated = {udfm_key(cell.name, corner.name, check.defect, resistance_name(check.resistance))
                   for corner in corners for cell, _, checks, _ in done[corner.name][1] for check in checks
                   if not check.agrees}
    problems += resimulation_problems(resimulated, built, rows)
    for problem in problems:
        print(f"bidex: {problem}", file=sys.stderr)

    wrong = []
    for corner in corners:
        results, sequential, _ = done[corner.name]
        wrong += [(f"{cell.name} at {corner.name}", f"{check.defect} at {check.pattern}", check)
                  for cell, _, checks, _, _, _, _ in results for check in checks if not check.agrees]
        wrong += [(f"{cell.name} at {corner.name}", f"{check.defect}, {check.frames}, {check.output}", check)
                  for cell, _, checks, _ in sequential for check in checks
                  if not check.agrees and udfm_key(cell.name, corner.name, check.defect,
                                                   resistance_name(check.resistance)) not in listed_keys]
    if wrong:
        text = "; ".join(f"{name} {where} reads {check.read}" for name, where, check in wrong)
        raise BidexError(f"{len(wrong)} UDFM tests disagree with their re-simulation: {text}")
    if problems:
        raise BidexError(f"{len(problems)} disagreements between {args.pending} and the holds and re-simulations "
                         f"that ngspice stopped")
