import json
import math
import statistics
import sys
import time
from pathlib import Path

from bidex.base.errors import BidexError, LibertyError
from bidex.base.files import write_atomic
from bidex.base.kit import liberty_numbers, read_cell_list
from bidex.base.pool import Pool
from bidex.base.runs import run_line
from bidex.timing.clocked import characterise_clocked
from bidex.timing.ecsm import characterise, characterise_cells
from bidex.timing.liberty import is_clocked, liberty_text
from bidex.timing.pinload import DRIVER
from bidex.timing.playback import RECEIVER, play_cell, play_clocked, receiver_capacitance, report
from bidex.timing.sequential import is_sequential, sequential_cell
from bidex.timing.shipped import arc_errors
from bidex.timing.steps import step_rule

# The plan's bound on the median error against the kit's tables, that of an extracted netlist.
KIT_MEDIAN_BOUND_PCT = 10.0


# CELL FILES

def written_by(kit, corner, cells, command):
    return {"kit": kit.name, "kit_root": str(kit.root), "corner": corner, "cells": sorted(cells), "command": command}


def write_cell_library(kit, model, build, cells=None, command=None):
    corner = kit.corner(model.corner)
    folder = Path(build) / "ecsm" / corner.name
    model.written_by = written_by(kit, corner.name, cells or [model.cell],
                                  command or f"bidex ecsm {model.cell} --corner {corner.name}")
    write_atomic(folder / f"{model.cell}.json", json.dumps(model.to_json(), indent=1) + "\n")
    write_atomic(folder / f"{model.cell}.lib", liberty_text(kit.header(corner.name), corner, [model], model.runs))
    return folder / f"{model.cell}.lib"



# HELD-OUT REPORT

def near_tie_text(entry):
    if not entry.get("ties"):
        return ""
    return f"{entry['ties']} points, delay {entry['tie_pct']:.3f} % short of the slowest"


def kit_capacitance(kit, corner, cell, pin):
    group = [item for item in kit.shipped_cell(cell, corner).get_groups("pin") if str(item.args[0]) == pin]
    if not group:
        raise LibertyError(f"cell {cell}: no pin {pin} in {kit.liberty_path(corner)}")
    values = [group[0].get(key) for key in ("rise_capacitance", "fall_capacitance")]
    if None in values:
        raise LibertyError(f"cell {cell} pin {pin}: no rise_capacitance or fall_capacitance in {kit.liberty_path(corner)}")
    return tuple(float(value) for value in values)


def kit_constraints(kit, corner, cell):
    """The shipped constraint tables of a cell, keyed by (pin, related pin, timing type, edge)."""
    tables = {}
    for pin in kit.shipped_cell(cell, corner).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type")).strip('"')
            related = str(timing.get("related_pin")).strip('"')
            for edge in ("rise", "fall"):
                for table in timing.get_groups(f"{edge}_constraint"):
                    where = f"{cell} {pin.args[0]} {kind} {edge}_constraint"
                    first = liberty_numbers(table["index_1"], where)
                    values = [liberty_numbers(row, where) for row in table.get_attributes("values")[0]]
                    second = liberty_numbers(table["index_2"], where) if table.get_attributes("index_2") else None
                    tables[(str(pin.args[0]), related, kind, edge)] = (first, second, values)
    return tables


