import json
import sys
from dataclasses import dataclass
from pathlib import Path

from bidex.base.errors import BidexError
from bidex.timing.model import ArcTable

QUANTITIES = ("delay", "transition", "energy")


@dataclass(frozen=True)
class Difference:
    cell: str
    corner: str
    group: str
    quantity: str
    points: int
    worst: float
    unit: str
    where: str


def read_model(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BidexError(f"{path}: no cell model") from None
    except json.JSONDecodeError as error:
        raise BidexError(f"{path}: not a cell model ({error})") from None
    missing = [key for key in ("cell", "corner", "arcs", "constraints") if key not in data]
    if missing:
        raise BidexError(f"{path}: a cell model without {', '.join(missing)}")
    return data


def arc_runs(data):
    """Every written run by arc group, the merged records of a clear or preset apart from the states."""
    groups = {}
    for arc in data["arcs"]:
        table = ArcTable.from_json(arc["table"])
        group = f"{arc['timing_type']} {arc['output']}" + (f" when {table.when}" if table.when else "")
        if arc["timing_type"] in ("clear", "preset"):
            group = f"{arc['timing_type']} {arc['output']} " + ("states" if table.when else "slowest record")
        for (i, j, edge), run in table.runs.items():
            groups.setdefault(group, {})[(table.when, table.slews[i], table.loads[j], edge)] = run
    return groups


def constraint_values(data):
    tables = {}
    for entry in data["constraints"]:
        group = f"{entry['timing_type']} {entry['pin']} {entry['edge']}"
        own = tables.setdefault(group, {})
        if "index_2" in entry:
            for constrained, row in zip(entry["index_1"], entry["values"]):
                for related, value in zip(entry["index_2"], row):
                    own[(constrained, related)] = value
        else:
            for slew, value in zip(entry["index_1"], entry["values"]):
                own[(slew,)] = value
    return tables


def model_differences(old, new):
    """The worst difference of each arc group and quantity in percent of the old value, and of each constraint
    table in ps, over the points both models hold."""
    if (old["cell"], old["corner"]) != (new["cell"], new["corner"]):
        raise BidexError(f"{old['cell']} at {old['corner']} compared with {new['cell']} at {new['corner']}")
    cell, corner = new["cell"], new["corner"]
    rows = []
    old_arcs, new_arcs = arc_runs(old), arc_runs(new)
    for group in sorted(set(old_arcs) | set(new_arcs)):
        shared = sorted(set(old_arcs.get(group, {})) & set(new_arcs.get(group, {})))
        if not shared:
            raise BidexError(f"{cell} at {corner}: {group} has no point in both models")
        for quantity in QUANTITIES:
            worst, at = max(((relative(getattr(old_arcs[group][key], quantity), getattr(new_arcs[group][key], quantity),
                                       f"{cell} at {corner}: {group} {quantity} {point_text(key)}"), key)
                             for key in shared), key=lambda item: item[0])
            rows.append(Difference(cell, corner, group, quantity, len(shared), worst, "%", point_text(at)))
    old_tables, new_tables = constraint_values(old), constraint_values(new)
    for group in sorted(set(old_tables) | set(new_tables)):
        shared = sorted(set(old_tables.get(group, {})) & set(new_tables.get(group, {})))
        if not shared:
            raise BidexError(f"{cell} at {corner}: {group} has no point in both models")
        worst, at = max(((abs(new_tables[group][key] - old_tables[group][key]) * 1e3, key) for key in shared),
                        key=lambda item: item[0])
        rows.append(Difference(cell, corner, group, "value", len(shared), worst, "ps",
                               ", ".join(f"{value:g} ns" for value in at)))
    return rows


def relative(old, new, where):
    if old == 0:
        raise BidexError(f"{where}: the old value is zero, so no relative difference can be given")
    return abs(new / old - 1) * 100


def point_text(key):
    when, slew, load, edge = key
    return f"{edge} at {slew:g} ns, {load:g} pF" + (f" when {when}" if when else "")


def compare_text(rows, command):
    lines = [f"Written by `{command}`.", "",
             "| cell | corner | table or arc | quantity | points | worst difference | where |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.corner} | {row.group} | {row.quantity} | {row.points} | "
                     f"{row.worst:.2f} {row.unit} | {row.where} |")
    return "\n".join(lines) + "\n"


def compare_command(kit, args):
    rows = []
    for corner in args.corner.split(","):
        for cell in args.cells.split(","):
            rows += model_differences(read_model(args.old / corner / f"{cell}.json"),
                                      read_model(args.new / corner / f"{cell}.json"))
    command = f"bidex compare {args.old} {args.new} --cells {args.cells} --corner {args.corner}"
    sys.stdout.write(compare_text(rows, command))
