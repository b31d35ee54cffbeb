import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bidex.decks import exact_number
from bidex.defects import defect_list
from bidex.errors import BidexError
from bidex.files import write_atomic
from bidex.function import input_patterns
from bidex.linear import linear_resolve
from bidex.pinfaults import PinFault, pin_faults
from bidex.pool import Pool
from bidex.resolve import Entry, resolve_spice
from bidex.switch import format_table, good_values, switch_table
from bidex.udfm import udfm_text

CLASSES = ("covered", "uncovered", "needs a pair", "never wrong")


@dataclass
class Row:
    defects: list
    row: frozenset
    pairs: frozenset
    cls: str = ""
    covering: list = field(default_factory=list)


# ROWS AND COVERAGE

def static_row(entries, good):
    """Patterns where the defective output reads wrong, and patterns that need a pair (Z or state-dependent)."""
    row, pairs = set(), set()
    for pattern, entry in entries.items():
        if entry.label == "Z" or entry.state_dependent:
            pairs.add(pattern)
        elif entry.value is not None and entry.value != good[pattern]:
            row.add(pattern)
    return frozenset(row), frozenset(pairs)


def covers(fault_row, defect_row):
    """A pin fault covers a defect when its row is not empty and lies inside the defect's row."""
    return bool(fault_row) and fault_row <= defect_row


def classify(row, pairs, faults):
    if row:
        covering = [fault.name for fault in faults if covers(fault.row, row)]
        return ("covered" if covering else "uncovered"), covering
    return ("needs a pair" if pairs else "never wrong"), []


def merge(rows_by_defect):
    """Defects with equal rows are merged, in the order they were first seen."""
    merged = {}
    for name, (row, pairs) in rows_by_defect.items():
        merged.setdefault((row, pairs), []).append(name)
    return [Row(names, row, pairs) for (row, pairs), names in merged.items()]


def class_counts(merged):
    counts = dict.fromkeys(CLASSES, 0)
    for row in merged:
        counts[row.cls] += len(row.defects)
    return counts


# MATRIX

@dataclass
class Matrix:
    cell: str
    inputs: list
    model: str
    resistances: tuple
    good: dict
    switch: dict
    entries: dict
    faults: list
    rows: dict

    def counts(self, resistance):
        return class_counts(self.rows[resistance])

    def marks(self, resistance):
        entries = [entry for by_r in self.entries.values() for entry in by_r[resistance].values()]
        return sum(1 for e in entries if e.marginal), sum(1 for e in entries if e.state_dependent)

    def defect_class(self, defect, resistance):
        for row in self.rows[resistance]:
            if defect in row.defects:
                return row
        raise BidexError(f"cell {self.cell}: no defect {defect!r} in the matrix")

    def to_json(self):
        return {
            "cell": self.cell, "inputs": self.inputs, "model": self.model, "resistances": list(self.resistances),
            "good": self.good, "switch": self.switch,
            "faults": [{"name": fault.name, "row": sorted(fault.row)} for fault in self.faults],
            "entries": {name: {str(r): {p: e.to_json() for p, e in es.items()} for r, es in by_r.items()}
                        for name, by_r in self.entries.items()},
            "rows": {str(r): [{"defects": row.defects, "row": sorted(row.row), "pairs": sorted(row.pairs),
                               "class": row.cls, "covering": row.covering} for row in rows]
                     for r, rows in self.rows.items()},
        }


def build_matrix(cell, defects, table, resolved, faults, resistances, model):
    good = good_values(cell)
    entries = {}
    for defect in defects:
        by_resistance = {}
        for resistance in resistances:
            row = {}
            simulated = resolved.get(defect.name, {}).get(resistance, {})
            for pattern, label in table[defect.name].items():
                if pattern in simulated:
                    row[pattern] = simulated[pattern]
                elif label == "good":
                    row[pattern] = Entry("good", good[pattern])
                elif label == "Z":
                    row[pattern] = Entry("Z")
                else:
                    raise BidexError(f"cell {cell.name}: {defect.name} at {pattern} is {label} and was not resolved")
            by_resistance[resistance] = row
        entries[defect.name] = by_resistance

    rows = {}
    for resistance in resistances:
        per_defect = {name: static_row(by_r[resistance], good) for name, by_r in entries.items()}
        merged = merge(per_defect)
        for row in merged:
            row.cls, row.covering = classify(row.row, row.pairs, faults)
        rows[resistance] = merged
    return Matrix(cell.name, list(cell.inputs), model, tuple(resistances), good, table, entries, faults, rows)


