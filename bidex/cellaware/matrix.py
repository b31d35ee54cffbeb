import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bidex.base.decks import exact_number
from bidex.base.errors import BidexError
from bidex.base.files import write_atomic
from bidex.base.function import input_patterns
from bidex.base.pool import Pool
from bidex.base.switches import good_values
from bidex.cellaware.defects import defect_list
from bidex.cellaware.linear import linear_pair_entry, linear_resolve
from bidex.cellaware.pairs import CAPTURE, PAIR_CLASSES, TransitionFault, candidates, capture_text, pair_class, \
    resolve_pairs, transition_faults
from bidex.cellaware.pinfaults import PinFault, pin_faults
from bidex.cellaware.resolve import Entry, resolve_spice
from bidex.cellaware.switch import format_table, switch_table
from bidex.cellaware.udfm import udfm_text

CLASSES = ("covered", "uncovered", "needs a pair", "never wrong")


@dataclass
class Row:
    defects: list
    row: frozenset
    pairs: frozenset
    pair_row: frozenset = frozenset()
    cls: str = ""
    covering: list = field(default_factory=list)
    pair_cls: str = ""
    pair_covering: list = field(default_factory=list)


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
    """Defects with equal rows, and equal pair rows where given, are merged in the order they were first seen."""
    merged = {}
    for name, key in rows_by_defect.items():
        merged.setdefault(tuple(key), []).append(name)
    return [Row(names, *key) for key, names in merged.items()]


def pair_counts(merged):
    counts = dict.fromkeys(PAIR_CLASSES, 0)
    for row in merged:
        if row.cls == "needs a pair":
            counts[row.pair_cls] += len(row.defects)
    return counts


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
    capture: float = CAPTURE
    transitions: list = field(default_factory=list)
    pair_entries: dict = field(default_factory=dict)
    corner: str = "typ"

    def counts(self, resistance):
        return class_counts(self.rows[resistance])

    def pair_counts(self, resistance):
        return pair_counts(self.rows[resistance])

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
            "cell": self.cell, "corner": self.corner, "inputs": self.inputs, "model": self.model,
            "resistances": list(self.resistances),
            "good": self.good, "switch": self.switch,
            "faults": [{"name": fault.name, "row": sorted(fault.row)} for fault in self.faults],
            "entries": {name: {str(r): {p: e.to_json() for p, e in es.items()} for r, es in by_r.items()}
                        for name, by_r in self.entries.items()},
            "rows": {str(r): [{"defects": row.defects, "row": sorted(row.row), "pairs": sorted(row.pairs),
                               "class": row.cls, "covering": row.covering, "pair_row": sorted(map(list, row.pair_row)),
                               "pair_class": row.pair_cls, "pair_covering": row.pair_covering} for row in rows]
                     for r, rows in self.rows.items()},
            "capture": self.capture,
            "transitions": [{"name": fault.name, "pairs": sorted(map(list, fault.pairs))} for fault in self.transitions],
            "pair_entries": {name: {str(r): {f"{p1}>{p2}": e.to_json() for (p1, p2), e in es.items()}
                                    for r, es in by_r.items()} for name, by_r in self.pair_entries.items()},
        }


def build_matrix(cell, defects, table, resolved, faults, resistances, model, pairs=None, capture=CAPTURE,
                 corner="typ"):
    """The static matrix, and with a pair resolver the pair rows of every defect whose static row is empty but
    which floats or depends on its state somewhere."""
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

    # PATTERN PAIRS
    wanted = {}
    for name, by_r in entries.items():
        for resistance in resistances:
            row, floating = static_row(by_r[resistance], good)
            found = candidates(by_r[resistance], good) if not row and floating else []
            if found:
                wanted.setdefault(name, {})[resistance] = found
    pair_entries = pairs(wanted) if pairs is not None and wanted else {}
    transitions = transition_faults(cell)

    rows = {}
    for resistance in resistances:
        per_defect = {}
        for name, by_r in entries.items():
            row, floating = static_row(by_r[resistance], good)
            found = pair_entries.get(name, {}).get(resistance, {})
            per_defect[name] = (row, floating, frozenset(pair for pair, entry in found.items()
                                                         if entry.value != good[pair[1]]))
        merged = merge(per_defect)
        for row in merged:
            row.cls, row.covering = classify(row.row, row.pairs, faults)
            if row.cls == "needs a pair":
                row.pair_cls, row.pair_covering = pair_class(row.pair_row, transitions)
        rows[resistance] = merged
    return Matrix(cell.name, list(cell.inputs), model, tuple(resistances), good, table, entries, faults, rows,
                  capture, transitions, pair_entries, corner)