def constraint_lines(kit, corner, models):
    lines = ["", "## Constraints against the kit", "",
             "| cell | pin | timing type | edge | constrained slew (ns) | related slew (ns) | bidex (ns) | kit (ns) | "
             "difference (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for model in models:
        if not is_clocked(model):
            continue
        shipped = kit_constraints(kit, corner, model.cell)
        for entry in model.constraints:
            key = (entry["pin"], entry["related_pin"], entry["timing_type"], entry["edge"])
            if key not in shipped:
                raise LibertyError(f"cell {model.cell}: the kit has no {entry['timing_type']} {entry['edge']} table "
                                   f"of {entry['pin']} to {entry['related_pin']}")
            first, second, values = shipped[key]
            if entry.get("index_2") is None:
                points = [(slew, None, value) for slew, value in zip(entry["index_1"], entry["values"])]
            else:
                points = [(slew, related, value) for slew, row in zip(entry["index_1"], entry["values"])
                          for related, value in zip(entry["index_2"], row)]
            for slew, related, value in points:
                # Rows and columns that the held-out check added have no kit value to compare.
                if slew not in first or (second is not None and related not in second):
                    continue
                row = values[first.index(slew)] if second is not None else values[0]
                theirs = row[second.index(related)] if second is not None else row[first.index(slew)]
                lines.append(f"| {model.cell} | {entry['pin']} | {entry['timing_type']} | {entry['edge']} | "
                             f"{slew:g} | {'' if related is None else f'{related:g}'} | {value:.4f} | {theirs:.4f} | "
                             f"{(value - theirs) * 1e3:+.1f} |")
    return lines


def constraint_held_out_lines(models):
    clocked = [model for model in models if model.heldout.get("constraints")]
    if not clocked:
        return []
    lines = ["", "## Held-out constraint points", "",
             "| cell | table | edge | held-out points | worst error | at | bound | result | checks | "
             "constrained slews added (ns) | related slews added (ns) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for model in clocked:
        for entry in model.heldout["constraints"]:
            added = [", ".join(f"{x:g}" for x in entry["added"][axis]) or "none" for axis in ("constrained", "related")]
            lines.append(f"| {model.cell} | {entry['timing_type']} ({entry['kind']}) | {entry['edge']} | "
                         f"{entry['points']} | {entry['worst_pct']:+.2f} % ({entry['worst_ps']:+.2f} ps) | "
                         f"{constraint_where(entry)} | {entry['allowed_ps']:.2f} ps | "
                         f"{'pass' if entry['pass'] else 'miss'} | {entry['rounds']} | {added[0]} | {added[1]} |")
    return lines


def held_out_report(kit, corner, models, left_out):
    lines = ["## Held-out points", "",
             "| cell | arc | held-out points | worst error | at | bound | result | near ties |",
             "|---|---|---|---|---|---|---|---|"]
    for model in models:
        for entry in model.heldout.get("arcs", []):
            where = f"{entry['quantity']} {entry['edge']}, {entry['slew']:g} ns, {entry['load']:g} pF"
            lines.append(f"| {model.cell} | {entry['arc']} | {entry['points']} | {entry['worst_pct']:+.2f} % "
                         f"({entry['worst_ps']:+.2f} ps) | {where} | {entry['allowed_ps']:.2f} ps | "
                         f"{'pass' if entry['pass'] else 'miss'} | {near_tie_text(entry)} |")

    lines += constraint_held_out_lines(models)

    lines += ["", "## Points added", "", "| cell | slews added (ns) | loads added (pF) |", "|---|---|---|"]
    for model in models:
        extra = model.heldout.get("added", {})
        lines.append(f"| {model.cell} | {', '.join(f'{x:g}' for x in extra.get('slews', [])) or 'none'} | "
                     f"{', '.join(f'{x:g}' for x in extra.get('loads', [])) or 'none'} |")

    lines += ["", "## Left out of the library", ""]
    if left_out:
        lines += ["| pending key | error | reason |", "|---|---|---|"]
        lines += [f"| {item['key']} | {item['error']} | {item['reason']} |" for item in left_out]
    else:
        lines.append("Every arc and cell of this run is in the library.")

    lines += ["", "## Pin capacitance", "",
              "The written capacitance is the input source's charge over swing over the whole characterisation run, "
              "the median over the pin's arcs and grid points. Beside it stand the capacitor that loads an "
              f"{DRIVER} driver as the pin does, matched at the cell's output and at the pin along a ladder of "
              "capacitors, the charge over the input ramp alone, and the kit's figure (doc/timing_model.md). A "
              "sequential cell's pins are matched at the pin, in states where no output moves, so both matched "
              "columns agree. Each entry is rise / fall.", "",
              "| cell | pin | written, whole run (fF) | matched at the output (fF) | matched at the pin (fF) | "
              "ramp (fF) | kit (fF) |",
              "|---|---|---|---|---|---|---|"]
    for model in models:
        for pin in model.inputs:
            figures = (model.capacitance[pin], model.matched_capacitance[pin], model.at_pin_capacitance[pin],
                       model.ramp_capacitance[pin], kit_capacitance(kit, corner, model.cell, pin))
            lines.append(f"| {model.cell} | {pin} | " + " | ".join(f"{rise * 1e3:.3f} / {fall * 1e3:.3f}"
                                                                    for rise, fall in figures) + " |")
    if any(is_clocked(model) for model in models):
        lines += constraint_lines(kit, corner, models)
    return "\n".join(lines) + "\n"


# LEFT-OUT ITEMS

def arc_key(cell, corner, pin, output, sense, label):
    kind = "unconditional" if "," not in label else f"unconditional_{sense}"
    return f"arc:{cell}/{corner}/{pin}-{output}/{kind}"


def cell_key(cell, corner):
    return f"bidex*:liberty:{cell}/{corner}/present"


def corner_key(corner):
    return f"bidex*:liberty:{corner}/present"


def error_text(pct):
    return f"{pct:+.1f} %"


def arc_left_out(model, corner, entry):
    where = f"{entry['quantity']} {entry['edge']} at {entry['slew']:g} ns, {entry['load']:g} pF"
    if "output" in entry:
        key = f"arc:{model.cell}/{corner}/{entry['pin']}-{entry['output']}/{entry['arc'].rpartition('.')[2]}"
    else:
        key = arc_key(model.cell, corner, entry["pin"], model.output, entry["sense"], entry["arc"])
    return {"kind": "arc", "key": key,
            "cell": model.cell, "arc": entry["arc"], "error": error_text(entry["worst_pct"]),
            "reason": f"held-out {error_text(entry['worst_pct'])} ({entry['worst_ps']:+.1f} ps, bound "
                      f"{entry['allowed_ps']:.1f} ps) at {where}"}


def constraint_where(entry):
    related = "" if entry["related"] is None else f", related slew {entry['related']:g} ns"
    return f"constrained slew {entry['constrained']:g} ns{related}"


def constraint_error(entry):
    """A constraint whose direct value is 0 has no relative error, so its error is given in ps."""
    if math.isfinite(entry["worst_pct"]):
        return error_text(entry["worst_pct"])
    return f"{entry['worst_ps']:+.1f} ps"


def constraint_text(entry):
    return (f"{entry['timing_type']} ({entry['kind']}) {entry['edge']} {error_text(entry['worst_pct'])} "
            f"({entry['worst_ps']:+.1f} ps, bound {entry['allowed_ps']:.1f} ps) at {constraint_where(entry)} after "
            f"{entry['rounds']} checks")


def cell_misses(model, played):
    """Conditional arcs and constraint tables that miss the held-out check after refinement, and playback misses,
    each as its relative error, its text and its error as written."""
    omitted = model.heldout.get("omitted", [])
    misses = [(entry["worst_pct"], f"held-out {entry['arc']} {error_text(entry['worst_pct'])}",
               error_text(entry["worst_pct"]))
              for entry in model.heldout["arcs"] if not entry["pass"] and entry["arc"] not in omitted]
    misses += [(entry["worst_pct"], f"held-out {constraint_text(entry)}", constraint_error(entry))
               for entry in model.heldout.get("constraints", []) if not entry["pass"]]
    misses += [(result.check.error_pct, f"playback {result.arc} {result.point.edge} at {result.point.slew:g} ns, "
                f"{result.point.load:g} pF {error_text(result.check.error_pct)}", error_text(result.check.error_pct))
               for result in played if not result.passed]
    return misses


def corner_misses(corner, names, passed, left_out, errors):
    """Why a whole corner is left out, each with its error: the receiving inverter missing from it, or the median
    of the errors of the written combinational arcs against the kit's tables of that corner past the bound."""
    misses = []
    if RECEIVER in names and RECEIVER not in [model.cell for model in passed]:
        figures = [item["error"] for item in left_out if item["kind"] == "cell" and item["cell"] == RECEIVER]
        misses.append((figures[0] if figures else "no figure",
                       f"{RECEIVER} is left out at {corner}, and Yosys needs the inverter to map"))
    if errors is None:
        return misses
    if not errors:
        raise BidexError(f"corner {corner}: no arc of the written cells was compared with the kit's tables")
    median = statistics.median(abs(error) for error in errors)
    if median > KIT_MEDIAN_BOUND_PCT:
        misses.append((f"{median:.1f} %", f"the kit median of {len(errors)} delays and slews is {median:.1f} %, "
                       f"past {KIT_MEDIAN_BOUND_PCT:g} %"))
    return misses


def select(corner, names, models, played, errors):
    """The models the library holds, the left-out items, and whether the whole corner is left out. errors gives
    a written model's arc errors against the kit's tables, or None for a sequential cell, whose arcs the kit
    median does not count."""
    left_out, passed = [], []
    for model in models:
        for entry in model.heldout["arcs"]:
            if entry["arc"] in model.heldout.get("omitted", []):
                left_out.append(arc_left_out(model, corner, entry))
        misses = cell_misses(model, played[model.cell])
        if misses:
            left_out.append(cell_left_out(model, corner, misses))
        else:
            passed.append(model)
    found = [errors(model) for model in passed]
    counted = [error for item in found if item is not None for error in item]
    whole = corner_misses(corner, names, passed, left_out, counted if any(item is not None for item in found) else None)
    if whole:
        left_out.append(corner_left_out(corner, whole))
    return passed, left_out, bool(whole)


def corner_left_out(corner, misses):
    return {"kind": "corner", "key": corner_key(corner), "cell": "", "arc": "", "error": misses[0][0],
            "reason": "; ".join(text for _, text in misses)}


def cell_left_out(model, corner, misses):
    """The cell's entry with its largest relative miss as the error; a miss with no relative error ranks last."""
    worst = max(misses, key=lambda miss: abs(miss[0]) if math.isfinite(miss[0]) else -1.0)
    return {"kind": "cell", "key": cell_key(model.cell, corner), "cell": model.cell, "arc": "",
            "error": worst[2], "reason": "; ".join(text for _, text, _ in misses)}


# COMMANDS

def library_files(folder, corner):
    return {"library": folder / f"bidex_{corner}.lib", "heldout": folder / f"bidex_{corner}.heldout.md",
            "leftout": folder / f"bidex_{corner}.leftout.json"}


def ecsm_command(kit, args):
    kit.corner(args.corner)
    pool = Pool(kit, args.build, args.jobs)
    step_rule(kit, args.corner, pool)
    if is_sequential(kit, args.cell, args.corner):
        cell = sequential_cell(kit, args.cell, args.corner)
        model = characterise_clocked(kit, [cell], args.corner, pool, whole=args.constraints == "whole",
                                     held_out=args.held_out)[0]
    else:
        model = characterise(kit, kit.cell(args.cell, args.corner), args.corner, pool)
    write_cell_library(kit, model, args.build)


def library_command(kit, args):
    names = read_cell_list(args.cells)
    corner = kit.corner(args.corner)
    folder = Path(args.build) / "lib" / corner.name
    outputs = library_files(folder, corner.name)

    # An older library must not outlive a run that fails, because bidex pending and signoff would read it.
    for path in outputs.values():
        path.unlink(missing_ok=True)

    clocked = [name for name in names if is_sequential(kit, name, corner.name)]
    cells = [kit.cell(name, corner.name) for name in names if name not in clocked]
    sequential = [sequential_cell(kit, name, corner.name) for name in clocked]
    pool = Pool(kit, args.build, args.jobs)
    start = time.time()
    corner = step_rule(kit, corner.name, pool)
    models = characterise_cells(kit, cells, corner.name, pool)
    models += characterise_clocked(kit, sequential, corner.name, pool, whole=args.constraints == "whole",
                                   held_out=args.held_out)
    command = f"bidex library {args.cells} --corner {corner.name} --constraints {args.constraints}"
    for model in models:
        write_cell_library(kit, model, args.build, names, command)

    # PLAYBACK
    receiver = receiver_capacitance(kit, corner, pool)
    played = {}
    for model, cell in zip(models, cells + sequential):
        path = Path(args.build) / "ecsm" / corner.name / f"{model.cell}.lib"
        play = play_clocked if model.cell in clocked else play_cell
        played[model.cell] = play(kit, cell, corner, path, pool, receiver)
    line = run_line(f"{command} --jobs {args.jobs}")
    write_atomic(Path(args.build) / "playback" / corner.name / "report.md",
                 line + "\n\n" + report([result for results in played.values() for result in results], receiver))

    # LEFT OUT
    def errors(model):
        return None if model.cell in clocked else [entry.error for entry in arc_errors(kit, model, corner.name)]

    passed, left_out, whole = select(corner.name, names, models, played, errors)
    for item in left_out:
        print(f"bidex: {item['key']} is left out of the library: {item['reason']}", file=sys.stderr)
    texts = {"leftout": json.dumps({"corner": corner.name, "cells": [model.cell for model in models],
                                    "left_out": left_out}, indent=1) + "\n",
             "heldout": line + "\n\n" + held_out_report(kit, corner.name, models, left_out)}
    if not whole:
        runs = f"{len(passed)} cells, {pool.decks_run} decks run and {pool.cache_hits} from the cache"
        texts["library"] = liberty_text(kit.header(corner.name), corner, passed, runs)

    # WRITTEN TOGETHER
    for kind, text in texts.items():
        write_atomic(outputs[kind], text)
    if whole:
        print(f"bidex: corner {corner.name} is left out, so {outputs['library']} is not written", file=sys.stderr)
        return
    print(f"{outputs['library']}: {len(passed)} of {len(models)} cells in {time.time() - start:.0f} s; "
          f"{pool.summary()}", file=sys.stderr)
