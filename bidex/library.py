import json
import sys
import time
from pathlib import Path

from bidex.ecsm import characterise, characterise_cells
from bidex.errors import LibertyError
from bidex.files import write_atomic
from bidex.kit import read_cell_list
from bidex.liberty import liberty_text
from bidex.pending import arc_key, cell_key
from bidex.playback import play_cell, receiver_capacitance, report
from bidex.pool import Pool
from bidex.runs import run_line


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

    # The written capacitance is the whole-run figure; the ramp window is given beside it and the kit's.
    lines += ["", "## Pin capacitance", "",
              "| cell | pin | whole run rise (fF) | whole run fall (fF) | ramp rise (fF) | ramp fall (fF) | "
              "kit rise (fF) | kit fall (fF) |", "|---|---|---|---|---|---|---|---|"]
    for model in models:
        for pin in model.inputs:
            figures = model.capacitance[pin] + model.ramp_capacitance[pin] + kit_capacitance(kit, corner, model.cell, pin)
            lines.append(f"| {model.cell} | {pin} | " + " | ".join(f"{value * 1e3:.3f}" for value in figures) + " |")
    return "\n".join(lines) + "\n"


# LEFT-OUT ITEMS

def error_text(pct):
    return f"{pct:+.1f} %"


def arc_left_out(model, corner, entry):
    where = f"{entry['quantity']} {entry['edge']} at {entry['slew']:g} ns, {entry['load']:g} pF"
    return {"kind": "arc", "key": arc_key(model.cell, corner, entry["pin"], model.output, entry["sense"], entry["arc"]),
            "cell": model.cell, "arc": entry["arc"], "error": error_text(entry["worst_pct"]),
            "reason": f"held-out {error_text(entry['worst_pct'])} ({entry['worst_ps']:+.1f} ps, bound "
                      f"{entry['allowed_ps']:.1f} ps) at {where}"}


def cell_misses(model, played):
    """Conditional arcs that miss the held-out check after refinement, and playback misses, with their errors."""
    omitted = model.heldout.get("omitted", [])
    misses = [(entry["worst_pct"], f"held-out {entry['arc']} {error_text(entry['worst_pct'])}")
              for entry in model.heldout["arcs"] if not entry["pass"] and entry["arc"] not in omitted]
    misses += [(result.check.error_pct, f"playback {result.arc} {result.point.edge} at {result.point.slew:g} ns, "
                f"{result.point.load:g} pF {error_text(result.check.error_pct)}")
               for result in played if not result.passed]
    return misses


def cell_left_out(model, corner, misses):
    worst = max(misses, key=lambda miss: abs(miss[0]))
    return {"kind": "cell", "key": cell_key(model.cell, corner), "cell": model.cell, "arc": "",
            "error": error_text(worst[0]), "reason": "; ".join(text for _, text in misses)}


# COMMANDS

def ecsm_command(kit, args):
    cell = kit.cell(args.cell, args.corner)
    pool = Pool(kit, args.build, args.jobs)
    model = characterise(kit, cell, args.corner, pool)
    write_cell_library(kit, model, args.build)


def library_command(kit, args):
    names = read_cell_list(args.cells)
    corner = kit.corner(args.corner)
    cells = [kit.cell(name, corner.name) for name in names]
    pool = Pool(kit, args.build, args.jobs)
    start = time.time()
    models = characterise_cells(kit, cells, corner.name, pool)
    for model in models:
        write_cell_library(kit, model, args.build, names, f"bidex library {args.cells} --corner {corner.name}")

    # PLAYBACK
    receiver = receiver_capacitance(kit, corner, pool)
    played = {}
    for model, cell in zip(models, cells):
        path = Path(args.build) / "ecsm" / corner.name / f"{model.cell}.lib"
        played[model.cell] = play_cell(kit, cell, corner, path, pool, receiver)
    write_atomic(Path(args.build) / "playback" / corner.name / "report.md",
                 run_line(f"bidex library {args.cells} --corner {args.corner} --jobs {args.jobs}") + "\n\n" + report([result for results in played.values() for result in results], receiver))

    # LEFT OUT
    left_out = []
    passed = []
    for model in models:
        for entry in model.heldout["arcs"]:
            if entry["arc"] in model.heldout.get("omitted", []):
                left_out.append(arc_left_out(model, corner.name, entry))
        misses = cell_misses(model, played[model.cell])
        if misses:
            left_out.append(cell_left_out(model, corner.name, misses))
        else:
            passed.append(model)
    for item in left_out:
        print(f"bidex: {item['key']} is left out of the library: {item['reason']}", file=sys.stderr)
    folder = Path(args.build) / "lib" / corner.name
    write_atomic(folder / f"bidex_{corner.name}.leftout.json",
                 json.dumps({"corner": corner.name, "cells": [model.cell for model in models],
                             "left_out": left_out}, indent=1) + "\n")
    write_atomic(folder / f"bidex_{corner.name}.heldout.md", run_line(f"bidex library {args.cells} --corner {args.corner} --jobs {args.jobs}") + "\n\n" + held_out_report(kit, corner.name, models, left_out))
    runs = f"{len(passed)} cells, {pool.decks_run} decks run and {pool.cache_hits} from the cache"
    path = folder / f"bidex_{corner.name}.lib"
    write_atomic(path, liberty_text(kit.header(corner.name), corner, passed, runs))
    print(f"{path}: {len(passed)} of {len(models)} cells in {time.time() - start:.0f} s; {pool.summary()}",
          file=sys.stderr)