def check_classes(rows, resistances, classes):
    """The resistances, once every one has rows and every row a known class."""
    for resistance in resistances:
        if resistance not in rows:
            raise KeyError(f"rows at {resistance:g}")
        for row in rows[resistance]:
            if row.cls not in classes:
                raise ValueError(f"unknown class {row.cls!r}")
    return resistances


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
                                  frozenset(tuple(pair) for pair in item["pair_row"]), item["class"],
                                  list(item["covering"]), item["pair_class"], list(item["pair_covering"]))
                              for item in items]
        for resistance in check_classes(rows, resistances, CLASSES):
            for row in rows[resistance]:
                if row.cls == "needs a pair" and row.pair_cls not in PAIR_CLASSES:
                    raise ValueError(f"unknown pair class {row.pair_cls!r}")
        transitions = [TransitionFault(*item["name"].split("/slow-to-")[:2], frozenset(tuple(p) for p in item["pairs"]))
                       for item in data["transitions"]]
        pair_entries = {name: {float(r): {tuple(key.split(">")): Entry.from_json(e) for key, e in es.items()}
                               for r, es in by_r.items()} for name, by_r in data["pair_entries"].items()}
        return Matrix(data["cell"], list(data["inputs"]), data["model"], resistances, dict(data["good"]),
                      dict(data["switch"]), entries, faults, rows, float(data["capture"]), transitions, pair_entries,
                      str(data["corner"]))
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
        shown += " (R_n = 1, R_p = 2, threshold one half), pairs read with floating nets holding their p1 values"
    else:
        shown += f", capture {capture_text(matrix.capture)}"
    prefix = "" if model == "linear" else "R_short = "
    lines = [f"{cell.name}: defect detection matrix at {prefix}{shown}, model {model}, corner {matrix.corner}", ""]
    lines.append(format_table(cell, matrix.switch).rstrip())
    lines += ["", "Transition faults, pair sets as (p1, p2)"]
    for fault in matrix.transitions:
        lines.append(f"  {fault.name}: {{{', '.join(f'({a}, {b})' for a, b in sorted(fault.pairs))}}}")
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
        lines += pair_lines(matrix, resistance)
    return "\n".join(lines) + "\n"


def pair_lines(matrix, resistance):
    shown = resistance_text(resistance, matrix.model)
    lines = ["", f"{shown}: pair rows of the rows that need a pair (! wrong at p2, m marginal)"]
    for row in matrix.rows[resistance]:
        if row.cls != "needs a pair":
            continue
        found = {}
        for name in row.defects:
            found.update(matrix.pair_entries.get(name, {}).get(resistance, {}))
        reads = ", ".join(f"({a}, {b}) {entry.value}{'!' if entry.value != matrix.good[b] else ''}"
                          f"{'m' if entry.marginal else ''}" for (a, b), entry in sorted(found.items()))
        cover = f", covered by {', '.join(row.pair_covering)}" if row.pair_covering else ""
        pairs = "{" + ", ".join(f"({a}, {b})" for a, b in sorted(row.pair_row)) + "}"
        lines.append(f"  {row.pair_cls}: {pairs}{cover}: {' + '.join(row.defects)}")
        lines.append(f"    candidates: {reads or 'none, no pattern drives the complement of a floating entry'}")
    counts = matrix.pair_counts(resistance)
    lines.append("  pair counts: " + ", ".join(f"{counts[name]} {name}" for name in PAIR_CLASSES))
    return lines


# COMMAND

def matrix_for(kit, cell, resistances, model, pool=None, corner="typ", capture=CAPTURE):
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
    by_name = {defect.name: defect for defect in defects}

    def pairs(wanted):
        if model == "linear":
            return {name: {r: {pair: Entry("pair", *linear_pair_entry(cell, by_name[name], *pair, r))
                               for pair in found} for r, found in by_r.items()} for name, by_r in wanted.items()}
        # Opens and stuck-on devices do not change with the resistance, so they run once.
        once = [(by_name[name], by_r if by_name[name].kind == "short" else dict([next(iter(by_r.items()))]))
                for name, by_r in wanted.items()]
        found = resolve_pairs(kit, cell, corner, once, capture, pool)
        return {name: {r: found[name][r if by_name[name].kind == "short" else next(iter(by_r))] for r in by_r}
                for name, by_r in wanted.items()}

    return build_matrix(cell, defects, table, resolved, faults, resistances, model, pairs, capture, corner)


def write_matrix(cell, matrix, build):
    """The printed matrix, its JSON and, for the SPICE model, the cell-aware fault model of its uncovered rows and
    pair targets, in the folder of the matrix's corner."""
    folder = Path(build) / "matrix" / matrix.corner
    text = format_matrix(cell, matrix)
    write_atomic(folder / f"{cell.name}.txt", text)
    write_atomic(folder / f"{cell.name}.json", json.dumps(matrix.to_json(), indent=1) + "\n")
    if matrix.model == "spice":
        write_atomic(folder / f"{cell.name}.udfm", udfm_text(matrix, cell.output, f"bidex_{matrix.corner}"))
    return text


def matrix_command(kit, args):
    corner = kit.corner(args.corner).name
    cell = kit.cell(args.cell, corner)
    pool = Pool(kit, args.build, args.jobs) if args.model == "spice" else None
    matrix = matrix_for(kit, cell, args.r_short, args.model, pool, corner, args.capture)
    sys.stdout.write(write_matrix(cell, matrix, args.build))
    print(f"bidex: {cell.name}: matrix written to {Path(args.build) / 'matrix' / corner}", file=sys.stderr)