def read_matrix(path):
    """A matrix JSON file as written by bidex matrix; a missing or garbled one stops with the file named."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        resistances = tuple(float(r) for r in data["resistances"])
        faults = [PinFault(item["name"].split("/")[0], int(item["name"].split("/")[1]), frozenset(item["row"]), ())
                  for item in data["faults"]]
        entries = {name: {float(r): {p: Entry.from_json(e) for p, e in es.items()} for r, es in by_r.items()}
                   for name, by_r in data["entries"].items()}
        rows = {}
        for r, items in data["rows"].items():
            rows[float(r)] = [Row(list(item["defects"]), frozenset(item["row"]), frozenset(item["pairs"]),
                                  item["class"], list(item["covering"])) for item in items]
        for resistance in resistances:
            if resistance not in rows:
                raise KeyError(f"rows at {resistance:g}")
            for row in rows[resistance]:
                if row.cls not in CLASSES:
                    raise ValueError(f"unknown class {row.cls!r}")
        return Matrix(data["cell"], list(data["inputs"]), data["model"], resistances, dict(data["good"]),
                      dict(data["switch"]), entries, faults, rows)
    except (OSError, ValueError, KeyError, TypeError, IndexError, AttributeError) as error:
        raise BidexError(f"{path}: cannot read the matrix: {error}") from None


# TEXT

def resistance_text(value, model):
    if model == "linear":
        return f"R_s = {value:g}"
    if value >= 1e3 and value % 1e3 == 0:
        return f"{exact_number(value / 1e3)} kOhm"
    return f"{exact_number(value)} Ohm"


def mark(entry, good):
    if entry.label == "Z":
        return "Z"
    text = str(entry.value)
    if entry.label != "good" and entry.value != good:
        text += "!"
    if entry.marginal:
        text += "m"
    if entry.state_dependent:
        text += "s"
    return text


def format_matrix(cell, matrix):
    columns = list(input_patterns(cell.inputs))
    model = matrix.model
    shown = ", ".join(resistance_text(r, model) for r in matrix.resistances)
    if model == "linear":
        shown += " (R_n = 1, R_p = 2, threshold one half)"
    prefix = "" if model == "linear" else "R_short = "
    lines = [f"{cell.name}: defect detection matrix at {prefix}{shown}, model {model}", ""]
    lines.append(format_table(cell, matrix.switch).rstrip())
    for resistance in matrix.resistances:
        lines += ["", f"{resistance_text(resistance, model)}: entries (! wrong, m marginal, s state-dependent)"]
        header = ["defect"] + columns
        table = [header, ["good cell"] + [str(matrix.good[p]) for p in columns]]
        for name, by_r in matrix.entries.items():
            table.append([name] + [mark(by_r[resistance][p], matrix.good[p]) for p in columns])
        widths = [max(len(row[k]) for row in table) for k in range(len(header))]
        lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in table]

        lines += ["", f"{resistance_text(resistance, model)}: resolved entries"]
        for name, by_r in matrix.entries.items():
            for pattern, entry in by_r[resistance].items():
                if entry.voltage is None:
                    continue
                notes = []
                if entry.marginal:
                    notes.append("marginal by " + ", ".join(entry.marginal))
                if entry.state_dependent:
                    notes.append("state-dependent")
                nets = ", ".join(f"{net} {volt:.3f}" for net, volt in entry.nets.items())
                volt_unit = "" if model == "linear" else " V"
                lines.append(f"  {name} at {pattern}: reads {entry.value} at {entry.voltage:.3f}{volt_unit}"
                             f"{'; ' + '; '.join(notes) if notes else ''}{' (' + nets + ')' if nets else ''}")

        lines += ["", f"{resistance_text(resistance, model)}: merged rows and classes"]
        for row in matrix.rows[resistance]:
            cells = "{" + ", ".join(sorted(row.row)) + "}"
            pair = f", pairs at {{{', '.join(sorted(row.pairs))}}}" if row.pairs else ""
            cover = f", covered by {', '.join(row.covering)}" if row.covering else ""
            lines.append(f"  {row.cls}: {cells}{pair}{cover}: {' + '.join(row.defects)}")
        counts = matrix.counts(resistance)
        lines.append("  counts: " + ", ".join(f"{counts[name]} {name}" for name in CLASSES))
        marginal, dependent = matrix.marks(resistance)
        lines.append(f"  marks: {marginal} marginal and {dependent} state-dependent entries")
    return "\n".join(lines) + "\n"


# COMMAND

def matrix_for(kit, cell, resistances, model, pool=None, corner="typ"):
    defects = defect_list(cell, r_short=resistances)
    table = switch_table(cell, defects)
    if model == "linear":
        resolved = {}
        for resistance in resistances:
            for name, row in linear_resolve(cell, defects, table, resistance).items():
                for pattern, (label, value, voltage) in row.items():
                    if label in ("good", "Z"):
                        continue
                    # A gate net cut off from every rail keeps the previous pattern's charge, so such an
                    # entry needs a pair like a Z entry.
                    entry = Entry(label, value, voltage, state_dependent=value is None)
                    resolved.setdefault(name, {}).setdefault(resistance, {})[pattern] = entry
    elif model == "spice":
        resolved = resolve_spice(kit, cell, corner, defects, table, resistances, pool)
    else:
        raise BidexError(f"unknown model {model!r}; bidex knows spice and linear")
    faults = pin_faults(cell.function, cell.inputs, cell.output)
    return build_matrix(cell, defects, table, resolved, faults, resistances, model)


def write_matrix(cell, matrix, build):
    """The printed matrix, its JSON and, for the SPICE model, the cell-aware fault model of its uncovered rows."""
    folder = Path(build) / "matrix"
    text = format_matrix(cell, matrix)
    write_atomic(folder / f"{cell.name}.txt", text)
    write_atomic(folder / f"{cell.name}.json", json.dumps(matrix.to_json(), indent=1) + "\n")
    if matrix.model == "spice":
        write_atomic(folder / f"{cell.name}.udfm", udfm_text(matrix, cell.output, "bidex_typ"))
    return text


def matrix_command(kit, args):
    cell = kit.cell(args.cell)
    pool = Pool(kit, args.build, args.jobs) if args.model == "spice" else None
    matrix = matrix_for(kit, cell, args.r_short, args.model, pool)
    sys.stdout.write(write_matrix(cell, matrix, args.build))
    print(f"bidex: {cell.name}: matrix written to {Path(args.build) / 'matrix'}", file=sys.stderr)
