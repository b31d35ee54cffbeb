import sys
from pathlib import Path

from bidex.base.files import write_atomic
from bidex.base.function import input_patterns
from bidex.base.switches import good_values, network, settle
from bidex.cellaware.defects import defect_list

CLAIM = ("good", "Z", "C")


# LABELS

def label(settled, output, good):
    status = settled.status[output]
    if status == "C":
        return "C"
    if status in (0, 1):
        # Keep a clean wrong output as wrong even with a rail path elsewhere, because it is a miss of the claim.
        if status != good:
            return "wrong"
        return "C" if settled.rail_path else "good"
    if settled.rail_path:
        return "C"
    if status == "Z":
        return "Z"
    return settled.cause[output]


# TABLE

def switch_table(cell, defects):
    good = good_values(cell)
    table = {}
    for defect in defects:
        switches = network(cell, defect)
        table[defect.name] = {
            pattern: label(settle(cell, switches, pattern), cell.output, good[pattern]) for pattern in input_patterns(cell.inputs)
        }
    return table


def claim_misses(cell, table):
    return [(name, pattern, row[pattern]) for name, row in table.items() for pattern in input_patterns(cell.inputs)
            if row[pattern] not in CLAIM]


def merge_rows(table):
    groups = {}
    for name, row in table.items():
        groups.setdefault(tuple(row.items()), []).append(name)
    return [(names, dict(key)) for key, names in groups.items()]


def entry(label_text, good):
    return str(good) if label_text == "good" else label_text


def format_table(cell, table):
    good = good_values(cell)
    columns = input_patterns(cell.inputs)
    # Put the defect names last, because a merged row of finger opens runs long.
    rows = [(*columns, "defects"), (*(str(good[pattern]) for pattern in columns), "good cell")]
    for names, row in merge_rows(table):
        rows.append((*(entry(row[pattern], good[pattern]) for pattern in columns), " + ".join(names)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"{cell.name}: switch level, inputs {' '.join(cell.inputs)}, output {cell.output}"]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return "\n".join(lines) + "\n"


# COMMAND

def switch_command(kit, args):
    cell = kit.cell(args.cell)
    defects = defect_list(cell, r_short=getattr(args, "r_short", (1e3, 1e4)), fingers=getattr(args, "fingers", False))
    table = switch_table(cell, defects)
    text = format_table(cell, table)
    sys.stdout.write(text)
    path = Path(args.build) / "switch" / f"{cell.name}.txt"
    write_atomic(path, text)
    misses = claim_misses(cell, table)
    if misses:
        print(f"bidex: {cell.name}: {len(misses)} entries outside good, Z and C:", file=sys.stderr)
        for name, pattern, text_label in misses:
            print(f"bidex:   {name} at {pattern}: {text_label}", file=sys.stderr)
    print(f"bidex: {cell.name}: {len(defects)} defects, table written to {path}", file=sys.stderr)
